# 64: the column was clean alone but not beside its mirror image

Met in the DRC of column_x3 (three columns abutted, the middle one mirrored), after the single
column had passed both decks: nsdm.1 and psdm.1 (0.38 um), m1.2 and m3.2 findings on the two
column boundaries.

Cause: a column's DRC cannot see its neighbour. Mirrored, each shape near an edge meets its own
image at twice its distance from the edge: implants that stopped 0.125 um past a diffusion 0.2 to
0.35 um from the edge (0.25 to 0.55 um apart, 0.38 needed); metal-1 lines that ended 0.04 um from
the edge at the data latch's WBL jumper and the RD driver's RCSB jumper (0.08 um apart); and
metal-3 pads of the supply vias at the precharge (0.135 um from the edge) and the tap row's VSS
via (0.08 um), 0.27 and 0.16 um apart where 0.3 is needed.

Fix: an implant within 0.38 um of an edge is drawn to the edge, where it merges with its image
(row(), and the blocks' own implant bands); the two jumpers moved from x = 0.20 to 0.25 (the data
latch's WBLB jumper to 0.65, the RD driver's VDD via to 0.67 to keep metal-2 spacing); the
precharge's supply vias moved to x = 0.6 and the tap row's VSS via has its metal-3 pad along y.
column and column_x3 then have no finding in either deck, and column_x3 matches three columns.
