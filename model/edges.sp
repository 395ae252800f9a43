poplar-line model: the read's edges on RBL and VREF, with no read current
* The margin bench's read (benches/retention.sp) without its write and its hold: the column (the
* drawn one's extraction where the sign-off netlist holds it), the reference through its
* follower with the macro's VREF feed, the other 79 read paths as load copies, every line driven
* through the IP's own drivers as there, the other half's read 4 cycles before this one. Every
* storage node of the column starts at 0 V, so its cells draw no read current; the load copies'
* cells hold the bit (SN at sn_load), as the margin bench's load columns do.
* An operating point first: VREF at the code (vref_dcN; model/vref.sp gives all 32 codes).
* At SAE's start (its 5 % crossing, less 20 ps, as benches/retention.sp) prints rbl_step_v (RBL less
* VDD), vref_v and
* t_read_s (from RWL0's 50 % rise).
.param fclk=200e6
.param tp={1/fclk}
.param code=16
.param bit=0
.param sn_load=0
.param tr={6*tp}
.param tcq=0.95n
.param tq={tcq+10p}
.csparam tr={tr}
.csparam tp={tp}
.csparam tq={tq}
.csparam vdd_v={vdd}
.include $ROOT/cells/levels/column.spice
.include $ROOT/cells/levels/sense_ref.spice
.include $ROOT/cells/levels/load_copies.spice
.include $ROOT/cells/levels/drives.spice
VDD VDD 0 {vdd}
Vt0 T0 0 {vdd*(code-2*floor(code/2))}
Vt1 T1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 T2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 T3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 T4 0 {vdd*floor(code/16)}
Ib VDD IBIAS 10u
Xref T0 T1 T2 T3 T4 IBIAS VREF VDD 0 sense_ref
Rvref_e VREF VREF_E 150
Cvref_e VREF_E 0 12f
Xvw_e VREF_E 0 vref_wire_d1
Rvref_o VREF VREF_O 150
Cvref_o VREF_O 0 12f
Xvw_o VREF_O 0 vref_wire_d0
* no write: data and word select low, WCS's clock low
Xwd 0 WD VDD 0 wd_line_d1
Xwcs 0 0 WCS VDD 0 wcs_line_d1
Xwwl0 0 0 WWL0 VDD 0 wwl_line_d1
Xwwlx 0 0 WWLO VDD 0 wwl_rows19_d1
* this half's read: REN and PRE_N from E(tr) to E(tr+2tp), SAE from E(tr+tp)
Vsren S_REN 0 pwl(0 0 {tr+tq} 0 {tr+tq+30p} {vdd} {tr+2*tp+tq} {vdd} {tr+2*tp+tq+30p} 0)
Vsrsel0 S_RSEL0 0 pwl(0 0 {tr-4*tp+tq} 0 {tr-4*tp+tq+30p} {vdd})
Vspre S_PRE_N 0 pwl(0 0 {tr+tq} 0 {tr+tq+30p} {vdd} {tr+2*tp+tq} {vdd} {tr+2*tp+tq+30p} 0)
Vssae S_SAE 0 pwl(0 0 {tr+tp+tq} 0 {tr+tp+tq+30p} {vdd} {tr+2*tp+tq} {vdd} {tr+2*tp+tq+30p} 0)
* the other half, 4 cycles earlier
Vsreno S_REN_O 0 pwl(0 0 {tr-4*tp+tq} 0 {tr-4*tp+tq+30p} {vdd} {tr-2*tp+tq} {vdd} {tr-2*tp+tq+30p} 0)
Vsrsel0o S_RSEL0_O 0 {vdd}
Vspreo S_PRE_N_O 0 pwl(0 0 {tr-4*tp+tq} 0 {tr-4*tp+tq+30p} {vdd} {tr-2*tp+tq} {vdd} {tr-2*tp+tq+30p} 0)
Vssaeo S_SAE_O 0 pwl(0 0 {tr-3*tp+tq} 0 {tr-3*tp+tq+30p} {vdd} {tr-2*tp+tq} {vdd} {tr-2*tp+tq+30p} 0)
Xrwl0 S_RSEL0 S_REN RWL0 VDD 0 rwl_line_d1
Xrwlx 0 S_REN RWLO VDD 0 rwl_rows19_d1
Xpre S_PRE_N PRE_N VDD 0 pre_n_line_d1
Xsae S_SAE SAE_E VDD 0 sae_line_d1
Xrcs 0 RCS VDD 0 ctl_buf
Crd RD 0 30f
Xcol PRE_N SAE_E VREF_E RCS RD WD WCS RBL WBL Q
+ RWL0 RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO
+ WWL0 WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO WWLO
+ VDD 0 column
Erwlc RWLC 0 RWL0 0 1
Ewwlc WWLC 0 WWL0 0 1
Ewblc WBLC 0 WBL 0 1
Xle PRE_N SAE_E VREF_E RWLC WWLC WBLC VDD 0 sense_col_x39
Xrwlo S_RSEL0_O S_REN_O RWL0_O VDD 0 rwl_line_d0
Erwlco RWLCO 0 RWL0_O 0 1
Xpreo S_PRE_N_O PRE_N_O VDD 0 pre_n_line_d0
Xsaeo S_SAE_O SAE_O VDD 0 sae_line_d0
Xlo PRE_N_O SAE_O VREF_O RWLCO WWLC WBLC VDD 0 sense_col_x40
.ic v(Q)={vdd*(1-bit)} v(WBL)={vdd*(1-bit)} v(xwd.wbl)=0 v(xle.c_sn)={sn_load} v(xlo.c_sn)={sn_load} SN_ICS
.control
set num_threads=1
DC_LINES
save v(RBL) v(VREF_E) v(SAE_E) v(RWL0)
let tstop = tr + tp + tq + 1n
* step ceiling 100 ps (note 99: the parameters within 0.7 mV of 50 ps)
tran 20p $&tstop 0 100p
let v05 = 0.05*vdd_v
let v50 = 0.5*vdd_v
let tlo = tr + 0.5*tp
meas tran t_sae0 when v(SAE_E)=$&v05 rise=1 from=$&tlo
meas tran t_rw50 when v(RWL0)=$&v50 rise=1 from=$&tr
let tsae = t_sae0 - 20p
meas tran rbl_v find v(RBL) at=$&tsae
meas tran vref_v find v(VREF_E) at=$&tsae
let t_read = tsae - t_rw50
let rbl_step = rbl_v - vdd_v
echo "rbl_step_v = $&rbl_step"
echo "vref_v = $&vref_v"
echo "t_read_s = $&t_read"
.endc
.end
