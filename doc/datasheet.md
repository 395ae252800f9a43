# poplar-line datasheet

poplar-line is a hard macro for SKY130 (sky130A, `sky130_fd_pr` devices): a one-line delay
memory of 160 ten-bit pixels at a 200 MHz pixel clock. You feed it one pixel a cycle on DIN; after
every rising edge t, DOUT holds the pixel you gave it at edge t-160. There are no bubbles and no
blanking: the line length is 160, fixed by the sequencer's rings. It is meant for the 3x3
defect-correction and demosaic filter of an imaging chip, one macro for each line of delay.

Inside: 3T gain cells (nfet_01v8 write, storage and read devices), 40 rows of four ten-bit words
in two pipelined halves of 20 rows; a data latch on each write bitline; a PMOS-precharged read
bitline sensed by a StrongARM latch against VREF, a trimmed reference (res_high_po ladder, 32:1
tree, 5T follower); a ring-counter sequencer in SystemVerilog (`rtl/seq.sv`). The figures below
come from the project's benches, judged by `signoff`; the tables name the run that made them.

## Ports

| port | dir | what you connect |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one supply for the array, periphery and sequencer |
| CLK | in | the pixel clock, 200 MHz, duty 45 to 55 % (the data latch writes in the high phase) |
| RST_N | in | synchronous, active low, at least 2 cycles; keep CLK running while VDD comes up with RST_N low |
| DIN[9:0] | in | the pixel, sampled on the rising edge |
| DOUT[9:0] | out | the pixel of one line earlier, registered, changes after the rising edge |
| TRIM[4:0] | in | the reference's trim code 0..31, static, full-swing CMOS levels; one code per die, from the trim procedure below |
| IBIAS | in | 10 uA sunk into the macro: the follower's tail reference, from your bias generator |

Pins: the macro is not yet drawn as a whole (only its column is, below), so pin positions are
not fixed. The floorplan intended: the 80 columns side by side in two halves, bit b's four word
columns together so that DIN[b] and DOUT[b] stay local, the wordline drivers on the array's
near edge, the reference and the sequencer below the periphery.

## Start-up

Hold RST_N low while VDD comes up, with CLK running. While RST_N is low nothing is written and
both halves precharge. The first rising edge that samples RST_N high is edge 156 of a virtual
previous line; four pre-roll cycles follow, and the pixel you give at the fourth edge after it is
pixel 0 of the first line. No half writes until it has collected a real row, so what the array
held is never overwritten with an empty latch; the first 160 outputs are whatever the array held.
The startup bench ramps VDD in 100 ns, holds RST_N low for 20 us from the start of VDD's ramp
and judges VREF within 5 mV of its tap at the first sense after the release (row startup_vref,
every corner); at tt VREF was last more than 5 mV off at 13.8 us. Counted from the start of a
10 us ramp, 20 us are too short at 1.98 V: startup_vref fails there. Hold RST_N low for at least
20 us after VDD has reached its final level.

## The read-write slot

Each half works on one row every eight cycles, the other half four cycles later. For row r of a
half, counting cycles from the edge E0 that samples pixel 4r:

| cycles | read side | write side |
|---|---|---|
| c-1..c2 | RD carries the old words 0..3 of row r, one a cycle, into the DOUT register | |
| c0..c3 | | the data latches take word w in the high phase of cycle w (WCS[w]) |
| c4..c6 | row r+2 is read: precharge off and RWL on at E4, SAE at E5, the output latch set by E6, RWL off at E6 | WWL of row r is high from E4 to E7: the latched row goes into the cells |
| c7.. | RD carries row r+2 | the latches take row r+2 from c8 |

A cell is written at about c4 and read again at c-4 of the next line: one line of hold is 152
cycles, 0.76 us at 200 MHz.

![read-write slot](slot.png)

`slot.png`: one slot of the critical column (half E, word 3, column 39) at tt from the macro
bench, drawn by `doc/plot_slot.py` from the macro run named in its title.

## Operating conditions

| quantity | range |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| temperature | -20 to 85 C |
| clock | 200 MHz binding at every corner; 250 MHz judged as a stretch row (below) |
| duty | 45 to 55 % (the benches run 45 %, the shorter write window) |
| IBIAS | 10 uA |
| hold | one line, 0.76 us at 200 MHz; 4 us judged as a stretch row (retention of a stored one) |

The corners the benches run: tt (1.80 V, 25 C), ss (1.62 V, -20 C), ff (1.98 V, 85 C), fs (slow
NMOS, fast PMOS, 1.62 V, -20 C) and sf (fast NMOS, slow PMOS, 1.62 V, 85 C).

