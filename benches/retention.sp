poplar-line column read after a hold: retention bench (and the margin bench's read)
* architecture.md, bench "retention": one column with its 20 cells, precharge, StrongARM,
* output latch and data latch; the sense reference at a static code through its follower, with
* one more StrongARM on VREF for the other 79 of the macro, its input copying this RBL; it loads
* VREF as one, not 79 (the kit's device subcircuits ignore m=, note 02): review R4's full load is
* not yet in this bench (signoff/pending). Ideal control edges at the macro's schedule:
*   cycles 1..4  the data latch takes the opposite of BIT and all 20 cells are written with it
*   cycle 6      the data latch takes BIT; WWL0 high from edge 7 to edge 10 writes cell 0
*   cycle 11     the data latch takes the opposite of BIT and holds it (WBL opposite, R8)
*   hold THOLD after edge 10, then the read: precharge off and RWL0 on at edge E4, SAE at E5
*   (one period later), RWL0 off at E6.
* Prints one_ok (BIT = 1 and Q = 1, or BIT = 0 and Q = 0), margin_mv (VREF - RBL for a one,
* RBL - VREF for a zero, at SAE), rbl_v, vref_v, sn_v (storage node at the read, R8).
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
.csparam vdd_half={vdd/2}
.include $ROOT/cells/levels/column.spice
.include $ROOT/cells/levels/sense_ref.spice
VDD VDD 0 {vdd}
Vt0 T0 0 {vdd*(code-2*floor(code/2))}
Vt1 T1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 T2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 T3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 T4 0 {vdd*floor(code/16)}
Ib VDD IBIAS 10u
Xref T0 T1 T2 T3 T4 IBIAS VREF VDD 0 sense_ref
* data: WD takes BIT during cycle 6 only
Vwd WD 0 pwl(0 {vnb} {6*tp} {vnb} {6*tp+50p} {vb} {7*tp} {vb} {7*tp+50p} {vnb})
Vwcs WCS 0 pwl(0 0 {tp} 0 {tp+30p} {vdd} {tp+th} {vdd} {tp+th+30p} 0
+ {6*tp} 0 {6*tp+30p} {vdd} {6*tp+th} {vdd} {6*tp+th+30p} 0
+ {11*tp} 0 {11*tp+30p} {vdd} {11*tp+th} {vdd} {11*tp+th+30p} 0)
Vwwlo WWLO 0 pwl(0 0 {2*tp} 0 {2*tp+50p} {vdd} {5*tp} {vdd} {5*tp+50p} 0)
Vwwl0 WWL0 0 pwl(0 0 {7*tp} 0 {7*tp+50p} {vdd} {10*tp} {vdd} {10*tp+50p} 0)
Vrwl0 RWL0 0 pwl(0 0 {tr} 0 {tr+50p} {vdd} {tr+2*tp} {vdd} {tr+2*tp+50p} 0)
Vpre PRE_N 0 pwl(0 0 {tr} 0 {tr+50p} {vdd} {tr+2*tp} {vdd} {tr+2*tp+50p} 0)
Vsae SAE 0 pwl(0 0 {tr+tp} 0 {tr+tp+30p} {vdd} {tr+2*tp} {vdd} {tr+2*tp+30p} 0)
Vrcs RCS 0 0
Vrwlo RWLO 0 0
Crd RD 0 30f
Xcol PRE_N SAE VREF RCS RD WD WCS RBL WBL Q
+ RWL0 RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO
+ WWL0 WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO
+ VDD 0 column
* the stand-in for the other StrongARMs, behind the VREF wire (about 300 um: 300 ohm, 45 fF)
Einp INPL 0 RBL 0 1
Rvw VREF VREFL 300
Cvw VREFL 0 45f
Xsal SAE INPL VREFL OLP OLN VDD 0 strongarm
.ic v(Q)=0 v(WBL)=0
.control
set num_threads=1
save v(RBL) v(VREF) v(Q) v(SAE) v(xcol.xc0.sn) v(WBL)
let tstop = tr + 2.5*tp
tran 100p $&tstop
* RBL and VREF at sense-enable: the instant SAE starts to rise, before the StrongARM's own
* edge kick (note 11) moves either input
let tsae = tr + tp - 2p
meas tran rbl_v find v(RBL) at=$&tsae
meas tran vref_v find v(VREF) at=$&tsae
meas tran sn_v find v(xcol.xc0.sn) at=$&tsae
let tq = tr + 2*tp - 50p
meas tran q_v find v(Q) at=$&tq
if bit gt 0.5
  let margin = (vref_v - rbl_v) * 1000
  let ok = q_v gt vdd_half
else
  let margin = (rbl_v - vref_v) * 1000
  let ok = q_v lt vdd_half
end
echo "rbl_v = $&rbl_v"
echo "vref_v = $&vref_v"
echo "sn_v = $&sn_v"
echo "margin_mv = $&margin"
echo "one_ok = $&ok"
.endc
.end
