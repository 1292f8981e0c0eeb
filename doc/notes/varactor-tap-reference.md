# varactor: taps from the bias current through rppd

The varactor's taps had to stop following vdd at the supply tones. A reference made from the bias block's current
through the rppd ladder (I x R) was tried first in hand-run DC decks, and it was dropped for the RC filter of the
oscillator datasheet, section 3.

## Figures

The decks held the bias block with the tail mirror's hv diode on ib_vco, an hv NMOS mirror of that diode, a PMOS
mirror and the ladder to vss. The table below gives the ladder's top.

| Ladder | Corner | Top of the ladder | Move for 20 mV of vdd |
|---|---|---|---|
| 12 kohm, 100 uA | tt | 1.035 V | 17.5 mV (PMOS source in triode) |
| 6 kohm, 100 uA | tt | 0.599 V | 8.6 mV |
| 6 kohm, 100 uA | ss (125 C) | 0.772 V | |
| 6 kohm, 100 uA | ff (-40 C) | 0.530 V | |

## Cause

Three things rule it out here.

- The top section needs its tap near vdd to hold the slope at the top of the window. A PMOS source needs about
  0.15 V, so the top tap can reach only about 1.0 V at ss, where vdd is 1.14 V. A tap at 0.88 vdd already put the
  slope spread at 2.15 at tt (note on the varactor's lv rating), so every section would have to be restaggered.
- The beta multiplier's current times rppd (about 0.12 V across its own resistor at tt) is 29 % higher at ss
  (125 C) and 11.5 % lower at ff (-40 C). The sections' transitions would leave the pump's window at one corner or
  the other.
- The hv NMOS mirror's drain follows vdd, so even in saturation the top moved 0.43 V per volt of vdd. A cascode
  would take more of the headroom above.

## Temperature

The filtered taps are ratios of one resistor type fed from vdd, so they carry no temperature coefficient of their
own, and the carrier's slope through the taps alone is zero at fixed vdd. This follows from the circuit and was not
simulated. A reference could cancel part of the carrier's -1.1 MHz/K. The taps' path moves the carrier by -89 to
-95 MHz/V at tt when all three taps move in proportion to vdd (twin decks of the oscillator datasheet, section 9),
so cancelling 1.1 MHz/K would take the taps falling by about 12 mV/K at the top tap, about 1 %/K. An I x R tap from
the beta multiplier is highest at the hot corner in the decks above, so it would more likely add to the carrier's
slope.
