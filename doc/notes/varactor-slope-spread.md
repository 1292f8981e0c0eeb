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
