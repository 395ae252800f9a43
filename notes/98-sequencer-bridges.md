# 98: the sequencer's bridges at the routed clock-to-out (issue item: each corner's WD, pulses, selects)

Met: every sequencer output left d_cosim 0.95 ns after its edge (one `{tcq}` for all, WD's
budget at ss), the column benches' flop outputs likewise, and WCS was made in transistors as
WSW AND the port CLK (wl_driver in the macro and power levels, wcs_line in drives.spice). The
routed sequencer (flow/seq_timing.spice) leaves WD 1.98 ns and the pulses 2.34 ns after the edge
at ss: with WCS still closing at the port CLK's fall (2.25 ns), WD would arrive after the latch
had closed.

## Change

- WCS comes from the sequencer's own gated outputs (rtl/seq.sv wcs_e/wcs_o = WSEL_W AND CLK,
  made behind its clock tree), buffered onto each line by a wl_driver with EN tied high (macro,
  power, drives.spice wcs_line with the bench tying EN high). WSW is left open.
- cells/levels/seq_cosim.py writes, beside seq_cosim.spice, cells/levels/seq_delays.spice: for
  each group its clock-to-out at the deck's corner, chosen by `vdd` and `seq_temp` among the
  locked corners (signoff/poplar-line.limits.toml and stretch.limits.toml). ss and fs share
  1.62 V, -20 C and, in flow.py, one Liberty: the generator stops if two corners at one supply
  and temperature differ in a figure. A supply and temperature of no corner gives `seq_c = 0`,
  and `Rseq_c` (1k / |seq_c|) voids the run ("unknown parameter (inf)").
- Which figure: WD, pulses (PRE_N, REN, SAE, WEN, RCS), selects and DOUT their latest; WCS's
  rise its latest and its fall its earliest (the write opens later and closes sooner). Each
  relation these lines take part in is a setup, whose late launch (or early close) is the short
  side; the holds are half a cycle (WD after WCS falls) or a cycle (selects against enables)
  wide. One figure for the pulses keeps the read's own spacing (RWL to SAE) the schedule's: the
  group's spread (max less min, 0.39 ns at ss) is not modelled.
