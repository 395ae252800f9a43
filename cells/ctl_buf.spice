* ctl_buf: non-inverting buffer that drives one control line of a half (PRE_N, REN/WEN enables are
* in wl_driver; this one drives PRE_N, SAE and RCS[w] from the sequencer's flops).
* The heaviest line is SAE: 40 StrongARM clock inputs and about 100 um of wire, near 150 fF.
* Stage ratio about 4 (FO4 at tt 66 ps, ss 92 ps: tables/out/corners.txt): the input inverter is
* near minimum (light load on the flop), the output inverter 4x it.
* PMOS twice the NMOS width for about equal edges (pfet_01v8 ID/W about half of nfet_01v8's at
* the same overdrive: tables/out/gmid_*.txt).
.subckt ctl_buf A Y VDD VSS
XP1 AN A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 AN A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output stage: 8/4 um drives 150 fF with about a 100 ps edge at tt
XP2 Y AN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2 Y AN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ctl_buf
