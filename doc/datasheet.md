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
The startup bench holds RST_N low for 20 us from the start of VDD's ramp and judges VREF within
5 mV of its tap at the first sense after the release (row startup_vref, every corner); at tt VREF
was last more than 5 mV off at 13.8 us. Hold RST_N low for 20 us after VDD starts.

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
<!-- end of results -->

## Power

At typical (tt, 1.80 V, 25 C), 200 MHz, random data: the power bench's transistor shares (80
columns with their periphery, the 80 wordline drivers, control lines and buses, the reference)
and the sequencer's routed estimate.

<!-- power: generated by doc/datasheet.py; do not edit -->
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
<!-- end of verdict -->
