# poplar-line

poplar-line is a hard macro on SKY130 (sky130A, `sky130_fd_pr` devices): a one-line delay memory of
160 ten-bit pixels with a separate write port and read port, at a 200 MHz pixel clock. It feeds the
3x3 defect-correction and demosaic filter in each readout tile of an imaging chip. On every cycle
it outputs pixel k of the previous line while it takes pixel k of the current one: DOUT after
rising edge t equals DIN sampled at edge t-160, with no lost cycles.

The array holds 3T dual-port gain cells (nfet_01v8 write, storage and read devices), 40 rows of
four words, split into two pipelined halves of 20 rows (even rows E, odd rows O). Each write
bitline has a data latch. A row is read and sensed before the latched row is written into the same
cells, so a read and a write to one address are both correct. The sense path is a PMOS read-bitline
precharge and a StrongARM latch against a trimmed reference (a res_high_po ladder, a 32:1 trim tree
and a 5T follower). A SystemVerilog ring-counter sequencer drives everything; the benches
co-simulate it with the transistors through ngspice's d_cosim and Icarus.

```
 DIN -> [in reg] -> WD[9:0] ---------------+--------------------------+
                                           |                          |
        +-----------------+   +------------v-----------+  +-----------v------------+
 CLK -->|   sequencer     |-->| half E (rows 0,2..38)  |  | half O (rows 1,3..39)  |
 RST_N->| (rtl/seq.sv)    |   | 20 x 40 gain cells     |  | 20 x 40 gain cells     |
        | word ring 8     |   | 20 RWL + 20 WWL drivers|  | same                   |
        | row rings 2x20  |   | 40 columns, each:      |  |                        |
        | timing pulses   |   |  precharge, StrongARM, |  |                        |
        +--------^--------+   |  output latch, RD drv, |  |                        |
                 |            |  data latch, WR driver |  |                        |
 DOUT <- [out reg] <- RD[9:0] <------------+------------+  +-----------+------------+
 TRIM, IBIAS -> [sense reference: res_high_po ladder, 32:1 tree, 5T follower] -> VREF (80 inputs)
```

## Results

