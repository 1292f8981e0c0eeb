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

The rebuilt bench runs through at ss: the first start deck finds its operating point (207 s of analysis
time, most of it in the operating point), and the table below gives its loop figures (loop bench, ss).

| Figure | Value | Run |
|---|---|---|
| settle_error_ps | 10.61 | settling run |
| count, per reference and per feedback period | 32 in each | transistor run |
| correction_pct | 12.0 | transistor run |
| base_drift_ps | -17.61 | transistor run |
| power_mw | 9.07 | transistor run |
| divider delay (ps) | 663 | last start deck |

The base run at ss drifts by -17.6 ps, beyond the project row's 10 ps. It starts with its reference edge on the
feedback edge, and the loop then moves toward its static phase error (near -20 ps at ss), which takes the ten
cycles: the base run averages 5.0014 GHz against the 4.99996 GHz of its start deck. Placing the first reference
edge at the static phase error, read from an open-loop deck of the pump and detector at the start vtune, is the
fix still open.
