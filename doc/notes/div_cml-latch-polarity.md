# div_cml: latch loop without inversion, and weak swing at ss

The first netlist of div_cml, driven at 5 GHz with 0.3 V peak per side through 50 ohm in a hand-run deck at tt, ss
and ff, never toggled. Its outputs held one state with about 0.45 V of differential swing.

With the loop fixed, the ss run still showed no division when the simulation started from the balanced operating
point, and only 0.23 V of differential output swing when it started from a small offset. That is too little for the
cml2cmos converters that follow.

Both latches inverted their data, so the master and slave formed a loop with an even number of inversions, which is a
static latch and not a divider.

The clock devices mirrored only 8 times the 20 uA diode into 800 ohm loads. At ss (1.14 V, 125 C, wcs resistors) the
hold pair's loop gain was close to one, so the latch could not regenerate a clean level within half a cycle.

The slave's data pair now drives the opposite outputs, which gives the loop its single inversion. The clock devices
were widened to 12 times the diode and the loads raised to about 1 kohm. The divider now gives 0.9 V of differential
swing at ss and divides from 4.5 to 9.5 GHz there with 0.25 V peak per side (div_cml bench, ss). Benches start the
master latch from a 0.3 V offset, because a perfectly balanced simulation has no noise to leave the balanced point.
