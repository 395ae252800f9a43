# 95: the power bench at XSPICE's xtrtol=7 (issue 12, item 8; pending ci_cost_parts)

Met at the clean-clone CI of db1329b: the power bench took 21.3 CPU-minutes against the 15 of
architecture.md "CI's cost". Its deck ran the sequencer through d_cosim with no `.option xtrtol=`,
so XSPICE's trtol=1 held over the whole circuit (traps.md; the macro deck runs at xtrtol=7 since
note 41). No load copy applies: its 80 columns carry different random data.

Change: `.option xtrtol=7` in the power deck, as the macro's; `--at tight=1` removes it
(benches/ngrun.py, TIGHT["power.py"]). Both at tt on this machine, four to six other runs beside
them (`signoff sim signoff/poplar-line.toml power --corner tt`, and with `--at tight=1`):

| figure | tight | xtrtol=7 | difference |
|---|---|---|---|
| transistor_mw | 1.0467 | 1.0486 | +0.18 % |
| col_mw | 0.5854 | 0.5869 | +0.26 % |
| ctl_mw | 0.3489 | 0.3493 | +0.11 % |
| wl_mw, ref_mw | 0.0740, 0.0384 | the same | 0 |
| read_errors, write_errors | 0, 0 | 0, 0 | equal |
| dout, rd, wbl toggles | 181, 185, 387 | the same | equal |
| CPU | 891 s | 637 s | -29 % |

The power row's limit is 2.4 mW (total_mw), 1.35 mW above transistor_mw; a 0.002 mW move is
far inside the half of that distance that R28 gives a figure close to its limit.
