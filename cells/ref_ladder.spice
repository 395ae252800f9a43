* ref_ladder: reference divider, 32 taps, 32:1 tree
* Ports: T0..T4 trim code (T4 the top bit), TAP the selected tap, VDD, VSS
* Derivations: doc/blocks.md, ref_ladder
.subckt ref_ladder T0 T1 T2 T3 T4 TAP VDD VSS
* string of 141 units: R0 = VSS .. R141 = VDD, tap k = R(99 + k)
XR1 R1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=1.59 ; unit, the same device everywhere (ratio matching)
XR2 R2 R1 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR3 R3 R2 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR4 R4 R3 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR5 R5 R4 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR6 R6 R5 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR7 R7 R6 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR8 R8 R7 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR9 R9 R8 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR10 R10 R9 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR11 R11 R10 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR12 R12 R11 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR13 R13 R12 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR14 R14 R13 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR15 R15 R14 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR16 R16 R15 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR17 R17 R16 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR18 R18 R17 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR19 R19 R18 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR20 R20 R19 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR21 R21 R20 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR22 R22 R21 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR23 R23 R22 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR24 R24 R23 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR25 R25 R24 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR26 R26 R25 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR27 R27 R26 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR28 R28 R27 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR29 R29 R28 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR30 R30 R29 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR31 R31 R30 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR32 R32 R31 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR33 R33 R32 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR34 R34 R33 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR35 R35 R34 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR36 R36 R35 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR37 R37 R36 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR38 R38 R37 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR39 R39 R38 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR40 R40 R39 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR41 R41 R40 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR42 R42 R41 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR43 R43 R42 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR44 R44 R43 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR45 R45 R44 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR46 R46 R45 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR47 R47 R46 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR48 R48 R47 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR49 R49 R48 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR50 R50 R49 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR51 R51 R50 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR52 R52 R51 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR53 R53 R52 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR54 R54 R53 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR55 R55 R54 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR56 R56 R55 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR57 R57 R56 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR58 R58 R57 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR59 R59 R58 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR60 R60 R59 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR61 R61 R60 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR62 R62 R61 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR63 R63 R62 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR64 R64 R63 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR65 R65 R64 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR66 R66 R65 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR67 R67 R66 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR68 R68 R67 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR69 R69 R68 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR70 R70 R69 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR71 R71 R70 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR72 R72 R71 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR73 R73 R72 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR74 R74 R73 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR75 R75 R74 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR76 R76 R75 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR77 R77 R76 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR78 R78 R77 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR79 R79 R78 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR80 R80 R79 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR81 R81 R80 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR82 R82 R81 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR83 R83 R82 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR84 R84 R83 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR85 R85 R84 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR86 R86 R85 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR87 R87 R86 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR88 R88 R87 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR89 R89 R88 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR90 R90 R89 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR91 R91 R90 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR92 R92 R91 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR93 R93 R92 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR94 R94 R93 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR95 R95 R94 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR96 R96 R95 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR97 R97 R96 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR98 R98 R97 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR99 R99 R98 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR100 R100 R99 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR101 R101 R100 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR102 R102 R101 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR103 R103 R102 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR104 R104 R103 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR105 R105 R104 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR106 R106 R105 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR107 R107 R106 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR108 R108 R107 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR109 R109 R108 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR110 R110 R109 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR111 R111 R110 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR112 R112 R111 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR113 R113 R112 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR114 R114 R113 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR115 R115 R114 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR116 R116 R115 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR117 R117 R116 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR118 R118 R117 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR119 R119 R118 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR120 R120 R119 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR121 R121 R120 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR122 R122 R121 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR123 R123 R122 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR124 R124 R123 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR125 R125 R124 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR126 R126 R125 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR127 R127 R126 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR128 R128 R127 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR129 R129 R128 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR130 R130 R129 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR131 R131 R130 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR132 R132 R131 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR133 R133 R132 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR134 R134 R133 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR135 R135 R134 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR136 R136 R135 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR137 R137 R136 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR138 R138 R137 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR139 R139 R138 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR140 R140 R139 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
XR141 VDD R140 VSS sky130_fd_pr__res_high_po w=0.69 l=1.59
* complements of the trim bits
XIN0 T0B T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
XIP0 T0B T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x n for a mid trip point
XIN1 T1B T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
XIP1 T1B T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x n for a mid trip point
XIN2 T2B T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
XIP2 T2B T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x n for a mid trip point
XIN3 T3B T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
XIP3 T3B T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x n for a mid trip point
XIN4 T4B T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
XIP4 T4B T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x n for a mid trip point
* level 1: T0 picks between pairs of taps
XN1_0L N1_0 T0B R99 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; TG, minimum: static, gate only load
XP1_0L N1_0 T0 R99 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1_0H N1_0 T0 R100 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_0H N1_0 T0B R100 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1_1L N1_1 T0B R101 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_1L N1_1 T0 R101 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1_1H N1_1 T0 R102 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_1H N1_1 T0B R102 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1_2L N1_2 T0B R103 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_2L N1_2 T0 R103 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1_2H N1_2 T0 R104 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_2H N1_2 T0B R104 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1_3L N1_3 T0B R105 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_3L N1_3 T0 R105 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1_3H N1_3 T0 R106 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_3H N1_3 T0B R106 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1_4L N1_4 T0B R107 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_4L N1_4 T0 R107 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1_4H N1_4 T0 R108 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_4H N1_4 T0B R108 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1_5L N1_5 T0B R109 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_5L N1_5 T0 R109 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1_5H N1_5 T0 R110 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_5H N1_5 T0B R110 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1_6L N1_6 T0B R111 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_6L N1_6 T0 R111 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1_6H N1_6 T0 R112 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_6H N1_6 T0B R112 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1_7L N1_7 T0B R113 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_7L N1_7 T0 R113 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1_7H N1_7 T0 R114 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_7H N1_7 T0B R114 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1_8L N1_8 T0B R115 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_8L N1_8 T0 R115 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1_8H N1_8 T0 R116 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_8H N1_8 T0B R116 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1_9L N1_9 T0B R117 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_9L N1_9 T0 R117 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1_9H N1_9 T0 R118 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_9H N1_9 T0B R118 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1_10L N1_10 T0B R119 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_10L N1_10 T0 R119 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1_10H N1_10 T0 R120 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_10H N1_10 T0B R120 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1_11L N1_11 T0B R121 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_11L N1_11 T0 R121 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1_11H N1_11 T0 R122 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_11H N1_11 T0B R122 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1_12L N1_12 T0B R123 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_12L N1_12 T0 R123 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1_12H N1_12 T0 R124 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_12H N1_12 T0B R124 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1_13L N1_13 T0B R125 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_13L N1_13 T0 R125 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1_13H N1_13 T0 R126 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_13H N1_13 T0B R126 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1_14L N1_14 T0B R127 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_14L N1_14 T0 R127 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1_14H N1_14 T0 R128 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_14H N1_14 T0B R128 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1_15L N1_15 T0B R129 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_15L N1_15 T0 R129 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1_15H N1_15 T0 R130 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1_15H N1_15 T0B R130 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* level 2: T1 picks between pairs of level 1 nodes
XN2_0L N2_0 T1B N1_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; TG, minimum: static, gate only load
XP2_0L N2_0 T1 N1_0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2_0H N2_0 T1 N1_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2_0H N2_0 T1B N1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2_1L N2_1 T1B N1_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2_1L N2_1 T1 N1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2_1H N2_1 T1 N1_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2_1H N2_1 T1B N1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2_2L N2_2 T1B N1_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2_2L N2_2 T1 N1_4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2_2H N2_2 T1 N1_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2_2H N2_2 T1B N1_5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2_3L N2_3 T1B N1_6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2_3L N2_3 T1 N1_6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2_3H N2_3 T1 N1_7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2_3H N2_3 T1B N1_7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2_4L N2_4 T1B N1_8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2_4L N2_4 T1 N1_8 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2_4H N2_4 T1 N1_9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2_4H N2_4 T1B N1_9 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2_5L N2_5 T1B N1_10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2_5L N2_5 T1 N1_10 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2_5H N2_5 T1 N1_11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2_5H N2_5 T1B N1_11 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2_6L N2_6 T1B N1_12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2_6L N2_6 T1 N1_12 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2_6H N2_6 T1 N1_13 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2_6H N2_6 T1B N1_13 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2_7L N2_7 T1B N1_14 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2_7L N2_7 T1 N1_14 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2_7H N2_7 T1 N1_15 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2_7H N2_7 T1B N1_15 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* level 3: T2 picks between pairs of level 2 nodes
XN3_0L N3_0 T2B N2_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; TG, minimum: static, gate only load
XP3_0L N3_0 T2 N2_0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3_0H N3_0 T2 N2_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3_0H N3_0 T2B N2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3_1L N3_1 T2B N2_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3_1L N3_1 T2 N2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3_1H N3_1 T2 N2_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3_1H N3_1 T2B N2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3_2L N3_2 T2B N2_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3_2L N3_2 T2 N2_4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3_2H N3_2 T2 N2_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3_2H N3_2 T2B N2_5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3_3L N3_3 T2B N2_6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3_3L N3_3 T2 N2_6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3_3H N3_3 T2 N2_7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3_3H N3_3 T2B N2_7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* level 4: T3 picks between pairs of level 3 nodes
XN4_0L N4_0 T3B N3_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; TG, minimum: static, gate only load
XP4_0L N4_0 T3 N3_0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN4_0H N4_0 T3 N3_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4_0H N4_0 T3B N3_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN4_1L N4_1 T3B N3_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4_1L N4_1 T3 N3_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN4_1H N4_1 T3 N3_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4_1H N4_1 T3B N3_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* level 5: T4 picks between pairs of level 4 nodes
XN5_0L TAP T4B N4_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; TG, minimum: static, gate only load
XP5_0L TAP T4 N4_0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN5_0H TAP T4 N4_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5_0H TAP T4B N4_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ref_ladder
