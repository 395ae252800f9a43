* gc3t_weak: BENCH FIXTURE, NOT A PRODUCT CELL. Used only by benches/weak_cell.py (inlined into its
* decks); it is not listed in the library and is never placed in the macro.
* Its devices and sizes MUST follow cells/gc3t.spice exactly (same nodes, w, l, ad, as, pd, ps);
* benches/weak_cell.py compares the two files and stops if they differ.
* It is gc3t with a voltage source in series with each gate: the device sees its gate voltage less
* dv, which is a threshold shift of +dv (gate-referred, the form of the kit's own mismatch term,
* delvto). dv > 0 makes a device weaker, dv < 0 stronger. Defaults are 0 (a nominal cell); the
* bench passes the worst-of-1600 shifts on the instance line (numbers in benches/weak_cell.py:
* sigma 20.4 mV for MW at 1.0/0.15, 7.75 mV for MS at 1.26/0.35, 55.4 mV for MR at 0.42/0.15,
* times 3.227: 65.9, 25.0 and 178.9 mV).
* The sources carry the gates' displacement current unchanged, so the overlap coupling of WWL and
* RWL, and MS's gate capacitance on SN, are those of gc3t.
.subckt gc3t_weak WWL WBL RWL RBL VSS dvw=0 dvs=0 dvr=0
* MW with its gate shift: GW = WWL - dvw
Vdvw WWL GW {dvw}
XMW SN GW WBL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MS with its gate shift: GS = SN - dvs (SN stays the storage node that benches probe)
Vdvs SN GS {dvs}
XMS X GS VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 ad=0.2646 as=0.3654 pd=1.68 ps=3.1
* MR with its gate shift: GR = RWL - dvr
Vdvr RWL GR {dvr}
XMR RBL GR X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=0.84
.ends gc3t_weak
