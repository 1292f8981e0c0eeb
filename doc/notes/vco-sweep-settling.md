# vco: band sweep read codes before they settled

With codes stepped in binary order and 1.2 ns of hold (vco bench, tt), the tuning table was not monotonic. Code 10
read lower than code 11, code 20 lower than code 21, and the worst overlap came out at -1.4.

A period-by-period trace of the sweep showed three causes. The code path (kit inverter, bank inverter, level
shifter, gate buffer) takes 0.7 ns for the small bits and up to 1.4 ns for bits 4 and 5 before the frequency moves
at all. After that the midpoint bias settles through its rppd, and the frequency follows it by several MHz, because
the tank amplitude changes with the switch's on-resistance and the oscillator's frequency moves strongly with
amplitude (5 % between start-up and full swing). In binary order a carry toggles several bits at once, bit 5
included.

The sweep now runs in Gray order, so each step toggles one bit, and the hold before each window is set by the bit
that toggled (0.9 ns for bit 0 up to 2.4 ns for bit 5). The start-up hold is 4.5 ns, because the amplitude, and
with it the frequency, is still rising after 2.5 ns.

The Gray order is kept in the seeded sweep, whose holds are now checked by the settle check on every read (see the
note on the seeded sweep).
