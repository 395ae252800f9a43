poplar-line startup bench: power-up with RST_N low, VREF settling, no early write wordline
* VDD ramps from 0 to the corner's supply in 100 ns; RST_N is low, IBIAS sinks its 10 uA from the
* start (the bias generator is outside the macro, on its own supply). CLK (200 MHz, 45 % high
* phase) runs from t = 0 for nck = 40 periods, is held low while the reference settles, and runs
* again from nck periods before the release: with RST_N low every edge only reloads the reset
* state, so the quiet stretch leaves the sequencer as a running clock would, and the co-simulation
* has no events to step through. RST_N rises at trel = (nrel + 0.3) periods, nrel = 4000 (20.0 us):
* the next edge, nrel + 1 periods, is edge 156, the first to sample it high ("Function and ports",
* start-up).
* Reference: the sense_ref level (ref_ladder, ref_ota, ref_decap) at the fixed code 16 (T4 high,
* T3..T0 low, the pins following VDD as full-swing CMOS levels), the macro bench's static code,
* not the procedure's code for the corner (signoff/pending, macro_trim_code); cvref stands for
* the 80 StrongARM inputs and the VREF wiring (0.4 pF, an estimate beside the 12 pF decap:
* ref_ac's VREF wiring is 80 fF, an input a few fF).
* vref_err_mv = |VREF - TAP| at the first SAE rise after the release (half E's read of row 0 in the
* pre-roll, edge 157 + SAE's clock-to-out): TAP is the ladder's tap of the code, VREF's value.
* vref_settle_us: the last time |VREF - TAP| crossed 5 mV.
* Sequencer: rtl/seq.sv through d_cosim (seq_cosim, compiled into the run folder by
* benches/startup.py), each output its group's clock-to-out at the corner after its edge
* (cells/levels/seq_delays.spice; benches/startup.py sets seq_temp). Its WSEL and WEN drive the 40 write
* wordline drivers (wl_driver) of both halves, each into 66 fF (wl_driver.spice's load estimate).
* early_wwl: write wordlines whose peak, from t = 0 to E4 of the half's first collected row (edge
* 164 for half E's row 0, 168 for half O's row 1), is above VDD/2. first_writes: of WWL0_E after
* edge 164 and WWL0_O after edge 168, how many rise above VDD/2 (2 when the check can see a
* wordline at all; benches/startup.py fails the bench otherwise). wwl_peak_mv: the highest of
* those early peaks.
* Before the first clock edge (5 ns, VDD at 0.09 V) the flops are X and the bridges drive VDD/2 of
* the final supply: RST_N is synchronous, so nothing holds a wordline off until that edge; the
* datasheet asks for CLK running while VDD comes up with RST_N low.
.param tp=5n
.param th={0.45*tp}
.param nrel=4000
.param nck=40
.param trel={(nrel+0.3)*tp}
.param cvref=0.4p
.param cwwl=66f
.csparam tpc={tp}
.csparam trelc={trel}
.csparam vddc={vdd}
.include $ROOT/flow/seq_timing.spice
.include $ROOT/cells/levels/seq_delays.spice
.include $ROOT/cells/levels/seq_cosim.spice
.include $ROOT/cells/levels/sense_ref.spice
Vdd VDD 0 PWL(0 0 100n {vdd})
Vclk1 CK1 0 pulse(0 {vdd} {tp-15p} 30p 30p {th-30p} {tp} {nck})
Vclk2 CLK CK1 pulse(0 {vdd} {(nrel-nck+1)*tp-15p} 30p 30p {th-30p} {tp})
Vrst RST_N 0 pwl(0 0 {trel} 0 {trel+40p} {vdd})
Vib VDDB 0 {vdd}
Ib VDDB IBIAS 10u
* code 16: T4 = VDD, T3..T0 = VSS
Xref 0 0 0 0 VDD IBIAS VREF VDD 0 sense_ref
Cvref VREF 0 {cvref}
Berr ERRA 0 V=abs(v(VREF)-v(xref.tap))
Btap TAPR 0 V=v(xref.tap)/max(v(VDD),0.1)
Xseq CLK RST_N 0 0 WD9 DOUT9 PRE_N_E REN_E SAE_E WEN_E RSEL0_E RSEL1_E
+ RSEL2_E RSEL3_E RSEL4_E RSEL5_E RSEL6_E RSEL7_E RSEL8_E RSEL9_E RSEL10_E RSEL11_E RSEL12_E RSEL13_E
+ RSEL14_E RSEL15_E RSEL16_E RSEL17_E RSEL18_E RSEL19_E WSEL0_E WSEL1_E WSEL2_E WSEL3_E WSEL4_E WSEL5_E
+ WSEL6_E WSEL7_E WSEL8_E WSEL9_E WSEL10_E WSEL11_E WSEL12_E WSEL13_E WSEL14_E WSEL15_E WSEL16_E WSEL17_E
+ WSEL18_E WSEL19_E RCS0_E RCS1_E RCS2_E RCS3_E WCS0_E WCS1_E WCS2_E WCS3_E PRE_N_O REN_O
+ SAE_O WEN_O RSEL0_O RSEL1_O RSEL2_O RSEL3_O RSEL4_O RSEL5_O RSEL6_O RSEL7_O RSEL8_O RSEL9_O
+ RSEL10_O RSEL11_O RSEL12_O RSEL13_O RSEL14_O RSEL15_O RSEL16_O RSEL17_O RSEL18_O RSEL19_O WSEL0_O WSEL1_O
+ WSEL2_O WSEL3_O WSEL4_O WSEL5_O WSEL6_O WSEL7_O WSEL8_O WSEL9_O WSEL10_O WSEL11_O WSEL12_O WSEL13_O
+ WSEL14_O WSEL15_O WSEL16_O WSEL17_O WSEL18_O WSEL19_O RCS0_O RCS1_O RCS2_O RCS3_O WCS0_O WCS1_O
+ WCS2_O WCS3_O VDD 0
+ seq_cosim
* write wordline drivers, half E
Xwwl0_E WSEL0_E WEN_E WWL0_E VDD 0 wl_driver
Cwwl0_E WWL0_E 0 {cwwl}
Xwwl1_E WSEL1_E WEN_E WWL1_E VDD 0 wl_driver
Cwwl1_E WWL1_E 0 {cwwl}
Xwwl2_E WSEL2_E WEN_E WWL2_E VDD 0 wl_driver
Cwwl2_E WWL2_E 0 {cwwl}
Xwwl3_E WSEL3_E WEN_E WWL3_E VDD 0 wl_driver
Cwwl3_E WWL3_E 0 {cwwl}
Xwwl4_E WSEL4_E WEN_E WWL4_E VDD 0 wl_driver
Cwwl4_E WWL4_E 0 {cwwl}
Xwwl5_E WSEL5_E WEN_E WWL5_E VDD 0 wl_driver
Cwwl5_E WWL5_E 0 {cwwl}
Xwwl6_E WSEL6_E WEN_E WWL6_E VDD 0 wl_driver
Cwwl6_E WWL6_E 0 {cwwl}
Xwwl7_E WSEL7_E WEN_E WWL7_E VDD 0 wl_driver
Cwwl7_E WWL7_E 0 {cwwl}
Xwwl8_E WSEL8_E WEN_E WWL8_E VDD 0 wl_driver
Cwwl8_E WWL8_E 0 {cwwl}
Xwwl9_E WSEL9_E WEN_E WWL9_E VDD 0 wl_driver
Cwwl9_E WWL9_E 0 {cwwl}
Xwwl10_E WSEL10_E WEN_E WWL10_E VDD 0 wl_driver
Cwwl10_E WWL10_E 0 {cwwl}
Xwwl11_E WSEL11_E WEN_E WWL11_E VDD 0 wl_driver
Cwwl11_E WWL11_E 0 {cwwl}
Xwwl12_E WSEL12_E WEN_E WWL12_E VDD 0 wl_driver
Cwwl12_E WWL12_E 0 {cwwl}
Xwwl13_E WSEL13_E WEN_E WWL13_E VDD 0 wl_driver
Cwwl13_E WWL13_E 0 {cwwl}
Xwwl14_E WSEL14_E WEN_E WWL14_E VDD 0 wl_driver
Cwwl14_E WWL14_E 0 {cwwl}
Xwwl15_E WSEL15_E WEN_E WWL15_E VDD 0 wl_driver
Cwwl15_E WWL15_E 0 {cwwl}
Xwwl16_E WSEL16_E WEN_E WWL16_E VDD 0 wl_driver
Cwwl16_E WWL16_E 0 {cwwl}
Xwwl17_E WSEL17_E WEN_E WWL17_E VDD 0 wl_driver
Cwwl17_E WWL17_E 0 {cwwl}
Xwwl18_E WSEL18_E WEN_E WWL18_E VDD 0 wl_driver
Cwwl18_E WWL18_E 0 {cwwl}
Xwwl19_E WSEL19_E WEN_E WWL19_E VDD 0 wl_driver
Cwwl19_E WWL19_E 0 {cwwl}
* write wordline drivers, half O
Xwwl0_O WSEL0_O WEN_O WWL0_O VDD 0 wl_driver
Cwwl0_O WWL0_O 0 {cwwl}
Xwwl1_O WSEL1_O WEN_O WWL1_O VDD 0 wl_driver
Cwwl1_O WWL1_O 0 {cwwl}
Xwwl2_O WSEL2_O WEN_O WWL2_O VDD 0 wl_driver
Cwwl2_O WWL2_O 0 {cwwl}
Xwwl3_O WSEL3_O WEN_O WWL3_O VDD 0 wl_driver
Cwwl3_O WWL3_O 0 {cwwl}
Xwwl4_O WSEL4_O WEN_O WWL4_O VDD 0 wl_driver
Cwwl4_O WWL4_O 0 {cwwl}
Xwwl5_O WSEL5_O WEN_O WWL5_O VDD 0 wl_driver
Cwwl5_O WWL5_O 0 {cwwl}
Xwwl6_O WSEL6_O WEN_O WWL6_O VDD 0 wl_driver
Cwwl6_O WWL6_O 0 {cwwl}
Xwwl7_O WSEL7_O WEN_O WWL7_O VDD 0 wl_driver
Cwwl7_O WWL7_O 0 {cwwl}
Xwwl8_O WSEL8_O WEN_O WWL8_O VDD 0 wl_driver
Cwwl8_O WWL8_O 0 {cwwl}
Xwwl9_O WSEL9_O WEN_O WWL9_O VDD 0 wl_driver
Cwwl9_O WWL9_O 0 {cwwl}
Xwwl10_O WSEL10_O WEN_O WWL10_O VDD 0 wl_driver
Cwwl10_O WWL10_O 0 {cwwl}
Xwwl11_O WSEL11_O WEN_O WWL11_O VDD 0 wl_driver
Cwwl11_O WWL11_O 0 {cwwl}
Xwwl12_O WSEL12_O WEN_O WWL12_O VDD 0 wl_driver
Cwwl12_O WWL12_O 0 {cwwl}
Xwwl13_O WSEL13_O WEN_O WWL13_O VDD 0 wl_driver
Cwwl13_O WWL13_O 0 {cwwl}
Xwwl14_O WSEL14_O WEN_O WWL14_O VDD 0 wl_driver
Cwwl14_O WWL14_O 0 {cwwl}
Xwwl15_O WSEL15_O WEN_O WWL15_O VDD 0 wl_driver
Cwwl15_O WWL15_O 0 {cwwl}
Xwwl16_O WSEL16_O WEN_O WWL16_O VDD 0 wl_driver
Cwwl16_O WWL16_O 0 {cwwl}
Xwwl17_O WSEL17_O WEN_O WWL17_O VDD 0 wl_driver
Cwwl17_O WWL17_O 0 {cwwl}
Xwwl18_O WSEL18_O WEN_O WWL18_O VDD 0 wl_driver
Cwwl18_O WWL18_O 0 {cwwl}
Xwwl19_O WSEL19_O WEN_O WWL19_O VDD 0 wl_driver
Cwwl19_O WWL19_O 0 {cwwl}
.control
set num_threads=1
save v(vdd) v(vref) v(erra) v(tapr) v(sae_e)
save v(wwl0_e) v(wwl1_e) v(wwl2_e) v(wwl3_e) v(wwl4_e) v(wwl5_e) v(wwl6_e) v(wwl7_e) v(wwl8_e) v(wwl9_e) v(wwl10_e) v(wwl11_e) v(wwl12_e) v(wwl13_e) v(wwl14_e) v(wwl15_e) v(wwl16_e) v(wwl17_e) v(wwl18_e) v(wwl19_e)
save v(wwl0_o) v(wwl1_o) v(wwl2_o) v(wwl3_o) v(wwl4_o) v(wwl5_o) v(wwl6_o) v(wwl7_o) v(wwl8_o) v(wwl9_o) v(wwl10_o) v(wwl11_o) v(wwl12_o) v(wwl13_o) v(wwl14_o) v(wwl15_o) v(wwl16_o) v(wwl17_o) v(wwl18_o) v(wwl19_o)
let tstop = trelc + 15*tpc
* steps of at most 2 ns: the edges set their own breakpoints, the quiet stretch needs no 50 ps
tran 50p $&tstop 0 2n
let vh = 0.5*vddc
* the release's first edges: 156 at 4001 periods; E4 of row 0 (edge 164), of row 1 (edge 168)
let t157 = (floor(trelc/tpc) + 2)*tpc
let t164 = (floor(trelc/tpc) + 9)*tpc
let t168 = (floor(trelc/tpc) + 13)*tpc
let tsae = -1
meas tran tsae when v(sae_e)=$&vh rise=1 from=$&t157
meas tran verr find v(erra) at=$&tsae
meas tran tset when v(erra)=5m cross=last
meas tran tapr find v(tapr) at=$&tsae
let vref_err_mv = 1e3*verr
let vref_settle_us = 1e6*tset
let sae_delay_ns = 1e9*(tsae - t157)
echo "vref_err_mv = $&vref_err_mv"
echo "vref_settle_us = $&vref_settle_us"
echo "tap_ratio = $&tapr"
echo "sae_delay_ns = $&sae_delay_ns"
let early = 0
let wwlpk = 0
foreach w wwl0_e wwl1_e wwl2_e wwl3_e wwl4_e wwl5_e wwl6_e wwl7_e wwl8_e wwl9_e wwl10_e wwl11_e wwl12_e wwl13_e wwl14_e wwl15_e wwl16_e wwl17_e wwl18_e wwl19_e
  meas tran pk max v($w) from=0 to=$&t164
  let early = early + (pk gt vh)
  let wwlpk = max(wwlpk, pk)
end
foreach w wwl0_o wwl1_o wwl2_o wwl3_o wwl4_o wwl5_o wwl6_o wwl7_o wwl8_o wwl9_o wwl10_o wwl11_o wwl12_o wwl13_o wwl14_o wwl15_o wwl16_o wwl17_o wwl18_o wwl19_o
  meas tran pk max v($w) from=0 to=$&t168
  let early = early + (pk gt vh)
  let wwlpk = max(wwlpk, pk)
end
meas tran late_e max v(wwl0_e) from=$&t164 to=$&tstop
meas tran late_o max v(wwl0_o) from=$&t168 to=$&tstop
let first = (late_e gt vh) + (late_o gt vh)
let wwl_peak_mv = 1e3*wwlpk
echo "early_wwl = $&early"
echo "first_writes = $&first"
echo "wwl_peak_mv = $&wwl_peak_mv"
.endc
.end
