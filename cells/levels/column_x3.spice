* column_x3: three abutted columns, the middle one mirrored (architecture.md, "Column layout").
* Drawn by layout/column.py as the top cell column_x3 of build/gds/column.gds; this file is its
* LVS reference and the schematic that the neighbour bench simulates as its extraction. Its
* extraction holds the coupling between neighbouring bitlines that one column drawn alone cannot
* show (second review, case 2; review R19): neighbours meet WBL to WBL and VSS to VSS.
* The controls, wordlines and supplies run across on their lines and are shared, as the layout
* joins them by abutment; column k keeps its own RBL_k, WBL_k and Q_k (k = 0, 1, 2; 1 mirrored).
* Mirroring changes no connection: the three instances are the same `column`.
.subckt column_x3 PRE_N SAE VREF RCS RD WD WCS RBL_0 WBL_0 Q_0 RBL_1 WBL_1 Q_1 RBL_2 WBL_2 Q_2
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWL16 RWL17 RWL18 RWL19
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWL16 WWL17 WWL18 WWL19
+ VDD VSS
* left column, at x = 0
Xk0 PRE_N SAE VREF RCS RD WD WCS RBL_0 WBL_0 Q_0
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWL16 RWL17 RWL18 RWL19
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWL16 WWL17 WWL18 WWL19
+ VDD VSS column
* middle column, mirrored: meets column 0 at VSS and column 2 at WBL
Xk1 PRE_N SAE VREF RCS RD WD WCS RBL_1 WBL_1 Q_1
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWL16 RWL17 RWL18 RWL19
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWL16 WWL17 WWL18 WWL19
+ VDD VSS column
* right column, at x = 2 pitches
Xk2 PRE_N SAE VREF RCS RD WD WCS RBL_2 WBL_2 Q_2
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWL16 RWL17 RWL18 RWL19
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWL16 WWL17 WWL18 WWL19
+ VDD VSS column
.ends column_x3
