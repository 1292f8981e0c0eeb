# Loop: the base run's drift after the pump is switched on

The note on the fast corner's start frequency left the base run drifting by -21.25, -17.61 and -34.99 ps over its
ten cycles at tt, ss and ff, against the project row's 10 ps, and named two fixes. Both are now in the loop bench:
the transistor runs start at the static phase error read from the settling run (21.47 ps at tt, 16.29 ps at ss),
and the last start deck must hold its frequency within secant_hold between the halves of its read (0.197 MHz at
tt, -0.009 MHz at ss). The loop bench then gives the figures below (loop bench, transistor run).

| Corner | Start decks | IP at start vtune (GHz) | Base run mean (GHz) | base_drift_ps | lock_error_ps |
|---|---|---|---|---|---|
| tt | 3 | 4.999905 | 5.001660 | -20.61 | 19.4 |
| ss | 2 | 4.999896 | 4.998754 | +17.48 | 48.1 |

The drift now has opposite signs at tt and ss, so it is not the loop moving toward its static error. Copies of
both base decks, cut at 9 ns and saving the detector's outputs and the pump code, show the cause. The runs repeat
the last start deck with the pump at code 0 and switch the code on about 0.8 ns after the first reference edge has
cleared the detector. With up and dn both low, the switch-on alone pulls C2 down: by 14 mV in 0.3 ns at tt
(0.638 V to 0.624 V) and by 90 mV at ss (0.598 V to 0.508 V), which then recovers through R1 with a time constant
near 20 ns. At ss the dip slows the oscillator by about 9 MHz at first, which delays the feedback edge by roughly
40 ps over the first three cycles; the loop then corrects it, and the later cycles of the base run climb back,
which gives the positive drift. At tt the dip is smaller, and the base run's frequency at a given vtune reads about
1 MHz above the start deck's (5.0006 to 5.0011 GHz at 0.640 V against 4.9999 GHz at 0.6402 V): with the reference
running, the logic clock runs the boost and the detector, which the open start decks, with the reference held
low, do not.

