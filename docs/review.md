# poplar-line: the project's review table

Each finding of the plan's design review (`design-review.md` of the specification, R1 to R9) and
each case of the second review (doc/design_review.rst) with the test or run that answers it and
what that run showed. Figures are from `signoff run signoff/poplar-line.toml` on this tree
(schematic, estimated wires; the column is not drawn yet) unless the line names another run.
A finding whose run misses its budget stays listed as a miss.

| finding | test or run | what it showed | state |
|---|---|---|---|
| R1 kit's fs/sf are the opposite skews of their header | `tables/devices.py` (first step of `make test`): each corner's NMOS and PMOS drive against tt, exit 1 if a skew differs from the corner table | fs: NMOS 0.92, PMOS 1.13 of tt; sf: NMOS 1.08, PMOS 0.87 (`tables/out/corners.txt`): as named | met |
| R2 the follower could not reach the top taps | `ref_ac` at every corner: DC sweep of all 32 codes, tap_err_mv (budget 5 mV); margin at ss and fs read through the follower | tap_err_mv 2.88 tt, 4.04 ss, 1.77 ff, 2.78 fs, 3.94 sf; margin 282 mV ss, 284 mV fs | met (ss within 1 mV of budget) |
| R3 the write latch closed on the edge that changes WD | rtl bench (`benches/rtl.sh`) with the transparent-latch array at 45 % and 55 % duty; macro at a 45 % high phase; `wbl_latch` bench stepping WD's arrival against WCS | rtl: 0 failures in 4800 checked pixels; macro latch_write_ns and latch_errors below; wbl_latch write 0.21..0.44 ns, hold_ok 1 at every corner, latest WD arrival that still writes 2.0..2.1 ns after the edge | met |
| R4 forty sense inputs kick VREF at once | macro with all 80 StrongARMs on VREF, vref_err_mv at every corner (project row `vref_err`, 15 mV) | 27.9 (ss), 30.2 (fs), 29.4 (sf), 36.3 (tt), 42.1 (ff) mV, read at SAE's 10 % point. Two faults of the bench found on the way: it reads the sense's own SAE edge (note 33: 0.2 ns before the edge VREF is within 4 mV of rest at tt), and it carries 8, not 40, StrongARMs a half (note 02: the kit's devices ignore m=). With 80 real loads in a kick bench (note 33) the offset left at each sense was 10.8..13.6 mV at tt with the 4 pF decap and about 6 mV with 12 pF | miss: the test as written has not run yet (pending vref_err, vref_load) |
| R5 trim re-centred per corner | margin bench: code picked at the test condition (corner's process, 1.80 V, 25 C), held at the corner | code 16 at every corner; margins 312 tt, 282 ss, 350 ff, 284 fs, 287 sf mV. The pass window at the test condition is the whole trim range (0..31), so the centre is set by the range ends, not by the bitline levels | met; the window note stands for the trim procedure |
| R6 sense window hung on the duty | SAE from a rising-edge flop (rtl/seq.sv); macro at 45 % high phase at every corner; rtl at 45 % and 55 % | see line_delay in README; rtl 0 failures at both duties | met |
| R7 a bisection could measure the wrong die | `offset`: one transient, seeded slow ramp up and down, 100 fixed seeds at tt; the log prints dvth_mv of the input pair | sigma 5.44 mV (limit 10, design 8); mean -0.55 mV | met |
| R8 a stored one of 0.8 V at ss | margin and retention print sn_v at the read; cell bench sn_one_v | sn_v at the read 0.84 V ss, 0.83 V fs, 1.08 V tt; retention at ff 85 C after 2 us: margin 1615 mV, one_ok 1 | met |
| R9 the power bench would not count control lines | `power` (command): every control line and bus behind its transistor driver, a supply per block group | clean-clone CI run at tt: transistor_mw 0.988 (budget about 1.3): column periphery 0.526, wordline drivers 0.074, control-line and bus buffers 0.349 (PRE_N/SAE/RCS 0.124, WD 0.146, REN/WEN/clock 0.079), reference 0.039 mW; 0 read and 0 write errors in its 40 cycles | transistor share met; total open (pending power: no sequencer share until the flow) | sequencer share pending (no flow yet) |
| case 1 (second review) cell mismatch never simulated | `weak_cell`: worst of 1600 (3.227 sigma on MW, MS, MR) with 3 sigma of sense offset, every corner; project row `weak_cell` | held: with MW 0.42/0.15 the weak one read as zero at ss (-343 mV) and fs (-418 mV) (note 50); cell resized (note 51) | met after the resize at ss, fs, sf and ff in note 51's runs (weak one +734 mV at fs, +1229 mV at ss) |
| case 2 (second review) neighbour RBL coupling | needs the drawn column with an abutted copy each side | not built yet (`neighbour_coupling` in signoff/pending) | not built |
| case 3 (second review) sequencer without delays | macro: every sequencer output 0.95 ns after its edge, WCS made from CLK in transistors; project rows `latch_write` (<= 1.2 ns) and `rd_setup` (>= 1 ns) | latch_write_ns 0.17 (ff) .. 0.36 (ss) ns, latch_errors 0; rd_setup_ns 3.57 (ss) .. 3.78 (ff) ns, at all five corners | met (with the architecture's 0.95 ns, not a routed figure) |

The 0.95 ns is the clock-to-out that architecture.md budgets for WD at ss, used at every
corner until the routed sequencer (a later issue) gives each corner's own; a longer delay only
shortens the latch write and the RD setup, the two things it can break.