The column is drawn (`layout/column.py`, below) and every bench that holds a column simulates its
extraction (capacitance only); each figure below is marked **extracted** or **schematic** (a
block not drawn, or a bench that needs the schematic: weak_cell's shifted cells). Figures are
from the clean-clone CI run of 2026-12-23 (`.ci/run`, which calls `make test`:
`signoff run signoff/poplar-line.toml` and `signoff run signoff/column.toml`), read from
`build/signoff/poplar-line/report.json` and `build/signoff/column/report.json`, unless a line
names another run. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off; this
tree ends `SIGNOFF OPEN` while the items in `signoff/pending` are open.

The clean-clone CI run of 2026-12-23 (below) ended `SIGNOFF OPEN` for poplar-line (spec 21 of 26
items passed, the rest in `signoff/pending`; faults 2 of 2) and `SIGNOFF FAIL` for the column
(DRC, LVS, extraction and its fault passed; column_margin judged on the schematic, see
`signoff/pending`). The figures per row are in that run's report.json; a table of them is not
yet written here.

The column: 3.84 um x 81.48 um = 312.9 um2 (budget 320 um2), DRC clean in the kit's KLayout deck
and in Magic, LVS matched (105 devices, 52 ports; column_x3 315 devices), extracted RBL wire
8.71 fF and WBL 10.55 fF (`signoff run signoff/column.toml`). Its RBL meets its neighbours'
RBL at 0.262 fF (VSS side) and 0.089 fF (WBL side), against the 5.7 fF that an RBL on an edge
track would have had (review R19).

![column_x3](doc/column.png)

`doc/column.png`: column_x3 (three columns, the middle one mirrored), a quarter turn, drawn from
build/gds/column.gds by `layout/plot.py` after `make layout`.

Macro area estimate, against 33,000 um2 (half the flip-flop line buffer's placed area): 80
drawn columns 25,030 um2; 80 wordline drivers and 8 WCS drivers about 2,200 um2 (8 devices each at
the 1.5 um row pitch, not drawn); control buffers about 200 um2; the reference about 4,100 um2
(the 12 pF decap 1,536 um2 of gate, the OTA's 45/7 mirror and 15/5 pair about 800 um2 of gate,
141 res_high_po units and the 134-device trim tree); the sequencer about 3,500 um2 (Yosys: 84
flip-flops and 16 gates, at about 28 um2 a flip-flop with its mux in sky130_fd_sc_hd and 70 %
placement density; no flow yet). In all about 35,000 um2: about 6 % over, an estimate that
stands in `signoff/pending` (macro_area) until the drivers, reference and sequencer are placed;
the decap is the largest single item after the columns.

![read-write slot](doc/slot.png)

`doc/slot.png`: one read-write slot of the critical column (half E, word 3, column 39) at tt,
drawn by `doc/plot_slot.py` from the macro run named in its title.

## Set-up and use

The project needs the tools on this machine: ngspice 45 (with XSPICE d_cosim and its `ivlng`
library), Icarus Verilog, Magic, Netgen and KLayout, the sky130A kit under `$PDK_ROOT`, Python 3
(NumPy and gdstk, which the Makefile installs from PyPI if missing), and `signoff`, the sign-off
command that judges every row: its last line is the verdict, and only SIGNOFF PASS is signed off.

    make          # the layout, the macro bench at typical (tt, 1.80 V, 25 C, 200 and 250 MHz), doc/slot.png
    make test     # the tests: device tables, the macro figures' own test, layout, both sign-off runs

`.ci/run` installs what the tests use and calls `make test`, then prints `signoff/pending`.
While designing, one bench at one corner: `signoff sim signoff/poplar-line.toml BENCH --corner tt`.
`make levels` regenerates the generated levels in `cells/levels/`; `make crossings` runs the
blocks' shortest benches at four corners outside the specification's five and writes
`doc/crossings.md` (outside CI).

### CI time

The clean-clone `.ci/run` of 2026-12-23 took 144.5 min on 8 cores (JOBS = 7): over the 75
minutes the project holds CI to and over the landing's 120. The ten macro runs took 41 min each
at 200 MHz and 41 min at 250 MHz side by side; the column benches (margin, weak_cell and
neighbour at five corners, 16 to 24 min each) and the column configuration's own margin run
after them. The macro bench alone at tt: 38.3 min (extracted column).

The macro bench sets it (note 41). Its profile, first 40 of 327 cycles at tt with the full load:
6779 time points (1211 rejected), 244 s of transient of which 186 s evaluate devices, plus about
3 minutes per run expanding the kit's device subcircuits before the transient. One run at tt,
alone but for the other benches of the session: 41.3 min before the column was drawn (schematic,
40 StrongARMs a half), 38.3 min with the extracted column (`signoff sim signoff/poplar-line.toml
macro --corner tt --at fclk=200e6`, 2026-12-23). The first landing's bench, with 8 StrongARMs a
half, took 38 min at tt. Looser step control was measured against the tight run on the
schematic netlist at every corner (200 MHz, the same decks): `xtrtol=7` with device bypass ran in
21 min but let VREF drift (vref_err 51.3 against 12.3 mV at tt: bypass, note 41); `xtrtol=7`
alone moved vref_err by -9 % (tt) and -14 % (ss); `xtrtol=3` by -2 % (tt), +7 % (ss) and -12 %
(ff), latch_write and rd_setup within 3 %. A looser setting is kept only where every figure
stays within 10 % of the tight run at every corner, so none is kept. A macro run holds 2.7 GB, so
`signoff run` takes 7 runs side by side (`make test`, JOBS = 7) on this 23 GB machine: 8 macro runs
and the session's other benches had runs killed once for memory.

## Layout of the tree

| folder | what |
|---|---|
| `cells/` | one block a file, hand-written ngspice subcircuits with the reason for each size |
| `cells/levels/` | the levels above the blocks: column and column_x3 (the drawn cells' LVS references), sense_ref, sense_load (the other columns' read paths on VREF and SAE), macro and power (generated by `macro.py` and `power.py` from `wires.py`), seq_cosim (generated by `seq_cosim.py`) |
| `rtl/` | `seq.sv` (the sequencer, synthesisable) and `macro_beh.sv` (behavioural array for the rtl bench) |
| `layout/` | `column.py` (gdstk: the column and column_x3), `plot.py` (doc/column.png) |
| `benches/` | the benches the sign-off runs (decks and command scripts; `ngrun.py` holds what the command benches share, `trim_pick.py` the code pick) |
| `tables/` | device sweeps from the kit: gm/ID, current density, gain, Cgg, fT, FO4 delay, each corner's skew (R1), gate loads; output in `tables/out/` |
| `tests/` | `cases/`: the macro bench's seeded pattern and its generator; `faults/`: the planted faults (patches); `macro_post_test.py`: the macro figures on synthetic waveforms |
| `signoff/` | the two sign-off configurations (`poplar-line.toml`, `column.toml`), their locked limits, `crossings.toml` (outside CI) and the pending list |
| `doc/` | the review table (`design_review.rst`), `crossings.md` (generated), plots |
| `notes/` | design failures met on the way, with cause and fix |