- Delays: d_cosim at 1 ps, then one d_buffer a port with the group's rise and fall delay less
  1 ps, `inertial_delay=false`. With inertial delays a pulse shorter than the delay is lost: a
  d_buffer of 2.3 ns rise and 1.9 ns fall passed a 1.8 ns pulse (WCS's high phase at 250 MHz)
  transport, and swallowed it with `inertial_delay=true` (a deck of one adc, two d_buffers and a
  dac; 2026-12-24).
- The temperature: signoff's header has `.param vdd` and `.temp`, no temperature parameter, and
  ngspice's `.param` does not know `temper`. Command benches (macro, power, startup) add
  `.param seq_temp` from the header's `.temp` (benches/ngrun.py, seq_temp). Plain decks
  (retention, wbl_latch, cell, neighbour; margin, weak_cell and neighbour read through them)
  start at `seq_temp=-999` (the first corner's figures, never simulated) and open their control
  section with `alterparam seq_temp = $temp` and `reset`.
- The column benches' flop outputs move by the group's figure plus the bridges' 10 ps (tq_wd,
  tq_p, tq_s, tq_cr, tq_cf); their CLK source, which fed only WCS's gate, is gone. wbl_latch
  drives WD and WCS through drives.spice's lines (ctl_buf and wire, wl_driver), no longer an
  ideal WCS on the latch; its WD step runs 0..3 ns later in 0.2 ns steps (four trans).

## Two rounds

Round 1 ran on main's flow/seq_timing.spice (no WCS group) with a marked stand-in for WCS (its
rise at the pulses' latest figure, its fall at WD's earliest). Round 2 merged helperA's flow,
whose seq_timing.spice has the WCS group (wcs_rise from CLK's rise, wcs_fall from its fall) and
moves the other groups too (WD 2.063, pulses 2.449, selects 3.093 ns at ss), and dropped the
stand-in.

Round 1's macro run at ss voided: "80 critical-column latch pulses judged, 0 changed WBL".
Cause: benches/macro_post.py matched each WCS pulse to the nearest clock edge; the stand-in's
WCS rose 2.35 ns after its edge, about 2.5 ns with its wl_driver, half a period, so pulses went
to the next edge, into another word's cycle, and none was judged a write. Fix: each pulse goes
to the edge it follows (np.searchsorted); tests/macro_post_test.py passes (0 misses over 3
cases). Reread from the same waveform with the fix, figures below.

## Figures

`signoff sim signoff/poplar-line.toml BENCH --corner C`, one bench at a time beside one other.
Main: README.md's tight table ("as run", 55b89ab) for the macro; main at 9fced7d exported to
/tmp and run alike for wbl_latch and margin.

wbl_latch, round 1:

| corner | figure | main | round 1 |
|---|---|---|---|
| tt | write_ns | 0.310 | 0.522 |
| tt | write_slack_ns | 0.990 | 1.864 |
| tt | tcq_max_ns | 2.1 | 3.17 |
| ss | write_ns | 0.441 | 0.872 |
| ss | write_slack_ns | 0.859 | 1.541 |
| ss | tcq_max_ns | 2.0 | 4.18 |

Round 1 at ss: WD reaches the latch at 7.170 ns, WCS 0.394 ns later (7.564: the stand-in rose
with the pulses, 0.35 ns after WD, then its wl_driver), and WBL its 90 % at 8.039, 0.475 ns
after WCS (main: 0.44 ns after WD, with WCS ideal and already open). Most of write_ns's rise was
the wait for WCS.

margin at tt, round 1 against main: margin_mv 520.5 / 520.5, code 0 / 0, hold0 349.0 / 349.0,
hold1 1165.0 / 1165.0, vref_err_mv 13.28 / 13.37; the edges equal.

macro:

| figure | main tt | round 1 tt | main ss | round 1 ss |
|---|---|---|---|---|
| bit_errors | 0 | 0 | 0 | 0 |
| latch_write_ns | 0.318 | 0.530 | 0.531 | 0.923 |
| latch_slack_ns | 1.031 | 1.752 | 0.894 | 1.377 |
| rd_setup_ns | 3.431 | 3.230 | 3.140 | 1.762 |
| vref_err_mv | 4.61 | 4.61 | 3.79 | 3.79 |
| rwl_rise_ps | 137.5 | 135.0 | 197.0 | 182.9 |
| sae_rise_ps | 656.2 | 650.6 | 899.4 | 901.9 |
| sae_after_rwl_ps | 5332.3 | 5336.4 | 5489.5 | 5490.0 |
| pre_after_rwl_ps | 13.6 | 14.3 | 16.9 | 18.1 |
| wwl_fall_ps | 210.7 | 210.3 | 258.9 | 255.4 |
| CPU-minutes | 20.7 | 29.2 | 20.5 | 25.5 |

rd_setup falls by the pulses' later clock-to-out (RCS 2.34 against 0.95 ns at ss). Round 1 at
tt took 129,397 iterations and 35,662 time points against main's 129,549 and 33,286, with 1,312
s of device load against 981: the iterations equal, the time is the machine (five to seven other
simulations beside it).

Round 2 (helperA's flow, no stand-in; WCS rises before WD arrives at every corner: 1.615
against 2.063 ns at ss, so the write waits for WD, as in main):

| figure | main tt | round 2 tt | main ss | round 2 ss |
|---|---|---|---|---|
| bit_errors | 0 | 0 | 0 | 0 |
| latch_write_ns | 0.318 | 0.335 | 0.531 | 0.513 |
| latch_slack_ns | 1.031 | 1.741 | 0.894 | 1.184 |
| rd_setup_ns | 3.431 | 3.253 | 3.140 | 1.643 |
| vref_err_mv | 4.61 | 4.62 | 3.79 | 3.78 |
| rwl_rise_ps | 137.5 | 134.7 | 197.0 | 198.0 |
| sae_rise_ps | 656.2 | 649.7 | 899.4 | 898.2 |
| sae_after_rwl_ps | 5332.3 | 5334.6 | 5489.5 | 5491.9 |
| pre_after_rwl_ps | 13.6 | 14.7 | 16.9 | 16.3 |
| wwl_fall_ps | 210.7 | 215.5 | 258.9 | 256.9 |
| CPU-minutes | 20.7 | 30.5 | 20.5 | 30.4 |

Both round 2 runs side by side, 1.38 GB each, with other simulations of the machine beside them.
latch_slack rises: WCS now closes 1.316 ns after the falling edge at ss (0.664 at tt), where
the port CLK's fall closed it. rd_setup falls by RCS's later clock-to-out (2.449 against
0.95 ns at ss) and keeps 0.643 ns over its 1 ns.

wbl_latch, round 2: tt write_ns 0.311, write_slack_ns 1.797, hold_ok 1, tcq_max_ns 2.758; ss
0.455, 1.265, 1, 3.463. startup at tt: vref_err_mv 0.910, early_wwl 0, first_writes 2.
margin at tt, round 2: margin_mv 520.2, code 0, hold0 349.0, hold1 1165.0, vref_err_mv 13.71,
sae_after_rwl_ps 5276.2, decisions_ok 1.

## Open

- The stretch configuration's retention_4us row sets 85 C at every corner: at tt that is
  1.80 V, 85 C, where flow/seq_timing.spice has no figure, and the run voids (checked with
  wbl_latch at tt, `--at temp=85`). ss and fs at 85 C take sf's figures (the ss Liberty at
  100 C and 1.60 V). A tt figure at 85 C needs the flow (flow.py's CORNER_LIB).
- The pulses' spread (max less min, 0.77 ns at ss in round 2) would move SAE against RWL if
  their flops differ by that much; the flow gives group figures, not each port's.
- model/edges.sp and model/col_write.sp, and benches/load_eq_col.sp, keep their own 0.95 ns
  (0.96 ns) clock-to-out.
