# model: kicked copies not settled at the fast corner

At ff (model bench's decks, hand-written loop inputs) the impulse-sensitivity deck stopped with "the copies run at
4.890 GHz before the kicks, the settled read gave 4.947 GHz". The two copies were seeded by holding the tank at
vdd plus and minus the start-up's swing over coil_q, with the tail mirror's gate and the varactor's gates at their
start-up levels. On the stand-in inputs at ff the copies started at 0.59 V a side against 0.49 V in the start-up,
and ran at 5.074 GHz, still 0.4 % below the start-up's read after 10 ns.

The tail node was the cause. With the tank held near vdd, the operating point puts the tail at its level without
swing (0.38 V at ff), while under the swing its mean is 0.51 V. Once released, the tail rises within a cycle and
lifts the tail mirror's gate by 15 mV through the drain capacitance of the 2400 um tail device. The tail current
and the swing rise with it and relax over about 12 ns. The start-up shows the same kick (its swing overshoots to
0.58 V after 2 ns), so handing the gate's settled level to the copies did not help. The seed had two smaller
errors. The coil carried only the differential current, sized at 5 GHz rather than the carrier, and none of the
tail current's share (2.8 mA a half at ff). The varactor's gates were set from a plain 4 ns mean of a full-swing
waveform, up to 10 mV off.

The start-up deck now writes each coil half's series drop, and the copies are seeded just ahead of a falling zero
crossing. Each tank node is held at vdd plus its half's drop at the crossing, so the coil carries the crossing's
currents. The tail node and the tail mirror's gate are held at their means over whole cycles, and each varactor
gate keeps the mean voltage across its coupling capacitor. At ff the copies now start at 0.491 V a side (0.488 V
in the start-up) and keep their carrier within 1 MHz over the first 3 ns, so the kicks start after 3 ns instead of
6 ns.

The check then showed a second offset. The start-up ran with an 8 ps step ceiling, and trapezoidal steps slow an
oscillation by (2 pi f h)^2 / 12, so its carrier read 0.4 % below the copies' finer steps. The ceiling is now
6 ps, and the run is 42 ns long, because at 4 ps the ff read still moved 1.1 MHz over the last 4 ns of a 36 ns run.
The copies run 0.18 % above the start-up's read at tt and ss and 0.19 % at ff, and the check is unchanged.
