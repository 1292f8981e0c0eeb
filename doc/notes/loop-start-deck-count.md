# Loop bench: eight start decks at ff

In the sign-off run of commit 4d40cdc the secant at ff took eight start decks of the whole IP (663 s of CPU time,
about 12 minutes of the loop bench's chain). The open IP at ff creeps by 0.73 to 0.88 MHz over every read at one
vtune (note on the base run's drift), so no deck holds within secant_hold, and a deck within the goal was taken only
once its drift had not fallen by a quarter since the deck before, and only if that deck had been within the goal
too. start_3 read 5.000133 GHz (within the 0.2 MHz goal) with a drift of 0.768 MHz against start_2's 0.878 MHz, but
start_2 had read 1.24 MHz off, so start_3 was repeated at the same vtune; start_4 read 0.66 MHz off, and the
secant went on to start_8.

The creep does not follow the vtune step, so the drift of the settled deck before now counts whatever frequency
that deck read. The loop bench, run once at each corner with this rule and the model inputs of the same commit,
took three start decks at ff (start_3 at 5.000019 GHz, drift 0.728 MHz against start_2's 0.759 MHz), three at tt
(start_3 at 5.000138 GHz, drift 0.238 MHz, within secant_hold) and two at ss (start_2 at 4.999890 GHz, drift
0.006 MHz). Its base runs drifted -48.07 ps at ff, -26.05 ps at tt and -0.09 ps at ss, against -48.08, -25.97 and
0.01 ps with eight, three and two start decks in the sign-off run of commit 4d40cdc.
