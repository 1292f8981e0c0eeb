# vco: wider pair gives less negative conductance

The start-up margin at ss stayed near 1.1 (vco bench, start-up margin run, ss), and widening the hv pair made it
worse. An AC scan of the core alone at 5 GHz (drains at vdd, 20 uA into ib, ss) gave -5.7 mS per side at 150 um,
-4.6 mS at 200 um, -0.3 mS at 300 um and +5.1 mS at 400 um, with the tail current almost unchanged.

The loss grows with the square of the pair's gate capacitance and falls with its gm, as the channel resistance
in series with the gate does at a frequency near a fifth of the device's own transit frequency. At the 3.3 V
channel length and the 0.2 V to 0.3 V of overdrive left by a centre tap at vdd, the hv device sits there at
5 GHz. Narrower fingers help a little, because the gate resistance adds to the same term. At ss the tail sits
at 0.15 V and runs in its linear region, so a larger mirror ratio raises the current only by a tenth.

The pair now uses 2 um fingers (75 a side), which adds about 5 % of negative conductance at every corner. The
margin is 1.16 at ss, 2.02 at tt and 3.07 at ff (start-up margin run). A margin of 2 at ss needs about 11 mS per side, nearly twice the
pair's best at the oscillator's 4 mA, or a tank loss near 3 mS, below the coil's own 3.9 mS at Q = 10. Either
the current budget or the coil has to change, so the pair is left at 150 um.
