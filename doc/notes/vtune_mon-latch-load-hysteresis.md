# vtune_mon: SR latch load read as hysteresis

With the preamplifiers in place the monitor bench at tt still read 8.4 mV of hysteresis on the upper comparator and
a lower threshold 2.2 mV high. The SR latches loaded the two StrongARM outputs unequally. The lower NOR latch had
1.5 um and 1 um PMOS inputs on its two sides, which gave the systematic error. In the upper NAND latch the input
devices were equal, but an input's gate capacitance depends on whether the stack below it conducts, which depends
on the state the latch holds. The side of the last decision then regenerated more slowly, so the latch favoured
the state it was in.

Equal sizes fixed the lower comparator (-0.34 mV, the ladder switch's share). Inverters between each StrongARM
output and the SR latch, equal on both sides, give a load that no longer depends on the state. With balanced
inverters the upper comparator then read -8 mV, because the upper trip was read at an isolated wrong decision 8 mV
below the threshold. Both outputs leave reset together and the losing side turns back only after its partner has
gone far enough, and near the threshold the losing output dipped to about 0.66 V, past a balanced inverter's
threshold, so the SR latch saw set and clear at once.

The inverters are now skewed so that each switches only near the far rail (about 0.25 vdd for the upper latch's
falling outputs, about 0.8 vdd for the lower latch's rising outputs). The bench then read 0.06 mV of hysteresis on
the upper comparator at tt and at most 0.7 mV on either comparator at any corner, at its 0.5 mV resolution.

The first bench also showed tune_high high at the edge of track_en, because the latch kept the state that the
operating point had left in it. track_en now holds both SR latches in the released state while it is low.
