* wbl_latch: write-bitline data latch and write driver
* Ports: WD data, WCS write enable (high writes WD), WBL write bitline (= WD), VDD, VSS
* Derivations: doc/blocks.md, wbl_latch
.subckt wbl_latch WD WCS WBL VDD VSS
* WCS complement: drives one 2 um gate
XMPI WCSN WCS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNI WCSN WCS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* write driver WD -> WBLB: 4.2x the keeper or more
XMPW1 PW WD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPW2 WBLB WCSN PW VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.42 pd=4.58 ps=4.42
XMNW2 WBLB WCS NW VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.21 pd=2.58 ps=2.42
XMNW1 NW WD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* keeper WBL -> WBLB: long channels, a quarter of the driver
XMPK WBLB WBL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNK WBLB WBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output inverter WBLB -> WBL: 14 fF in about 0.1 ns
XMPA WBL WBLB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA WBL WBLB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends wbl_latch
