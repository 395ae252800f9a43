# 44: a dead StrongARM tail drawn into the column left the margin bench unable to run

Met while planting review R12's fault (a StrongARM whose tail is dead, which read_margin is to
catch). The margin bench simulates the drawn column's extraction, so a patch of
cells/strongarm.spice changes nothing it simulates; the first cut cut the layout instead: the
vias from the StrongARM's tail source line to VSS left out of layout/column.py.

What was seen (`signoff sim signoff/poplar-line.toml margin --corner tt` on the patched copy):
the column no longer matched its schematic, so the extraction kept Magic's own net names (sn0 ..
sn19 for the storage nodes) instead of the schematic's (xc0_sn), and the first read stopped on
`no such vector as v(xcol.xc0_sn)`. A bench that stops is no catch, and a bench that tolerated a
missing probe would hide a real naming fault; the layout fault that LVS catches is already
column.toml's.

Fix: the tail dies in the schematic (its gate on VSS), which weak_cell's column still simulates
(it shifts single cells of the schematic column, R16), and the fault names row weak_cell. On the
patched copy at tt: weak1 margins -1476.2 mV (both MW directions), margin0 -310.9 mV (the zero
read, whose latch starts at one: R12's case), decisions_ok 0, weak_ok 0; unpatched, weak_ok 1.
The dead tail also reaches the power bench's 80 schematic columns, but a power run at tt takes
over 25 minutes, against five weak_cell runs of about 8 minutes side by side.
