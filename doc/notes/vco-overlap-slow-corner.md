# Band overlap at the slow corner

The band_overlap row (adjacent codes sharing at least a quarter of the varactor range) was listed as missed at ss
after three recorded attempts, each on the vco bench at ss on the schematic.

| Attempt | Change | Overlap at ss | Worst pair |
|---|---|---|---|
| 1 | first cut: varactor 54 um behind 300 fF, bank_cd switch diffusions left to the kit | -7.32 | frequency unsettled after each code step |
| 2 | switch diffusions scaled with the bit weight (carry step 1.04 to 0.66 LSB), varactor 80 um behind 440 fF, each code kicked from its own operating point | -0.082 | 31 to 32 |
| 3 | varactor 120 um behind 670 fF | 0.080 | 31 to 32 |

All three attempts read each code two cycles, 0.3 ns after a kick, before the amplitude and the varactor gates had
settled. The early read shrank the varactor range at ss by about a third (code 31 read 26.2 MHz against 38.3 MHz
25 ns later), so the attempts chased a reading error rather than the design. Read settled, the third attempt's
31 to 32 overlap is about 0.33, above the limit.

With the seeded, settled sweep and the three-section PMOS varactor, the overlap at ss is 0.466, worst at the carry
from code 31 to 32, with a varactor range of 49 MHz at code 31 (vco bench sweep decks at ss, post-processed by hand
after the bench stopped on a wrdata file with repeated time stamps; one of the 112 reads, code 33 at the low end,
drifted 1.4 MHz and so is not a settled read). At tt the bench gives 0.463, also at code 31. The row is met at ss
and tt on these reads, and the carry steps of the binary bank are no longer the limit at the slow corner.

Since then the bench runs to completion at every corner with its committed settings and judges the row from its
own settled reads, with the varactor's sections widened for the slope spread (see the note on the varactor's slope
spread). The widening adds varactor range, so the overlap at ss rises rather than falls.
