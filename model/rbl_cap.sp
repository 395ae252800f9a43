poplar-line model: the read bitline's capacitance against its voltage
* The column (the drawn one's extraction where the sign-off netlist holds it) with its ports on
* ideal levels: precharged to VDD until 1 ns, then PRE_N high, every RWL and WWL low, SAE low,
* VREF at 0.8 VDD, every storage node at 0 V, and 10 uA drawn from RBL until it nears 0 V.
* C(V) = I / |dV/dt| is written with wrdata (RBL, time).
.param isink=10u
VDD VDD 0 {vdd}
Vpre PRE_N 0 pwl(0 0 0.9n 0 1n {vdd})
Vref VREF 0 {0.8*vdd}
Vsae SAE 0 0
Vrcs RCS 0 0
Vwd WD 0 0
Vwcs WCS 0 0
Vlo LO 0 0
Isink RBL 0 pwl(0 0 1.5n 0 1.51n {isink})
Xcol PRE_N SAE VREF RCS RD WD WCS RBL WBL Q
+ LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO
+ LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO
+ VDD 0 column
Crd RD 0 30f
.ic v(WBL)=0 v(Q)=0 SN_ICS
.csparam vdd_v={vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(RBL)
let tstop = 1.5n + 60f * vdd_v / 10u
tran 5p $&tstop 0 5p
let vrbl = v(RBL)
wrdata rbl_cap.txt vrbl
.endc
.end
