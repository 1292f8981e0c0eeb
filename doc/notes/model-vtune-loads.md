# model: loads at vtune and the detector and pump gain

The model bench fitted R1, C1 and C2 on lf alone and took the pump current as the gain of the detector and pump.
Both were short of the IP's loop. The varactor's gate feeds and the idle pump load vtune as well, and the detector
and pump deliver more charge per second of offset near lock than the pump current.

## 1. Loads at vtune

An AC deck of lf, the pump at the band's code (idle, en on, hold off) and the varactor (tank nodes at vdd), each
also alone beside the others, was run by hand at the lock points of the sign-off run of 5d81373 on that run's
netlists. The loads are each one's capacitance at 1 MHz, and C2 is the fit of all three from 10 kHz to 30 MHz.
The varactor's share is flat to 1 MHz, 3 % lower at 10 MHz and 24 % lower at 32 MHz, behind its 6 kOhm feeds.
The table below gives the result.

| Corner | vtune (V) | lf's C2 (pF) | Pump (pF) | Varactor (pF) | C2 of all (pF) |
|---|---|---|---|---|---|
| tt | 0.656 | 1.428 | 0.304 | 0.885 | 2.559 |
| ss | 0.592 | 1.570 | 0.294 | 0.938 | 2.728 |
| ff | 0.605 | 1.286 | 0.273 | 0.844 | 2.354 |

Fed with that fit and the sign-off run's other inputs, the model's phase margin falls from 67.7 to 68.3 degrees
to 59.1 to 59.4, and its share of a 100 ps step removed in ten cycles at ss from 58.4 % to 47.8 %, near the
47.0 % that the transistors gave there in the design review's case.

## 2. Detector and pump gain

A transient of pfd and cp at the band's code, vtune held at the lock point, reference and feedback through 50 ohm
with 100 ps edges, gives the net charge of one reference cycle at each offset. The first cycle is aligned and is
not read. The table below gives the curve from the model bench of commit b9eb8a8 (offset positive where the
feedback lags), with the slope within ±10 ps that the loop now takes as Kpd.

| Offset (ps) | −100 | −50 | −20 | −10 | −5 | 0 | +5 | +10 | +20 | +50 | +100 | Kpd (uA) | Icp (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt (fC) | −43.96 | −25.09 | −11.69 | −6.55 | −3.90 | −1.17 | 1.60 | 4.39 | 9.96 | 25.24 | 46.46 | 547.4 | 440.6 |
| ss (fC) | −36.42 | −20.31 | −9.24 | −5.23 | −3.20 | −1.14 | 0.94 | 3.05 | 7.30 | 19.63 | 37.09 | 414.2 | 339.7 |
| ff (fC) | −54.83 | −30.61 | −13.88 | −7.27 | −3.89 | −0.40 | 3.25 | 7.06 | 14.64 | 33.07 | 56.99 | 716.0 | 564.7 |

The first run of the deck took the pfd_cp bench's charge settings (50 ps step, reltol 1e-3, trtol 0.7) and read
598.2 uA at tt. Hand runs of the same deck gave 554 uA with a 10 ps step (default tolerances, 40 CPU-s), 547 uA
with 5 ps (72 CPU-s), and 545 and 544 uA with 5 and 2.5 ps steps forced around every edge, so the bench now holds
the step at 5 ps. At ±20 ps the settings differ by less than 1 %, and six cycles in a row at −20 and at +20 ps
give 549 uA against 545 uA from the sequence of offsets, both with the first settings.

## 3. Fix

The model bench fits R1, C1 and C2 on all loads at vtune in one AC deck and prints each load's share
(c2_lf_pf, c_pump_pf, c_varactor_pf). It measures kpd_a with the curve beside it, and loop.py and the sampled
step take Kpd in place of Icp. lf's C2 is a 14 µm cmim square of 0.30 pF, which with the pump and varactor gives
1.417 pF at tt. With the plan's 440 uA and 100 MHz/V that fit gives a crossover of 2.43 MHz and 69.0 degrees,
against 2.50 MHz and 68.5 degrees for the plan's loop.

## 4. Figures

The table below gives the model's figures at the lock point and over the Kvco spread. "Sign-off" is the sign-off
run of 5d81373 (C2 from lf alone, Icp as the gain), "loads" is that run's inputs with the fit of section 1 (Icp
as the gain), and "b9eb8a8" is the model bench of that commit with lf's new C2 and Kpd.

