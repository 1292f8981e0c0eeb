# Model inputs: continuations take the tail mirror's gate from the operating point

The cold probe at ff (code 32, vtune vdd/2) needed four continuations of 8 ns after its 20 ns deck. Every
continuation took the tail mirror's gate (ibv_a) from the last state, and that gate relaxes by itself with a time
constant of about 15 ns (see the note on the cold probe at the fast corner). Over the four continuations its mean
fell only from 0.6687 V to 0.6663 V. The settle check then passed on a slow creep and not on a settled carrier. The
probe passed at 5.1394 GHz with a drift of 0.97 MHz, and the band and curve decks seeded from it passed with
drifts of 0.72 to 0.94 MHz.

## 1. Fix

A continuation now leaves ibv_a to the operating point and sets every other net from the state, the tail node
included. With the tail node held at an oscillating level, the operating point places the gate at 0.66484 V at ff
whatever that level is (0.5014 V and 0.5185 V gave the same value), and the gate's mean under the swing settles at
0.6648 to 0.6647 V. The probe then settles in its first continuation.

## 2. Runs on copies of the probe deck

The probe deck of the sign-off run of commit 4d40cdc at ff was run on its own with the starts below, saved from
0 s. The table below gives the carrier over 4 ns windows, from the rising crossings of tp_a - tn_a. The tail
value 0.5185 V and the gate value 0.6658 V were extrapolated from the last continuation of that run, and the
values 0.5014 V and 0.6742 V are the means over the last 4 ns of a cold 12 ns copy.

| Start                                      | 4 to 8 ns | 8 to 12 ns | 16 to 20 ns | 32 to 36 ns |
|--------------------------------------------|-----------|------------|-------------|-------------|
| tail 0.5185 V, gate from the operating point | 5.1443 GHz | 5.1453 GHz | 5.1464 GHz | 5.1474 GHz |
| tail 0.5185 V, gate 0.6658 V               | 5.1418 GHz | 5.1433 GHz | 5.1452 GHz | 5.1470 GHz |
| tail 0.5014 V, gate from the operating point | 5.1367 GHz | 5.1395 GHz | 5.1429 GHz | not run |
| tail 0.5014 V, gate 0.6742 V               | 5.1117 GHz | 5.1201 GHz | 5.1314 GHz | not run |

A two-stage seed of the tail node alone, as the oscillator bench uses, was not adopted. The probe at ff would
then take three decks in a row (12 ns cold, then two seeded decks), about as long as the cold probe and one
continuation, and the probe at tt, which settles in its first deck, would take longer.

## 3. Results at ff

The model bench was run at ff with this change and the others of the same series (curve points seeded at once,
the model's decks in a pool). The probe settled in one continuation and read 5.1473 GHz with a drift of 0.02 MHz,
against 5.1474 GHz in the 36 ns copy above and 5.1477 GHz at 100 ns in the earlier note. Every band deck and all
six curve points, each seeded from the band's read and retuned to its vtune, settled in their first deck, with
drifts of 0.33 to 0.36 MHz (band) and 0.43 to 0.50 MHz (curve).

The reads are higher than in the sign-off run of commit 4d40cdc, by 4.0 to 4.3 MHz for codes 41 to 43, 2.2 MHz
for code 44 and 2.4 to 3.3 MHz for the curve points, because the earlier reads still carried the gate's
relaxation. The band code (43) and the pump code (12) are unchanged. The lock point moved from 0.6268 V to
0.6046 V and the band step from 12.44 to 13.46 MHz, and the model's figures moved little: the bandwidth by at most
0.016 MHz, the peaking by 0.002 dB, the jitter by 0.0005 ps and the oscillator's noise at 100 kHz by 0.3 dB.

## 4. Open point

Every other seeded deck still takes the gate from the state at a rising tank crossing, where it sits 1.8 to
2.4 mV above its mean (0.6668 to 0.6673 V in the band and curve seeds at ff). The gate's mean in those decks
came out 0.6 mV (band) and 1.1 mV (curve, seeded from a band deck) above the continuation's, which, at about
6 MHz a millivolt, can explain the smaller rise of code 44 and so part of the change in the band step. Leaving
the gate to the operating point in every seed is the likely fix, and it was not run.
