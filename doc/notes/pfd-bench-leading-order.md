# pfd bench: a leading feedback read as a lagging one

The first pfd bench at tt showed lk high and lkfb low for a feedback 2 ns ahead of the reference. Both clocks
started from power-up with the reference edge first, so the detector saw the feedback 4.4 ns late and stayed in
that state. The bench now starts whichever clock leads first, and the leading case gives lkfb high and lk low.
