* strongarm: StrongARM sense latch, NMOS input pair
* Ports: SAE enable (low resets), INP RBL, INN VREF, OUTP OUTN outputs (high in reset), VDD, VSS
* Derivations: doc/blocks.md, strongarm
.subckt strongarm SAE INP INN OUTP OUTN VDD VSS
* input pair 3/0.5: 4.7 mV pair sigma, gm/ID 8..15 at ss
XM1 DN INP S VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2 DP INN S VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* tail 0.42/0.4: weak and long, for a high first-phase gain
XM0 S SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* latch NMOS 1/0.3: 15.0 mV pair sigma, weight 0.21
XM3 OUTN OUTP DN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 OUTP OUTN DP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* latch PMOS 1/0.15: restores the high side, weight < 0.01
XM5 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset, minimum PMOS: nodes at VDD within 0.2 ns
XM7 OUTN SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8 OUTP SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM9 DN SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 DP SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* kick compensation 0.42/1: its charge cancels the pair's kick
XD1 SAE INP SAE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2 SAE INN SAE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* input capacitor 2/1.4: about 23 fF on RBL, for hold0
XC1 VSS INP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1.4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends strongarm