Clock range measured: 200 MHz (every row, every corner, in CI) and 250 MHz (the stretch row
line_delay_250mhz, every corner, `make stretch`). A slower clock lengthens the hold: 152 cycles
of hold reach 4 us at about 38 MHz, and the stretch row retention_4us shows a stored one still
reads after 4 us at every corner; the read margin at that hold (120 mV) is not judged by a bench,
so 38 MHz is not a stated minimum clock.

## How to trim

TRIM sets VREF through the ladder's 32 taps (about 0.70 to 0.92 VDD, steps near 1 % of VDD).
You set one code per die at test, at 1.80 V and 25 C, and keep it over the whole supply and
temperature range.

At the test condition every code passes (a stored one pulls its bitline to 0 V, a zero stays
within 20 mV of VDD), so a pass/fail sweep at test cannot place the code. The production trim
procedure (`model/trim.py`) places it on the read model instead: for the die's process it takes
the window between the worst of 1,600 cells' one (cold, low supply) and the zero (hot), over
1.62 to 1.98 V and -20 to 85 C, less three sigma of the sense offset and the VREF error, at one
line of hold and at the longest hold stated here, under march (C-) and checkerboard patterns
over the 40 rows and four words, and picks the code nearest the window's centre. It prints the
window's edges in volts and codes, the centre and the code.

The procedure runs in the margin bench (`benches/margin.py` through `benches/trim_model_pick.py`):
the read model's parameters are measured at the corner's process at the four supply and
temperature extremes and the test condition (`model/params.py`), the procedure picks the code,
and the transistor reads at the corner are made at that code. Where the window's centre lies
outside the ladder's range, the code is the range's end nearest it and the procedure says how far
the ladder would have to move; the ladder keeps its 0.70 to 0.92 VDD range (design review R26:
the follower, the StrongARM's input pair, the decap and the offset bench are sized for it). The
procedure takes the model's parameters for the die's process: in the benches they are simulated
at the corner's process (`python3 model/trim.py PARAMS.json` runs it on a parameter file such as
the margin bench's `model_params.json`); the step that would derive them from a real die's reads
at the test condition is not part of this IP (the benches print how far the model's reads at the
test condition lie from the transistors': test_one_err_mv, test_zero_err_mv).

Caution: at fs the worst cell's one's edge lies inside the ladder (code 17.55 on the model), and
on the drawn column that cell also misreads at code 18; the model reads its bitline 76 mV low
there (note 100, row trim_edge in `signoff/pending`). The code the procedure picks at fs (29)
reads the cell with 94.8 mV.

<!-- trim: generated by doc/datasheet.py; do not edit -->

Generated by doc/datasheet.py from the margin bench's logs in the sign-off run of clean-clone .ci/run of 2026-12-25, commit 8093423, 25.2 min, 167 CPU-minutes on 8 cores (the worst-of-1,600 cell's window over the supply and temperature range at one line and 4 us of hold, less 3 offset sigmas and the VREF error; edges at the test condition).

| figure | tt | ss | ff | fs | sf |
|---|---|---|---|---|---|
| code | 0 | 19 | 0 | 29 | 0 |
| centre, codes | -24.0 | 18.6 | -28.4 | 28.8 | -28.2 |
| centre, V at test | 0.960 | 1.500 | 0.904 | 1.630 | 0.905 |
| one's edge, codes | -87.9 | -2.5 | -96.8 | 17.8 | -96.6 |
| zero's edge, codes | 39.9 | 39.7 | 40.1 | 39.9 | 40.1 |
| one's edge, V | 0.149 | 1.232 | 0.035 | 1.491 | 0.037 |
| zero's edge, V | 1.768 | 1.764 | 1.770 | 1.767 | 1.770 |
| margin0 at the code, mV | 520.2 | 252.2 | 576.0 | 138.4 | 471.4 |
| margin1 at the code, mV | 1273.8 | 1317.2 | 1399.9 | 1036.2 | 1147.2 |

<!-- end of trim -->

![shmoo at fs](model_shmoo_fs.png)

`model_shmoo_fs.png`: the read model's bit-error probability against code and hold at fs (the
corner whose window is narrowest), `model_margin.png`: both margins against corner at the
procedure's codes, `model_vref.png`: VREF against code; each drawn by `doc/plot_model.py` from
the margin bench's `model_params.json` of the run named in its title.

![margin against corner](model_margin.png) ![VREF against code](model_vref.png)

The macro and power benches run at the static code 16 (`benches/macro.sp`), not at the code
above; see `signoff/pending` (macro_trim_code).

## Results