The step run and the base run share both effects, so the correction (56.1 % at tt, 53.9 % at ss) and the model's
agreement (15.13 % at tt, 6.52 % at ss), read from step minus base, are not moved by them. The row stays missed.
What is left to try: switch the pump code on inside the start decks while the switches rest (the IP has no
control that does that without the hold preset's divider, so the code's switch-on charge into vtune must first be
found in the pump, where the replica amplifier's input on vtune is the likely path), and read the start frequency
with the reference running.

## Attempt 3: pump switched on after the detector's reset, one cycle in lock

The runs now switch the pump code on 2.5 ns after the clearing edge instead of 0.8 ns, so the detector has reset
and the switch drivers have followed it at every corner (about 1.3 ns at ss), and one cycle in lock lets the dump
node recover from the sinks' switch-on before cycle 0. The same copies of the base deck had shown that at ss the
code rose 0.85 ns after the edge, while dn was still at half swing, and the dump node sagged by 230 mV for some ns
after the sinks turned on. The pump's replica capacitor, returned to vtune by the third attempt on the static
phase error, gave the same switch-on dip in those copies (0.599 V to 0.510 V against 0.508 V).

The loop bench at ss, with both changes, gives a base drift of -1.14 ps, a worst locked error of 3.4 ps and a base
run at 5.000104 GHz against 4.999918 GHz in its last start deck; the correction is 47.0 % and the model's agreement
11.71 %. At ff the same bench gives -49.99 ps: both start decks read 0.73 and 0.76 MHz of drift over their reads
at one vtune, and the base run averages 5.003908 GHz. With the reference held low in the open start decks, the
boost is not clocked, and vboost rose from 2.525 V to 2.566 V over seven start decks of an earlier run at ff, about
7 mV a deck; once the reference runs, the clocked boost sets vboost again, and the carrier moves with it. The
model's agreement at ff reads 25.04 % in the same run (model 81.0 % against 56.4 % of correction). Holding the
boost's clock in the start decks needs a reference that runs without pump pulses, which the IP's pins do not
give, so the fast corner's start is still open.

The sign-off run reads -29.40 ps at tt with the same bench: the base run averages 5.002315 GHz against the last
start deck's 5.0000 GHz, so at tt too the closed IP runs faster than the open start decks at one vtune, as the
first table of this note already showed (about 1 MHz). The kick of the pump's switch-on is gone; the difference
between the open start, with the boost unclocked, and the closed run, with the boost clocked, is what is left at
tt and ff.

## A check of the seeds, not an attempt on the row

The oscillator group's seeds moved every net tied to the tank by the whole tank move, which kicked the carrier
down at the start of each continuation (note on the cold probe at the fast corner). The start decks of the whole
IP are seeded the same way, so a kick that recovers over the start deck's read and on through the transistor runs
could also explain why the base run runs faster than its last start deck. The loop bench was run once at tt and
once at ff with the start decks seeded as the group decks now are, each follower moved by its fitted shares of the
tank move. The base run still drifts: -30.93 ps at tt and -56.84 ps at ff (base runs at 5.002449 and 5.004445
GHz, against 5.000107 and 5.000185 GHz in the last start decks), and the start decks still read 0.25 to 0.35 MHz
(tt) and 0.80 to 0.83 MHz (ff) of drift over each read, with five and four start decks against two. The kick of
the seeds is not what makes the closed run faster, so the start decks keep their earlier seeds, and the unclocked
boost in the open start decks remains the cause in view. The row stays pending with its three attempts.

## Sign-off run of commit 4d40cdc

With the oscillator group's seeds mended (note on the cold probe at the fast corner) and the settling run started
beside the start decks, the sign-off run reads 0.01 ps at ss, -25.97 ps at tt and -48.08 ps at ff. The base runs
average 5.002054 GHz at tt and 5.003754 GHz at ff, against 5.000128 and 5.000085 GHz in their last start decks; at
ff the secant took eight start decks, each creeping by about 0.8 MHz over its read. The correction and the model's
agreement are judged at ss only (46.9 % and 11.74 %), and the row stays pending.

## Attempt 4: twin decks of the last start deck

The twin decks copy start_3 of the sign-off run of commit 5d81373 at tt (vtune 0.6437 V) and ff (0.6082 V) and run
it on to 50 ns with the reference held low and the pump at code 0, as in the start decks, each twin changing one
thing. The table gives the carrier's mean over 4 ns bins starting at 8.5, 28.5 and 48.5 ns, in MHz above 5 GHz
(hand-run copies of the bench's deck, ngspice alone, one thread).

| Twin | tt 8.5 ns | tt 28.5 ns | tt 48.5 ns | ff 8.5 ns | ff 28.5 ns | ff 48.5 ns |
|---|---|---|---|---|---|---|
| as the bench, vtune floating | 0.44 | 1.27 | 1.52 | 1.08 | 4.36 | 5.31 |
| vtune held through 100 ohm | 1.04 | 1.65 | 1.76 | 1.85 | 4.76 | 5.52 |
| vtune held, tail mirror's gate (ib_vco) held at its 48 ns value | 1.31 | 1.38 | | 5.18 | 5.27 | |
| vtune held, ib_vco left to the operating point | 1.98 | 1.86 | | 7.10 | 6.24 | |

The twins show two causes, and neither is the boost. First, the seed starts the varactor gates about 15 mV below
their mean (0.628 V against vtune 0.6437 V at 1 ns, tt). Recharging through their feed resistors, they take charge
from C2, which falls by 6 mV in 5 ns (0.6380 V at 7 ns) and comes back through R1 from C1 with a time constant near
30 ns (0.6418 V at 48 ns). The start decks read the carrier during that dip, 0.6 MHz below its value at their own
vtune, and the runs go on from a filter short of that charge. Second, with vtune held the carrier still creeps by
0.7 MHz at tt and 3.7 MHz at ff from 8.5 to 48.5 ns, while every varactor gate and bank node has settled by 15 ns.
The tail mirror's gate (ib_vco) does not: seeded at the tank crossing, 2.0 mV above its mean over the last ns of
the deck before (ff), it falls by 1.4 mV over the run with a time constant near 20 ns. Held at its late value, it
leaves the carrier within 0.1 MHz from 8.5 to 28.5 ns at both corners, and left to the operating point it starts
0.5 mV low and the carrier creeps the other way. At ff the carrier moves by several GHz/V of that gate.

The closed base run of the same commit at tt, corrected to the start vtune with the curve's 108 MHz/V, follows the
floating twin within 0.2 MHz from 8 ns on (5.0008 against 5.0009 GHz at 8.5 ns, 5.0016 against 5.0016 GHz at 48.5
ns), so the running reference, the clocked boost and the pump change the carrier at a given vtune by less than
that. vboost moves by 1.1 mV (tt) and 1.6 mV (ff) over the 50 ns twins, about 0.006 MHz at 4 MHz/V. Nothing in
these decks points at the varactor's body network either: with the tail mirror's gate held, the carrier holds
within 0.1 MHz over 8.5 to 28.5 ns, so in a seeded deck that network moves it by less than that.

## Attempt 5: vtune held, the tail mirror's gate seeded at its mean, the start deck run on

Three changes follow from the twin decks. The bench holds vtune at each start deck's value through a 100 ohm switch
of its own (a voltage-controlled switch, outside the IP), and in the runs until 0.5 ns ahead of cycle 0, so the
varactor gates recharge from the bench's source and the filter keeps its charge. Every start deck is seeded with the
tail mirror's gate at its mean over the last ns of the deck before. The last start deck is run on, still held, over
the runs' whole length (start_held, beside the settling run), and the runs start at the vtune that puts its mean
carrier over their ten cycles at 5 GHz.

The loop bench at tt with these changes (commit aa2f0c7) took four start decks, with the tail mirror's gate at
0.7122, 0.7108, 0.7101 and 0.7098 V over their last ns, and start_4 read 4.999846 GHz at 0.6234 V. start_held
averaged 4.9996 GHz over the runs' cycles, falling by 0.26 MHz from 11 to 75 ns, and the runs started at 0.6284 V.
In the base run the carrier corrected to that vtune with the curve's slope stays within 5.00003 to 5.00039 GHz over
the whole 80 ns, so the slow nodes no longer move it. The base run still drifts by -14.03 ps (-26.10 ps at commit
4ca1803): its phase error falls from 17.98 ps at cycle 1 to 5.14 ps at cycle 12 while vtune rises by 10 mV. The
runs' reference was placed at the settling run's static error (21.62 ps), and the whole IP settles toward its own,
near the pump bench's 1.60 ps at the lock point (sign-off run of commit 5d81373). In the settling run a kit buffer
of the fitted dividers drives the detector's feedback input, which is the likely reason for its different static
error; that was not checked.

## Attempt 6: the runs placed at the whole IP's own static error

The held deck (start_held) now also runs the reference and switches the pump on as the runs do, with the
reference edges 20 ps early and late in turn. The hold's charge over each of ten cycles against that cycle's phase
error gives a straight line, and its zero is the whole IP's static error, where the pump leaves no net charge with
vtune at the runs' value. The runs' reference edges come that static error ahead of the feedback edges, in place of
the settling run's. The table gives the loop bench at each corner (commit 63820a6, and 63821d8 at tt, which moves
the line's fit into the measurement code and reads the same figures).

| Corner | Start decks | Settling run's static error (ps) | Whole IP's static error (ps) | Held deck over the runs' cycles (GHz) | Base run (GHz) | base_drift_ps | lock_error_ps |
|---|---|---|---|---|---|---|---|
| tt | 4 | 21.62 | -2.94 | 4.999589 | 4.999863 | 1.61 | -7.7 |
| ss | 5 | 16.02 | -10.38 | 5.000317 | 4.999904 | 1.29 | -10.3 |
| ff | 9 | 9.66 | 2.55 | 4.995456 | 5.000017 | -0.79 | -25.2 |

The row is met at every corner in these runs. At tt the base run's carrier moves from 5.00043 to 4.99972 GHz over
the run (8 ns means). At ff it does not settle: seeded at its mean, the tail mirror's gate kept falling over the
nine start decks (0.6656 to 0.6636 V), each deck read the carrier higher at a given vtune, and vtune fell from
0.6046 to 0.4966 V. The held deck then fell by 3.6 MHz from 10 to 82 ns, the runs started 64 mV higher (0.5606 V),
and the base run's carrier falls from 5.0064 to 4.9986 GHz over its 80 ns. The drift stays small because that
fall straddles 5 GHz over the ten cycles, so at ff the correction (47.9 %) and the model's agreement are read
across a carrier that is still moving in both runs. Which node keeps moving after the tail mirror's gate has
settled was not found.

The held deck costs about one transistor run of CPU time, and it runs beside the settling run. In these runs the
loop bench took 1731 s at tt, 1605 s at ss and 1915 s at ff (start decks 157, 167 and 359 s, start_held 364, 324
and 388 s, settling run 369, 366 and 259 s, the two transistor runs 677, 590 and 717 s), against 1431, 1226 and
1433 s in the sign-off run of commit 5d81373 on a more loaded machine, where a start deck took 80 to 90 s against
35 to 44 s here. The settling run's leading start at tt and ss (note on the settling run's overshoot) raises the
model's settling estimate, and with it the run, from 234 to 284 cycles at tt and from 155 to 301 at ss (40 more are
run in each), and the fast corner now takes nine start decks.

## Sign-off run of commit 6848bd2

With the tail mirror at 1:50 from 80 uA (note on the tail mirror's settling), lf's C2 at 1.42 pF, the model's loop
inputs with every load at vtune and the pump table falling with the band, the sign-off run reads -0.52, 0.20 and
3.13 ps at tt, ss and ff, with two, two and four start decks, and the whole IP's static error at -3.27, -10.19 and
0.42 ps. The row is met at every corner and leaves signoff/pending, and the correction and the model's agreement
are judged at every corner (README, section 1).
