* sense_latch: NAND SR output latch of one column
* Ports: S_N set (OUTP; low sets Q), R_N reset (OUTN; low clears Q), Q bit read, VDD, VSS
* Derivations: doc/blocks.md, sense_latch
.subckt sense_latch S_N R_N Q VDD VSS
* NAND A: Q = NAND(S_N, QB)
* PMOS minimum: Q drives one rd_driver input
XPA Q S_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.64 in series, as one 0.42 PMOS; S_N at the bottom (note 10)
XNA NA S_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XNB Q QB NA VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* NAND B: QB = NAND(R_N, Q)
* PMOS minimum, as NAND A
XPC QB R_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.64 in series; R_N at the bottom, as NAND A
XNC NB R_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XND QB Q NB VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends sense_latch
