poplar-line column read after a hold: retention bench (and the margin bench's read)
* architecture.md, bench "retention": one column with its 20 cells, precharge, StrongARM,
* output latch and data latch; the sense reference at a static code through its follower and
* the macro's VREF feed to each half (150 ohm, 12 fF). On VREF and SAE, as in the macro
* (review R10): the other 79 columns' read paths, each StrongARM its own instance
* (cells/levels/sense_load.spice): 39 on this half's SAE and PRE_N, 40 on the other half's,
* whose sense comes 4 cycles before this one (and 4 after, beyond the run's end). Each half's SAE comes from
* ctl_buf over the half's 192 um of wire (28.8 fF), as in the macro.
* Schedule (ideal edges, except SAE):
*   cycles 1..4  the data latch takes the opposite of BIT and all 20 cells are written with it
*   cycle 6      the data latch takes BIT; WWL0 high from edge 7 to edge 10 writes cell 0
*   cycle 11     the data latch takes the opposite of BIT and holds it (WBL opposite, R8)
*   hold THOLD after edge 10, then the read: precharge off and RWL0 on at edge E4, SAE's
*   buffer input at E5 (one period later), RWL0 off at E6; the other half the same 4 cycles
*   earlier. The run ends half a cycle after SAE falls.
* The output latch starts opposite BIT (review R12): Q must be set by this sense.
* Prints (SAE's start is its 5 % crossing; "SAE high" is from 10 % rising to 90 % falling):
*   one_ok     1 when Q = BIT just before SAE falls
*   margin_mv  VREF - RBL for a one, RBL - VREF for a zero, 20 ps before SAE's start;
*              made negative when Q is wrong
*   hold_mv    the least distance on BIT's side of VREF while SAE is high (review R11)
*   rbl_v, vref_v, sn_v (storage node of cell 0), sae_rise_ps (10..90 %)
*   q_vref_fc, q_sae_fc    charge drawn by this half's 40 StrongARMs from VREF and SAE, SAE's
*              start to its 50 % fall; q_vref1_fc, q_sae1_fc the same for this column's alone
.param fclk=200e6
.param tp={1/fclk}
.param th={0.45*tp}
.param thold=2u
.param code=16
.param bit=1
.param tr={10*tp+thold}
.param vb={vdd*bit}
.param vnb={vdd*(1-bit)}
.csparam tr={tr}
.csparam tp={tp}
.csparam bit={bit}
.csparam vdd_v={vdd}
.include $ROOT/cells/levels/column.spice
.include $ROOT/cells/levels/sense_ref.spice
.include $ROOT/cells/levels/sense_load.spice
* time step (note 42): the hold is quiet, so the transient may step up to 2 ns there; over the
* other half's sense and over this one, to the run's end, these sources' corners put a breakpoint
* every 50 ps (the figures then agree with a run stepped at 20 ps throughout)
Vgrid GRID 0 pulse(0 1m {tr-3*tp-100p} 50p 50p 50p 200p 31)
Rgrid GRID 0 1meg
Vgrid2 GRID2 0 pulse(0 1m {tr+tp-100p} 50p 50p 50p 200p 38)
Rgrid2 GRID2 0 1meg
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
Rvref_o VREF VREF_O 150
Cvref_o VREF_O 0 12f
* data: WD takes BIT during cycle 6 only
Vwd WD 0 pwl(0 {vnb} {6*tp} {vnb} {6*tp+50p} {vb} {7*tp} {vb} {7*tp+50p} {vnb})
Vwcs WCS 0 pwl(0 0 {tp} 0 {tp+30p} {vdd} {tp+th} {vdd} {tp+th+30p} 0
+ {6*tp} 0 {6*tp+30p} {vdd} {6*tp+th} {vdd} {6*tp+th+30p} 0
+ {11*tp} 0 {11*tp+30p} {vdd} {11*tp+th} {vdd} {11*tp+th+30p} 0)
* the other columns' write bitline: BIT while cell 0 is written, the opposite before and after
Vwblx WBLX 0 pwl(0 {vnb} {6*tp+th} {vnb} {6*tp+th+50p} {vb} {11*tp+th} {vb} {11*tp+th+50p} {vnb})
Vwwlo WWLO 0 pwl(0 0 {2*tp} 0 {2*tp+50p} {vdd} {5*tp} {vdd} {5*tp+50p} 0)
Vwwl0 WWL0 0 pwl(0 0 {7*tp} 0 {7*tp+50p} {vdd} {10*tp} {vdd} {10*tp+50p} 0)
* this half
Vrwl0 RWL0 0 pwl(0 0 {tr} 0 {tr+50p} {vdd} {tr+2*tp} {vdd} {tr+2*tp+50p} 0)
Vpre PRE_N 0 pwl(0 0 {tr} 0 {tr+50p} {vdd} {tr+2*tp} {vdd} {tr+2*tp+50p} 0)
Vsae SAE_IN 0 pwl(0 0 {tr+tp} 0 {tr+tp+30p} {vdd} {tr+2*tp} {vdd} {tr+2*tp+30p} 0)
Xbsae SAE_IN SAE_E VDD 0 ctl_buf
Csae_e SAE_E 0 28.8f
* ammeters: the half's 40 StrongARMs (Vm*), this column's alone (Vm*1)
Vmsae SAE_E SAE_L 0
Vmsae1 SAE_L SAE_D 0
Vmvref VREF_E VREF_L 0
Vmvref1 VREF_L VREF_D 0
Vrcs RCS 0 0
Vrwlo RWLO 0 0
Crd RD 0 30f
Xcol PRE_N SAE_D VREF_D RCS RD WD WCS RBL WBL Q
+ RWL0 RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO
+ WWL0 WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO
+ VDD 0 column
Xle PRE_N SAE_L VREF_L RWL0 WWL0 WBLX VDD 0 sense_half39
* the other half: reads 4 cycles before this half (its next read, 4 cycles after, comes
* after this run's end)
Vrwlo0 RWL0_O 0 pwl(0 0 {tr-4*tp} 0 {tr-4*tp+50p} {vdd} {tr-2*tp} {vdd} {tr-2*tp+50p} 0)
Vpreo PRE_N_O 0 pwl(0 0 {tr-4*tp} 0 {tr-4*tp+50p} {vdd} {tr-2*tp} {vdd} {tr-2*tp+50p} 0)
Vsaeo SAE_IN_O 0 pwl(0 0 {tr-3*tp} 0 {tr-3*tp+30p} {vdd} {tr-2*tp} {vdd} {tr-2*tp+30p} 0)
Xbsaeo SAE_IN_O SAE_O VDD 0 ctl_buf
Csae_o SAE_O 0 28.8f
Xlo PRE_N_O SAE_O VREF_O RWL0_O WWL0 WBLX VDD 0 sense_half40
* defined start of the latches: this column's output latch opposite BIT, its data latch at 0
.ic v(Q)={vnb} v(WBL)=0
.control
set num_threads=1
save v(RBL) v(VREF_D) v(Q) v(SAE_E) v(xcol.xc0.sn) i(Vmsae) i(Vmsae1) i(Vmvref) i(Vmvref1)
let tstop = tr + 2.5*tp
tran 100p $&tstop 0 2n
let v05 = 0.05*vdd_v
let v10 = 0.1*vdd_v
let v50 = 0.5*vdd_v
let v90 = 0.9*vdd_v
let tlo = tr + 0.5*tp
meas tran t_sae0 when v(SAE_E)=$&v05 rise=1 from=$&tlo
meas tran t_on when v(SAE_E)=$&v10 rise=1 from=$&tlo
meas tran t_r90 when v(SAE_E)=$&v90 rise=1 from=$&tlo
meas tran t_off when v(SAE_E)=$&v90 fall=1 from=$&tlo
meas tran t_f50 when v(SAE_E)=$&v50 fall=1 from=$&tlo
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
echo "q_vref_fc = $&q_vref"
echo "q_vref1_fc = $&q_vref1"
echo "q_sae_fc = $&q_sae"
echo "q_sae1_fc = $&q_sae1"
.endc
.end
