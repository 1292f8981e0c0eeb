# cp: Icp*R1 moves beyond vdd at the corners

The pump reference forces 0.4 vdd across eight rppd segments matched to R1, so Icp*R1 should follow vdd alone.
The cp bench read Icp*R1 at code 11 and vdd/2 at -0.01 % against 440 uA x 12.1 kOhm at tt, -8.31 % at ss and
+10.29 % at ff. vdd accounts for -5 % and +5 %, which left -3.5 % and +5.0 % unexplained.

An operating point of the pump at each corner split the error into three parts, and each of them came from two
devices that were meant to match but ran at different drain voltages.

| Part | tt | ss | ff | Cause |
|---|---|---|---|---|
| reference amplifier, xref against div | -5.9 % | -7.0 % | -5.5 % | load mirror drains at 0.35 V and 0.83 V |
| PMOS mirror into nref | +4.6 % | +3.7 % | +6.4 % | diode at 0.49 V, output at 0.86 V source to drain |
| NMOS mirror from nref into the sinks | +7.8 % | +5.9 % | +10.9 % | diode at 0.34 V, sinks at about vtune |

The figures are against the drawn ratios, before the 6 % width trim that centred tt. The sinks and the nref diode
run near threshold, where the drain voltage moves the current by about 0.5 % per 10 mV at L = 1 um, and the
temperature changes that slope. Doubling the length of every NMOS sink and of its diode had left the error
unchanged, and a lone device swept at the same gate voltage showed why: at 2 um the current still moves by 5.8 %
over the same 0.14 V. Drain voltages must be equal, not merely less important.

The fix makes each pair run at one drain voltage.

- Reference amplifier: the NMOS load is a cascoded mirror, so both load drains sit at the diode's voltage. The
  input pair was narrowed to 2 um and the pass device widened to 40 um, which raises the tail and lowers the
  pass gate, so the pair's output device stays out of triode. The offset fell from about 30 mV to 2 to 3 mV.
- PMOS mirror: both the diode side and the output side have a cascode whose gate is div, so both mirror drains
  sit at div plus one cascode source-to-gate voltage. The 6 % width trim was removed.
- NMOS mirror: every sink unit, the replica's sink unit and the pbias diode's two units have a cascode whose
  gate comes from a bias leg (a quarter sink unit with a quarter cascode unit stacked on it, fed 10 uA from the
  PMOS mirror). Each sink drain then sits at the level of the nref diode's drain, whatever vtune is.

An operating point then gave mirror ratios within 0.3 % of drawn and an amplifier offset of -0.5 % at every
corner, which left Icp*R1 at -0.7 % of the design value at tt. That is the difference between 4.4 vdd and
440 uA x 12.1 kOhm at 1.2 V, and the nref diode was made 0.7 % narrower to centre it. The cp bench then gave
the figures below (one run a corner).

| Corner | Icp*R1 (%) | Up/down match, codes 4, 11, 15 over the window (%) | Replica overshoot (%) | Replica settling (ns) |
|---|---|---|---|---|
| tt | +0.13 | 0.36 | 5.7 | 9.2 |
| ss | -4.93 | 0.40 | 4.2 | 10.5 |
| ff | +5.22 | 0.40 | 10.4 | 7.5 |

The pump current at code 11 is now flat above vdd/2 and falls by about 5 % at the bottom of the window, where the
sink cascodes leave saturation (420 uA at 0.3 V against 440 uA at vdd/2, tt), against 11 % before.
