# vco: band sweep too slow and unsettled at ss

The band sweep of the vco bench took 504 to 820 CPU seconds a corner against 360, and at ss it gave an overlap of
-7.3 (vco bench, ss), with readings that jumped by tens of MHz between neighbouring codes.

The sweep stepped the codes in one transient of about 26 000 steps, holding 0.9 ns to 5 ns after each step for the
code path (level shifter, gate buffer, midpoint bias) and then for the tank amplitude. At ss the start-up margin is
only 1.1, so the amplitude, and with it the frequency, was still moving at the end of every hold.

Each code now gets its own short transient from a fresh operating point, so the bank drivers and midpoints start
settled. A triangular current kick of 0.1 ns, scaled by a 5 ns run at code 36 so that it starts the tank at its
settled swing, leaves only a small amplitude error. The frequency is read over two cycles after 0.3 ns. Longer
runs at ss put the reading within 2 to 7 MHz of the settled value, low by nearly the same amount at neighbouring
codes, so the overlap is barely affected. The hv stress is taken at codes 8, 31, 32 and 63, which put every bank bit
both on and off at both ends of the band. The bench now takes 356 s at ss, 497 s at tt and 563 s at ff, still
above 360 s at tt and ff, because every code resets the deck (1.8 s) and two copies of about 170 PSP devices each
take about 250 steps. The ss overlap is now a true figure (-0.08 at the carry from code 31 to 32, see the
oscillator document) rather than a settling artefact.

An operating point started from the previous code, without the reset, left a level shifter latch in its old state
and read code 9 at 5.75 GHz with a fifth of the swing, so the reset stays.

These reads were not settled either, and the sweep has since been rebuilt on seeded, settled reads (see the note on
the seeded sweep).
