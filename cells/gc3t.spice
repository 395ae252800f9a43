* gc3t: 3T dual-port gain cell, all nfet_01v8
* Ports: WWL write wordline, WBL write bitline, RWL read wordline, RBL read bitline, VSS ground
* Derivations: doc/blocks.md, gc3t
.subckt gc3t WWL WBL RWL RBL VSS
* MW 1.0/0.15: threshold sigma of the worst of 1600
XMW SN WWL WBL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MS 1.26/0.35: a weak one's read current at fs
XMS X SN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 ad=0.2646 as=0.3654 pd=1.68 ps=3.1
* MR minimum: full-swing gate, never the stack's limit
XMR RBL RWL X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=0.84
.ends gc3t
