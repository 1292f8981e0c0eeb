# Loop bench stops at the slow corner

Seen in the sign-off run of the first loop at ss: the loop bench stopped in its divider-delay deck (div_cml,
cml2cmos and the feedback div_tspc stages driven by a tank-like source), because ngspice found no operating point
at 125 C ("Transient op failed, timestep too small"), so the ss lock rows had no figure. The whole-IP decks of the
same bench needed a leak on every node at ff and failed with it at tt and ss, so the options differed by corner.

Cause. The dynamic nodes of the TSPC stages float in the operating point, and with the clocks at rest nothing
defines them.

Fix. There is no separate divider deck any more: the divider delay (tank crossing to feedback edge, traced stage by
stage) is read in the last start deck of the whole IP, at the real tank swing. Every deck of a corner runs with
the same options (trap integration only). The first whole-IP deck starts from the settled state of the bench's own
oscillator group, with the four feedback TSPC stages and the count stage that the group lacks set at rest from
explicit .ic values, and every later deck from the state of the deck before. The settling run sets its count
stage at rest the same way.

The rebuilt bench at ss gives the figures below.

| Figure | ss |
|---|---|
