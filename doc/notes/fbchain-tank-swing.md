# fbchain: chains driven at twice the tank's swing at ss

The fbchain bench drove div_cml with a 5 GHz sine of 0.5 V a side at every corner. The tank's settled swing is
about 0.25 V a side at ss (swing_band_v 0.249 V at the band code of the carrier, vco bench, sign-off run of commit
5d81373), so the ss delay of 869.5 ps came from an input twice the one that the IP gives the divider.

## Fix

The bench now reads the swing itself at its own corner, since benches share no results. It settles the boost block
(1.4 us, as in the vco bench) and runs one oscillator copy loaded by div_cml at vtune vdd/2, bCC 0 and the logic's
bCT preset from the reset trim table. A cold probe deck reads codes 32 and 40 (one bit apart, 12 ns and then 10 ns),
and the band code nearest 5.0 GHz is taken from 1/f^2, which is close to linear in the code. A tank deck at that code
starts with the tail node set to the probe's average and reads the last 4 ns of a 12 ns slot, which must pass the
settle check. Where its settled carrier points to another code, one more deck at that code follows, seeded from the
tail average of the one before (three at most). The probe's reads are taken before the swing has settled and only
choose the first code, so they are held to 50 MHz of drift. The drain peak above vdd of the settled read sets the
sine's amplitude, still through 50 ohm, and the bench prints the swing at div_cml's input beside it.

## Figures

The table below compares the landed bench (0.5 V a side, make bench at each corner, figures of the blocks
datasheet from the run named there) with the bench at the tank's swing (make bench BLOCK=fbchain, ss and ff at
commit f6f91e7, tt at commit 6a50de4, whose fbchain script is the same). Every run read 32 oscillator cycles per
feedback cycle and a count clock of one feedback period high and low.

| Corner | Band code, carrier | Tank swing (V) | Swing at the input (V) | Delay at 0.5 V (ps) | Delay at the tank's swing (ps) | Power (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 36, 4.9987 GHz | 0.399 | 0.396 | 658.8 | 664.5 | 3.996 | 63.5 |
| ss | 24, 4.9926 GHz | 0.236 | 0.234 | 869.5 | 877.0 | 3.039 | 57.7 |
| ff | 42, 4.9953 GHz | 0.519 | 0.516 | 516.7 | 515.9 | 4.905 | 73.5 |

The delay barely depends on the input's swing: div_cml switches fully even at the ss swing, and the converter and
the TSPC stages after it set most of the delay. The ss figure of 869.5 ps was therefore close, but it no longer
rests on an input that the IP does not give.

The CPU time rose from about 20 s (the chain deck alone) to 58 to 74 s a corner. The probe's code was one below (tt, ss) or three below
(ff) the code that the first tank deck's settled carrier pointed to, so each run took two tank decks. No
row judges this bench, so the sign-off run does not include it.
