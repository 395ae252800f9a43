* ctl_buf: non-inverting buffer for one control line
* Ports: A from a sequencer flop, Y the line (PRE_N, SAE or RCS[w]), VDD, VSS
* Derivations: doc/blocks.md, ctl_buf
.subckt ctl_buf A Y VDD VSS
* input inverter 2/1: near minimum, light load on the flop
XP1 AN A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 AN A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output inverter 8/4: 4x the input, 150 fF in about 100 ps
XP2 Y AN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2 Y AN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ctl_buf
