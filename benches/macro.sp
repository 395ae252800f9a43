poplar-line macro bench: exact one-line delay on transistors
* architecture.md, bench "macro". The sequencer (rtl/seq.sv) runs in Icarus through d_cosim;
* its outputs drive transistor buffers and wordline drivers. Per half the four bit-9 columns
* (word 3 the critical column at the far end of every wordline) have all 20 cells as
* transistors; all 80 StrongARMs hang on VREF, the nine of a word that read one RBL copy as one
* load copy (strongarm_x9, review R24). Line 1 is preloaded on the storage nodes; over
* 4 pre-roll and 320 cycles lines 2 and 3 of tests/cases/macro_pattern.txt are written and
* lines 1 and 2 read. CLK has a 45 % high phase. benches/macro.py runs this deck after the
* sign-off header, with rtl/seq.sv compiled into the run folder (./seq), and
* benches/macro_post.py counts bit errors and reads the latch write, RD setup and VREF error from
* the saved waveforms.
.param fclk=200e6
.param tp={1/fclk}
.param th={0.45*tp}
* every sequencer output leaves its edge after its group's clock-to-out in the routed sequencer
* at this corner (flow/seq_timing.spice, chosen by cells/levels/seq_delays.spice from vdd and
* seq_temp, which benches/macro.py sets from the header's temperature)
* the static trim code (TRIM[4:0]) and the level a written one leaves on a storage node
.param code=16
.param sn_one={vdd-0.8}
.csparam fclk={fclk}
* KLU: about 15 % faster than the default solver on this netlist (no .noise here)
.option klu
* the truncation-error tolerance that XSPICE lowers to 1 for the whole circuit, set back to
* ngspice's own default of 7: 0.6 of the time points; against the run at 1, every figure within
* 7.4 % at the five corners at 200 and 250 MHz, bit and latch errors equal (note 41)
.option xtrtol=7
.include $ROOT/flow/seq_timing.spice
.include $ROOT/cells/levels/seq_delays.spice
.include $ROOT/cells/levels/seq_cosim.spice
.include $ROOT/cells/levels/column.spice
.include $ROOT/cells/levels/sense_ref.spice
.include $ROOT/cells/levels/load_copies.spice
.include $ROOT/cells/levels/macro.spice
.include $ROOT/tests/cases/macro_stim.spice
VDD VDD 0 {vdd}
Vclk CLK 0 pulse(0 {vdd} {tp-15p} 30p 30p {th-30p} {tp})
Vrst RST_N 0 pwl(0 0 {2.3*tp} 0 {2.3*tp+40p} {vdd})
Vt0 T0 0 {vdd*(code-2*floor(code/2))}
Vt1 T1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 T2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 T3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 T4 0 {vdd*floor(code/16)}
Ib VDD IBIAS 10u
Xm CLK RST_N DIN9 DOUT9 T0 T1 T2 T3 T4 IBIAS VDD 0 macro
* every latch starts defined: sense output latches and data latches low
.ic v(xm.q0_e)=0 v(xm.q1_e)=0 v(xm.q2_e)=0 v(xm.q3_e)=0
.ic v(xm.q0_o)=0 v(xm.q1_o)=0 v(xm.q2_o)=0 v(xm.q3_o)=0
.ic v(xm.wbl0_e)=0 v(xm.wbl1_e)=0 v(xm.wbl2_e)=0 v(xm.wbl3_e)=0
.ic v(xm.wbl0_o)=0 v(xm.wbl1_o)=0 v(xm.wbl2_o)=0 v(xm.wbl3_o)=0
.control
set num_threads=1
* the judged read's edges (benches/macro_post.py): half E's critical column (word 3, at the far
* end of every wordline) reading row 10 of line 2, after the pre-roll; its RWL10_E, WWL10_E,
* SAE_E and PRE_N_E at that column's ports
save v(clk) v(dout9) v(din9) v(xm.rd9) v(xm.wd9) v(xm.wcs3_e) v(xm.wbl3_e) v(xm.wcs3_o) v(xm.wbl3_o)
+ v(xm.vref_e) v(xm.vref_o) v(xm.sae_e) v(xm.sae_o) v(xm.rbl3_e) v(xm.rbl3_o) v(xm.q3_e)
+ v(xm.rwl10_e) v(xm.wwl10_e) v(xm.pre_n_e)
let tstop = 327/fclk
tran 100p $&tstop
wrdata macro_wave.txt v(clk) v(dout9) v(din9) v(xm.rd9) v(xm.wd9) v(xm.wcs3_e) v(xm.wbl3_e)
+ v(xm.wcs3_o) v(xm.wbl3_o) v(xm.vref_e) v(xm.vref_o) v(xm.sae_e) v(xm.sae_o) v(xm.rbl3_e) v(xm.rbl3_o) v(xm.q3_e)
+ v(xm.rwl10_e) v(xm.wwl10_e) v(xm.pre_n_e)
* time points, rejected steps and solver times, for the profile in the README
rusage all
.endc
.end
