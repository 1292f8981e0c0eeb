# Transistor run started off lock at the fast corner

Seen in the sign-off run of the first loop at ff: the transistor run counted 33 oscillator cycles in one of its ten
reference cycles, the whole IP ran at 5.0202 GHz and its phase error drifted by 258 ps, and the correction of
105.1 % was listed as met.

Cause. The start vtune came from a tuning curve read 0.3 ns after a kick, and the whole IP ran 24.6 MHz above that
curve (2.1 MHz at tt). A pre-run that moved vtune by the offset, along the same unsettled curve, still left 20 MHz
at ff, where the curve is flat near the start point. The pre-run also held the hold preset's divider on vtune, so
the runs started from a vtune that the divider had pulled.

Fix. The start vtune is now found on the whole IP itself. Start decks of 9.2 ns run the loop open (reference held
low, pump at code 0, hold off), each from the settled state of the deck before, and read the tank settled over
their last 4 ns. A secant moves vtune until the IP is within 0.2 MHz of 5.0 GHz, and the bench fails beyond 1 MHz.
The transistor runs repeat the last start deck and close the loop at one of its feedback edges, and the base run's
drift over its ten cycles is printed as base_drift_ps and held to 10 ps by a project row.

The rebuilt run gives the figures below (loop bench, transistor run).

| Corner | Start decks | IP at start vtune (GHz) | base_drift_ps | count | correction_pct |
|---|---|---|---|---|---|
| tt | 2 | 5.00004 | -21.25 | 32 | 9.9 |
| ss | 3 | 4.99996 | -17.61 | 32 | 12.0 |
| ff | 3 | 5.00019 | -34.99 | 32 | 71.8 |

The count of 32 now holds in every reference and every feedback period at all three corners, and the correction
has the right sign. The base run still drifts beyond the project row's 10 ps at every corner, for two different
reasons. At tt and ss the start deck holds its frequency (5.00002 to 5.00007 GHz and 4.99995 GHz over its last
5 ns), and the drift is the loop moving from zero phase error toward its static phase error once the pump is on
(the base runs average 5.0017 and 5.0014 GHz). At ff the whole IP still
creeps at fixed vtune by about 0.25 MHz/ns after three start decks (4.9990 to 5.0005 GHz over the last deck), as the
oscillator group did before its continuations, and the base run averages 5.0028 GHz. Both fixes are open: start the
reference at the static phase error read from an open-loop deck of the pump and detector, and run the last start
deck until its frequency holds within about 0.1 MHz over the read rather than the settle check's 1 MHz.
