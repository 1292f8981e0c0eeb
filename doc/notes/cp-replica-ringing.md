# cp: replica loop rings after a vtune step

The replica amplifier drove pbias, which carried a 3.75 pF cmim and the gates of every up source, so pbias was
the intended dominant pole. The replica node rep, however, sits between a source unit and a sink unit and has
about 42 kOhm and 100 fF to ground, a second pole near 38 MHz. The loop crossed over near 65 MHz with about
16 degrees of phase margin. In the cp bench at tt a 50 mV step of vtune made rep overshoot by 64 % and ring at
48 MHz for more than 60 ns.

The compensation now sits at rep (0.73 pF cmim in series with 2.5 kOhm rppd), and pbias is made a fast node.
A PMOS diode of two source units, fed by two sink units from nref, holds pbias at low impedance, and the
amplifier only trims its current. The up sources were shortened from 1 um to 0.5 um at half the width, which
cuts the gate load on pbias by four and puts the pbias pole near 100 MHz. The amplifier tails went from 10 uA
to 80 uA to keep the loop gain against the diode. The loop now crosses near 50 MHz (ss) to 170 MHz (ff) with
60 to 70 degrees of margin.

The cp bench steps vtune by 50 mV up and back at the bottom, middle and top of the window, from a 50 ohm
source with the filter on vtune. The worst of the six steps gave the figures below (cp bench, one run a corner).

| Corner | Overshoot (%) | Settling to 5 % (ns) |
|---|---|---|
| tt | 7.2 | 9.6 |
| ss | 4.8 | 10.6 |
| ff | 10.7 | 7.4 |

The pump draws about 260 uA more than before (amplifier tails, the pbias diode and the mirrored p pair).
