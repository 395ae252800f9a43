* rbl_precharge: read-bitline precharge of one column
* Ports: PRE_N precharge while low, RBL read bitline, VDD
* Derivations: doc/blocks.md, rbl_precharge
.subckt rbl_precharge PRE_N RBL VDD
* W = 0.6: 2.52 ns at ss of 24 ns, small loads
XMP RBL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends rbl_precharge
