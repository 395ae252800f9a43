# 87: the load equivalence bench's first run was voided by a measure that could not exist

Met on the first run of benches/load_eq_col.sp at tt: signoff voided the run ("the measure t2,
t3 found nothing, and other figures rest on it"), and its three rows read "not measured".

Cause: the loop over the periods measured SAE's 90 % and 50 % fall in every period, also in the
fifth, which the run holds only up to that sense's SAE edge (to read VREF just before it). Those
two measures had nothing to find. The bench's own sentinels counted them too, but signoff voids
any run whose failed measure other lines use.

Fix: the fifth period measures only SAE's 5 % rise and VREF before it; the fall and the charge
measures run for the four senses alone. Every measure still starts at a sentinel, and a
measure left at it makes every figure 1e6 and prints measures_failed (0 at all five corners).