| Corner | Loop | C2 (pF) | Gain (uA) | Bandwidth, least and greatest Kvco (MHz) | Peaking (dB) | Crossover (MHz) | Phase margin (deg) | ×0.7 and ×1.3 (MHz) | Step removed (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | sign-off | 1.428 | 440.6 | 3.192, 4.058 | 0.874 | 2.684 | 67.9 | 2.716, 5.262 | 70.1 |
| tt | loads | 2.559 | 440.6 | 3.262, 4.028 | 1.064 | 2.446 | 59.1 | 2.807, 4.986 | 60.0 |
| tt | b9eb8a8 | 1.417 | 547.4 | 3.879, 4.928 | 0.783 | 3.188 | 66.6 | 3.293, 6.340 | 80.1 |
| ss | sign-off | 1.570 | 339.7 | 2.903, 3.448 | 0.810 | 2.235 | 67.7 | 2.270, 4.394 | 58.4 |
| ss | loads | 2.728 | 339.7 | 2.933, 3.405 | 0.994 | 2.042 | 59.3 | 2.337, 4.161 | 47.8 |
| ss | b9eb8a8 | 1.469 | 414.2 | 3.424, 4.069 | 0.729 | 2.619 | 67.5 | 2.669, 5.174 | 67.7 |
| ff | sign-off | 1.286 | 564.7 | 3.984, 4.649 | 0.872 | 3.163 | 68.3 | 3.179, 6.158 | 80.5 |
| ff | loads | 2.354 | 564.7 | 4.069, 4.662 | 1.072 | 2.884 | 59.4 | 3.295, 5.884 | 72.7 |
| ff | b9eb8a8 | 1.329 | 716.0 | 4.979, 5.805 | 0.775 | 3.817 | 66.4 | 3.959, 7.603 | 90.9 |

With the IP's own loop gain the bandwidth row is missed at ff (5.805 MHz) and reaches 4.928 MHz at tt, on the
reset pump table. The pump table is not changed here.

At tt the cp bench's rows hold with the new C2 (replica overshoot 4.21 %, settling 4.06 ns, preset −2.62 mV,
release 0.054 mV, Icp·R1 0.13 %, against 4.18 %, 4.11 ns, −2.63 mV, 0.049 mV and 0.13 % in the sign-off run).
The pfd_cp bench at tt reads a reference spur of −72.6 dBc (ripple 0.643 mV) against −79.0 dBc (0.308 mV), and
a static phase error of −25.6 to 23.5 ps over its nominal run and ten samples against −36.4 to 15.8 ps. Both runs are of b9eb8a8,
and ss and ff of those two benches were not run.

## 5. lf's C2 restored to 1.42 pF

With the pump table falling with the band (codes 10, 9 and 8 at ss, tt and ff) and lf's C2 at 0.30 pF, the loop
bench was run at each corner on commit 57e15a4. The ten-cycle correction of a 200 ps step read 44.5 % at tt and
44.8 % at ss against 70.4 % and 67.7 % in the model (step_error_pct 25.89 % and 22.87 %), and at ff the settling run
did not settle: after 250 cycles its phase error held its mean of 13.6 ps but moved by 5 to 6 ps within every 25
cycles, against the bench's 5 ps over 32, in three runs up to 3.88 us.

The loop bench at tt was then run with lf's C2 at 1.12 pF and at 1.42 pF (same commit, lf.sp changed alone):

| lf's C2 (pF) | C2 at vtune (pF) | correction_pct | model's correction (%) | step_error_pct | base_drift_ps |
|---|---|---|---|---|---|
| 0.30 | 1.41 | 44.5 | 70.4 | 25.89 | 1.04 |
| 1.12 | about 2.2 | 43.3 | not printed | 20.85 | -0.26 |
| 1.42 | 2.55 | 41.9 | 61.6 | 19.61 | -0.52 |

The transistors' correction moves by 2.6 % over the three filters, while the model's moves by 9 %, so the smaller C2
does not explain the gap between model and transistors, which stays at about 0.6 to 0.7 of the model's loop gain
over these ten cycles at every filter (the model with Kvco at 0.65 times reproduces the transistors within 2 % of
the step at tt and ss). lf's C2 is therefore back at 1.42 pF, the circuit of the landed loop, and the model takes
the whole capacitance at vtune (2.55 pF at tt). By the model, that loop has 59 to 61 degrees of phase margin
instead of the plan's 68, peaking of 1.06 to 1.19 dB over the Kvco spread and 2.64 to 2.85 MHz at ×0.7 and 4.83 to
5.07 MHz at ×1.3 of the loop gain (model on the loop inputs of the runs above with C2 raised by 1.12 pF). The design
phase margin is not kept, and the cause of the gap in loop gain was not found here: candidates are the pump's
charge on wide pulses (the charge curve falls to about Icp beyond ±20 ps) and the replica loop's recovery after
each kick.
