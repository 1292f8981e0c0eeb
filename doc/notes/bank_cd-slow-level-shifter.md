# bank_cd: slow level shifter and midpoint bias

In the first full band sweep (vco bench, tt), the frequency after a code step moved up to 3 ns late. After a
step of bit 4 or bit 5 it had not moved at all by the end of the measuring window, so the sweep read the previous
code.

Two faults added up. The level shifter drove the switch gate straight from its latch, with pmos loads scaled up
with the switch, so the 1.2 V pull-down barely won the contention and the latch took over 2 ns to flip. The
inverter that makes the complement of the bit also drives the midpoint bias resistors, and at minimum size it
could not sink the midpoint current of the larger bits, so its output hung near 0.9 V.

The latch now has fixed small pmos loads against pull-downs four times as strong, and an hv inverter sized with
the switch drives the gate. The complement inverter is sized with the bit as well. The gate of bit 5 now settles
in well under 1 ns, and the frequency follows the midpoint bias through its resistor.
