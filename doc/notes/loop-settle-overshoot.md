# Loop: the settling run's overshoot against the model

The model's agreement row (step_error_pct) takes the largest per-edge difference between the transistor run's
step response and the model's over ten reference cycles, as a share of the step. Over ten cycles a wrong loop
hardly shows: on a 200 ps step the landed model differs from itself with C1 at 0.4 times by 2.9 %, 1.7 % and
4.5 % at tt, ss and ff, with the loop gain at 0.7 or 1.4 times by 15.0 to 17.6 %, and with C2 raised by 1.2 pF by
10.6 to 12.1 % (model only, loop inputs of the sign-off run of commit 5d81373). The step is now 200 ps, so the
10 ps that the base run may drift is at most 5 % of it, and the model bench's model_correction_pct reads the same
step.

## 1. The overshoot row

The project row loop_settle_overshoot compares the whole settling run with the model. The run's final value is
the mean of its last 32 reference cycles, as for the static error, so the static error is part of it. The model
starts as far from its own final value as the run's first counted edge lies from the run's, with the preset's
frequency offset, and runs as many cycles. On each side the overshoot is the largest excursion past the final
value, away from the start, as a share of the start, and its cycle comes from a parabola through the edges within
80 % of the peak. The figure is the larger relative difference of the two (size and cycle), at most 20 %.

The run starts with the feedback lagging by 200 ps when the preset runs fast and leading by 200 ps when it runs
slow. From the other side the error first grows with the offset and then settles with no overshoot at all (tt and
ss, whose presets run 6.4 and 2.6 MHz slow), so neither the size nor the cycle could be read.

The table gives the model's figure for loops that are wrong by one value, against the landed loop at each corner
(model only, loop inputs and preset offsets of the sign-off run of commit 5d81373, 250 cycles).

| Corner | Landed loop | C1 at 0.4 times | Loop gain 0.7 times | Loop gain 1.4 times | C2 + 1.2 pF |
|---|---|---|---|---|---|
| tt (start -200 ps, -6.4 MHz) | 37.2 % at cycle 29.2 | 23 % | 36 % | 32 % | 26 % |
| ss (start -200 ps, -2.6 MHz) | 20.9 % at cycle 37.1 | 52 % | 41 % | 34 % | 36 % |
| ff (start +200 ps, +2.7 MHz) | 19.3 % at cycle 27.8 | 49 % | 39 % | 35 % | 41 % |

The size alone catches C1 and C2 but moves by less than 20 % for a loop gain of 1.4 times (ss 18.9 against
20.9 %), and the cycle alone catches the loop gain but not C1 (ss cycle 33.3 against 37.1), so the row takes both.
At tt, C1 at 0.4 times moves the figure by 23 %, close to the limit, because the preset's 6.4 MHz offset carries
most of the overshoot there. The unit tests of the model's overshoot verb check that a measured run made from the
slow corner's inputs with C1 at 0.4 times, or with the loop gain at 0.7 or 1.4 times, reads more than 20 % and the
landed loop less than 1 %.

## 2. Figures against the transistors

The table gives the figure for the landed model, whose C2 is lf's alone and whose detector and pump gain is
Icp/2pi.

| Corner | Run | Transistors | Model | overshoot_error_pct |
|---|---|---|---|---|
| tt | loop bench, commit 4ca1803 (63820a6 and 63821d8 read the same) | 42.02 % at cycle 27.4 | 40.11 % at cycle 29.1 | 5.9 |
| ss | loop bench, commit 63820a6 | 23.83 % at cycle 31.5 | 26.37 % at cycle 36.5 | 13.9 |
| ff | loop bench, commit 63820a6 | 28.27 % at cycle 28.7 | 19.09 % at cycle 27.8 | 48.1 |

