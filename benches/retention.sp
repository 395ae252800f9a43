poplar-line column read after a hold: retention bench (and the margin bench's read)
* architecture.md, bench "retention": one column with its 20 cells, precharge, StrongARM,
* output latch and data latch; the sense reference at a static code through its follower and
* the macro's VREF feed to each half (150 ohm, 12 fF, the other columns' wire).
* Loads (reviews R10, R24): the other 79 columns' read paths as one load copy a half on VREF,
* SAE and PRE_N, 39 on this half (sense_col_x39), 40 on the other (sense_col_x40), whose sense
* comes 4 cycles before this one (and 4 after, beyond the run's end). Their RWL, WWL and WBL
* are copies of this column's (E sources): their gate loads are on the wordline ladders.
* Drives (review R25, cells/levels/drives.spice): wordlines through wl_driver and the critical
* column's wire RC, PRE_N, SAE and WD through ctl_buf, WCS through wl_driver (EN high) from the sequencer's WCS,
* each with the macro's wire and the loads it has beyond this column. Ideal sources stand only
* at the macro's ports (VDD, IBIAS, TRIM) and at the sequencer's outputs (s_*), which move after
* their edge by the bridges' 10 ps and their group's clock-to-out at this corner (as the macro's
* bridges, cells/levels/seq_delays.spice: tq_wd WD, tq_p the pulses, tq_s the selects, tq_cr
* and tq_cf WCS rising and falling) with 30 ps edges. Edge k is CLK's rise at k*tp; CLK itself
* drives nothing here (WCS is the sequencer's gated output).
* Schedule:
*   cycles 1..4  the data latch takes the opposite of BIT (WCS in cycle 1) and rows 1..19 are
*                written with it (WEN from edge 2 to 5)
*   cycle 6      the data latch takes BIT; WWL0 from edge 7 to edge 10 writes cell 0
*   cycle 11     the data latch takes the opposite of BIT and holds it (WBL opposite, R8)
*   hold THOLD after edge 10, then the read: PRE_N and REN high from edge E4 = tr, SAE from E5,
*   both to E6; the other half the same 4 cycles earlier. The run ends half a cycle after SAE falls.
* The output latch starts opposite BIT (review R12): Q must be set by this sense.
* Prints (SAE's start is its 5 % crossing; "SAE high" is from 10 % rising to 90 % falling):
*   one_ok     1 when Q = BIT just before SAE falls
*   margin_mv  VREF - RBL for a one, RBL - VREF for a zero, 20 ps before SAE's start;
*              made negative when Q is wrong
*   hold_mv    the least distance on BIT's side of VREF while SAE is high (review R11)
*   rbl_v, vref_v, sn_v (storage node of cell 0), sae_rise_ps (10..90 %)
*   q_vref_fc, q_sae_fc    charge drawn by this half's 40 StrongARMs from VREF and SAE, SAE's
*              start to its 50 % fall; q_vref1_fc, q_sae1_fc the same for this column's alone
*   edges at this column's ports (10..90 % of VDD): rwl_rise_ps (RWL0, the wordline's far end),
*              sae_after_rwl_ps and pre_after_rwl_ps (SAE's and PRE_N's 50 % rise after RWL0's),
*              wwl_fall_ps (WWL0 as cell 0 is written)
.param fclk=200e6
.param tp={1/fclk}
.param th={0.45*tp}
.param thold=2u
.param code=16
.param bit=1
.param tr={10*tp+thold}
.param vb={vdd*bit}
.param vnb={vdd*(1-bit)}
* the sequencer's clock-to-out at this deck's supply and temperature: seq_temp is set from $temp
* in the control section (alterparam, reset) before any analysis
.include $ROOT/flow/seq_timing.spice
.include $ROOT/cells/levels/seq_delays.spice
.param seq_temp=-999
.param tq_wd={seq_d_wd+10p}
.param tq_p={seq_d_pulse+10p}
.param tq_s={seq_d_sel+10p}
.param tq_cr={seq_d_wcsr+10p}
.param tq_cf={seq_d_wcsf+10p}
.csparam tr={tr}
.csparam tp={tp}
.csparam tq={tq_p}
.csparam bit={bit}
.csparam vdd_v={vdd}
.include $ROOT/cells/levels/column.spice
.include $ROOT/cells/levels/sense_ref.spice
.include $ROOT/cells/levels/load_copies.spice
.include $ROOT/cells/levels/drives.spice
* time step (note 42): the hold is quiet, so the transient may step up to 2 ns there; these
* sources' corners put a breakpoint every 50 ps over the other half's sense, this read's
* wordline and precharge edges, this sense to the run's end, and cell 0's WWL fall
Vgrid GRID 0 pulse(0 1m {tr-3*tp+tq_p-100p} 50p 50p 50p 200p 31)
Rgrid GRID 0 1meg
Vgrid2 GRID2 0 pulse(0 1m {tr+tp+tq_p-100p} 50p 50p 50p 200p 38)
Rgrid2 GRID2 0 1meg
Vgrid3 GRID3 0 pulse(0 1m {tr+tq_p-100p} 50p 50p 50p 200p 6)
Rgrid3 GRID3 0 1meg
Vgrid4 GRID4 0 pulse(0 1m {10*tp+tq_p-100p} 50p 50p 50p 200p 6)
Rgrid4 GRID4 0 1meg
* ports
VDD VDD 0 {vdd}
Vt0 T0 0 {vdd*(code-2*floor(code/2))}
Vt1 T1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 T2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 T3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 T4 0 {vdd*floor(code/16)}
Ib VDD IBIAS 10u
Xref T0 T1 T2 T3 T4 IBIAS VREF VDD 0 sense_ref
* VREF feed to each half, as the macro
Rvref_e VREF VREF_E 150
Cvref_e VREF_E 0 12f
Xvw_e VREF_E 0 vref_wire_d1
Rvref_o VREF VREF_O 150
Cvref_o VREF_O 0 12f
Xvw_o VREF_O 0 vref_wire_d0
* sequencer flop outputs
* data: WD takes BIT during cycle 6 only
Vswd S_WD 0 pwl(0 {vnb} {6*tp+tq_wd} {vnb} {6*tp+tq_wd+30p} {vb} {7*tp+tq_wd} {vb} {7*tp+tq_wd+30p} {vnb})
* WCS (WSEL_W AND CLK): the high phase of cycles 1, 6 and 11
Vswcs S_WCS 0 pwl(0 0 {tp+tq_cr} 0 {tp+tq_cr+30p} {vdd} {tp+th+tq_cf} {vdd} {tp+th+tq_cf+30p} 0
+ {6*tp+tq_cr} 0 {6*tp+tq_cr+30p} {vdd} {6*tp+th+tq_cf} {vdd} {6*tp+th+tq_cf+30p} 0
+ {11*tp+tq_cr} 0 {11*tp+tq_cr+30p} {vdd} {11*tp+th+tq_cf} {vdd} {11*tp+th+tq_cf+30p} 0)
* write wordlines: WEN from edge 2 to 5 (rows 1..19) and 7 to 10 (row 0)
Vswen S_WEN 0 pwl(0 0 {2*tp+tq_p} 0 {2*tp+tq_p+30p} {vdd} {5*tp+tq_p} {vdd} {5*tp+tq_p+30p} 0
+ {7*tp+tq_p} 0 {7*tp+tq_p+30p} {vdd} {10*tp+tq_p} {vdd} {10*tp+tq_p+30p} 0)
Vswselx S_WSELX 0 pwl(0 0 {tp+tq_s} 0 {tp+tq_s+30p} {vdd} {6*tp+tq_s} {vdd} {6*tp+tq_s+30p} 0)
Vswsel0 S_WSEL0 0 pwl(0 0 {6*tp+tq_s} 0 {6*tp+tq_s+30p} {vdd} {11*tp+tq_s} {vdd} {11*tp+tq_s+30p} 0)
* this half's read: REN and PRE_N from E4 to E6, SAE from E5 to E6, row 0 selected from E0
Vsren S_REN 0 pwl(0 0 {tr+tq_p} 0 {tr+tq_p+30p} {vdd} {tr+2*tp+tq_p} {vdd} {tr+2*tp+tq_p+30p} 0)
Vsrsel0 S_RSEL0 0 pwl(0 0 {tr-4*tp+tq_s} 0 {tr-4*tp+tq_s+30p} {vdd})
Vspre S_PRE_N 0 pwl(0 0 {tr+tq_p} 0 {tr+tq_p+30p} {vdd} {tr+2*tp+tq_p} {vdd} {tr+2*tp+tq_p+30p} 0)
Vssae S_SAE 0 pwl(0 0 {tr+tp+tq_p} 0 {tr+tp+tq_p+30p} {vdd} {tr+2*tp+tq_p} {vdd} {tr+2*tp+tq_p+30p} 0)
* the other half: reads 4 cycles before this half (its next read, 4 cycles after, comes
* after this run's end)
Vsreno S_REN_O 0 pwl(0 0 {tr-4*tp+tq_p} 0 {tr-4*tp+tq_p+30p} {vdd} {tr-2*tp+tq_p} {vdd} {tr-2*tp+tq_p+30p} 0)
Vsrsel0o S_RSEL0_O 0 pwl(0 0 {tr-8*tp+tq_s} 0 {tr-8*tp+tq_s+30p} {vdd})
Vspreo S_PRE_N_O 0 pwl(0 0 {tr-4*tp+tq_p} 0 {tr-4*tp+tq_p+30p} {vdd} {tr-2*tp+tq_p} {vdd} {tr-2*tp+tq_p+30p} 0)
Vssaeo S_SAE_O 0 pwl(0 0 {tr-3*tp+tq_p} 0 {tr-3*tp+tq_p+30p} {vdd} {tr-2*tp+tq_p} {vdd} {tr-2*tp+tq_p+30p} 0)
* drivers and lines of this half
Xwd S_WD WD VDD 0 wd_line_d1
Xwcs S_WCS VDD WCS VDD 0 wcs_line_d1
Xwwl0 S_WSEL0 S_WEN WWL0 VDD 0 wwl_line_d1
Xwwlx S_WSELX S_WEN WWLO VDD 0 wwl_rows19_d1
Xrwl0 S_RSEL0 S_REN RWL0 VDD 0 rwl_line_d1
Xrwlx 0 S_REN RWLO VDD 0 rwl_rows19_d1
Xpre S_PRE_N PRE_N VDD 0 pre_n_line_d1
Xsae S_SAE SAE_E VDD 0 sae_line_d1
* RCS held low by its buffer: the RD driver is not judged here
Xrcs 0 RCS VDD 0 ctl_buf
* ammeters: the half's 40 StrongARMs (Vm*), this column's alone (Vm*1)
Vmsae SAE_E SAE_L 0
Vmsae1 SAE_L SAE_D 0
Vmvref VREF_E VREF_L 0
Vmvref1 VREF_L VREF_D 0
Crd RD 0 30f
Xcol PRE_N SAE_D VREF_D RCS RD WD WCS RBL WBL Q
+ RWL0 RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO
+ WWL0 WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO
+ VDD 0 column
* the load columns' wordlines and write bitline: copies of this column's
Erwlc RWLC 0 RWL0 0 1
Ewwlc WWLC 0 WWL0 0 1
Ewblc WBLC 0 WBL 0 1
Xle PRE_N SAE_L VREF_L RWLC WWLC WBLC VDD 0 sense_col_x39
* the other half: its read wordline, precharge and SAE
Xrwlo S_RSEL0_O S_REN_O RWL0_O VDD 0 rwl_line_d0
Erwlco RWLCO 0 RWL0_O 0 1
Xpreo S_PRE_N_O PRE_N_O VDD 0 pre_n_line_d0
Xsaeo S_SAE_O SAE_O VDD 0 sae_line_d0
Xlo PRE_N_O SAE_O VREF_O RWLCO WWLC WBLC VDD 0 sense_col_x40
* defined start of the latches: this column's output latch opposite BIT, its data latch at 0,
* the other bit-9 columns' data latches (WD's load) at 0
.ic v(Q)={vnb} v(WBL)=0 v(xwd.wbl)=0
.control
* the sequencer's clock-to-out at this temperature (cells/levels/seq_delays.spice)
alterparam seq_temp = $temp
reset
set num_threads=1
save v(RBL) v(VREF_D) v(Q) v(SAE_E) v(xcol.xc0.sn) i(Vmsae) i(Vmsae1) i(Vmvref) i(Vmvref1)
+ v(RWL0) v(PRE_N) v(WWL0)
let tstop = tr + 2.5*tp + tq
tran 100p $&tstop 0 2n
let v05 = 0.05*vdd_v
let v10 = 0.1*vdd_v
let v50 = 0.5*vdd_v
let v90 = 0.9*vdd_v
let tlo = tr + 0.5*tp
let tw = 9.5*tp
meas tran t_sae0 when v(SAE_E)=$&v05 rise=1 from=$&tlo
meas tran t_on when v(SAE_E)=$&v10 rise=1 from=$&tlo
meas tran t_s50 when v(SAE_E)=$&v50 rise=1 from=$&tlo
meas tran t_r90 when v(SAE_E)=$&v90 rise=1 from=$&tlo
meas tran t_off when v(SAE_E)=$&v90 fall=1 from=$&tlo
meas tran t_f50 when v(SAE_E)=$&v50 fall=1 from=$&tlo
* this read's wordline and precharge release, and cell 0's write wordline falling
meas tran t_rw10 when v(RWL0)=$&v10 rise=1 from=$&tr
meas tran t_rw50 when v(RWL0)=$&v50 rise=1 from=$&tr
meas tran t_rw90 when v(RWL0)=$&v90 rise=1 from=$&tr
meas tran t_pr50 when v(PRE_N)=$&v50 rise=1 from=$&tr
meas tran t_ww90 when v(WWL0)=$&v90 fall=1 from=$&tw
meas tran t_ww10 when v(WWL0)=$&v10 fall=1 from=$&tw
* RBL and VREF at sense-enable, before the StrongARMs' own edge kick (note 11) moves either
let tsae = t_sae0 - 20p
let tq0 = t_sae0 - 50p
meas tran rbl_v find v(RBL) at=$&tsae
meas tran vref_v find v(VREF_D) at=$&tsae
meas tran sn_v find v(xcol.xc0.sn) at=$&tsae
meas tran q_v find v(Q) at=$&t_off
let dist = v(RBL) - v(VREF_D)
meas tran d_min min dist from=$&t_on to=$&t_off
meas tran d_max max dist from=$&t_on to=$&t_off
meas tran qv integ i(Vmvref) from=$&tq0 to=$&t_f50
meas tran qv1 integ i(Vmvref1) from=$&tq0 to=$&t_f50
meas tran qs integ i(Vmsae) from=$&tq0 to=$&t_f50
meas tran qs1 integ i(Vmsae1) from=$&tq0 to=$&t_f50
if bit gt 0.5
  let margin = (vref_v - rbl_v) * 1000
  let hold = -d_max * 1000
  let ok = q_v gt vdd_v/2
else
  let margin = (rbl_v - vref_v) * 1000
  let hold = d_min * 1000
  let ok = q_v lt vdd_v/2
end
if ok lt 0.5
  let margin = -abs(margin)
end
let rise = (t_r90 - t_on) * 1e12
let rwl_rise = (t_rw90 - t_rw10) * 1e12
let sae_after = (t_s50 - t_rw50) * 1e12
let pre_after = (t_pr50 - t_rw50) * 1e12
let wwl_fall = (t_ww10 - t_ww90) * 1e12
let q_vref = qv * 1e15
let q_vref1 = qv1 * 1e15
let q_sae = qs * 1e15
let q_sae1 = qs1 * 1e15
echo "rbl_v = $&rbl_v"
echo "vref_v = $&vref_v"
echo "sn_v = $&sn_v"
echo "margin_mv = $&margin"
echo "hold_mv = $&hold"
echo "one_ok = $&ok"
echo "sae_rise_ps = $&rise"
echo "rwl_rise_ps = $&rwl_rise"
echo "sae_after_rwl_ps = $&sae_after"
echo "pre_after_rwl_ps = $&pre_after"
echo "wwl_fall_ps = $&wwl_fall"
echo "q_vref_fc = $&q_vref"
echo "q_vref1_fc = $&q_vref1"
echo "q_sae_fc = $&q_sae"
echo "q_sae1_fc = $&q_sae1"
.endc
.end
