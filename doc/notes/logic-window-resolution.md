# logic: window move inside the count's resolution

The first bench had a case with the carrier 1.5 counts (7.3 MHz) low after calibration and expected the window to
keep bCD, because that is less than half a code at tt (10 MHz). The window moved bCD down one code. A 1024-cycle
count reads the true error rounded up or down, so 1.5 counts reads as 1 or 2 depending on the phase of the count
clock, and 2 counts is the first reading above half a code.

No threshold on one count can both keep bCD for every error below half a code and move it for every error above,
because the reading is uncertain by one count (4.9 MHz). The rule kept is the plan's, which moves for the review's
case at 2.9 counts: bCD moves for every error above 2 counts and never within 1 count, and either between. The
case stays in as window_edge, which accepts either outcome and checks that the carrier is then within half a code
and one count. Two cases hold the firm sides: window_keep at 1 count and window_move at 2.9 counts.
