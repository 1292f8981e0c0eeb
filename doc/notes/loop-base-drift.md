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
