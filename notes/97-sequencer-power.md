# 97: the sequencer's routed power and its port budgets (pending sequencer_setup, power)

Met at the flow bench of 98186f6 (`signoff sim signoff/poplar-line.toml flow`): setup -1.554 ns at
the slow corner and sequencer_mw 2.148 mW at typical, against the architecture's 0.8 mW for the
sequencer (power row: total_mw <= 2.4 mW with transistor_mw about 1.05 mW).

## Cause

Timing: flow/constraint.sdc held every output to one clock-to-out of 0.95 ns from the CLK port, the
bench budget of the schedule. sky130_fd_sc_hd at ss_n40C_1v60 takes about 1 ns for the clock tree
and 0.8 ns for a flop alone, so no output met it, and the repair upsized flops (48 dfxtp_4, 23
dfxtp_2) and buffers for nothing.

Power, by report_power per instance on the routed netlist (flow/flow.py's VCD: the rtl bench's
stimulus, edges 160 to 200, 40 cycles of 5 ns, timescale 1 ps; 1296 pins annotated, 1 not):

| where | cells | mW |
|---|---|---|
| clock tree | 13 clkbuf_16, 2 bufinv_16 dummy loads | 0.741 + 0.107 |
| flops, every one clocked every cycle | 84 (dfxtp_4, _2, _1) | 0.76 |
| port buffers | 113 buf_6 | 0.181 |
| hold padding (RD's 0.3 ns min input delay against a 1 ns tree; DIN) | 34 clkdlybuf4s15, 30 dlygate4sd3 | 0.194 |
| report_power groups | sequential 0.764, combinational 0.475, clock 0.909 | 2.148 |

## Changes and attempts (each one flow run, python3 flow/flow.py RUN; figures of that run)

| run | change | setup / hold ns | sequencer_mw |
|---|---|---|---|
| main | as found | -1.554 / +0.053 | 2.148 |
| r2old | budgets from the schedule (below); WCS as generated clocks, WD against their fall; CTS buffers clkbuf_4/8, no dummy loads; RD's min input delay from an RCS flop's clock pin | +0.025 / +0.166 | 1.667 |
| r2 | + row rings clock-gated by a latch and an AND in RTL | -0.159 / -0.664 | 1.561 |
| r3 | + CTS -delay_buffer_derate 0 | the same as r2 | 1.561 |
| r4 | CTS -no_insertion_delay in place of it | 0.000 / +0.009 | 1.116 |
| r4b | + port buffers buf_1 (buffer_ports' own pick is clkdlybuf4s15_1) | +0.372 / -0.004 | 1.027 |
| r5 | + the kit's integrated gate (dlclkp) for the rings in synthesis | +0.376 / +0.052 | 1.021 |
| r6 | CTS buffers clkbuf_2/4, sink clusters of up to 30 within 100 um | +0.339 / +0.054 | 0.974 |
| r7 | CTS buffers clkbuf_1/2 (not kept) | -0.507 / +0.057 | 0.958 |

r2: TritonCTS balanced the gated rings' latency against the rest with 16 clkbuf_8 delay buffers
("Balancing latency for clock clk"), 0.66 mW for 31 clkbuf_8, and pushed the WCS gates' clock to
2.6 ns at ss against 1.5 ns at the WSW flops: WSW then changed 0.66 ns before CLK fell at its gate,
a glitch on WCS. -delay_buffer_derate 0 did not reach that balancer (16 delay buffers again);
-no_insertion_delay did. r4b: the latch-and-AND gate of the rings held its enable 0.096 ns after
CLK fell at the AND (-0.004 against the 0.1 ns check), latch and AND on two clock pins; the kit's
dlclkp puts both on one.

r5 by report_power groups: sequential 0.470 (84 flops, 42 of them in the gated rings, and the two
dlclkp), clock 0.292 (11 clkbuf_8), combinational 0.259 (148 buf_1 port buffers 0.175, most of it
the outputs' 20 fF loads; 17 dlygate4sd3 hold buffers 0.033, ten of them on DIN). r6 by cell:
flops 0.472 (77 dfxtp_1, 7 dfxtp_2), the two dlclkp 0.013, clock tree 0.178 (11 clkbuf_4, 0.124
of it the clock nets' own switching), port buffers 0.174, the four clkbuf_16 repeaters on REN and
WEN (110 fF each) 0.052, hold buffers 0.039 (23 dlygate4sd3), the rest 0.045.

r7's slower tree misses the WSW flops' half cycle from the phase ring (-0.507 ns at slow). r6 is
committed; `signoff sim signoff/poplar-line.toml flow` on it: setup 0.3394 ns, hold 0.0543,
0 route DRC, 0 antenna, area 3221 um2, sequencer_mw 0.9736, tcq_diff_ps 0.0, routed netlist's line
test 320 checked 0 failed; 143 CPU-s user and 9 system, 1 min 51 s wall.

## Budgets (flow/constraint.sdc), from the CLK port

- WD: settled 0.5 ns before each WCS falls, at the ports (the macro at ss: WD at 0.95 ns left
  latch_slack 0.894 ns with WCS from the port CLK, so WD's path to its latch settled is 0.41 ns
  longer than WCS's); held 0.2 ns past it.
- RCS, PRE_N, REN, SAE, WEN: within 3.0 ns (RD settled 1 ns before the next edge after RCS, its
  driver and RD: 0.91 ns in the macro at ss).
- RSEL, WSEL: within 4.0 ns (read from E4 on).
- WSW: settled 0.1 ns before the next rising edge; not before the fall.
- DOUT: 40 % of the period to the chip (3.0 ns).
- WCS: the gate of WSW and CLK checked as a clock gate (0.1 ns setup before CLK rises there,
  0.1 ns hold after it falls); the port is a generated clock.

## Open

sequencer_mw 0.974 mW stays above the architecture's 0.8 mW; the flops clocked every cycle
(about 44 of them: phase ring, WD, DOUT, pulses, WSW) take about 0.4 mW alone, and the outputs'
loads about 0.13. `signoff sim signoff/poplar-line.toml power --corner tt` on r6's tree (the bench
runs the flow afresh): transistor_mw 1.0486, sequencer_mw 0.9736, total_mw 2.0222 (at most 2.4),
read and write errors 0 of 400 and 360; 1168 CPU-s user, 19 min wall beside other runs.
