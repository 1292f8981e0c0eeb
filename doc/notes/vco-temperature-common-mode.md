# vco: the common-mode resonance against twice the carrier over temperature

Calibration places the tank's common-mode resonance at twice the carrier once, at the temperature where the part
locks. With temperature the two move apart, because the carrier falls while the common-mode resonance rises.

## Runs

The carrier comes from the transient decks of the note on the temperature slope. The common-mode resonance is
taken as the vco bench takes it: AC with equal currents into both drains, where the reactance at a drain crosses
zero, from 6 to 16 GHz in 801 points. The group is the same as in the transient decks, at its operating point with
vboost held at the transient's settled value, because the boost does not pump at an operating point. The swing is
absent there, so the figures give the drift at the bias point and not under the swing. The part locks at −40 °C at
the lock band and is warmed to 125 °C, while tracking steps bank_cd down by the number of codes that brings the
carrier back nearest to its value at −40 °C. That number was read from a transient at 125 °C (13 codes at tt, 10 at
ss, 15 at ff, leaving the carrier 8.9, 10.7 and −2.1 MHz from its value at −40 °C).

## Figures

The table below gives the drift of the detuning (the resonance less twice the carrier) from −40 to 125 °C for
calibration pair 0. One pair step is the mean step from pair 0 to pair 7 at −40 °C, and one bank_cc code is read
from bCC 0 to 8 at 27 °C.

| Figure | tt | ss | ff |
|---|---|---|---|
| twice the carrier, move at the lock band (MHz) | −368 | −329 | −361 |
| resonance of pair 0, move at the lock band (MHz) | +323 | +447 | +279 |
| detuning, move at the lock band (MHz) | +691 | +776 | +640 |
| bank_cd codes stepped by tracking | 13 | 10 | 15 |
| twice the carrier, move after tracking (MHz) | +18 | +21 | −4 |
| resonance of pair 0, move after tracking (MHz) | +102 | +288 | +83 |
| detuning, move after tracking (MHz) | +84 | +267 | +87 |
| sweep reach, pair 0 to 7 at −40 °C (MHz, % of the resonance) | 1124, 10.9 | 928, 9.2 | 808, 7.8 |
| mean pair step (MHz) | 161 | 133 | 115 |
| one bank_cc code (MHz) | 71 | 75 | 66 |

Without tracking the detuning moves by 6 to 8 % of the resonance over 165 K, nearly the whole sweep. Tracking
cancels most of it only where its codes cross a major carry of bank_cd. At tt 27 °C bCD 36 to 32 raises the
resonance by 35 MHz, and bCD 32 to 28, across bit 5's carry, lowers it by 280 MHz, because the units of the two
sides of a carry load the common mode differently. The tracking of pairs 0 to 4 at tt (bCD 36 to 32 down to 23 to
19) crosses that carry, and the resonance moves by +102 to +137 MHz. That of pairs 5 to 7 (31 to 29 down to 18 to
16) does not, and it moves by about +420 MHz. At ss every pair crosses bit 4's carry and its resonance moves by +288
to +374 MHz, and at ff every pair crosses bit 5's and moves by +80 to +136 MHz. Twice the carrier returns to within
21 MHz of its value at −40 °C.

The calibrated pair therefore does not hold the resonance within half a pair step: after 165 K it sits 0.5 to 2.7
pair steps above twice the carrier (the detuning's move over the mean pair step, for pairs 0 to 7). The shift stays inside the sweep's reach, so a new calibration would find the
resonance again. A re-centre would take 1.2 to 1.7 bank_cc codes at tt and 1.3 to 2.1 at ff where a major carry is crossed, 5.7 at
tt where none is, and 3.6 to 4.7 at ss, over the 165 K. Per bank_cd step that is 0.09 to 0.14 codes at tt and ff
with a carry crossed, 0.44 at tt without one, and 0.36 to 0.47 at ss. Because the cancellation comes from the carries, a fixed number of bank_cc codes per
bank_cd step would not follow the resonance. The effect of the detuning on flicker upconversion was not evaluated.
