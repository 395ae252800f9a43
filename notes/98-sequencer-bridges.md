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

## STAND-IN

flow/seq_timing.spice has no WCS group yet: seq_delays.spice takes WCS's rise at the pulses'
latest figure and its fall at WD's earliest. Both are marked in the generator and its output.

## Figures

`signoff sim signoff/poplar-line.toml BENCH --corner C`, one bench at a time beside one other.

wbl_latch (main at 9fced7d exported to /tmp and run alike):

| corner | figure | main | here |
|---|---|---|---|
| tt | write_ns | 0.310 | 0.522 |
| tt | write_slack_ns | 0.990 | 1.864 |
| tt | tcq_max_ns | 2.1 | 3.17 |
| ss | write_ns | 0.441 | 0.872 |
| ss | write_slack_ns | 0.859 | 1.541 |
| ss | tcq_max_ns | 2.0 | 4.18 |

At ss WD reaches the latch at 7.170 ns, WCS 0.394 ns later (7.564: the stand-in rises with the
pulses, 0.35 ns after WD, and through its wl_driver), and WBL its 90 % at 8.039, 0.475 ns after
WCS (main: 0.44 ns after WD, with WCS ideal and open). Most of write_ns's rise is the wait for
WCS.

margin at tt (main exported alike): margin_mv 520.5 / 520.5, code 0 / 0, hold0 349.0 / 349.0,
hold1 1165.0 / 1165.0, vref_err_mv 13.37 / 13.28; the edges equal.

MACRO_FIGURES