At ff the transistors overshoot about as much as the model does with 1.2 pF more in C2 (27.3 %), so the landed
model fails the row there, as the model's review found for its ten-cycle correction. The ff settling run starts
lagging, as before, and reads as in the sign-off run of commit 5d81373. On the 200 ps step, with base runs that
drift by less than 2 ps (note on the base run's drift), the same runs give the figures below.

| Corner | correction_pct | model's correction (%) | step_error_pct |
|---|---|---|---|
| tt | 48.9 | 70.1 | 21.36 |
| ss | 40.9 | 58.4 | 17.51 |
| ff | 47.9 | 80.5 | 32.59 |

The transistors correct less than the landed model at every corner, as the model's review found with every load
on vtune in C2, and the model_agreement row is missed at tt and ff.

Once the model takes C2 from every load on vtune and the measured detector and pump gain, the figures of the
repaired model come from `signoff sim signoff/hullclock.toml loop --corner CORNER` at tt, ss and ff (figures
overshoot_error_pct, overshoot_pct, model_overshoot_pct, overshoot_cycle, model_overshoot_cycle and
step_error_pct). A settling run already made can be judged again without transistors by
`python3 -m model overshoot RUN/loop_inputs.json --measured RUN/settle_error.csv --offset-hz=OFFSET`, with RUN the
bench's run folder and OFFSET the preset's offset, f_preset_ghz minus 5 GHz.

## 3. Sign-off run of commit 6848bd2

The model now takes every load at vtune in C2 and the measured detector and pump gain (note on the loads at vtune),
lf's C2 is 1.42 pF and the pump table falls with the band. The sign-off run gives the figures below.

| Corner | Transistors | Model | overshoot_error_pct | correction_pct | model's correction (%) | step_error_pct |
|---|---|---|---|---|---|---|
| tt | 30.25 % at cycle 37.8 | 34.23 % at cycle 27.6 | 37.1 | 41.9 | 61.6 | 19.61 |
| ss | 30.29 % at cycle 34.0 | 37.28 % at cycle 28.1 | 21.0 | 41.0 | 56.6 | 15.70 |
| ff | 79.71 % at cycle 42.0 | 58.34 % at cycle 27.8 | 50.9 | 37.6 | 62.0 | 24.36 |

The repaired model still runs ahead of the transistors at every corner, in the settling run's peak as in the ten
cycles of the step, so loop_settle_overshoot and model_agreement are missed and stand in signoff/pending. The
model with its Kvco at 0.65 times reproduces the transistors' ten cycles within 2 % of the step at tt and ss, and
lf's C2 moves the transistors' correction by only 2.6 % between 0.30 and 1.42 pF (note on the loads at vtune,
section 5), so the gap is a loop gain about 0.6 to 0.7 of the model's that neither C2 nor Kpd at small offsets
explains. The row does what it was built for: it fails a model whose loop is not the IP's.

One candidate was checked on the model alone with the tt run's own inputs. The detector and pump deliver 39.4 fC at
100 ps of offset (394 uA of charge per offset) and 4.7 fC more for the last 10 ps to 100 ps (347 uA), against Kpd
452 uA within ±10 ps. The sampled-data model with 394 uA throughout removes 54.9 % of the step in ten cycles
(step_error_pct 12.99 %), and with 347 uA 49.3 % (7.41 %), against the transistors' 41.9 %. The charge of wide
pulses thus explains about 60 % of the gap at tt; the model does not yet take the charge curve for wide pulses, and
the rest of the gap was not traced.

## 4. Wide pulses in the model

The detector deck of the model and loop benches now runs offsets out to ±300 ps, and the sampled-data model gives
each pulse the charge that the detector and pump delivered for its width: near lock that is Kpd per second of
offset, and on the wide pulses of the step and of the settling run it falls towards the pump current (at tt 39.4 fC
at +100 ps, 71.0 fC at +200 ps and 102.6 fC at +300 ps, against 45.2 fC a 100 ps at Kpd). Nothing else changed in
the model or the circuits, and the transistor runs are the same, so the sign-off run of commit 367ab71 gives:

| Corner | correction_pct | model's correction (%) | step_error_pct | Transistors' overshoot | Model's overshoot | overshoot_error_pct |
|---|---|---|---|---|---|---|
| tt | 41.9 | 47.3 | 5.38 | 30.25 % at cycle 37.8 | 32.87 % at cycle 31.7 | 19.2 |
| ss | 41.0 | 45.9 | 4.92 | 30.29 % at cycle 34.0 | 35.61 % at cycle 30.4 | 14.9 |
| ff | 37.6 | 46.6 | 9.03 | 80.23 % at cycle 42.0 | 71.31 % at cycle 36.5 | 14.8 |

Both rows are met at every corner. The model still peaks 4 to 6 cycles early and removes 5 to 9 % more of the step
than the transistors, so some of the gap remains (at tt the overshoot row has 0.8 % of margin); the replica loop's
recovery after each kick is the candidate not yet tested. The unit tests that scale the loop gain now scale the
charge curve with Kpd, and still read above 20 % for C1 at 0.4 times and the loop gain at 0.7 and 1.4 times.

## 5. The window monitor on vtune

The window monitor vtune_mon hangs on vtune in the IP, and the model's impedance deck at vtune includes it (1.9 uS
at 3.5 MHz, 0.07 pF at 1 MHz). The settling run carries it too, off as during acquisition, so about 1.7 pF sits
behind 700 kohm on vtune. The loop bench at tt reads:

| Run | Transistors' overshoot | Model's overshoot | overshoot_error_pct |
|---|---|---|---|
| commit 255c72e, monitor in the IP and the model, not in the settling run | 30.41 % at cycle 37.8 | 32.91 % at cycle 32.3 | 17.0 |
| commit d222772, monitor in the settling run as well | 28.47 % at cycle 39.7 | 31.45 % at cycle 32.3 | 22.9 |

The monitor's input network delays the transistors' peak by about two cycles, which the model, fitted as R1, C1 and
C2, does not follow, and the row's thin margin at tt is gone. The row stands in signoff/pending at tt. The model's
early peak is the older part of the gap, and the replica loop's recovery after each kick is still untested.
