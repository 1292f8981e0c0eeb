# vco: supply tones above -40 dBc at every corner

The supply rows ask for at most -40 dBc from a 10 mV tone on vdd at 1, 10 and 30 MHz, in lock, at every corner.
With |E| the loop's error transfer, the pushing must stay within about 4.0 to 5.6 MHz/V at 1 MHz, 20 MHz/V at
10 MHz and 60 MHz/V at 30 MHz. The row at 1 MHz is out of reach without a regulated supply for the oscillator.

## Cause

Every pushing figure below comes from the hand-run twin decks of the oscillator datasheet, section 9 (copies of the model
bench's oscillator group with one supply net per path, seeded settled, a 20 mV step read 6 ns and 58 ns after
it). The bare ladder's own path pushed the carrier by -76 to -95 MHz/V at the three corners, but the other paths
do not sum to a small figure. With the ladder filtered they give +59 MHz/V at tt, +133 MHz/V at ss and -30 MHz/V
at ff at 58 ns, and +72, +187 and -126 MHz/V at 6 ns. The tank's common mode through the coil's
centre tap carries most of it and changes sign between ss (+83 MHz/V, junctions) and ff (-20 MHz/V settled, -115
MHz/V at first, the tail in triode). The banks' off midpoints add +23 to +37 MHz/V, and the bias block's ib_vco
moves about 37 %/V at DC.

The tt figures of the design review, DR-24 (-74 MHz/V settled and about -150 MHz/V at first, -23.8 dBc from a 10 MHz tone) were taken
at band 39 and vtune 0.64 V with a deck of its own. The twin decks here give -35 MHz/V at 58 ns and -16 MHz/V at
6 ns for the bare ladder with every path at tt (band 36, vtune 0.656 V), which would be -21 dBc at 1 MHz and -42 dBc
at 10 MHz. The two were not reconciled. No tone run was made on the bare ladder. On the filtered taps the tone runs
agree with the step at 10 MHz within 1.1 dB at every corner, and at 30 MHz the step reads up to 8.6 dB low (ff).

## Attempts

The table below gives each attempt's pushing (6 ns and 58 ns, MHz/V) and its 10 mV sidebands from those reads,
with |E| at 0.5 at 1 MHz. The ladder alone is shown first for comparison. The tone runs of attempt 1 are in the
oscillator datasheet, section 9.

| Attempt | Corner | 6 ns | 58 ns | 1 MHz | 10 MHz | 30 MHz |
|---|---|---|---|---|---|---|
| bare ladder (commit 62e7963) | tt | -16.0 | -35.2 | -21.1 dBc | -41.9 dBc | -51.5 dBc |
| | ss | +103.0 | +43.1 | -19.4 dBc | -25.8 dBc | -35.3 dBc |
| | ff | -200.5 | -115.9 | -10.8 dBc | -20.0 dBc | -29.5 dBc |
| 1: taps filtered, two poles near 100 kHz (commit 799dd8e) | tt | +72.1 | +59.0 | -16.6 dBc | -28.9 dBc | -38.4 dBc |
| | ss | +187.0 | +133.3 | -9.5 dBc | -20.6 dBc | -30.1 dBc |
| | ff | -125.5 | -29.9 | -22.5 dBc | -24.0 dBc | -33.6 dBc |
| 2: 0.58 of the ladder's ripple fed past the filter | ss | +142.5 | +82.7 | -13.7 dBc | -22.9 dBc | -32.5 dBc |
| | ff | -165.3 | -76.3 | -14.4 dBc | -21.7 dBc | -31.2 dBc |

1. The taps were filtered by two RC stages with a precharge (oscillator datasheet, section 3). The ladder's share
   fell to within about 1 MHz/V of zero at every corner, and the carrier then follows the tank's own paths. The
   worst corner moved from ff to ss and stayed about as bad (-9.5 against -10.8 dBc at 1 MHz).
2. The ladder's negative pushing was kept in part to cancel the tank's positive path. A capacitor from each tap to
   the filter's output (2.3 pF of the output's 4 pF) passes 0.58 of the tap's ripple above the filter's corner,
   the share that sets the 58 ns pushing at ss and at ff to equal and opposite values by the single-path figures.
   The twin decks at ss and ff (hand copy of commit 799dd8e with the capacitors split) read +82.7 and -76.3 MHz/V,
   as predicted, and about -14 dBc at 1 MHz at both. No share helps both corners, because the tank's path has
   opposite signs there. The capacitors were not kept.
3. The bias block's ib_vco moves by 37.4 %/V at DC at tt (hand-run DC sweep of the bias block with the tail's
   mirror diode). With xm1, xm2, xm3 and xm4 all twice as long (4 um) it still moved 32.3 %/V. With cascodes on xm2
   and xm4 whose gates sat on bench sources (a diagnostic, not a circuit) it moved 7.9 %/V, so the drains of xm2 and
   xm4, which follow vdd, set most of it, and only a cascoded core with its own cascode bias would remove it. That
   was not built, because every block takes its bias from this core. Even with the bias path gone entirely, the
   sums of the single paths give +66 MHz/V at tt and +130 MHz/V at ss at 58 ns, and about +3 MHz/V at ff. The bias
   block was left unchanged.

## Supply that meets the row

A tone on the oscillator's supply meets -40 dBc at 1 MHz up to 0.68 mV at tt, 0.30 mV at ss and 1.34 mV at ff, with
the pushing of attempt 1 and |E| at 0.5. With |E| at 0.36, the low end at tt, each allowed tone is 1.39 times larger. A
regulator for the coil's centre tap, the banks and the bias block would need about 30 dB of rejection at 1 MHz
against a 10 mV tone. No regulator was built. The rows at 1, 10 and 30 MHz are not added to the configuration and
stay listed in the pending file.
