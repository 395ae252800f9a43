* rbl_precharge: read-bitline precharge of one column; PMOS on while PRE_N is low.
* Restores RBL from a full discharge to VDD. Sense bench (RBL = 20 gc3t cells, 8 fF of wire,
* the StrongARM input in reset, this drain: 20.6..22.4 fF by charge over the corners), PRE_N 50 %
* to RBL at VDD - 10 mV: 1.34 ns at ss (1.62 V, -20 C, slow PMOS), 0.88 ns at tt; budget about
* 2 ns at ss, so about 1.5 ns at 25 fF. The precharge has 6 cycles (30 ns) between reads of a half.
.subckt rbl_precharge PRE_N RBL VDD
* W = 0.6: 1.34 ns at ss (W = 1 gave 0.73 ns on a 21.6 fF RBL); the smaller device keeps its
* drain on RBL and PRE_N's gate load (40 a half) small
XMP RBL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends rbl_precharge
