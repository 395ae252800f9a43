* ref_ota: 5T OTA of the reference follower
* Ports: INP + input (the tap), INN - input (OUT in the follower), OUT, IBIAS 10 uA in, VDD, VSS
* Derivations: doc/blocks.md, ref_ota
.subckt ref_ota INP INN OUT IBIAS VDD VSS
* bias diode: eight 1/2 units at 1.25 uA/um, L = 2 for matching
XMB1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode unit 1 of 8 (separate instances: mirror matching)
XMB2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode unit 2 of 8 (separate instances: mirror matching)
XMB3 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode unit 3 of 8 (separate instances: mirror matching)
XMB4 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode unit 4 of 8 (separate instances: mirror matching)
XMB5 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode unit 5 of 8 (separate instances: mirror matching)
XMB6 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode unit 6 of 8 (separate instances: mirror matching)
XMB7 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode unit 7 of 8 (separate instances: mirror matching)
XMB8 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode unit 8 of 8 (separate instances: mirror matching)
* tail: one unit, 1.25 uA, saturated at every code
XMT TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tail unit
* input pair 15/5: weak inversion for gain, 0.4 mV sigma
XM1 D1 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=15.87 ps=15.87 ; pair, + input (mirror diode side)
XM2 OUT INN TAIL VSS sky130_fd_pr__nfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=15.87 ps=15.87 ; pair, - input (output side)
* lvt mirror 45/7: low VSG at ss, M4 saturated at the top code
XM3 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=45 l=7 ad=13.05 as=13.05 pd=45.87 ps=45.87 ; mirror diode
XM4 OUT D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=45 l=7 ad=13.05 as=13.05 pd=45.87 ps=45.87 ; mirror output
.ends ref_ota
