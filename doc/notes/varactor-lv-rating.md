# varactor: section 3 above the thin-oxide rating with vtune at 0 V

vtune reaches both rails during acquisition, while the vco bench's sweeps stay inside the pump's window (0.3 V to
vdd − 0.3 V). The lv_rating row holds every terminal pair of the sg13_lv devices in the oscillator and its div_cml
load within 1.5 V with vtune anywhere from 0 to vdd. Read settled with vtune at 0 V, the varactor's section 3 breaks
it at ff.

## Cause

The gates of all three sections follow vtune through 6 kohm, and the RF reaches them through one 315 fF cmim a side.
Section 3's channel and well sit at vdd through 2 kohm. With vtune at 0 V its gate-to-channel voltage is vdd plus the
gate's RF peak. At ff that is 1.26 V plus about 0.35 V. Sections 1 and 2 sit on taps at 0.4 and 0.7 of vdd, and with
vtune at vdd their gate-to-channel voltage stays below 0.8 V plus the gate's swing, so the vdd read is set by a bank
driver's input or the divider's output instead.

## Figures

The table below gives the two rail reads of the vco bench (signoff sim, tt at commit 6a50de4, ss at commit
cff3eb6, ff at commit 6a50de4). Each is one 12 ns slot at the code with the largest settled swing at the nearer
window end, seeded with that code's tail average, read over its last 4 ns and settled.

| Corner | Code | vtune 0 V: peak, pair | Drain swing (V) | vtune vdd: peak, pair | Drain swing (V) |
|---|---|---|---|---|---|
| tt | 63 | 1.488 V, xv3n gate to section 3 | 0.425 | 1.205 V, bank_cd driver xlp0, input to output | 0.407 |
| ss | 27 | 1.301 V, xv3n gate to section 3 | 0.247 | 1.141 V, bank_cd driver xlp0, input to output | 0.221 |
| ff | 63 | 1.605 V, xv3p gate to section 3 | 0.544 | 1.275 V, div_cml xmd1, output to ground | 0.526 |

The review's reading of 1.546 V at ff, −40 °C and vtune 0.05 V agrees with 1.605 V at 0 V within the 0.05 V
of vtune. tt keeps only 12 mV of margin.

## Fix not made

The row stays in as a miss at ff. The varactor was not changed here. The first fix below is an estimate from the
figures above, not simulated. The second was tried in hand-run copies of the bench's own decks.

- The plan's fix feeds each section's channel from a staggered fraction of vtune and holds the gates at vdd/2. Every
  gate-to-channel voltage then stays within vdd/2 plus the gate's swing, about 1.0 V at ff. The fractions need a
  divider from vtune, which draws DC current that the pump must return as a static phase error (Ileak / Icp of a
  reference period): 1 Mohm at 0.9 V takes 0.9 uA, about 13 ps at 440 uA. A few picoseconds need several megohms of
  rppd, tens of thousands of squares, or a buffer between vtune and the taps, which is a new active block on the
  tuning path with its own noise and pushing. The sections would then be resized against the slope spread at every
  corner, and the tuning rows and vco_slope_spread rerun at every corner.
- Section 3 on a tap below vdd meets the rating at ff with the channel at most about 1.15 V, 0.91 of vdd. Its
  transition then moves down the window, where tt's least slope already sits in the top segment (87.0 MHz/V). The
  tap would also carry the ladder's share of supply pushing.

The second fix was tried with section 3 on a tap at 0.88 vdd (the ladder's top 3.6 kohm split into 1.44 and
2.16 kohm), in copies of the bench's rail and slope decks from the runs of commit 6a50de4 with only the copied
netlist changed, read with the bench's settle check. The rating is met at ff, but the slope spread breaks its row at
both corners tried, because the top segment loses its slope. The table below gives the figures.

| Deck | Section 3 at vdd (bench) | Section 3 at 0.88 vdd (hand run) |
|---|---|---|
| ff, vtune 0 V, code 63: largest lv pair | 1.605 V | 1.445 V (gate to section 3, settled, drift 0.14 MHz) |
| tt, code 36: segment slopes (MHz/V), spread | 96.4 to 111.5, 1.282 | 62.5 to 134.6, 2.154 |
| ff, code 42: segment slopes (MHz/V), spread | 94.8 to 110.3, 1.165 | 79.8 to 134.4, 1.684 |

A lower tap for section 3 therefore needs the sections resized as well, which was not attempted.

## Restaggered sections with the taps filtered

With the taps filtered (oscillator datasheet, section 3), section 3 was moved to a tap at 0.88 vdd and the widths
were shifted towards section 3, in hand-run copies of the varactor bench on commit 0515526 with only the ladder
and the widths changed. The bench's dC/dV spread over the window stands in for the oscillator's slope spread (1.35
on the bench against 1.25 on the vco bench at tt with the taps as built). The table below gives the spread.

| Sections 1, 2, 3 (um a side), tap 3 | tt | ss | ff |
|---|---|---|---|
| 28, 16, 20, vdd (as built) | 1.352 | 1.207 | 1.273 |
| 28, 16, 20, 0.88 vdd | 2.154 | 2.417 | 1.824 |
| 28, 12, 28, 0.88 vdd | 1.819 | 2.099 | 1.583 |

A wider section 3 lifts the middle of the window as much as its top. At tt the slope still falls from 63.6 fF/V at
0.475 V to 35.0 fF/V at 0.875 V, because no section then has its transition above about 0.64 V. A tap below vdd
leaves the top segment on the tail of section 3 at every width, so the lv row was not met this way.
