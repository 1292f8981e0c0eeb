# vco: no oscillation at the slow corner

The first band sweep at ss (vco bench, 1.14 V, 125 C, coil Q 10) read no frequency at all. The drain swing never
exceeded the 35 mV left by the start-up kick, at any code.

The vco_core bench gave the reason. At ss the pair offered -5.1 mS per side at 5 GHz against about 5.9 mS of tank
loss: 4.0 mS in the coil and the rest in the varactor, the on-resistance of the bank_cd switches, and the bias
resistors of the off units. The tail sat at 0.17 V and carried 3.0 mA, because the hv pair needs about 1 V of
gate-source voltage from a centre tap at vdd. A wider pair did not help: its gain at 5 GHz falls with width, so
-g was lower at 200 um and 250 um than at 150 um.

Four changes raised the margin. The tail was widened threefold with its diode, which gives 4.3 mA at tt and
3.5 mA at ss and -6.1 mS. The bank_cd switches were widened from 7 um to 14 um per unit (Q on near 40), the midpoint
bias resistors of all three banks were lengthened, and the varactor was shortened to 0.2 um with a 10 kohm gate
feed. The tank loss at ss is now about 5.3 mS at code 63, the worst code, so the small-signal margin there is only
1.17. The oscillator starts at every code, slowly at code 63. More margin needs either more current than the
pair can draw from the centre tap or a coil with higher Q.
