* wbl_latch: write-bitline data latch with its write driver (non-inverting: WBL = WD).
* A cross-coupled pair: the output inverter (MNA/MPA) drives WBL from the inner node WBLB, and a
* weak long-channel keeper inverter (MNK/MPK) feeds WBL back onto WBLB. While WCS is high a
* clocked inverter (MNW1/MNW2, MPW1/MPW2) drives WBLB from WD and overpowers the keeper; while WCS
* is low it is off and the keeper holds the word. The WCS-gated devices sit next to WBLB and the
* WD-gated ones at the rails, so a WD edge with WCS low reaches only the stacks' middle nodes.
* WBL load: 20 MW drains (about 5.6 fF) and about 40 um of wire (8 fF), about 14 fF.
* Currents below are from throwaway operating-point runs of the kit's devices at each corner's
* supply and temperature (tables/out was not yet written): L = 0.15 at |Vgs| = |Vds| = VDD gives
* nfet 344, pfet 107 uA/um at ss; stacks and keepers are quoted at a VDD/2 output.
.subckt wbl_latch WD WCS WBL VDD VSS
* WCS complement for the driver's PMOS side: fans out to one 2 um gate only.
XMPI WCSN WCS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNI WCSN WCS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Write driver, clocked inverter WD -> WBLB. Pulling WBLB up it fights the keeper's nfet 0.42/2:
* at WBLB = VDD/2 the 2/0.15 pfet stack gives 82 uA (ss) to 207 uA (ff) against the keeper's
* 17..30 uA, 4.2x or more at every corner. Pulling WBLB down it fights the keeper's pfet 0.42/1
* (6..17 uA): the 1/0.15 nfet stack gives 187..343 uA, 20x. The write time is the driver's.
XMPW1 PW WD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPW2 WBLB WCSN PW VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.42 pd=4.58 ps=4.42
XMNW2 WBLB WCS NW VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.21 pd=2.58 ps=2.42
XMNW1 NW WD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Keeper WBL -> WBLB: long channels keep it at a quarter of the driver or less at every corner;
* it only has to hold WBLB against junction leakage and WD's coupling through the off stacks.
XMPK WBLB WBL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNK WBLB WBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Output inverter WBLB -> WBL, into about 14 fF: nfet 1 um (about 340 uA at ss) and pfet 2 um
* (about 210 uA at ss): a full swing of 14 fF takes about 0.1 ns, so the write stays the driver's
* (WD to WBL within 10 %: 0.39 ns at ss, 0.32 ns at fs, benches/wbl_latch.sp).
XMPA WBL WBLB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA WBL WBLB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends wbl_latch
