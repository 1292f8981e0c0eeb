# cp: static phase error at the ends of the window

The pfd_cp bench now reads the static phase error at 0.3 V, vdd/2 and vdd - 0.3 V in every run, which bounds it
at any lock point inside the window. At vdd/2 and at the lock point it is within 2 ps at tt, but at the ends of
the window it is far larger, and the net charge per picosecond of offset is much smaller than the pump current.

| Pump | vtune (V) | Static error (ps) | Charge per offset (uA) | DC current, code 11 (uA) |
|---|---|---|---|---|
| before the cascodes | 0.3 | -29.5 | 226 | 393 |
| before the cascodes | 0.6 | +1.7 | 359 | 440 |
| before the cascodes | 0.9 | +80.1 | 67 | 446 |
| cascoded sinks | 0.3 | -41.4 | 229 | 420 |
| cascoded sinks | 0.6 | -1.1 | 376 | 440 |
| cascoded sinks | 0.9 | +43.5 | 90 | 441 |

All figures are from the nominal run at tt. At ss the cascoded pump reads -45.8 ps at 0.3 V and +124.0 ps at
0.84 V, and at ff -41.4 ps at 0.3 V and +31.3 ps at 0.96 V (nominal runs). In the ten mismatch samples at tt the
cascoded pump reads -51.8 to +16.6 ps at 0.3 V, -4.5 to +28.3 ps at vdd/2 and +1.3 to +626 ps at 0.9 V, where the
charge per offset falls to 24.5 uA in one sample. The earlier pump's samples read up to 3805 ps at 0.9 V.

A trace of one cycle at 0.9 V (earlier pump, tt) shows the cause. The up output switch is a PMOS whose source,
psum, sits about 5 mV above vtune, so it conducts only once its gate falls below about 0.5 V, 60 to 80 ps after the
down output switch has turned on. The down switches, on the other hand, run as cascodes above about 0.55 V of
vtune (nsum stays near 0.55 V), and the dump buffer holds dump 17 to 20 mV below vtune at the top of the window, so
psum and nsum move at every edge. The up pulse delivers its charge late and partly, and extending it adds little.
At 0.3 V the same happens to the PMOS switches' source-to-gate voltage from the other side.

A later trace of the cascoded pump at 0.9 V added a second cause. The up dump switch was turned off through two 2 um
PMOS in series, the slow edge that made the pair overlap, and its gate rose for about 350 ps and reached only 0.65 V
before the pulse ended. With psum at 0.91 V that switch stops conducting near 0.5 V of gate, so it kept part of the
up current for most of the pulse. Every slow edge turns the switch at the point of its ramp where the gate passes
psum or nsum by a threshold, and that point moves with vtune.

## Attempt 1: one detector output a pair, fast edges

Both gates of each pair now come from one detector output (up for the up pair, dn for the down pair) through four
stages: a NAND with hold, then an inverter for one gate and a transmission gate for its complement, a pair of cross-
coupled inverters that holds the two complementary nodes together, and two inverters to each gate. The final stages
are 40/20 um, so every gate edge takes 20 to 30 ps from 10 to 90 % (tt), and each pair crosses within 4 ps at about
0.53 V of gate. The up and down chains have equal stages and their delays agree within 3 ps at tt. upb and dnb are
no longer used. With fast edges the handover happens where the two gates cross, whatever psum or nsum is, and a
short gap at the crossing only delays both edges of a pulse alike. The dump buffer's load mirrors were widened at
the same time, because their output devices left saturation 0.3 V from the rail. Dump against vtune at idle (tt, 0.3
V, vdd/2 and 0.9 V) moved from +9.7, -2.8 and -15.9 mV to +5.3, -3.7 and -8.0 mV with loads of 1 um length used in
this attempt, and to +7.6, -3.9 and -9.3 mV with the 0.5 um loads kept in the end.

The figures below come from copies of the bench's static decks run by hand (nominal at each corner, window ends and
middle), and from the same decks for samples 1 to 10 at tt.

| Corner | 0.3 V (ps) | vdd/2 (ps) | vdd - 0.3 V (ps) | Charge per offset (uA) |
|---|---|---|---|---|
| tt | -22.5 | -6.8 | -10.5 | 401 to 472 |
| ss | -21.8 | -3.1 | -6.2 | 306 to 372 |
| ff | -20.5 | -7.0 | -14.4 | 465 to 519 |
| tt, ten samples | -33.0 to +22.8 | -13.4 to +15.0 | -21.9 to +28.8 | 311 to 492 |

Two variants, run with an earlier sizing of these drivers, were dropped. A deliberate overlap of about 30 ps (both
switches of a pair on together at every edge) gave -65.6, -16.1 and +62.7 ps at tt, because with both switches on,
the few mV between dump and vtune drive current from one to the other. With the dump buffer replaced by an ideal
follower, which is an experiment and no part of the pump, the overlap gave -22.0, -12.6 and -14.2 ps and the
crossing design -33.6, -20.5 and -32.5 ps, so the remaining bowl does not come from the dump.

The remaining error is largest at the ends because the output switch's channel charge goes to vtune when the switch
is in triode (the PMOS near the top of the window, the NMOS near the bottom) and mostly to psum or nsum when it runs
as a cascode.

## Attempt 2: dummy on vtune

A PMOS of 24 um with drain and source on vtune takes its gate from the up dump switch's gate, so it forms its
channel from vtune as the up output switch gives its channel back, and the reverse. It moved every point up, most at
the top of the window. At tt a 20 um dummy gave -10.1, +0.8 and +3.6 ps and the 24 um one -7.5, +2.0 and +6.1 ps. An
NMOS dummy driven from the down dump gate moved all three points down and was left out.

The pfd_cp bench gave the figures below with this pump (nominal runs, and the ten samples at tt).

| Corner | 0.3 V (ps) | vdd/2 (ps) | vdd - 0.3 V (ps) | Lock point (ps) | Charge per offset (uA) | Pump current, code 11 (uA) |
|---|---|---|---|---|---|---|
| tt | -7.47 | +1.95 | +6.06 | +2.09 | 345 to 439 | 440 |
| ss | -10.27 | +7.50 | +16.56 | +8.21 | 246 to 321 | 373 |
| ff | -5.44 | +2.06 | +2.59 | +0.29 | 439 to 563 | 518 |
| tt, ten samples | -35.15 to +12.26 | -15.61 to +15.80 | -21.60 to +21.46 | | 311 to 459 | |

The row holds at tt with 15 ps to spare, at sample 9 and 0.3 V. The spread over the samples is about 14 ps (sigma)
at the ends of the window. Read at zero offset in the same decks for seven samples, the up switch pulse was -14 to
+13 ps longer than the down one, the detector's own up pulse -11 to +8 ps longer than its down pulse, and the driver
chains added about 5 ps on average.

## Open: mismatch samples at ss

The ten samples were read by hand at ss as well, in copies of the bench's static decks with the kit's ss mismatch
models (per-point decks, which agree with the bench's session within 0.01 ps). They span -36.4 to +59.8 ps, and
sample 1 misses the row at vdd - 0.3 V (+34.4, +44.6 and +59.8 ps at 0.3 V, vdd/2 and 0.84 V, with 199 to 272 uA of
charge per offset against 373 uA of pump current). At ss the charge per offset of the high-error samples falls to
about half the pump current, so the same timing mismatch gives about twice the error it gives at tt. The ff samples
were not run.
