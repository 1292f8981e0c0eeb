# comparator: kickback read as an offset

In the first comparator bench at tt every decision was high, even with the positive input 10 mV below the
negative one. The positive input came through 1 kohm, as from the amplifier, and the negative input through
27 kohm with 490 fF, as from the ladder.

The tail of the StrongARM jumps by about 0.3 V at each rising clock edge and kicks both input gates through
their gate-source capacitance. The ladder side held its kick on 490 fF, while the amplifier side recovered
through 1 kohm within tens of picoseconds, so the two gates differed by more than 10 mV during the decision.
With ideal sources on both inputs the same circuit had no offset.

A first fix with 5 kohm and 300 fF on each input still read an offset beyond 2 mV, because 5 kohm does not
dwarf 27 kohm. With 20 kohm and 490 fF inside the block on each input the bench read -0.2 mV at tt, -0.1 mV at
ss and -0.3 mV at ff. The filters were enlarged once more against mismatch (comparator-mismatch-offset.md) to
10 kohm and 1.5 pF. Their 15 ns time constant is short against the calibration dwell of 102 ns.
