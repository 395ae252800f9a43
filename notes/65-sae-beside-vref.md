# 65: SAE's port line beside VREF's coupled SAE's edge into VREF

Met in the first extraction of the drawn column (signoff extract, capacitance only): 0.77 fF
between SAE and VREF in one column, against 0.41 fF between SAE and RBL, its mirror input.

Cause: both port lines ran across the column on metal 3 at the StrongARM's top, 0.3 um apart over
the whole pitch, so VREF saw the inputs' share (the dummies' SAE contacts and lines over the input
gates, as RBL does) plus about 0.36 fF of parallel line. Forty columns a half put about 14 fF more
of SAE's edge onto VREF, whose error at SAE is already over its budget (pending vref_err, note 33).

Fix: SAE's port line moved to the StrongARM's bottom, on SAE's own metal-2 jumper, away from
VREF's line and both inputs. The extraction then gives SAE to VREF 0.31 fF and SAE to RBL
0.33 fF: the two inputs see SAE almost alike, as the kick dummies assume.
