# Loop transistor run: correction against the loop's own values

The first loop's transistor run removed 18.3 % of a 100 ps phase step in ten reference cycles at tt, where a hand
calculation from its own values (Kvco 77.4 MHz/V, Icp 440 uA, R1 12.1 kOhm, C1 44 pF, C2 1.42 pF) gives about 52 %.

Cause. The 77.4 MHz/V came from a tuning curve read before the oscillator settled. Read settled, the slope at the
lock point at tt is 44.8 MHz/V (the varactor is steep below 0.45 V and flat above, 38.6 to 381 MHz/V over the
window), and the same calculation then gives 32.5 % (34.4 % in the sampled-data model).

The rebuilt run (loop bench, tt) removes 19.6 % of the step, with a base run that drifts by -4.97 ps, so the
figure is a step response and not the drift of a loop out of lock. The model's sampled step at the bench's own
inputs leaves -65.6 ps after ten cycles where the transistors leave -80.4 ps, a largest difference of 14.7 % of the
step (model agreement, limit 20 %). The remaining gap lies in the loop itself: the transistor loop is slower than
the linear model from the first cycle on, and the low, flat slope of the varactor at the lock point sets the
bandwidth near 1.6 MHz, below the specification's 2.5 MHz, which is a matter for the varactor and the pump table
rather than for the bench.
