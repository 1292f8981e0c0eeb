# varactor: tuning slope varied 8:1 over the pump window

The single sg13_lv_nmos pair (120 um a side behind 670 fF, gates at vdd/2, channel at vtune) gave slopes of about
306, 65 and 39 MHz/V across the window at tt (unsettled reads of the loop bench's curve). The loop's bandwidth and
peaking hold only over a 1.5:1 spread of the oscillator's slope.

The pair's C-V transition, smeared by the gate swing over about 0.45 V, was centred near vtune = 0.2 V. The window
saw only its upper tail, which is steep at 0.3 V and nearly flat above 0.55 V.

A sum of C-V curves shifted by staggered offsets is close to linear, but two ways of staggering them fail here.

- A divider between vtune and a rail draws DC current from the pump output, which the loop must return as a static
  phase error. A 12 kohm divider at 0.9 V would draw 75 uA, a static error of about 1 ns at 440 uA of pump
  current, and a high-impedance divider puts a pole near the loop bandwidth. Nothing on vtune may draw DC current.
- NMOS sections with the channel at vtune and staggered gate taps centre their transition near vtune = Vg - 0.42 V
  (tt). A section centred near the top of the window needs its gate near 1.3 V, but with the gate swing at ff
  (about 0.5 V) the gate-to-bulk voltage then exceeds the 1.5 V allowed for the thin oxide. With gates at 1.0 V at
  most, the least-squares best of such sections still gives a slope spread of 2.9 at tt.

The varactor now uses sg13_lv_pmos sections with the RF and vtune on the gate and the channel and well tied to a
tap. A section's capacitance falls as vtune passes its tap less the PMOS threshold (about 0.42 V), so a tap at
vdd centres the top section about 0.12 V below the window's top at every corner, and no gate needs more than
vtune. Three sections on taps at 0.4, 0.7 and 1.0 of vdd (24, 12 and 20 um a side) were sized by a linear
program on C-V curves of one section taken at each corner's swing. The varactor bench gives a dC/dV spread of
1.28 at tt, 1.36 at ss and 1.22 at ff, and the gates are fed from vtune through 6 kohm, so nothing draws DC
current from vtune.

## Trim for margin at the slow corner

With those widths the oscillator's slope spread read 1.24 at tt and 1.49998 at ss on the vco bench, with no
margin against the project's 1.5. Slope decks like the bench's (vtune stepped over the window in six segments,
each read settled) were run at one band code near the carrier at each corner to find which end of the window was
short. At ss (band code 28) the slope rose from 74 MHz/V in the bottom segment to 113 MHz/V at 0.66 to 0.75 V, so
the two lower sections gave too little against the top one. At tt (band code 38) the top segment was the least
(87 MHz/V), so the top section could not be made smaller.

The table below lists the trims, each read on such slope decks (first slot 30 ns at tt and ss and 60 ns at ff,
holds of 6 or 8 ns after each step).

| Sections 1, 2, 3 (um a side) | Spread tt | Spread ss | Spread ff |
|---|---|---|---|
| 24, 12, 20 | 1.234 | 1.523 | 1.169 |
| 24, 15, 20 | | 1.428 | |
| 24, 16, 20 | 1.295 | 1.381 | 1.173 |
| 28, 16, 20 | | 1.285 | |
| 30, 16, 20 | 1.304 | 1.268 | 1.168 |

Section 2 raises the lower half of the window at every corner, and section 1 the bottom segment, which is least
at ss and greatest at tt. Sections of 28, 16 and 20 um a side put tt and ss near the same spread. On the varactor
bench they give a dC/dV spread of 1.34 at tt, 1.21 at ss and 1.27 at ff, and the largest gate to channel or well
voltage is 1.40 V at ff under the rating swing, inside the 1.5 V of the thin oxide. The oscillator's figures with
these widths are those of the vco bench in the sign-off run.
