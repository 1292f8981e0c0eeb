# Loop bench stops at the slow corner

Seen in the sign-off run at ss: the loop bench stopped in its divider-delay deck (div_cml, cml2cmos and the
feedback div_tspc stages driven by a tank-like source), because ngspice found no operating point ("Transient op
failed, timestep too small"). The settling run and the transistor run were therefore not made at ss, and the rows
lock_settle, lock_count and lock_correction have no ss figure.

Cause. The dynamic nodes of the TSPC stages float in the operating point, and at 125 C their leakage leaves the
solver no well-posed starting point. The whole-IP decks of the same bench show the opposite at the other corners:
with a small leak on every node (gmin 1e-10, rshunt 1e9) source stepping fails at tt and ss, and without it the
operating point fails at ff.

Fix, tried by hand and not yet in the bench. The same divider-delay deck at ss with the leak options converges and
gives a divider delay of 661 ps. The bench must choose the leak per deck from what converges, and the ss loop must
then be run again. The three rows stay in signoff/pending until it has been.
