* sense_latch: NAND SR output latch of one column.
* S_N = OUTP of the StrongARM (low sets Q = 1), R_N = OUTN (low resets Q = 0);
* both high (StrongARM in reset) holds Q. Q = the bit read (1 = stored one).
* Each input drives the BOTTOM NMOS of its NAND stack (source at VSS) and one PMOS.
* That NMOS is on with its drain at 0 V whatever the latch holds, so each StrongARM output
* sees the same gate load in both states. With the input on the top NMOS the load
* depended on the state (the on stack's input is inverted, the off stack's is not) and
* the StrongARM showed +-12 mV of hysteresis toward the held bit (notes/10).
* Q drives one rd_driver input (about 2 fF) plus local wire; sizes near minimum are enough:
* Q crosses mid-rail 0.26 ns after OUTP does at ss (0.12 ns at tt; OUTP's own fall is slow
* behind the StrongARM's weak tail), inside the 0.78 ns SAE-to-Q of the sense bench at ss.
* Wider NMOS would load the StrongARM outputs more for little gain.
.subckt sense_latch S_N R_N Q VDD VSS
* NAND A: Q = NAND(S_N, QB)
XPA Q S_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two in series: 0.64 each pulls Q down about as fast as one 0.42 PMOS pulls it up
XNA NA S_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XNB Q QB NA VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* NAND B: QB = NAND(R_N, Q), the mirror image
XPC QB R_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC NB R_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XND QB Q NB VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends sense_latch
