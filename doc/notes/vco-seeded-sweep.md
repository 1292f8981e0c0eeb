# vco: band sweep read before settling, and its CPU floor

The band sweep read each code over two cycles, 0.3 ns after a kick from the code's own operating point. The
amplitude and the varactor gates were still moving: at ss code 31 the varactor range read 26.2 MHz against
38.3 MHz after 25 ns, so the overlap of codes 31 and 32 read 0.080 where a settled read gives about 0.33, and at tt
calibration pair 0 read 48 MHz low.

Two slow nodes set the settling. The tail mirror's gate node (ib) carries the gate of the 2400 um tail device and
is fed by 20 uA, so it recovers from a change of the tail node's average in about 10 ns. The varactor's gates
recover through their feed, in about 8 ns with the earlier 10 kohm gate feed and about 2.5 ns with the present
6 kohm feed.

The sweep now reads every code settled and seeds it from its neighbour. Each window end is one deck, and the band
code steps through codes 8 to 63 in Gray order in one transient, so each step toggles one bit and each code starts
from the settled state of the code before. The level shifter latches are set by .ic where a deck starts, because an
operating point taken from another code can leave a latch in its old state. A deck starts cold with a 10 mA kick
and holds its first code 30 ns. A prototype at tt showed the frequency moving between the halves of a 4 ns read by
less than 0.5 MHz after 1.5 ns for a step of bit 0, 2 ns (bit 1), 2.5 ns (bit 2), 3 ns (bit 3), 5 ns (bit 4) and
8 ns (bit 5), and those holds are used. The largest drift of the first full run at tt was 0.53 MHz against the
limit of 1 MHz.

The CPU time cannot reach the plan's 6 minutes a corner. One oscillator copy with its banks and divider costs about
1.9 CPU seconds per simulated nanosecond at 4 ps steps (about 3.5 Newton iterations a step, 80 % of it in the PSP
device loads), and the 112 reads of 4 ns alone are 448 ns. A sweep deck of 56 codes runs 365 ns and takes about
545 CPU seconds, so the bench takes about 20 CPU minutes a corner, in about 13 minutes of wall time with the decks
side by side. Wider tolerances (abstol 1e-9, vntol 10 uV) saved 4 % and KLU against the sparse solver nothing.
