# vco: band sweep read at bCT 0 while the logic runs at bCT 1

The band sweep and the slope deck ran with bCC and bCT at 0, all seven inputs on one kit inverter (a CPU measure of
the note on the bench's CPU time). After the band search the logic presets bCT from its reset trim table, which holds
1 in every band, and lowers bCD by the offset that one bCT step is worth (about four codes). The IP therefore runs
every band with one bank_ct unit on, about 23 fF a side at tt and 26 fF at ss in the common mode (ct_unit_on_ff less
ct_unit_off_ff), and the sweep read the carrier higher than the IP runs it. The model bench already read its runs at
bCC 0 and bCT 1.

## Fix

The sweep decks, their seed decks and the slope deck now drive bCT through one kit inverter a bit, at the logic's
preset for each code. The bench reads the preset from TRIM_TABLE_RESET of the control logic (scripts/lib/presets.tcl),
so the table is written once, and a line that it cannot parse stops the bench. With a table that differs between
bands the decks step bCT with the band code and hold the longest settling time after a step that changes it. That path has not run, since the reset table holds one value. The
start-up margin deck keeps bCT 0, because the oscillator runs there during the band search. bCC keeps one inverter
for its four inputs.

## Figures

The table below compares the landed figures (sign-off run of commit 5d81373, bCT 0) with the vco bench at the
preset (signoff sim of the vco bench, tt and ff at commit 6a50de4, ss at commit cff3eb6, whose decks are the same and
run in another order). cpu_s is the bench's CPU time in seconds.

| Figure | tt landed | tt | ss landed | ss | ff landed | ff |
|---|---|---|---|---|---|---|
| f_low_ghz | 4.6751 | 4.6383 | 4.4914 | 4.4519 | 4.7594 | 4.7270 |
| f_high_ghz | 5.5587 | 5.4987 | 5.3698 | 5.3027 | 5.6005 | 5.5476 |
| overlap | 0.500 | 0.496 | 0.517 | 0.477 | 0.639 | 0.640 |
| hv_peak_v | 2.839 | 2.837 | 2.703 | 2.703 | 2.942 | 2.942 |
| varactor_peak_v | 1.205 | 1.202 | 1.018 | 1.012 | 1.326 | 1.325 |
| swing_v | 0.428 | 0.421 | 0.256 | 0.249 | 0.544 | 0.540 |
| band_code | 39 | 36 | 27 | 24 | 45 | 42 |
| kvco_mhz_per_v | 99.2 | 98.6 | 106.9 | 101.9 | 101.1 | 101.1 |
| code_step_mhz | 15.58 | 14.24 | 16.38 | 17.69 | 11.44 | 11.47 |
| swing_band_v | 0.402 | 0.392 | 0.249 | 0.235 | 0.516 | 0.511 |
| kvco_mid_mhz_per_v | 107.6 | 106.9 | 98.0 | 96.0 | 108.7 | 108.7 |
| kvco_least_mhz_per_v | 87.4 | 87.0 | 92.2 | 91.0 | 94.7 | 94.8 |
| kvco_greatest_mhz_per_v | 111.5 | 111.5 | 113.7 | 113.9 | 110.6 | 110.3 |
| slope_spread | 1.275 | 1.282 | 1.233 | 1.252 | 1.168 | 1.165 |
| f_cm_pair0_low_ghz | 10.491 | 10.525 | 10.497 | 10.540 | 10.416 | 10.437 |
| f_cm_pair7_low_ghz | 9.638 | 9.393 | 9.585 | 9.608 | 9.594 | 9.609 |
| f_cm_pair0_high_ghz | 10.505 | 10.539 | 10.510 | 10.553 | 10.430 | 10.451 |
| f_cm_pair7_high_ghz | 9.648 | 9.402 | 9.594 | 9.618 | 9.604 | 9.619 |
| cm_bracket | 1 | 1 | 1 | 1 | 1 | 1 |
| ct_best | 1 | 1 | 1 | 1 | 1 | 1 |
| settle_drift_mhz | 0.094 | 0.076 | 0.539 | 0.564 | 0.303 | 0.287 |
| startup_margin | 2.07 | 2.07 | 1.18 | 1.18 | 3.22 | 3.22 |
| cpu_s | 740.1 | 743.4 | 676.0 | 711.3 | 758.7 | 790.4 |

Every landed row of the oscillator still holds at every corner (the new lv_rating row is in the note on the
varactor's lv rating). The carrier's top (tuning_high) fell by 1.1 % at tt, 1.2 %
at ss and 0.9 % at ff. At ss it reads 5.303 GHz, 0.20 GHz above the specification's 5.10 GHz. The band code of the
carrier moved down by three codes at every corner, and with it the codes of the common-mode scan. At tt pair 7 now
sits at code 29 instead of 32, across the major carry, and its resonance moved from 9.64 to 9.39 GHz. The pairs
still bracket twice the carrier.

The three bCT inverters cost nothing that the runs can resolve. The sweep decks took 305 to 331 CPU seconds against
285 to 322 s landed, on a machine loaded differently, and a first tt run of the same decks took 327 s each. The bench
rose by 3 to 35 CPU seconds a corner, of which the two rail decks of the lv rating take 19 to 20 s.
