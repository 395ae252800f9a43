* column: one column of one half of poplar-line (architecture.md, "Organisation").
* 20 gain cells on one read bitline (RBL) and one write bitline (WBL); the read side is the
* PMOS precharge, the StrongARM against VREF, its NAND output latch and the tri-state RD driver;
* the write side is the data latch on WBL with its write driver.
* RBL, WBL and Q are ports so that benches can probe and preload them.
* Drawn by layout/column.py (3.84 um x 81.48 um); this file is its LVS reference and holds no
* wire: the benches simulate the extraction (signoff lists `column` with its layout), whose
* wire is RBL 8.71 fF and WBL 10.55 fF (signoff extract signoff/column.toml, 2026-12-23).
.subckt column PRE_N SAE VREF RCS RD WD WCS RBL WBL Q
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWL16 RWL17 RWL18 RWL19
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWL16 WWL17 WWL18 WWL19
+ VDD VSS
Xpre PRE_N RBL VDD rbl_precharge
Xsa SAE RBL VREF OUTP OUTN VDD VSS strongarm
Xol OUTP OUTN Q VDD VSS sense_latch
Xrd Q RCS RD VDD VSS rd_driver
Xwl WD WCS WBL VDD VSS wbl_latch
Xc0 WWL0 WBL RWL0 RBL VSS gc3t
Xc1 WWL1 WBL RWL1 RBL VSS gc3t
Xc2 WWL2 WBL RWL2 RBL VSS gc3t
Xc3 WWL3 WBL RWL3 RBL VSS gc3t
Xc4 WWL4 WBL RWL4 RBL VSS gc3t
Xc5 WWL5 WBL RWL5 RBL VSS gc3t
Xc6 WWL6 WBL RWL6 RBL VSS gc3t
Xc7 WWL7 WBL RWL7 RBL VSS gc3t
Xc8 WWL8 WBL RWL8 RBL VSS gc3t
Xc9 WWL9 WBL RWL9 RBL VSS gc3t
Xc10 WWL10 WBL RWL10 RBL VSS gc3t
Xc11 WWL11 WBL RWL11 RBL VSS gc3t
Xc12 WWL12 WBL RWL12 RBL VSS gc3t
Xc13 WWL13 WBL RWL13 RBL VSS gc3t
Xc14 WWL14 WBL RWL14 RBL VSS gc3t
Xc15 WWL15 WBL RWL15 RBL VSS gc3t
Xc16 WWL16 WBL RWL16 RBL VSS gc3t
Xc17 WWL17 WBL RWL17 RBL VSS gc3t
Xc18 WWL18 WBL RWL18 RBL VSS gc3t
Xc19 WWL19 WBL RWL19 RBL VSS gc3t
.ends column
