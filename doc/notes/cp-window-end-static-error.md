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

## Mismatch samples at ss

The ten samples were read by hand at ss as well, in copies of the bench's static decks with the kit's ss mismatch
models (per-point decks, which agree with the bench's session within 0.01 ps). They span -36.4 to +59.8 ps, and
sample 1 misses the row at vdd - 0.3 V (+34.4, +44.6 and +59.8 ps at 0.3 V, vdd/2 and 0.84 V, with 199 to 272 uA of
charge per offset against 373 uA of pump current). At ss the charge per offset of the high-error samples falls to
about half the pump current, so the same timing mismatch gives about twice the error it gives at tt. The ff samples
were not run.

## Attempt 3: replica compensation returned to vtune

Sample 1 at ss and 0.84 V was traced in a copy of the bench's static deck, with 0 V sources in series with the
four steering switches. Two separate effects add up in it.

The first is timing. In this sample the detector's down output falls 15 to 16 ps after its up output at the end of
every pulse, so at zero offset the down switch pulse is about 20 ps longer than the up one (18 ps of it from the
detector). At 391 uA that alone is worth about 20 ps of static error.

The second is the bench's pair of cycles. The first cycle, at -20 ps, leaves -16 fC on vtune, which steps vtune
down by 9 mV on C2 and recovers through R1 over about 17 ns. With the replica capacitor returned to vss, the
amplifier had to slew rep after the step and moved pbias by up to 2 mV for tens of ns. At ss near the top of the
window the up sources have only about 0.27 V across them and an output resistance near 1.2 kOhm, so pbias matters
a great deal there. In the second cycle the idle up current had fallen from 396 to 391 uA and dump sat 13.8 mV
below vtune, against 4.6 mV in the first. The up switch pulse was 25 ps longer in the second cycle, but the up
charge into vtune was the same to 0.2 fC, so the charge per offset fell to 200 uA. A locked loop puts no net
charge on vtune, and eight cycles run at fixed offsets of +20 and +30 ps settle to -3.30 and +0.74 fC a cycle, a
static error of +28.2 ps with 404 uA of charge per offset. The pump's memory of the previous cycle's charge
doubled the error that the bench reads. With the capacitor returned to vtune (below), the same runs settle to
-2.67 and +1.10 fC a cycle, +27.1 ps with 377 uA, and the bench reads +32.04 ps.

The capacitor of the replica loop now returns to vtune instead of vss. A step of vtune then carries rep along, and
the amplifier only trims the change in the sources' output conductance. The loop itself is unchanged, because the
amplifier senses rep against vtune and the pump puts no current on vtune between pulses. After a 50 mV step in the
cp bench's step deck (tt), pbias moves by 3.5 to 8.2 mV at its peak and returns without ringing, where it used to
move by 15 to 22 mV. The change adds no device, so every mismatch sample draws the same values as before.

The variants below were run by hand in copies of the bench's static deck (ss, vtune 0.84 V). The ideal follower
is an experiment and no part of the pump.

| Variant | Sample 1 (ps) | Charge per offset (uA) | Nominal (ps) | Charge per offset (uA) |
|---|---|---|---|---|
| as before | +59.73 | 200 | +16.53 | 246 |
| dump held at vtune by an ideal follower | +30.15 | 276 | -4.64 | 299 |
| dump buffer at twice the current and width | +56.51 | 222 | +14.97 | 260 |
| replica capacitor returned to dump | +21.28 | 391 | +5.49 | 360 |
| replica capacitor returned to vtune | +32.04 | 295 | +9.29 | 297 |

Returning the capacitor to dump gave the best static figures (-39.4 to +25.2 ps over the ten samples at ss), but
the main pump's idle current into the dump buffer then closes a second path from pbias to rep, through about 2
kOhm at dump, and the loop rings. The cp bench at tt gave 58.13 % of overshoot and 21.48 ns of settling, so that
variant was dropped.

The pfd_cp bench at ss gave the figures below with the capacitor returned to vtune. The sample figures agree with
the hand runs to every digit printed.

| Sample | 0.3 V (ps) | vdd/2 (ps) | 0.84 V (ps) |
|---|---|---|---|
| 1 | +15.90 | +27.08 | +32.04 |
| 2 | -1.14 | +12.64 | +20.05 |
| 3 | -18.49 | -3.26 | -4.94 |
| 4 | -8.68 | +5.63 | +11.69 |
| 5 | -11.47 | +2.88 | +2.68 |
| 6 | +3.96 | +16.92 | +23.95 |
| 7 | -18.95 | +4.84 | +1.35 |
| 8 | -13.13 | +7.02 | +10.69 |
| 9 | -38.93 | -15.34 | -20.55 |
| 10 | -4.02 | +8.60 | +17.79 |

The ten samples span -38.93 to +32.04 ps (sample 9 at 0.3 V, -36.41 ps before), against -36.41 to +59.73 ps
before. The nominal run read -11.67, +3.96 and +9.29 ps at the three points and +5.81 ps at the lock point, with
287 to 363 uA of charge per offset and a reference spur of -78.69 dBc. Its pump currents at code 11 were 373.14 uA
up and 373.38 uA down, as before.

The cp bench gave the figures below. The pump's DC figures are unchanged to every digit printed (440.3 uA up and
440.4 uA down at code 11 and vdd/2, Icp*R1 0.13 % high at tt), because the capacitor carries no DC current.

