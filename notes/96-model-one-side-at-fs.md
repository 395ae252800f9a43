# 96: the read model's one at fs, 300 mV off the transistors

The model bench (`benches/model.py`) met the model_margin row at every corner from its first
runs: the smaller side is the zero's at all five (margin bench code 16), and the model's zero
was within 1.5 mV. Its one was not. At fs (1.62 V, -20 C), where a stored one is weakest and the
trim's window edge lies (review R26), the first model read RBL 0.150 V at SAE against the
transistors' 0.454 V: margin1 1181.1 against 876.7 mV, 304 mV off on the side that the trim
procedure needs most.

## Cause

The model took the one's storage node from `model/cell.sp`, one gc3t schematic with ideal
wordlines. The transistor read (margin bench on the drawn column's extraction; a copy of its
deck with SN probed) showed three couplings onto SN that the schematic cell does not have:

| SN of the one, fs | transistor (column extraction) | schematic cell |
|---|---|---|
| before WWL falls | 0.917 V | |
| after WWL falls | 0.799 V | 0.826 V |
| after WBL turns to 0 | 0.781 V | 0.826 V (no change) |

WBL's turn couples SN down by 18 mV through the extracted wiring (nothing couples it in the
schematic, where MW's source and drain are separated only by its off channel), and the
wordline's fall lowers it 27 mV more than the cell with an ideal 250 ps WWL edge. At fs the
read current rises about threefold per 50 mV of SN (moderate inversion, cold), so 45 mV of SN
moved RBL by 300 mV in 5 ns.

A first fix measured the levels on the column (`model/col_write.sp`: the column with its
wordlines through wl_driver and the critical column's wire, the data latch writing a one into
row 0 and a zero into row 1). It left 170 mV (RBL 0.284 V): the lift of SN by RWL's rise was
read against SN after WBL's turn, but row 1's write turns WBL back to VDD before row 0 is read,
which couples row 0's SN up by 9 mV again; the lift so included 9 mV that the read does not see.

## Fix

- Write level, WBL's turn and the read lift come from the column (`model/col_write.sp`); the
  schematic cell gives only their change with MW's gate shift (the mismatch directions).
- The lift is read against SN just before RWL rises (pre1_v, pre0_v), and as a table against
  RBL's voltage (RBL ramped from VDD to 0 V in 4 ns with RWL high), not as a line between two
  ends.

After the fix, fs: RBL 0.435 V against 0.454 V, margin1 897.4 against 876.7 mV (20.7 mV), SN at
SAE 0.841 against 0.843 V; the zero side (the row's) unchanged within 0.1 mV.

## Left open

The one's remaining 20 mV at fs is about 6 % of its current, near what 2 mV of SN gives in
moderate inversion; the model's SN of a zero reads 30 to 50 mV above the transistors' (0.012
against -0.016 V at ss), which moves nothing while MS stays off. The model's droop uses the
schematic cell's SN capacitance, without the extraction's wire on SN: the hold of one line
droops a few millivolts at most, but a long hold at ff and 85 C would droop faster in the model
than on the column. Not yet compared against a transistor run at a long hold.

## What it says of the worst cell (not checked on transistors)

At fs (1.62 V, -20 C, code 16, one line of hold) the model reads the worst-of-1,600 one (all
three devices at 3.227 sigma, MW the worse way) at RBL 1.308 V, margin1 24.3 mV before the
sense offset. Fed the schematic cell's levels instead of the column's (as in the first model),
the same equations give 1.070 V and 262.5 mV, near the weak_cell bench's 1.111 V and 219.6 mV on
its schematic column (signoff sim weak_cell at fs). The weak_cell bench simulates the schematic
column with the extraction's wire totals on RBL and WBL, not the extraction's coupling onto SN,
so by the model it reads the worst cell's one about 200 mV more favourably than the drawn
column would. A transistor read of a shifted cell on the extraction (not made: the extraction
is flat, with no cell to swap) would settle it.
