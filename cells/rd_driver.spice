* rd_driver: tri-state driver of one column's bit onto RD[b]; RD = Q while RCS is high,
* high-Z while RCS is low. RD[b] is shared by 8 drivers (4 words x 2 halves).
* NAND/NOR form: one output PMOS (gate PG = NAND(Q, RCS)) and one output NMOS
* (gate NG = NOR(Q, RCSB)), each a single device, so the 7 idle drivers add only one
* drain of each to the bus. RCSB is made inside.
.subckt rd_driver Q RCS RD VDD VSS
* RCSB = not RCS (minimum inverter, loads only the NOR)
XPI RCSB RCS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNI RCSB RCS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PG = NAND(Q, RCS)
XPG1 PG Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPG2 PG RCS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG1 PG Q NPG VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XNG2 NPG RCS VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* NG = NOR(Q, RCSB)
XPN1 PPN Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPN2 NG RCSB PPN VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNN1 NG Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNN2 NG RCSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output stage onto the bus. Sense bench at ss (50 fF of wire, 2 fF flop input, 8 drivers),
* RCS 50 % to RD within 10 % of its rail: rise 0.72 ns (PMOS), fall 0.51 ns; budget 1.5 ns.
* PMOS twice the NMOS, not three times (pfet_01v8 ID/W is about a third of nfet_01v8's near
* |VGS| = 1.1 V, tables/out/gmid_*.txt): the rise is the slower edge but has 2x margin, and the
* 8 drivers' drains stay small on the bus (estimate about 1 fF a driver against 50 fF of wire).
XPO RD PG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNO RD NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rd_driver