| Corner | Overshoot (%) | Settling (ns) | Preset (mV) | Release (mV) | Icp*R1 (%) |
|---|---|---|---|---|---|
| tt, before | 5.66 | 9.19 | -2.63 | 0.049 | 0.13 |
| tt | 4.18 | 4.11 | -2.63 | 0.049 | 0.13 |
| ss | 1.43 | 6.16 | -3.11 | -0.163 | -4.93 |
| ff | 6.88 | 3.59 | -1.31 | 0.134 | 5.22 |

The ff mismatch samples were read for the first time with this pump. The pfd_cp bench at ff gave the figures
below. The nominal run read -4.94, +3.23 and +2.54 ps at the three points and +2.56 ps at the lock point, with a
reference spur of -78.25 dBc.

| Sample | 0.3 V (ps) | vdd/2 (ps) | 0.96 V (ps) |
|---|---|---|---|
| 1 | +2.88 | +10.64 | +9.88 |
| 2 | -2.23 | +9.38 | +9.90 |
| 3 | -7.51 | -0.49 | -4.84 |
| 4 | -4.56 | +3.83 | +10.71 |
| 5 | -14.94 | -4.13 | -9.45 |
| 6 | -1.47 | +8.62 | +1.26 |
| 7 | -10.98 | +1.66 | -11.12 |
| 8 | -16.27 | -0.75 | -1.87 |
| 9 | -31.16 | -12.24 | -21.17 |
| 10 | +2.77 | +6.22 | +9.43 |

The ten samples span -31.16 to +10.71 ps, the worst at sample 9 and 0.3 V. The charge per offset still falls to 306
uA at 0.96 V in sample 1, against 518 uA of pump current.

At tt the pfd_cp bench gave -8.72, +1.97 and +3.90 ps at the three points and +1.60 ps at the lock point (nominal,
-7.47, +1.95, +6.06 and +2.09 ps before), a reference spur of -79.0 dBc, and -36.39 to +15.76 ps over the ten
samples (-35.15 to +21.46 ps before). The worst sample at every corner is sample 9 at 0.3 V, which the change
leaves about where it was.

The fault patch that hangs the compensation on pbias still fails the overshoot row (35.56 % at tt).

Above the replica loop's bandwidth the replica unit's noise current now flows into vtune through the capacitor.
The model's pump noise deck, rebuilt by hand at tt with vtune held at vdd/2, shows the figures below.

| Case | 1 kHz | 100 kHz | 1 MHz | 10 MHz | 100 MHz |
|---|---|---|---|---|---|
| pump on into a held vtune | +0.0 % | +0.0 % | +0.0 % | +0.2 % | +4.4 % |
| pump off, filter and vtune | +1.6 % | +0.1 % | +0.3 % | +14.5 % | +133 % |

In the second case the filter's own noise falls above the C2 pole, so the 4.8 nV/sqrt(Hz) that the capacitor adds
at 10 MHz shows. Inside the loop bandwidth both cases are unchanged within 2 %.
