* rbl_precharge: read-bitline precharge of one column; PMOS on while PRE_N is low.
* Restores RBL from a full discharge to VDD. Sense bench (RBL = 20 gc3t cells, 8 fF of wire,
* the StrongARM input in reset with its input capacitor XC1 (review R11), this drain: 38.9 fF at
* ss, 39.4 fF at tt by charge over the swing), PRE_N 50 % to RBL at VDD - 10 mV: 2.52 ns at ss
* (1.62 V, -20 C, slow PMOS), 1.71 ns at tt. The precharge has 6 cycles between reads of a half
* (E6 to E4: 30 ns at 200 MHz, 24 ns at 250 MHz), so the device stays small. Before XC1
* (20.6..22.4 fF): 1.34 ns at ss, 0.88 ns at tt.
.subckt rbl_precharge PRE_N RBL VDD
* W = 0.6: 2.52 ns at ss of 24 ns (W = 1 gave 0.73 ns on a 21.6 fF RBL); the smaller device keeps
* its drain on RBL and PRE_N's gate load (40 a half) small
XMP RBL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends rbl_precharge
