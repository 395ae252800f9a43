# 52: a zero was read by winning a race against the pair's pull on RBL

Met in review R11, and again in the margin bench once the other 79 StrongARMs and the real SAE
edge were in it (review R10, note 02).

Seen (benches/retention.sp as the margin bench runs it, tt, code 16, 2 cycles of hold, 80
separate StrongARMs, SAE from ctl_buf, 485 ps 10..90 %): a zero's floating RBL sat 304 mV
above VREF at SAE's start, and its least distance above VREF while SAE was high (hold0_mv)
was -37.7 mV: it crossed below VREF after the latch had decided. A one's RBL stayed 1161 mV
below (hold1_mv).

Cause: the input pair keeps drawing channel charge from its gates after the decision. Once the
latch has split, both drains and the common source end near 0 V and both input devices are in
deep triode with a full channel. That charge comes from RBL, which floats: RBL fell 342 mV from
SAE's start to its lowest while SAE was high, about 7.3 fC on 21.4 fF (the same pair drew
7.4 fC from INN in that read, q_vref1_fc). The kick compensation
(XD1, note 11) returns part of it at SAE's edge, not for the whole of SAE high.

Options weighed:
- a smaller input pair: draws less, but the pair's area sets the offset (4.7 mV a pair of
  5.45 mV at tt, design <= 8 mV); halving it for half the charge leaves little of the budget;
- isolating the input after the decision: one more device in the tail or on the input, timing
  of its own, and the crossing would still exist inside the StrongARM;
- more capacitance on RBL: the drop goes as charge over capacitance. Chosen.

Fix: XC1 in cells/strongarm.spice, an nfet_01v8 2/1.4 (2.8 um2) with its gate on INP and its
channel and body on VSS. It is inverted wherever a zero's RBL and VREF sit (above its
threshold, about 0.4..0.6 V, at every corner), so it adds nearly full oxide there, and little below its
threshold, where a one has already been read. Placing it in the StrongARM (on its INP) rather
than in rbl_precharge keeps rbl_precharge's ports (it has no VSS) and puts it in every bench
that holds the StrongARM on an RBL: the sense bench's precharge and kick parts see it.

Results with XC1, sense bench (RBL 39.4 fF at tt by charge, 38.9 fF at ss):

| corner | precharge_ns | kick_mv | sense_ns |
|---|---|---|---|
| tt | 1.71 | -3.2 | 0.544 |
| ss | 2.52 | +2.8 | 0.776 |

Offset bench at tt: 5.45 mV sigma over 100 samples, as before (INP is an ideal source there).
Precharge is 2.52 ns at ss against 6 cycles of 4 ns at 250 MHz between reads of a half.

Margin bench, one line of hold, 80 StrongARMs, code 16 at every corner run:

| corner | margin_mv | margin1_mv | hold0_mv | hold1_mv | vref_err_mv |
|---|---|---|---|---|---|
| tt | 312.5 | 1478.1 | 141.7 | 1230.1 | 14.16 |
| ss | 281.6 | 1329.9 | 142.9 | 1099.5 | 14.21 |
| ff | 346.8 | 1621.0 | 141.2 | 1379.7 | 15.36 |
| sf | 288.3 | 1330.3 | 125.5 | 1171.9 | 13.31 |

Cost on the weak one (weak_cell bench, worst of 1600, 30 mV of offset taken off): the one's RBL
falls half as fast. At fs its raw margin is 248 mV (weak_margin1_mv 218.0, weak_ok 1); at tt
the weak one still pulls RBL to 0 V (weak_margin1_mv 1448.1).
