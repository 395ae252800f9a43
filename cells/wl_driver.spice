* wl_driver: wordline driver, WL = SEL AND EN
* Ports: SEL row select, EN the half's timing pulse, WL wordline, VDD, VSS
* Derivations: doc/blocks.md, wl_driver
.subckt wl_driver SEL EN WL VDD VSS
* NAND2 into the inverter's 8 um of gate (about 12 fF): the stack of two 2 um nfets drives like
* a 1 um nfet, about 340 uA at ss, and turns the inverter's pfet on (WL rise) in tens of ps; each
* 1 um pfet (about 107 uA at ss) turns the inverter's nfet on (WL fall) as EN falls.
XMPS WLN SEL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPE WLN EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNE WLN EN NS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.42 pd=4.58 ps=4.42
XMNS NS SEL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.42 as=0.58 pd=4.42 ps=4.58
* Inverter onto WL, two fingers each sharing the drain: pfet 6 um, nfet 2 um (the pfet gives a
* third of the nfet's current per um at ss). The hand estimate, 2.2 R C with R = 0.75 VDD / Idsat,
* gives about 280 ps into 66 fF; benches/wl_driver.sp measures 178 ps rise and 165 ps fall at the
* far end at ss (the estimate's R is pessimistic). 8/3 um gave 139/133 ps; 6/2 um leaves about 40 %
* of the 300 ps budget for the extracted wire and draws less from EN and the supply.
XMP WL WLN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.29 ps=6.58 m=2
XMN WL WLN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58 m=2
.ends wl_driver
