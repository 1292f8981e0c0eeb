# Model bench: supply step response still moving 60 ns after the step

The supply deck first ran 60 ns past a 20 mV step of one copy's vdd (hand-run copy of the model bench's deck on the
loop inputs and start-up of the model bench at tt, commit 62e7963). The difference of the copies' carriers, read
over common 1 ns windows, fell to -288 MHz/V in the first nanosecond, returned to -23 MHz/V by 8 ns, and then crept
on to -44 MHz/V at 58 ns, still moving 2.6 MHz/V over the last 8 ns. The settled read failed.

The varactor's channels ended their moves within about 2 ns (7.9, 13.9 and 20.0 mV, the tap ladder's 0.4, 0.7 and
1.0 of the step), so the slow part does not come through the taps. An exponential through the reads at 12.5, 33.5
and 54.5 ns gives a time constant of about 28 ns and a settled value near -50 MHz/V, in line with the bias block and
the tail mirror's gate, which relax over about 30 ns in the pushing deck as well. Holding the value at 60 ns
beyond the record would have left about 12 % of the static pushing out of the transfer at 1 MHz.

The record now runs 120 ns past the step, where a 28 ns mode has left about 1 % of its part unread, and the settled
read must move less than 3 % of itself over its last 8 ns. A varactor channel that still moves by more than 5 % of
its own step over the last 8 ns (or 10 uV) fails the deck, because such a tap filter's path would be missed.
