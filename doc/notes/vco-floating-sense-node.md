# vco: floating common-mode sense node

The first band sweep (vco bench, tt) stopped before the transient with a singular matrix at node cm, after gmin and
source stepping had failed.

The node cm is the midpoint of the two 20 fF sense capacitors and has no DC path inside the oscillator. In the IP
the calibration buffer holds it through its 20 kohm gate feed, but that block is not part of the vco bench.

The bench now loads cm as the buffer does, with 20 kohm to ground and 5 fF of gate capacitance. The oscillator
itself is unchanged, so any bench that instantiates vco without the calibration buffer must give cm a DC path too.
