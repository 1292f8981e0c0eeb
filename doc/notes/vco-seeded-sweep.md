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
operating point taken from another code can leave a latch in its old state.

The first holds came from a prototype at tt, which showed the frequency moving between the halves of a 4 ns read by
less than 0.5 MHz after 1.5 ns for a step of bit 0, rising to 8 ns for bit 5, with a first slot of 30 ns. They
passed at tt (largest drift 0.53 MHz) but failed the settle check at ss, where the lower start-up margin slows the
amplitude: a step of bit 4 still moved 3.2 MHz after 5 ns, bit 2 1.9 MHz after 2.5 ns, and the third code after the
cold start 1.1 MHz. The drift at ss falls by about 0.6 each nanosecond, so the holds were set to 3, 4, 5.5, 6, 9 and
11 ns for bits 0 to 5, the first slot to 40 ns, and the slope deck holds 8 ns after each step of vtune.

The CPU time cannot reach the plan's 6 minutes a corner. One oscillator copy with its banks and divider costs about
1.5 CPU seconds per simulated nanosecond at 4 ps steps (about 3.5 Newton iterations a step, 80 % of it in the PSP
device loads), and the 112 reads of 4 ns alone are 448 ns. With the first holds a sweep deck ran 365 ns in about
550 CPU seconds, and with the holds that settle at ss it runs about 490 ns, so the bench takes about 25 CPU minutes
a corner, in about 16 minutes of wall time with the decks side by side. Wider tolerances (abstol 1e-9, vntol
10 uV) saved 4 % and the sparse solver against KLU nothing. Only a core whose amplitude settles faster, with a larger
start-up margin at ss, can shorten the holds.

The first run with these holds at ss stopped in the settle check's reader, because the wave file held equal time
stamps: at a code step ngspice took steps far below 0.1 fs, which the default 10 digits print as one time. The
sweep and slope decks now write their waves with 15 digits.

At ff (-40 C) the first read after the cold start still drifted 1.3 MHz after 40 ns, while every later read of the
run settled, so the first slot is now 60 ns.

With the three-section PMOS varactor and its 6 kohm gate feed the low bits settle faster, and the holds of bits 0
to 2 are now 2.5, 3.5 and 4.5 ns (see the note on the bench's CPU time).
