# 50: a cell with a high-threshold MW misreads its one at ss and fs

Met in benches/weak_cell.py (the margin bench's read with row 0 as the gate-shifted fixture
benches/gc3t_weak.spice, 16.4 mV of sense offset taken off each margin).

Cause: the kit's nfet_01v8 threshold sigma is 3.356 mV um / sqrt(W L) times a size factor that is
4.15 at 0.42/0.15, so MW (and MR) have 55.4 mV sigma, MS (0.84/0.35) 10.9 mV. The one is written
at about VDD - Vt(MW), and the stored one before the read falls about 0.92 mV per mV of MW's
threshold (fs: 0.773 V nominal, 0.691 V at +90 mV, 0.607 V at +179 mV). MS reads it below
threshold, so RBL's fall in 5 ns drops about 6 mV per mV of MW shift near the limit. With MS and
MR nominal, the one's margin (VREF - RBL, less 16.4 mV) reaches 0 at an MW shift of about +93 mV
at fs (1.7 sigma: about 5 % of cells, some 75 of 1600) and +155 mV at ss (2.8 sigma: about 4 of
1600). At the worst-of-1600 shifts (3.227 sigma on all three devices) the weak one leaves RBL at
VDD: -343 mV at ss and -418 mV at fs, and the nominal latch reads 0. tt, ff and sf pass with over
1.2 V. MS at 3.227 sigma alone costs 500 mV of the 1028 mV at fs, MR alone 175 mV; neither fails
alone. The margin bench reads nominal cells only, so it cannot see this.

Fix (not done; the cell is not this bench's file): cut MW's threshold sigma or make the read
tolerate a lower one. Options that still need simulating: a larger MW (the kit's factor and area
give 20 mV at 1.0/0.15 and 16 mV at 0.42/0.5, at the cost of feedthrough and leakage that
cells/gc3t.spice weighs), a stronger read of a low one, or a higher trim code (code 31 raises VREF
about 170 mV at 1.62 V, worth only about 28 mV of MW shift).
