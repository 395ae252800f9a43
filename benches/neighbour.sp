poplar-line neighbour coupling: the middle of three drawn columns read between opposite bits
* architecture.md, "Column layout" (column_x3) and review R19; second review, case 2. The read
* of benches/retention.sp on column_x3, the three abutted drawn columns (the middle one
* mirrored) whose extraction couples each RBL to its neighbours; benches/neighbour.py runs it.
* The middle column stores BIT in cell 0, its two neighbours the opposite; all three read at once.
* column_x3 shares WD, WCS and the wordlines between its columns, so one row holds one bit in
* all three: cell 0's three levels are preloaded (.ic) from write runs of this deck (WONLY = 1,
* all three columns written with one bit through the data latch, as retention.sp).
* Loads and drives as in retention.sp (reviews R10, R24, R25): 37 more columns' read paths on
* this half, 40 on the other, as load copies (sense_col_x37, sense_col_x40) whose RWL, WWL and
* WBL copy column_x3's (the middle's WBL; in a read run their cell 0 is preloaded with the
* middle's level); every line through the IP's own drivers with the macro's wire, the lines of
* a half with three drawn columns (cells/levels/drives.spice, suffix _d3); ideal sources only
* at the macro's ports and the sequencer's outputs, each its group's clock-to-out at this corner
* after its edge (tq_*, as benches/retention.sp).
* Schedule of a read run (WONLY = 0; edge k at k*tp, the sequencer's outputs later):
*   t = 0        cell 0 preloaded: the middle at its written level with WBL opposite, the
*                neighbours at theirs with WBL equal; WBL opposite the middle's bit throughout,
*                so cell 0 holds 10 cycles longer than in retention.sp (from 0, not edge 10)
*   cycles 1..4  the data latches take the opposite of BIT and cells 1..19 are written with it
*   read at 10 cycles + THOLD, as retention.sp: PRE_N and REN from E4, SAE from E5, both to
*   E6; the other half reads 4 cycles before (and 4 after, beyond the run's end).
* A write run stops at 13 cycles: cell 0 written at edges 7..10 with BIT, WBL opposite at 11;
* it leaves out the load columns (benches/neighbour.py).
* The output latches start opposite their expected bits (review R12).
* Prints, read run (SAE's start is its 5 % crossing; "SAE high" from 10 % rising to 90 % falling):
*   margin_mv  middle: VREF - RBL for a one, RBL - VREF for a zero, 20 ps before SAE's start;
*              made negative when its Q is wrong
*   hold_mv    middle: the least distance on BIT's side of VREF while SAE is high (review R11)
*   one_ok     middle's Q = BIT; side_ok both neighbours' Q = not BIT
*   rbl_v, rbl0_v, rbl2_v, vref_v, sn_v (middle cell 0) at SAE's start
* Write run: snK_same_v (cell 0 of column K, WBL still at BIT) and snK_opp_v (WBL opposite).
.param fclk=200e6
.param tp={1/fclk}
.param th={0.45*tp}
.param thold=2u
.param code=16
.param bit=1
.param wonly=0
.param tr={10*tp+thold}
.param vb={vdd*bit}
.param vnb={vdd*(1-bit)}
* WD in cycle 6: BIT in a write run, the opposite in a read run
.param vw={wonly*vb+(1-wonly)*vnb}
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
.csparam wonly={wonly}
.csparam vdd_v={vdd}
.include $ROOT/cells/levels/column.spice
.include $ROOT/cells/levels/column_x3.spice
.include $ROOT/cells/levels/sense_ref.spice
.include $ROOT/cells/levels/load_copies.spice
.include $ROOT/cells/levels/drives.spice
* time step of the read run (note 42): up to 2 ns in the quiet hold, a breakpoint every 50 ps
* over the other half's sense and over this one to the run's end (these sources' corners)
Vgrid GRID 0 pulse(0 1m {tr-3*tp+tq_p-100p} 50p 50p 50p 200p 31)
Rgrid GRID 0 1meg
Vgrid2 GRID2 0 pulse(0 1m {tr+tp+tq_p-100p} 50p 50p 50p 200p 38)
Rgrid2 GRID2 0 1meg
Vgrid3 GRID3 0 pulse(0 1m {tr+tq_p-100p} 50p 50p 50p 200p 6)
Rgrid3 GRID3 0 1meg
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
Xvw_e VREF_E 0 vref_wire_d3
Rvref_o VREF VREF_O 150
Cvref_o VREF_O 0 12f
Xvw_o VREF_O 0 vref_wire_d0
* sequencer flop outputs
* data: WD takes VW during cycle 6 only
Vswd S_WD 0 pwl(0 {vnb} {6*tp+tq_wd} {vnb} {6*tp+tq_wd+30p} {vw} {7*tp+tq_wd} {vw} {7*tp+tq_wd+30p} {vnb})
* WCS (WSEL_W AND CLK): the high phase of cycles 1, 6 and 11
Vswcs S_WCS 0 pwl(0 0 {tp+tq_cr} 0 {tp+tq_cr+30p} {vdd} {tp+th+tq_cf} {vdd} {tp+th+tq_cf+30p} 0
+ {6*tp+tq_cr} 0 {6*tp+tq_cr+30p} {vdd} {6*tp+th+tq_cf} {vdd} {6*tp+th+tq_cf+30p} 0
+ {11*tp+tq_cr} 0 {11*tp+tq_cr+30p} {vdd} {11*tp+th+tq_cf} {vdd} {11*tp+th+tq_cf+30p} 0)
* write wordlines: WEN from edge 2 to 5 (rows 1..19) and 7 to 10 (row 0, selected in a write run)
Vswen S_WEN 0 pwl(0 0 {2*tp+tq_p} 0 {2*tp+tq_p+30p} {vdd} {5*tp+tq_p} {vdd} {5*tp+tq_p+30p} 0
+ {7*tp+tq_p} 0 {7*tp+tq_p+30p} {vdd} {10*tp+tq_p} {vdd} {10*tp+tq_p+30p} 0)
Vswselx S_WSELX 0 pwl(0 0 {tp+tq_s} 0 {tp+tq_s+30p} {vdd} {6*tp+tq_s} {vdd} {6*tp+tq_s+30p} 0)
Vswsel0 S_WSEL0 0 pwl(0 0 {6*tp+tq_s} 0 {6*tp+tq_s+30p} {vdd*wonly} {11*tp+tq_s} {vdd*wonly} {11*tp+tq_s+30p} 0)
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
Xwd S_WD WD VDD 0 wd_line_d3
Xwcs S_WCS VDD WCS VDD 0 wcs_line_d3
Xwwl0 S_WSEL0 S_WEN WWL0 VDD 0 wwl_line_d3
Xwwlx S_WSELX S_WEN WWLO VDD 0 wwl_rows19_d3
Xrwl0 S_RSEL0 S_REN RWL0 VDD 0 rwl_line_d3
Xrwlx 0 S_REN RWLO VDD 0 rwl_rows19_d3
Xpre S_PRE_N PRE_N VDD 0 pre_n_line_d3
Xsae S_SAE SAE_E VDD 0 sae_line_d3
* RCS held low by its buffer: the RD drivers are not judged here
Xrcs 0 RCS VDD 0 ctl_buf
Crd RD 0 30f
Xnb PRE_N SAE_E VREF_E RCS RD WD WCS RBL_0 WBL_0 Q_0 RBL_1 WBL_1 Q_1 RBL_2 WBL_2 Q_2
+ RWL0 RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO
+ WWL0 WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO
+ VDD 0 column_x3
* the load columns' wordlines and write bitline: copies of column_x3's (the middle's WBL)
Erwlc RWLC 0 RWL0 0 1
Ewwlc WWLC 0 WWL0 0 1
Ewblc WBLC 0 WBL_1 0 1
Xle PRE_N SAE_E VREF_E RWLC WWLC WBLC VDD 0 sense_col_x37
* the other half: its read wordline, precharge and SAE
Xrwlo S_RSEL0_O S_REN_O RWL0_O VDD 0 rwl_line_d0
Erwlco RWLCO 0 RWL0_O 0 1
Xpreo S_PRE_N_O PRE_N_O VDD 0 pre_n_line_d0
Xsaeo S_SAE_O SAE_O VDD 0 sae_line_d0
Xlo PRE_N_O SAE_O VREF_O RWLCO WWLC WBLC VDD 0 sense_col_x40
* defined start of every latch: the three output latches opposite their bits, WBL at the
* opposite of BIT in a read run (0 in a write run), the other bit-9 columns' data latches at 0
.ic v(Q_1)={vnb} v(Q_0)={vb} v(Q_2)={vb} v(xwd.wbl)=0
.ic v(WBL_0)={vnb*(1-wonly)} v(WBL_1)={vnb*(1-wonly)} v(WBL_2)={vnb*(1-wonly)}
* cell 0 preload of a read run, column_x3's and the load columns' (benches/neighbour.py writes
* this line)
*PRELOAD
.control
* the sequencer's clock-to-out at this temperature (cells/levels/seq_delays.spice)
alterparam seq_temp = $temp
reset
set num_threads=1
if wonly gt 0.5
  save v(xnb.xk0.xc0.sn) v(xnb.xk1.xc0.sn) v(xnb.xk2.xc0.sn) v(WBL_1)
  let tstop = 13*tp
  tran 100p $&tstop
  let t_same = 10.9*tp
  let t_opp = 12.9*tp
  meas tran sn0_same_v find v(xnb.xk0.xc0.sn) at=$&t_same
  meas tran sn1_same_v find v(xnb.xk1.xc0.sn) at=$&t_same
  meas tran sn2_same_v find v(xnb.xk2.xc0.sn) at=$&t_same
  meas tran sn0_opp_v find v(xnb.xk0.xc0.sn) at=$&t_opp
  meas tran sn1_opp_v find v(xnb.xk1.xc0.sn) at=$&t_opp
  meas tran sn2_opp_v find v(xnb.xk2.xc0.sn) at=$&t_opp
  meas tran wbl_same_v find v(WBL_1) at=$&t_same
  meas tran wbl_opp_v find v(WBL_1) at=$&t_opp
  echo "sn0_same_v = $&sn0_same_v"
  echo "sn1_same_v = $&sn1_same_v"
  echo "sn2_same_v = $&sn2_same_v"
  echo "sn0_opp_v = $&sn0_opp_v"
  echo "sn1_opp_v = $&sn1_opp_v"
  echo "sn2_opp_v = $&sn2_opp_v"
  echo "wbl_same_v = $&wbl_same_v"
  echo "wbl_opp_v = $&wbl_opp_v"
else
  save v(RBL_0) v(RBL_1) v(RBL_2) v(VREF_E) v(Q_0) v(Q_1) v(Q_2) v(SAE_E) v(xnb.xk1.xc0.sn)
  let tstop = tr + 2.5*tp + tq
  tran 100p $&tstop 0 2n
  let v05 = 0.05*vdd_v
  let v10 = 0.1*vdd_v
  let v90 = 0.9*vdd_v
  let tlo = tr + 0.5*tp
  meas tran t_sae0 when v(SAE_E)=$&v05 rise=1 from=$&tlo
  meas tran t_on when v(SAE_E)=$&v10 rise=1 from=$&tlo
  meas tran t_off when v(SAE_E)=$&v90 fall=1 from=$&tlo
* the bitlines and VREF at sense-enable, before the StrongARMs' own edge kick (note 11)
  let tsae = t_sae0 - 20p
  meas tran rbl_v find v(RBL_1) at=$&tsae
  meas tran rbl0_v find v(RBL_0) at=$&tsae
  meas tran rbl2_v find v(RBL_2) at=$&tsae
  meas tran vref_v find v(VREF_E) at=$&tsae
  meas tran sn_v find v(xnb.xk1.xc0.sn) at=$&tsae
  meas tran q_v find v(Q_1) at=$&t_off
  meas tran q0_v find v(Q_0) at=$&t_off
  meas tran q2_v find v(Q_2) at=$&t_off
  let dist = v(RBL_1) - v(VREF_E)
  meas tran d_min min dist from=$&t_on to=$&t_off
  meas tran d_max max dist from=$&t_on to=$&t_off
  if bit gt 0.5
    let margin = (vref_v - rbl_v) * 1000
    let hold = -d_max * 1000
    let ok = q_v gt vdd_v/2
    let side = (q0_v lt vdd_v/2) and (q2_v lt vdd_v/2)
  else
    let margin = (rbl_v - vref_v) * 1000
    let hold = d_min * 1000
    let ok = q_v lt vdd_v/2
    let side = (q0_v gt vdd_v/2) and (q2_v gt vdd_v/2)
  end
  if ok lt 0.5
    let margin = -abs(margin)
  end
  echo "rbl_v = $&rbl_v"
  echo "rbl0_v = $&rbl0_v"
  echo "rbl2_v = $&rbl2_v"
  echo "vref_v = $&vref_v"
  echo "sn_v = $&sn_v"
  echo "margin_mv = $&margin"
  echo "hold_mv = $&hold"
  echo "one_ok = $&ok"
  echo "side_ok = $&side"
end
.endc
.end
