* gc3t: 3T dual-port gain cell, all nfet_01v8.
* MW (gate WWL) writes WBL onto the storage node SN; MS (gate SN, source VSS) is the storage and
* read device; MR (gate RWL) connects MS's drain X to RBL. A stored one (SN high) discharges
* the precharged RBL. A one is stored at VDD - Vt(MW, body) less WWL and WBL feedthrough:
* 0.77 V at fs, 0.81 V at ss, 1.36 V at ff (benches/cell.sp).
* Device area about 0.06 + 0.29 + 0.06 um2 of gate; the cell fits the 6 um2 budget.
* Diffusion: a = w x 0.29 um where contacted, w x 0.21 um on the uncontacted node X.
.subckt gc3t WWL WBL RWL RBL VSS
* MW: minimum (0.42/0.15) so its overlap, the WWL and WBL feedthrough into SN, stays small
*   against MS's gate; its off current with the one on SN (Vgs = 0, Vds = 1.36 V, ff 85 C) is
*   about 8 pA, so a one droops 2.5 mV per 0.76 us line and 6.6 mV at 2 us on about 3 fF.
*   (In a sweep a 0.64/0.15 MW stored 0.81 V at fs, against 0.77 V, and drooped 3.4 mV a line at
*   ff; the margin does not need it, so MW stays minimum.)
XMW SN WWL WBL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MS: 0.84/0.35. At the weak one (Vgs = 0.77 V, Vds = 1 V, fs -20 C) the kit's 0.42 um wide
*   nfet has a much higher threshold than the 0.84 um one: 0.42/0.15 gives 0.20 uA, 0.84/0.15
*   1.44 uA; and at the slow corners the longer channel gains: 0.84/0.35 gives 2.04 uA (1.4x the
*   0.84/0.15 at fs, 1.15x at ss; at tt it is 0.8x, as tables/out/gmid_nfet_01v8.txt at tt, W =
*   2 um, also has L = 0.15 ahead near this VGS). 2 uA pulls an 18 fF RBL down over 1 V in 5 ns.
*   Its gate (about 2.5 fF at 8.4 fF/um2) is most of C_SN and dilutes the feedthrough: a one at
*   fs is 0.77 V here against 0.72 V with a 0.42/0.25 MS. Vt mismatch 3.4 mV um / sqrt(0.29 um2)
*   = 6.3 mV sigma.
XMS X SN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.1764 as=0.2436 pd=1.26 ps=2.26
* MR: minimum (0.42/0.15): its gate swings to full VDD, so it is never the limit of the stack;
*   a small drain keeps RBL's 20 drains at about 5.6 fF and X small, whose charge sharing is
*   most of an unread RBL's fall (27 mV at sf, 36 mV at ff); its off current with VDD across it
*   (under 20 pA at ff 85 C) is negligible against RBL.
XMR RBL RWL X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=0.84
.ends gc3t
