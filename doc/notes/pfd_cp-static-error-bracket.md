# pfd_cp: static error read outside its pair of offsets

The pfd_cp bench reads the static phase error of each point from the net pump charge over two reference cycles, with
fb at −20 ps in the first and +20 ps in the second, and takes the zero crossing of the straight line through the two
charges. At ss, sample 1 read +32.04 ps at 0.84 V, 12 ps beyond the pair, so that figure was an extrapolation. The
line does not hold that far, because the first cycle's charge steps vtune and moves the replica loop, and the second
cycle's charge depends on it (note on the static phase error at the ends of the window). Eight cycles at fixed
offsets of +20 and +30 ps had given +27.1 ps for the same sample.

## Fix

Where the crossing falls outside the pair, the bench now places a further pair of the same 40 ps span around it,
with its centre rounded to 1 ps, and reads the point again, at most twice. Each further pair runs in an ngspice
session of its own with the same netlist and only fb's source changed, so a mismatch sample draws the same values.
The first cycle of such a pair then leaves about the same charge on vtune as a point whose crossing lies near zero,
so every point is read under the same condition. Each figure names the pair that gave it. The bench also prints
static_margin_ps, the least distance of any point's static error inside its pair (negative outside), and
cpu_static_more_s, the CPU time of the further pairs. The project row static_error_bracketed holds the margin at
zero or above in every mismatch sample. No point in the runs below needed a third pair.

## Results

The table below lists every point of the ss run whose first pair did not hold its crossing (pfd_cp bench at ss with
30 mismatch samples, scripts of commit 4c87380). The first pair's figure is computed from the charges of the same
run and equals the figure that the bench printed before the change (+32.04 ps for sample 1 at 0.84 V, −38.95 ps for
sample 9 at 0.3 V).

| Sample | vtune (V) | First pair (ps) | Further pair (ps) | Static error (ps) | Charge per offset, first and further pair (uA) |
|---|---|---|---|---|---|
| 1 | 0.57 | +27.07 | +7, +47 | +25.19 | 361.7, 362.4 |
| 1 | 0.84 | +32.04 | +12, +52 | +26.93 | 295.1, 313.8 |
| 2 | 0.84 | +20.05 | 0, +40 | +17.87 | 296.5, 316.7 |
| 6 | 0.84 | +23.94 | +4, +44 | +20.99 | 282.0, 291.9 |
| 9 | 0.3 | −38.95 | −59, −19 | −41.57 | 324.7, 253.8 |
| 9 | 0.84 | −20.25 | −40, 0 | −21.49 | 333.6, 279.1 |
| 13 | 0.3 | −26.32 | −46, −6 | −27.10 | 303.7, 255.5 |
| 14 | 0.3 | −27.44 | −47, −7 | −28.51 | 317.3, 266.2 |
| 15 | 0.3 | +23.24 | +3, +43 | +20.83 | 278.3, 302.0 |
| 15 | 0.57 | +30.13 | +10, +50 | +28.05 | 339.8, 345.9 |
| 15 | 0.84 | +39.51 | +20, +60 | +32.46 | 273.1, 299.5 |
| 18 | 0.3 | −40.97 | −61, −21 | −43.90 | 319.0, 249.4 |
| 18 | 0.84 | −21.25 | −41, −1 | −21.64 | 319.2, 272.8 |
| 21 | 0.3 | −24.70 | −45, −5 | −25.71 | 308.1, 253.0 |
| 22 | 0.84 | +22.03 | +2, +42 | +19.16 | 299.3, 319.7 |
| 23 | 0.57 | +22.65 | +3, +43 | +21.96 | 343.3, 348.9 |
| 23 | 0.84 | +32.22 | +12, +52 | +27.29 | 277.0, 299.1 |
| 24 | 0.84 | +23.05 | +3, +43 | +20.19 | 257.2, 297.1 |
| 25 | 0.3 | −20.38 | −40, 0 | −21.11 | 305.4, 260.5 |
| 26 | 0.3 | −20.87 | −41, −1 | −21.57 | 308.3, 260.2 |
| 29 | 0.84 | +20.07 | 0, +40 | +17.90 | 272.5, 313.4 |
| 30 | 0.3 | −21.88 | −42, −2 | −23.00 | 308.1, 267.2 |

Every further pair moved the figure down, by 0.4 to 7.1 ps. The first pair therefore read positive errors high, on
the safe side as the earlier note found for sample 1, but read negative errors low in magnitude, by up to 2.9 ps at
ss (4.7 ps at tt and 3.7 ps at ff, below). Over the first ten samples at ss the row now spans −41.57 to +26.93 ps,
against −38.95 to +32.04 ps before, and over all 30 it spans −43.90 ps (sample 18 at 0.3 V) to +32.46 ps (sample 15
at 0.84 V). The margin inside the pair is 1.42 to 17.72 ps. The nominal run at ss read −10.05, +3.95 and +8.63 ps at
the three points and +5.33 ps at the lock point, all from the first pair, whose deck the change leaves as it was.

At tt (pfd_cp bench with its ten samples, same scripts) only sample 9 needed further pairs. At 0.3 V it read −41.11
ps from the pair at −56 and −16 ps, against −36.39 ps from the first pair (charge per offset 292.6 against 389.5
uA), and at 0.9 V −23.52 ps from −42 and −2 ps, against −21.53 ps. The row spans −41.11 to +15.76 ps at tt, with a
margin of 3.28 to 11.58 ps, and the nominal figures (−8.72, +1.96, +3.90 and +1.60 ps) are unchanged.

At ff (pfd_cp bench with its ten samples, same scripts) again only sample 9 needed further pairs: −34.16 ps at 0.3 V
from −50 and −10 ps (−30.48 ps from the first pair) and −24.09 ps at 0.96 V from −41 and −1 ps (−21.25 ps). The row
spans −34.16 to +10.92 ps at ff, with a margin of 5.15 to 14.77 ps. The nominal run read −6.06, +2.21, +0.45 and
+2.51 ps from the first pair.

## CPU time

A further pair costs one session with one operating point and one transient, about 6 CPU-s at ss in this run (5.7 to
6.8 CPU-s a session, averaged over each sample's further pairs), against 14.9 to 16.2 CPU-s for a sample's
three-point session. The 30 samples at ss took 611.9 CPU-s, 136.0 of them on 22 further pairs. The ten samples of
the sign-off rows spent 14.5 CPU-s on further pairs at tt, 35.8 at ss and 12.8 at ff, about one CPU-minute over the
three corners. The nominal runs needed no further pair.
