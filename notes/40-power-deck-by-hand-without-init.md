# 40: the power deck rerun by hand, without signoff's start-up file, gave another circuit

Seen: to check the power bench's time step, its deck (build/.../power/tt/power.sp) was rerun
with plain `ngspice -b` and a 25 ps maximum step. It printed col_mw 0.440 and wl_mw 0.051
against 0.506 and 0.061 from signoff at 100 ps, and 78 of the 360 storage nodes checked held the
wrong bit (signoff's run: 0). A 16-column cut of the deck and a one-column deck, also run by hand,
showed no step dependence, so the step alone did not explain it.

Cause: signoff runs ngspice with its own start-up file (SPICE_USERINIT_DIR pointing at
build/signoff/<run>/spice/.spiceinit: `set ngbehavior=hsa`, ng_nomodcheck and others); the run
by hand had none ("No compatibility mode selected" in its log). Which of those lines changes the
transient was not isolated.

Fix: rerun a signoff deck by hand only with `SPICE_USERINIT_DIR` set to that run's spice folder.
So run, the same deck at a 25 ps step gave transistor_mw 0.9873 against 0.9875 at 100 ps, with
no read or write errors: the bench's 100 ps step is converged.