Every row of the specification and of the project, at every corner it is judged at: the figure,
its margin to the limit (how far inside it the worst corner lies; negative when unmet), and where
it comes from: the model, the schematic (blocks not drawn), or the extracted column (the drawn
column's capacitance extraction, with the undrawn blocks as schematics).

<!-- results: generated by doc/datasheet.py; do not edit -->

Generated by doc/datasheet.py from the sign-off runs of clean-clone .ci/run of 2026-12-25, commit 8093423, 25.2 min, 167 CPU-minutes on 8 cores (signoff's spec/values.csv).

| config | row | figure | limit | tt | ss | ff | fs | sf | worst margin | from | status |
|---|---|---|---|---|---|---|---|---|---|---|---|
| poplar-line | line_delay | `macro.bit_errors` | <= 0 bits | 0 | 0 | 0 | 0 | 0 | 0 bits | extracted columns, schematic periphery | met |
| poplar-line | read_margin | `margin.margin_mv` | >= 120 mV | 520.2 | 252.2 | 576 | 138.4 | 471.4 | 18.4 mV | extracted column, schematic periphery | met |
| poplar-line | sense_offset | `offset.offset_mv` | <= 10 mV | 5.446 |  |  |  |  | 4.554 mV (sigma of 100 samples) | schematic | met |
| poplar-line | retention | `retention.one_ok` | >= 1 pass |  |  | 1 |  |  | 0 pass | extracted column, schematic periphery | met |
| poplar-line | reference_pm | `ref_ac.pm_deg` | >= 55 degrees | 83.54 | 83.46 | 83.44 | 83.15 | 83.65 | 28.15 degrees | schematic | met |
| poplar-line | power | `power.total_mw` | <= 2.4 mW | 1.95 |  |  |  |  | 0.4496 mW | schematic | met |
| poplar-line | model_margin | `model.margin_error_mv` | <= 20 mV | 1.24 | 1.39 | 0.19 | 1.23 | 1.02 | 18.61 mV | model (against the extracted column) | met |
| poplar-line | line_delay_typical | `macro.bit_errors` | <= 0 bits | 0 |  |  |  |  | 0 bits | extracted columns, schematic periphery | met |
| poplar-line | sequencer_bench | `rtl.failures` | <= 0 pixels | 0 |  |  |  |  | 0 pixels | schematic | met |
| poplar-line | sequencer_reset | `rtl.reset_unknowns` | <= 0 outputs | 0 |  |  |  |  | 0 outputs | schematic | met |
| poplar-line | sequencer_setup | `flow.setup_slack_ns` | >= 0 ns | 0.3394 |  |  |  |  | 0.3394 ns | schematic | met |
| poplar-line | sequencer_hold | `flow.hold_slack_ns` | >= 0 ns | 0.0543 |  |  |  |  | 0.0543 ns | schematic | met |
| poplar-line | sequencer_routing | `flow.drc_violations` | <= 0 violations | 0 |  |  |  |  | 0 violations | schematic | met |
| poplar-line | latch_write | `macro.latch_write_ns` | <= 1.2 ns | 0.335 | 0.521 | 0.231 | 0.434 | 0.381 | 0.679 ns | extracted columns, schematic periphery | met |
| poplar-line | latch_slack | `macro.latch_slack_ns` | >= 0 ns | 1.739 | 1.189 | 1.904 | 1.255 | 1.457 | 1.189 ns | extracted columns, schematic periphery | met |
| poplar-line | rd_setup | `macro.rd_setup_ns` | >= 1 ns | 3.25 | 1.639 | 3.765 | 1.8 | 2.197 | 0.639 ns | extracted columns, schematic periphery | met |
| poplar-line | weak_cell | `weak_cell.weak_ok` | >= 1 pass | 1 | 1 | 1 | 1 | 1 | 0 pass | extracted column, schematic periphery | met |
| poplar-line | vref_err | `macro.vref_err_mv` | <= 15 mV | 4.61 | 3.8 | 5.35 | 3.68 | 4.03 | 9.65 mV | extracted columns, schematic periphery | met |
| poplar-line | wbl_latch_write | `wbl_latch.write_ns` | <= 1.2 ns | 0.3111 | 0.4551 | 0.2483 | 0.368 | 0.3714 | 0.7449 ns | schematic | met |
| poplar-line | startup_vref | `startup.vref_err_mv` | <= 5 mV | 0.9103 | 2.111 | 0.395 | 0.8062 | 1.328 | 2.889 mV | schematic | met |
| poplar-line | startup_wwl | `startup.early_wwl` | <= 0 wordlines | 0 | 0 | 0 | 0 | 0 | 0 wordlines | schematic | met |
| poplar-line | trim_edge | `trim_edge.edge_ok` | >= 1 pass |  |  |  | 0 |  | -1 pass | extracted column, schematic periphery | UNMET |
| poplar-line | tap_err | `ref_ac.tap_err_mv` | <= 5 mV | 2.882 | 4.039 | 1.773 | 2.783 | 3.938 | 0.9607 mV | schematic | met |
| poplar-line | hold0 | `margin.hold0_mv` | >= 0.1 mV | 349 | 117.9 | 368.9 | 9.4 | 313 | 9.3 mV | extracted column, schematic periphery | met |
| poplar-line | hold1 | `margin.hold1_mv` | >= 0.1 mV | 1165 | 1265 | 1267 | 1072 | 1061 | 1061 mV | extracted column, schematic periphery | met |
| poplar-line | power_read_errors | `power.read_errors` | <= 0 bits | 0 |  |  |  |  | 0 bits | schematic | met |
| poplar-line | power_write_errors | `power.write_errors` | <= 0 bits | 0 |  |  |  |  | 0 bits | schematic | met |
| poplar-line | neighbour | `neighbour.margin_mv` | >= 120 mV | 303.2 | 273.8 | 337.3 | 275.2 | 276.8 | 153.8 mV | extracted column, schematic periphery | met |
| poplar-line | load_eq_vref | `load_eq.q_vref_err_pct` | <= 1 % | 0 | 1.778e-05 | 1.455e-05 | 2.444e-05 | 0 | 1 % | schematic | met |
| poplar-line | load_eq_sae | `load_eq.q_sae_err_pct` | <= 1 % | 2.483e-05 | 1.208e-05 | 2.133e-05 | 1.503e-05 | 1.181e-05 | 1 % | schematic | met |
| poplar-line | load_eq_vref_next | `load_eq.vref_next_err_mv` | <= 0.5 mV | 0 | 0 | 0 | 0 | 0 | 0.5 mV | schematic | met |
| poplar-line | load_eq_col_vref | `load_eq_col.q_vref_err_pct` | <= 1 % | 0 | 4.461e-05 | 0 | 0 | 0 | 1 % | schematic | met |
| poplar-line | load_eq_col_sae | `load_eq_col.q_sae_err_pct` | <= 1 % | 0 | 0 | 0 | 0 | 3.953e-05 | 1 % | schematic | met |
| poplar-line | load_eq_col_vref_next | `load_eq_col.vref_next_err_mv` | <= 0.5 mV | 0 | 0 | 0 | 0 | 0 | 0.5 mV | schematic | met |
| column | column_margin | `margin.margin_mv` | >= 120 mV | 520.2 | 252.2 | 576 | 138.4 | 471.4 | 18.4 mV | extracted column, schematic periphery | met |

<!-- end of results -->

## Power

At typical (tt, 1.80 V, 25 C), 200 MHz, random data: the power bench's transistor shares (80
columns with their periphery, the 80 wordline drivers, control lines and buses, the reference)
and the sequencer's routed estimate.

<!-- power: generated by doc/datasheet.py; do not edit -->

Generated by doc/datasheet.py from the power bench's log in the sign-off run of clean-clone .ci/run of 2026-12-25, commit 8093423, 25.2 min, 167 CPU-minutes on 8 cores.

| share | mW |
|---|---|
| `col_mw` | 0.5668 |
| `wl_mw` | 0.0749 |
| `ctl_mw` | 0.2968 |
| `ref_mw` | 0.0384 |
| `transistor_mw` | 0.9768 |
| `sequencer_mw` | 0.9736 |
| `total_mw` | 1.95 |

<!-- end of power -->

## Area

The column is drawn (`layout/column.py`): 3.84 um x 81.48 um = 312.9 um2 for 20 cells with their
precharge, StrongARM, output latch, RD driver, data latch and write driver, DRC clean and LVS
matched. The macro is estimated at about 38,200 um2 against 33,000 (80 drawn columns 25,030 um2,
the routed sequencer's die 6,711 um2, the drivers and the reference from device areas; README
"Results"), an estimate that stands open in `signoff/pending` (macro_area).

![column layout](column.png)

## Sign-off

`signoff run` judges every row; its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means every item that failed is listed in `signoff/pending` with its reason.

<!-- verdict: generated by doc/datasheet.py; do not edit -->

Generated by doc/datasheet.py from the sign-off runs of clean-clone .ci/run of 2026-12-25, commit 8093423, 25.2 min, 167 CPU-minutes on 8 cores (signoff's spec/values.csv).

- `signoff run signoff/poplar-line.toml`: **SIGNOFF OPEN**
- `signoff run signoff/column.toml`: **SIGNOFF PASS**

<!-- end of verdict -->
