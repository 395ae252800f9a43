* wl_driver: wordline driver, WL = SEL AND EN
* Ports: SEL row select, EN the half's timing pulse, WL wordline, VDD, VSS
* Derivations: doc/blocks.md, wl_driver
.subckt wl_driver SEL EN WL VDD VSS
* NAND2: SEL on top, EN at the output side
* 1 um: pulls WLN up as SEL falls
XMPS WLN SEL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: turns the inverter's nfet on as EN falls
XMPE WLN EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 um stack: drives like 1 um, ~340 uA at ss
XMNE WLN EN NS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.42 pd=4.58 ps=4.42
XMNS NS SEL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.42 as=0.58 pd=4.42 ps=4.58
* output inverter, two fingers each (m=2), sharing the drain
* 2 x 3 um: 178 ps far-end rise at ss (budget 300)
XMP WL WLN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.29 ps=6.58 m=2
* 2 x 1 um: a third of the pfet's width, 165 ps fall at ss
XMN WL WLN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58 m=2
.ends wl_driver
