# vco: broad common-mode resonance

The common-mode impedance of the tank, taken by AC with equal currents into both drains at the band code of the
carrier (vco bench, tt), peaks at only about 74 ohm and its phase falls from +66 to -14 degrees between 6 and
14 GHz. The common-mode Q is below 1.

In common mode the cross-coupled pair acts as a diode-connected pair whose sources sit on the tail node. The tail
device (800 um at the 3.3 V length) puts several hundred fF on that node, which shorts it at twice the carrier, so
each drain sees about 1/gm plus the tail reactance, roughly 100 ohm, in common mode. The bank midpoint bias
resistors add to the loss.

The resonance frequency is taken where the common-mode reactance crosses zero. That point still moves with C_C as
expected (about 0.45 GHz per trim step and about 1.2 GHz from pair 0 to pair 7), so the pairs can bracket twice the
carrier. The second-harmonic peak that the calibration senses will be shallow, though. A tail filter that makes
the tail node resonant at twice the carrier would restore the common-mode Q. It needs a second coil and an
architecture change, so it is not made here.
