* gc3t: 3T dual-port gain cell, all nfet_01v8.
* MW (gate WWL) writes WBL onto the storage node SN; MS (gate SN, source VSS) is the storage and
* read device; MR (gate RWL) connects MS's drain X to RBL. A stored one (SN high) discharges
* the precharged RBL. A one is stored at VDD - Vt(MW, body) less WWL and WBL feedthrough:
* 0.83 V at fs, 0.84 V at ss, 1.34 V at ff (benches/cell.sp).
* Sizes are set by the worst of the macro's 1600 cells (benches/weak_cell.py, note 51): the kit's
* threshold sigma is 3.356 mV um / sqrt(W L) times a size factor (4.15 at 0.42/0.15), and the
* worst of 1600 is 3.227 sigma. With MS and MR nominal a one misreads at fs once MW's threshold is
* about 90 mV high, so MW is sized for its sigma and MS with it.
* Device area about 0.15 + 0.44 + 0.06 um2 of gate; the cell fits the 6 um2 budget.
* Diffusion: a = w x 0.29 um where contacted, w x 0.21 um on the uncontacted node X.
.subckt gc3t WWL WBL RWL RBL VSS
* MW: 1.0/0.15, for mismatch: 20.4 mV threshold sigma (size factor 2.36; 55.4 mV at 0.42/0.15),
*   66 mV at the worst of 1600 (179 mV at 0.42/0.15, which wrote the weak cell's one too low to
*   read at ss and fs). The wider device also has a lower threshold in the kit (narrow-width
*   effect), so a nominal one is 0.83 V at fs against 0.77 V at 0.42/0.15. Short, so the one
*   stays high; its leakage with the one on SN and WBL at 0 (ff, 85 C) droops a one 4.7 mV per
*   0.76 us line and 12.3 mV at 2 us (budget 150 mV and 350 mV). Costs: its overlap and drain
*   load WWL and WBL (wl_driver bench ss: WWL rise 243 ps against 178 ps; wbl_latch bench ss:
*   write 0.44 ns against 0.39 ns, of 1.2 ns).
XMW SN WWL WBL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MS: 1.26/0.35. At the weak one (Vgs about 0.8 V, fs -20 C) MS conducts near threshold, where
*   RBL's fall in 5 ns is steep in its threshold: 1.26 um gives 1.5x the current of 0.84 um and
*   7.75 mV threshold sigma (size factor 1.53), 25 mV at the worst of 1600 against 35 mV at
*   0.84/0.35. With MW 1.0/0.15 and a 0.84/0.35 MS the worst cell read its one at fs by only 2 mV
*   (weak_cell bench); with this MS by 734 mV (before XC1 doubled RBL's capacitance; 248 mV at
*   fs with it, 218 mV after the 30 mV offset allowance). The long channel gains at the slow corners (note 20:
*   0.84/0.35 gives 1.4x the current of 0.84/0.15 at fs; at tt it is 0.8x, as
*   tables/out/gmid_nfet_01v8.txt at tt, W = 2 um, also has L = 0.15 ahead near this VGS).
*   Its gate (about 3.7 fF at 8.4 fF/um2) is most of C_SN and dilutes MW's larger feedthrough.
*   Its larger drain X shares more charge into an unread RBL: 57 mV at ff, 42 mV at sf (cell bench),
*   inside the zero's margin (margin bench: 287 mV at sf, 350 mV at ff).
XMS X SN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 ad=0.2646 as=0.3654 pd=1.68 ps=3.1
* MR: minimum (0.42/0.15): its gate swings to full VDD, so it is never the limit of the stack: at
*   its worst-of-1600 shift (55.4 mV sigma, 179 mV) the worst cell reads with 734 mV at fs (before XC1), and a
*   0.84/0.15 MR (24.3 mV sigma) gave 726 mV, no better, at twice the RWL gate load. A small
*   drain keeps RBL's 20 drains at about 5.6 fF; its off current with VDD across it (under 20 pA
*   at ff 85 C) is negligible against RBL.
XMR RBL RWL X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=0.84
.ends gc3t
