* sense_load: the other columns' read paths on VREF and SAE (review R10).
* sense_col is one column's read path as the macro has it: precharge, StrongARM on its own
* floating RBL, its outputs loaded by 1 fF each (a sense_latch input, as the macro's undrawn
* columns; the latch itself draws nothing from VREF or SAE), and one gain cell (row 0) on RBL;
* the other 19 cells and the drawn column's RBL wire are RBL's capacitor. The benches give its
* RWL, WWL and WBL copies of the bench column's (E sources; their gate load is on the wordline
* ladder, cells/levels/drives.spice), so every column stores and reads the bench's bit.
* The column benches carry the 39 (37) and 40 columns of the two halves as load copies,
* sense_col_x39 (x37) and sense_col_x40 (cells/levels/load_copies.spice, review R24);
* sense_half39 and sense_half40 hold them as separate instances (each StrongARM its own, note
* 02), which benches/load_eq_col.sp compares with the copies.
* Probes: xNAME.xoK.rbl (K = 1..40).
.subckt sense_col PRE_N SAE VREF RWL WWL WBL VDD VSS
Xpre PRE_N RBL VDD rbl_precharge
Xsa SAE RBL VREF OUTP OUTN VDD VSS strongarm
Colp OUTP VSS 1f
Coln OUTN VSS 1f
Xc WWL WBL RWL RBL VSS gc3t
* 19 idle cells, 0.292 fF each (power.py), and 8.71 fF of wire (the drawn column's extraction)
Crbl RBL VSS 14.26f
.ends sense_col

.subckt sense_half39 PRE_N SAE VREF RWL WWL WBL VDD VSS
Xo1 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo2 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo3 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo4 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo5 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo6 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo7 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo8 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo9 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo10 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo11 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo12 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo13 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo14 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo15 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo16 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo17 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo18 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo19 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo20 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo21 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo22 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo23 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo24 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo25 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo26 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo27 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo28 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo29 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo30 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo31 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo32 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo33 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo34 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo35 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo36 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo37 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo38 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
Xo39 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
.ends sense_half39

.subckt sense_half40 PRE_N SAE VREF RWL WWL WBL VDD VSS
Xh PRE_N SAE VREF RWL WWL WBL VDD VSS sense_half39
Xo40 PRE_N SAE VREF RWL WWL WBL VDD VSS sense_col
.ends sense_half40
