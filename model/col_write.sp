poplar-line model: write level, WBL's turn and the read lift on the column
* The column (the drawn one's extraction where the sign-off netlist holds it) with its wordlines
* of rows 0 and 1 driven through the IP's own wl_driver and the critical column's wire
* (cells/levels/drives.spice), its data latch written from ideal WD and WCS, RBL held by a
* source (PRE_N high), SAE low:
*   row 0 takes a one (WWL0 for 3 cycles), then WBL turns to 0;
*   row 1 takes a zero (WWL1 for 3 cycles), then WBL turns to VDD;
*   RWL0 rises with RBL at VDD, then RBL is ramped to 0 V in 4 ns (written with wrdata: RBL,
*   SN0); RWL0 falls, RBL returns to VDD; the same for row 1 with RWL1.
* Prints SN of each row 1 ns after its WWL falls (write1_v, write0_v), after WBL's turn
* (turn1_v, turn0_v), just before its RWL rises (pre1_v, pre0_v: row 0 has seen WBL turn back
* to VDD for row 1's turn) and 4.5 ns after (read1_v, read0_v); the lift is read against pre.
.param tp=5n
.param tq=0.96n
.csparam vdd_v={vdd}
.include $ROOT/cells/levels/column.spice
.include $ROOT/cells/levels/drives.spice
VDD VDD 0 {vdd}
* data latch: WD and WCS ideal; WCS high 2 ns at 1, 26 and 56 ns
Vwd WD 0 pwl(0 {vdd} 25n {vdd} 25.03n 0 55n 0 55.03n {vdd})
Vwcs WCS 0 pwl(0 0 1n 0 1.03n {vdd} 3n {vdd} 3.03n 0 26n 0 26.03n {vdd} 28n {vdd} 28.03n 0
+ 56n 0 56.03n {vdd} 58n {vdd} 58.03n 0)
* write wordlines through wl_driver: row 0 from 5 to 20 ns, row 1 from 35 to 50 ns
Vwen S_WEN 0 pwl(0 0 5n 0 5.03n {vdd} 20n {vdd} 20.03n 0 35n 0 35.03n {vdd} 50n {vdd} 50.03n 0)
Vws0 S_WS0 0 pwl(0 {vdd} 30n {vdd} 30.03n 0)
Vws1 S_WS1 0 pwl(0 0 30n 0 30.03n {vdd})
Xwwl0 S_WS0 S_WEN WWL0 VDD 0 wwl_line_d1
Xwwl1 S_WS1 S_WEN WWL1 VDD 0 wwl_line_d1
* read wordlines: row 0 from 65 to 76 ns, row 1 from 80 to 91 ns
Vren S_REN 0 pwl(0 0 65n 0 65.03n {vdd} 76n {vdd} 76.03n 0 80n 0 80.03n {vdd} 91n {vdd} 91.03n 0)
Vrs0 S_RS0 0 pwl(0 {vdd} 78n {vdd} 78.03n 0)
Vrs1 S_RS1 0 pwl(0 0 78n 0 78.03n {vdd})
Xrwl0 S_RS0 S_REN RWL0 VDD 0 rwl_line_d1
Xrwl1 S_RS1 S_REN RWL1 VDD 0 rwl_line_d1
* RBL: VDD, ramped to 0 V over 70..74 ns and 85..89 ns
Vrbl RBL 0 pwl(0 {vdd} 70n {vdd} 74n 0 77n 0 78n {vdd} 85n {vdd} 89n 0 90n 0)
Vpre PRE_N 0 {vdd}
Vsae SAE 0 0
Vref VREF 0 {0.8*vdd}
Vrcs RCS 0 0
Crd RD 0 30f
Xcol PRE_N SAE VREF RCS RD WD WCS RBL WBL Q
+ RWL0 RWL1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ WWL0 WWL1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ VDD 0 column
.ic v(WBL)=0 v(Q)=0 v(xcol.xc0.sn)=0 v(xcol.xc1.sn)={vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(RBL) v(xcol.xc0.sn) v(xcol.xc1.sn) v(WWL0) v(WWL1)
tran 20p 92n 0 50p
let v50 = 0.5*vdd_v
meas tran t_f0 when v(WWL0)=$&v50 fall=1
meas tran t_f1 when v(WWL1)=$&v50 fall=1
let t_w0 = t_f0 + 1n
let t_w1 = t_f1 + 1n
meas tran w1 find v(xcol.xc0.sn) at=$&t_w0
meas tran w0 find v(xcol.xc1.sn) at=$&t_w1
meas tran h1 find v(xcol.xc0.sn) at=34n
meas tran h0 find v(xcol.xc1.sn) at=64n
meas tran p1 find v(xcol.xc0.sn) at=64.5n
meas tran p0 find v(xcol.xc1.sn) at=79.5n
meas tran r1 find v(xcol.xc0.sn) at=69.5n
meas tran r0 find v(xcol.xc1.sn) at=84.5n
echo "write1_v = $&w1"
echo "write0_v = $&w0"
echo "turn1_v = $&h1"
echo "turn0_v = $&h0"
echo "pre1_v = $&p1"
echo "pre0_v = $&p0"
echo "read1_v = $&r1"
echo "read0_v = $&r0"
let rb = v(RBL)
let sn0 = v(xcol.xc0.sn)
let sn1 = v(xcol.xc1.sn)
wrdata col_write.txt rb sn0 sn1
.endc
.end
