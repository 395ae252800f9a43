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

All figures are on the schematic with estimated wire loads: the column is not drawn yet, so
nothing is extracted. The table is filled from `build/signoff/poplar-line/report.json` of the run
named under it. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off; this tree ends
`SIGNOFF OPEN` because the items in `signoff/pending` are still open.

Binding rows of the specification (limits in `signoff/poplar-line.limits.toml`), worst corner
first; each figure names its run. Runs on 2026-12-22/23 of this tree's benches:
`signoff sim signoff/poplar-line.toml macro --at fclk=200e6` (all five corners, 27 min a run on
a loaded 8-core machine, about 15 min alone), the `signoff run` whose logs were read for margin,
offset, ref_ac and retention, and `benches/weak_cell.py` at every corner through `signoff sim`.

| row | limit | result (schematic) | run |
|---|---|---|---|
| line_delay: bit errors, 200 MHz, 45 % high phase | = 0 | 0 of 320 at tt, ss, ff, fs, sf | macro |
| read_margin: the smaller side, after one line of hold, trimmed | >= 120 mV | 282 (ss), 284 (fs), 287 (sf), 312 (tt), 350 (ff) mV | margin |
| sense_offset: sigma, 100 fixed seeds, tt | <= 10 mV | 5.44 mV | offset |
| retention: one after 2 us, ff 85 C | = 1 | 1 (margin 1615 mV) | retention |
| reference_pm: follower with 80 inputs, both trim ends | >= 55 deg | 73.3 (fs) .. 74.2 (sf) deg | ref_ac |
| power: 200 MHz, random data, tt | <= 2.4 mW | open: the sequencer's routed estimate needs its flow (pending) | power |
| model_margin | <= 20 mV | open: the Python model is not built (pending) | - |

The project's own rows (docs/review.md): latch_write 0.17..0.36 ns (<= 1.2), rd_setup
3.57..3.78 ns (>= 1), weak_cell met at ss, fs, sf and ff in the runs of note 51 (worst of 1600 with 3 sigma of
sense offset; tt was not run there), vref_err 27.9..42.1 mV against 15 mV: a miss, pending (note 33). Stretch: line_delay at
250 MHz is run by `signoff run` at every corner and gates nothing.

Not yet true of these figures: the macro and column benches carry 8 of the 40 StrongARMs a half
on VREF and SAE (note 02); the sequencer's outputs are delayed by the architecture's 0.95 ns at
every corner, not by a routed clock-to-out; nothing is extracted.

![read-write slot](docs/slot.png)

`docs/slot.png`: one read-write slot of the critical column (half E, word 3, column 39) at tt,
drawn by `docs/plot_slot.py` from the macro run named in its title.

## Set-up and use

The project needs the tools on this machine: ngspice 45 (with XSPICE d_cosim and its `ivlng`
library), Icarus Verilog, the sky130A kit under `$PDK_ROOT`, Python 3 with NumPy, and `signoff`,
the sign-off command that judges every row (its last line is the verdict; only SIGNOFF PASS is
signed off).

    make          # the macro bench at typical (tt, 1.80 V, 25 C, 200 MHz) and docs/slot.png
    make test     # the tests: device tables and corner check, rtl bench, then `signoff run`

`.ci/run` installs what the tests import and calls `make test`, then prints `signoff/pending`.
On a clean clone with an empty HOME it took 3487 s (58 min) on 8 cores on 2026-12-23 and ended
`SIGNOFF OPEN` (exit 0); the ten macro runs (five corners at 200 and 250 MHz, 15 to 36 min each
when eight run at once) set that time.
While designing, one bench at one corner: `signoff sim signoff/poplar-line.toml BENCH --corner tt`.

## Layout of the tree

| folder | what |
|---|---|
| `cells/` | one block a file, hand-written ngspice subcircuits with the reason for each size |
| `cells/levels/` | the levels above the blocks: column, sense_ref, macro (generated by `macro.py`), seq_cosim (generated by `seq_cosim.py`) |
| `rtl/` | `seq.sv` (the sequencer, synthesisable) and `macro_beh.sv` (behavioural array for the rtl bench) |
| `benches/` | the benches the sign-off runs (decks, command scripts, post scripts) |
| `tables/` | device sweeps from the kit: gm/ID, current density, gain, Cgg, fT, FO4 delay, each corner's skew (R1), gate loads; output in `tables/out/` |
| `tests/cases/` | the macro bench's seeded pattern and its generator |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `docs/` | review table (`review.md`), plots |
| `notes/` | design failures met on the way, with cause and fix |
