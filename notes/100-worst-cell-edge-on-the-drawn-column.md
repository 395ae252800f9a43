# 100: the worst cell's window edge at fs, model against the drawn column

Review R15 and R26 ask that a code one step outside an edge of the procedure's window misread
in a transistor bench. The trim_edge bench (benches/trim_edge.py) reads the worst of 1,600 cells
on the drawn column's extraction: a copy of the sign-off netlist in which row 0's MW, MS and MR
(found by their nets: gate WWL0 on xc0_sn, gate xc0_sn, gate RWL0 on xc0_x) get a source in
series with the gate, the shifts of benches/gc3t_weak.spice (MW 65.9, MS 25.0, MR 178.9 mV,
MW both ways). At tt, ss, ff and sf both edges of the worst-cell window lie outside the ladder
(margin bench at one line of hold: tt -88.42..39.93, ss -2.83..39.66, ff -96.84..40.07, sf
-96.64..40.15), so fs is the one corner with an edge inside: the one's, at code 17.55 (1.62 V,
-20 C, WBL opposite the whole line).

## What the transistors show (signoff sim trim_edge at fs; build/prof reads at 23 and 29)

| code | VREF at SAE (V) | RBL of the worst one (V) | margin_mv | decision | model's margin (mV) |
|---|---|---|---|---|---|
| 17 (one step outside) | 1.3428 | 1.3840 | -41.2 | wrong | 35.7 |
| 18 (at the edge inside) | 1.3542 | 1.3840 | -29.8 | wrong | 47.2 |
| 23 | 1.4111 | 1.3840 | -27.1 (VREF 27 mV above RBL at SAE's start) | wrong | |
| 29 (the procedure's code) | 1.4788 | 1.3840 | 94.8 | right | |

MW lowered instead reads RBL 0.106 V at every code: raising MW's threshold is the worse way, as
the model finds. The guard is 30.1 mV (3 offset sigmas 17.0 mV, VREF error 13.2 mV: the
largest kick over the grid).

So code 17 misreads, but so does code 18: the row trim_edge (edge_ok) is not met. The model
reads the worst one's RBL at 1.308 V where the column reads 1.384 V, 76 mV optimistic; its SN
at SAE is 0.793 V against the column's 0.780 V (13 mV; at fs the read current about triples
for 50 mV of SN, note 96). On the transistors the edge lies between codes 23 and 29, and code 23
decides wrong with VREF 27 mV above RBL at SAE's start: the weak cell's RBL is pulled up while
SAE is high (the StrongARM's pull on a floating RBL, review R11's hold), which the model's
margin, taken at SAE's start, does not hold.

## Left open

- The 13 mV of SN: the model adds the schematic cell's change of level with MW's shift to the
  column's nominal level (model/cell_write.sp on model/col_write.sp); on the extraction the
  shifted MW writes and holds through the drawn coupling. Not yet separated.
- The procedure's code at fs (29) reads the worst cell with 94.8 mV raw on the column, 64.7 mV
  over the guard; the weak_cell bench (schematic column) reads it with 367.6 mV raw at the same
  code (RBL 1.111 V), about 270 mV more favourable than the drawn column.
