* A hand-made stand-in of the drawn column's flat extraction, row 0 and row 1 only (a test input
* of tests/test_trim.py, not an extraction): the nets as signoff's extraction names them.
.subckt column PRE_N SAE VREF RCS RD WD WCS RBL WBL Q RWL0 RWL1 WWL0 WWL1 VDD VSS
X16 xc0_x xc0_sn VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2562 pd=1.98 as=0.3528 ps=3.08 w=1.26 l=0.35
X17 xc1_x xc1_sn VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2562 pd=1.98 as=0.3528 ps=3.08 w=1.26 l=0.35
X97 RBL RWL0 xc0_x VSS sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.2562 ps=1.98 w=0.42 l=0.15
X98 RBL RWL1 xc1_x VSS sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.2562 ps=1.98 w=0.42 l=0.15
X99 xc0_sn WWL0 WBL VSS sky130_fd_pr__nfet_01v8 ad=0.285 pd=2.57 as=0.28 ps=2.56 w=1 l=0.15
X100 WBL WWL1 xc1_sn VSS sky130_fd_pr__nfet_01v8 ad=0.285 pd=2.57 as=0.28 ps=2.56 w=1 l=0.15
Cw74 RBL xc0_sn 9.96e-18
.ends column
