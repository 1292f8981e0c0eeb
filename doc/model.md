# hullclock phase-domain model

## 1. Loop

The model (`model/`, NumPy and SciPy) treats the loop as a type-2, third-order charge-pump loop. The detector
and pump give Kpd/(2 pi) amperes per radian of reference phase, where Kpd is the net charge that they deliver per
second of offset between reference and feedback near lock. The filter's impedance is
Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2))), the oscillator integrates 2 pi Kvco times
vtune, and the feedback divides by N = 32. The open-loop gain is therefore G(s) = Kpd Kvco Z(s) / (N s), and the
closed loop from reference phase to output phase is N G / (1 + G). The -3 dB bandwidth is the highest frequency
at which |G / (1 + G)| falls through -3 dB, and peaking is its largest value in dB.

Every value comes from the loop inputs that the model bench measures at its corner (loop_inputs.json). R1, C1 and
C2 are fitted from 10 kHz to 30 MHz on the impedance at vtune with every block that hangs on it: lf, the pump at
the band's code while idle, and the varactor with its tank nodes at vdd, all at the lock point's vtune. The
varactor's gates sit behind 6 kOhm feeds, so its share counts in full up to about 10 MHz and fades above, and the
fit stops at about ten times the crossover. The same deck runs each load alone beside the others and prints its
share. Kpd (kpd_a) is the slope within ±10 ps of a transient of the transistor detector and pump, with vtune
held at the lock point and one offset a reference cycle from −300 to +300 ps. The curve goes into the loop
inputs beside it (kpd_curve). Icp (icp_a) is the pump current measured at the lock point's vtune, kept for the
noise referral and the plant. Kvco is the oscillator's settled slope. Because a MOS varactor's slope changes
across the pump's window, bandwidth is given at the least and at the greatest slope of the window, and peaking
at its worst over 41 slopes between them. The plan's values (Kpd 440 uA, 12.1 kOhm, 44 pF, 1.42 pF, 100 MHz/V)
give 3.66 MHz, 0.80 dB, a crossover of 2.50 MHz and 68.5 degrees of phase margin.

The table below gives the loads at vtune, the fitted filter and the detector and pump gain from the model bench
at each corner on the circuits of commit b9eb8a8, whose lf had a C2 of 0.30 pF. lf's C2 is now 1.42 pF again, so C2
at vtune is about 1.1 pF larger than in the table (note on the loads at vtune, section 5); the sign-off run's
figures are in section 10. The loads are each one's capacitance at 1 MHz.

| Corner | vtune (V) | lf's C2 (pF) | Pump (pF) | Varactor (pF) | R1 (kOhm) | C1 (pF) | C2 (pF) | Icp (uA) | Kpd (uA) | Kpd / Icp |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.656 | 0.304 | 0.305 | 0.885 | 11.71 | 44.04 | 1.417 | 440.6 | 547.4 | 1.24 |
| ss | 0.592 | 0.334 | 0.294 | 0.938 | 13.08 | 48.45 | 1.469 | 339.7 | 414.2 | 1.22 |
| ff | 0.605 | 0.275 | 0.273 | 0.844 | 10.48 | 39.65 | 1.329 | 564.7 | 716.0 | 1.27 |

The fitted R1 lies 3 % below lf's own (12.10 kOhm at tt), since the fit's single R1 and C1 branch also takes up
the varactor's gate feeds, which are not a pure capacitance. Kpd exceeds Icp near lock, in line with the net-width
gain that the pfd bench measures there (1.16 to 1.18 at tt). Beyond ±20 ps the slope falls back towards Icp (at tt
46.5 fC at +100 ps and −44.0 fC at −100 ps, 452 uA), and the note on the loads at vtune gives the whole curve at
each corner.

## 2. Pump table

The logic's pump table (PUMP_TABLE_RESET of rtl/hullclock_ctrl.sv) sets the pump code of the band that the search
finds. Its eight entries share the band codes 8 to 63, so entry k serves codes 8 + 7k to 14 + 7k. The IP always
locks at 5.0 GHz, where the oscillator's slope hardly depends on the band (104.3, 107.9 and 110.6 MHz/V at ss, tt
and ff), while the band found follows the process: 24 at ss, 36 at tt and 43 at ff in the model bench's loop inputs
(tests/cases). The pump's current a code and the detector's gain follow the process the same way (Kpd 41.4, 49.8 and
59.7 uA a code at ss, tt and ff). The table therefore falls as the band rises, so that each corner's band gets the
code that centres its loop gain.

`python3 -m model pump-table --inputs` runs the model on a corner's loop inputs with Kpd scaled to every pump code
and gives the bandwidth at ×0.7 and ×1.3 of the lock point's loop gain. The table below lists the codes chosen
for the three corners' bands, with the figures from the loop inputs of tests/cases (model bench of commit b9eb8a8).

| Corner | Band | Entry | Code | Kpd (uA) | Bandwidth at ×0.7 and ×1.3 (MHz) | Peaking at ×0.7 (dB) |
|---|---|---|---|---|---|---|
| ss | 24 | 2 | 10 | 414.2 | 2.669, 5.174 | 0.861 |
| tt | 36 | 4 | 9  | 447.8 | 2.664, 5.162 | 1.010 |
| ff | 43 | 5 | 8  | 477.3 | 2.604, 4.981 | 1.210 |

Entry 3 (codes 29 to 35) takes 9, so a tt band one code low still gets the tt code. The entries beyond the corners'
bands go on one code an entry (12 at entry 0, 11 at entry 1, 7 at entries 6 and 7), so the reset value is
32'h7789_9ABC. One code moves the loop gain by 10 to 12 %, too coarse to hold the whole ±30 % sweep inside 2.5 to 5
MHz at ss and tt (signoff/pending, loop_gain_sweep); the specification's rows, judged over the measured Kvco spread
at each corner, sit near the middle of the range with these codes.

## 3. Phase step

The step response is a sampled-data model of the tri-state detector. Each reference edge turns the pump on for
the time between it and its feedback edge, down while the feedback leads and up while it lags, with the current
that delivers the charge the detector and pump measured for that width (kpd_curve, interpolated, and beyond ±300
ps carried on at the slope of the last two offsets), and the filter and oscillator are integrated exactly over each
interval of constant current. Near lock that current is Kpd; on the wide pulses of a 200 ps step it falls towards
the pump current (394 uA of charge per offset at 100 ps at tt, against Kpd 452 uA), and with Kpd at every width
the model removed about half as much again of the step in ten cycles as the transistors (note on the settling
run's overshoot). An up pulse ends at its feedback edge, so its width and current are found together. The filter's state is its charge
(which integrates the pump current) and the voltage across R1 (which relaxes with the rate (1/C1 + 1/C2)/R1), so
the solution is closed-form. A feedback edge comes when the oscillator's excess phase has advanced it to its
lock time, which is found by Newton's method on that solution. A lagging feedback edge is therefore moved by its
own up pulse, which a linear model misses.

The phase error is the feedback edge minus the reference edge, as the loop bench measures it. A step of P
delays every reference edge from cycle 0 on, so the error at cycle 0 is -P. The continuous-time loop, read at
the reference edges, stays within 4 % of the step of the sampled model over 40 cycles at the plan's values (a
test holds this). The share of a 100 ps step removed in ten reference cycles is 66 % at 100 MHz/V and 54 % at
the 77.4 MHz/V that the first loop bench measured.

## 4. Phase noise and jitter

Each source's single-sideband phase noise is referred to the 5 GHz output. Sources at the detector's input are
shaped by the closed loop, and sources at the oscillator's control or inside the oscillator by one minus it.
The table below gives each source and its basis.

| Source | Basis | Shaping |
|---|---|---|
| reference | a stated crystal profile: -130 dBc/Hz at 10 kHz, falling 20 dB a decade onto a -150 dBc/Hz floor | N^2 times the closed loop |
| dividers and detector | an estimate: kT/C on 16 switching nodes of 5 fF, doubled for the channel's excess noise, read at the slew of a 40 ps full-swing edge, white at the reference rate (0.21 ps rms an edge at ss) | closed loop |
| pump | .noise of the pump with both switches on into vtune held at the lock point, split into its 1/f part and the rest; the rest times the duty, the share of each reference period that the pump is on in lock (its on-time is read from the detector and pump with aligned clocks), and the 1/f part times the duty squared | closed loop, through 2 pi N / Icp |
| filter | .noise at vtune of the filter, with the varactor and the pump between pulses | Kvco / f, times one minus the closed loop |
| varactor feed resistors | .noise of the varactor's control (channel minus gate, averaged over its devices) with vtune held, referred to vtune by its gain | as the filter |
| oscillator | free-running estimate from the impulse sensitivity and .noise at the cycle's bias points, plus the tail's current noise through the pushing | one minus the closed loop |

The oscillator's estimate follows Hajimiri and Lee ("A general theory of phase noise in electrical oscillators",
IEEE Journal of Solid-State Circuits, vol. 33, no. 2, 1998). In one transient, two copies of the oscillator with
their loads in the IP start from the start-up deck's settled state, and after 3 ns one copy gets 24 differential
kicks of 3 fC, alternating in sign, at phases spread over the cycle. The copies are seeded just ahead of a falling
zero crossing. Each tank node is held at vdd plus its coil half's series drop, read at the falling crossings of
the start-up's last 4 ns, so at the operating point the coil carries the crossing's currents with the tail
current's share. The tail node and the tail mirror's gate are held at their means over those whole cycles, and
each varactor gate and divider input keeps the mean voltage across its coupling capacitor. The divider's latch
outputs take their values at the last of those crossings, so both copies start with the divider in one definite
state. The tail must be held because a tail that starts at its level without swing lifts the mirror's gate through
the tail device's drain capacitance, and the swing then relaxes over about 12 ns. The deck stops unless the copies
run within 0.5 % of the start-up's settled carrier. The two copies share every time point, so the difference of
their zero crossings is the phase shift of each kick alone. A shift is read between crossings at least a quarter
cycle clear of the kicks, because a crossing inside a kick's 10 ps already carries part of its shift, and the last
kick's shift spans as many cycles as the others. The phase shift per coulomb, h(x), is the impulse sensitivity. At
12 bias points of one settled cycle the tank nodes are then held at their instantaneous values, and .noise gives
the differential noise current into them. Its value at the carrier is the white density, and its excess below 1
MHz over its value at 10 MHz is the low-frequency density. White noise then gives L(f) = mean of h(x)^2 S(x), over
2 (2 pi f)^2. Low-frequency noise gives the squared mean of h(x) alpha(x) times its density, where the noise
modulating function alpha is the root of the white density over its largest value. Common-mode noise and the
common-mode resonance are not part of this sensitivity estimate, because only differential kicks and differential
noise current are taken. The tail's path through them is added from the pushing below. ngspice devices are silent in transient, so every phase-noise and jitter figure is an estimate and says
so.

The pump's sources run all the time and reach vtune only while the pump is on. White noise gated by the pulse
keeps its density spread over every harmonic of the reference, so it averages as the duty. Noise far below the
reference rate barely moves within one pulse, so each pulse takes one sample of it, and it averages as the duty
squared. The pump's .noise run writes its noise by source, and the 1/f sources (the flicker of every MOS device and
the 1/f noise of every resistor) are summed as the pump's 1/f part. The rest of the total is its white part. The
detector's gain (Icp / 2 pi) is one factor of the pump's line.

The impulse sensitivity is read within two cycles of each kick, so it leaves out what the tail's low-frequency
noise does through the swing, the common mode and the varactor's amplitude dependence, which settle over
nanoseconds. That path is taken from the pushing. In one transient, two copies of the oscillator with their loads
start from the start-up deck's settled state, each with the tail mirror's gate moved 4 mV, one up and one down, by
a source at the gate's settled mean through 1 kOhm. The gate starts at its moved value, because on its own it
relaxes over about 30 ns. Each copy's carrier is read settled over its last 4 ns of 18 ns. The copies share every
time point, so the drift common to both drops out of their difference, which must move less than a tenth of itself
over the read. The tail current is the mean of the coil's currents at its tap over the same whole cycles, and the
pushing Kpush is the difference of the carriers over the difference of the currents. The tail's low-frequency
current noise S_I(f) comes from .noise of the bias block, the tail mirror and the tail device, with the tail node
held at its mean under the swing and the pair's drains, gates and sources tied to it, so that the pair carries no
current. The tail's noise gives a frequency noise of Kpush^2 S_I(f), so L(f) = Kpush^2 S_I(f) / (2 f^2). The
pushing is static, so it holds while the swing follows the noise (the copies settle within about 8 ns). It is
applied over the whole band, so above the swing's own bandwidth it overstates the noise.

The varactor's share of the pushing is printed beside it and is not added to it. The varactor alone is driven
differentially at the carrier, through 1 Ohm a side, at each copy's settled swing and tank mean, with vtune at the
lock point. Its differential capacitance at the fundamental, read over the last 10 cycles of 10 ns and over the 10
before them, must give a step between the copies that agrees within a tenth. A differential capacitance counts
twice on each side of the tank, so the step moves the carrier by f times the step over
C_side = 1 / (w^2 L (1 + k)), with L and k from the coil's netlist, and in the opposite sense. The sensitivity
estimate's low-frequency term already converts the tail's differential share through the mean of h alpha, so that
part of the tail is counted in both. The whole sensitivity estimate lies 14 dB or more below the upconversion at
100 kHz at every corner (note "no 1/f^3 region in the oscillator's estimate"), so the double count is small. The
pushing runs at the band's calibration pair 0, as the loop inputs give it.

Jitter is the root of twice the integral of the summed single-sideband noise from 10 kHz to 78 MHz, divided by
2 pi times 5 GHz. Each source's share is printed beside it. `python3 -m model plot` draws the noise by source
(doc/phase_noise_tt.png and the other corners, written by `make model`), with the bench's corner and the project's
commit under the title.

## 5. Lock time

The cold start is timed through the logic's own sequence, with every cycle count read from the localparams of
rtl/hullclock_ctrl.sv. The model fails when that file or one of its constants is missing. The logic clock is
the reference divided by two, 78.125 MHz. The table below gives each phase and what it waits for.

| Phase | Logic cycles | Analog need compared with the logic's wait |
|---|---|---|
| bias | BIAS_WAIT | bias start-up plus oscillator start-up, boost settling, vtune preset settling |
| band search | 6 x (SEARCH_SETTLE + SEARCH_COUNT) | oscillator settling, against SEARCH_SETTLE |
| bank_ct preset window | WINDOW_COUNT | |
| calibration | 64 sweeps x CAL_PAIRS x CAL_DWELL | peak detector plus oscillator settling, against CAL_DWELL |
| window after calibration | WINDOW_COUNT | |
| settling | CLOSE_WAIT | loop settling from the step model |
| lock detect | LOCK_CLEAN + LOCK_COUNT | |

The oscillator's settling after its start-up (from 90 % of its final swing until its frequency stays within
1 MHz) stands in for its settling after a code change. The worst case starts the DAC at code 63 and sweeps it to 0 with no flip (64 sweeps of every pair), at a band
that has all eight pairs. Each phase takes the longer of the logic's wait and the analog need, and where the
analog need is longer a figure named after the wait (for example bias_wait_short_us) says by how much. The
vtune preset counts as settled when it stays within a quarter of one band-search count at the greatest Kvco of
the window. Loop settling is the longest time, over both signs of a half band step of frequency error, five
phases and both ends of the Kvco spread, until the phase error stays inside the lock samplers' window (taken as 1 ns less
the pump's on-time). The lock-detect windows are taken one after the other. The time from the reset start code
(DAC_START) is printed beside the worst case.

## 6. Band tracking over temperature

While locked, the logic tracks the carrier's drift with temperature by stepping bank_cd one code at a time. A
clocked monitor compares vtune with an inner window. Above 0.68 vdd (tune_high) the code steps down, which raises
the carrier and lowers vtune, and below 0.32 vdd (tune_low) it steps up. After each step the logic waits a
hold-off of 4 us before it looks again. The model (`python3 -m model tracking`) follows both ramps of the range
with this rule, from -40 to 125 °C and back after lock at -40 °C, and from 125 to -40 °C and back after lock at
125 °C, in steps of 0.01 K.

The carrier at band code c, vtune v and temperature T is the tuning curve of the loop inputs at v, plus the
measured temperature slope times T less the corner's temperature, plus one band step (band_step_hz) for every code
between c and the band of the loop inputs, where the step between codes 31 and 32 is the measured carry in place
of a band step. A lower code adds the steps and a higher one takes them off. Past the curve's ends vtune goes on
along the end segments. At the lock temperature the band is the code whose vtune lies nearest the middle of the
pump window (window_v). Between steps vtune is the value that puts this carrier at 5.0 GHz, because the die's ramp
is slow against the loop.

At each step the carrier moves by one band step (or by the carry), and the sampled-data loop of section 3, started
in lock with that frequency offset, gives vtune's path at each reference edge and the phase error. The path,
scaled to the step's quasi-static move of vtune, is laid from the vtune before the step, so an overshoot counts in
the headroom. The response must have settled within 2 % of its move by the end of the logic's hold-off (TRACK_HOLDOFF, read from
the RTL), or the model fails.
The monitor's error is taken as 8 mV against each threshold, the 4 mV that its own rows allow for the systematic
error and about 4 mV of random offset at 3 sigma: a step fires only at 0.68 vdd + 8 mV (or 0.32 vdd − 8 mV), and
a landing below 0.32 vdd + 8 mV (or above 0.68 vdd − 8 mV) counts as hunting, after which the ramp stops, because the code would step back and forth. The headroom is the least distance of vtune to either end of
the pump window over both ramps and every step's path, as a share of the window. The peak phase error of one
bank_cd step and of the carry is the largest over the least, lock and greatest Kvco, and with the 50 ps of static
phase error that the specification allows untrimmed on top it must stay within 489 ps, below the offset that the lock
samplers flag at ss and tt and inside its bracket on the pfd bench's grid at ff (blocks datasheet, section 3).

The temperature slope comes from two decks of the oscillator group at the two temperatures of -40, 27 and 125 °C
other than the corner's (.temp in the deck, which the run's log confirms), at the band and the lock vtune, each
seeded from the start-up deck's settled state and read settled (less than 1 MHz of move over its last 4 ns). The
corner's own carrier is the start-up deck's, and the slope is the least-squares line through the three carriers.
A .temp after the corner's header overrides the header's own, and the kit's models take it: in a hand-run
operating point on the typical models the current of one sg13_lv_nmos rose from 16.2 to 36.5 uA and that of one
rppd fell by 1.8 % from -40 to 125 °C.
These decks use the start-up deck's integration settings, so the three carriers share its trapezoidal slowing.
The carry is read the same way at codes 31 and 32 at the corner's temperature. Both decks take a 1 Tohm shunt on
every node, without which the typical models found no operating point at -40 °C (note "no operating point for the
oscillator group at -40 C").

## 7. Supply pushing

One deck holds two copies of the oscillator group, both seeded from the start-up deck's settled state. Each copy
has its own vdd net for the oscillator, bias block, div_cml, cal_buf and peak detector. At 3 ns the vdd of one copy
steps by 20 mV with a 100 ps edge, and the other stays. vboost comes from the one boost on the unstepped vdd, so it
is held in both copies, and the pushing through vboost (about 4 MHz/V in the design review) is not part of the
figure. The copies share every time point, so the difference of their carriers, read over common 1 ns windows
from the cycle count interpolated between zero crossings, is the step's effect alone. Before the step the copies
must agree within 20 kHz. The record runs 120 ns past the step (note "supply step response still moving 60 ns
after the step"), at the start-up deck's integration settings.

The step response s(t) is that difference per volt of the step. The static pushing is its mean over the last 8 ns,
which must move less than 3 % of itself (or 1 MHz/V) from the 8 ns before. The pushing's transfer K(f) is the
Fourier transform of the step response's derivative: each change between neighbouring windows, placed midway
between their centres, is summed with its delay, and the last value is held beyond the record. A path slower than
the record would be missed, so the varactor's channels (the taps' side of every section) are read as means over
whole cycles, and a channel that still moves more than 5 % of its own step (or 10 uV) over the last 8 ns fails the
deck. The varactor's taps now reach their sections through two RC stages near 100 kHz (oscillator datasheet,
section 3), which pass this check because their channels hardly move within the record. Their path is not yet added
to K(f): from the varactor bench's tap ripple (-43.9 dB at 1 MHz at tt) and the bare ladder's -90 MHz/V it is
about 0.6 MHz/V at 1 MHz, about 1 % of K there, and less at 10 and 30 MHz. For the same reason the printed static
pushing is the pushing 120 ns after the step; at DC the taps follow vdd again and add about -90 MHz/V.

In lock the loop takes off the carrier's response to a supply tone as it does the oscillator's own noise, through
the error transfer E(f) = 1/(1 + G). A tone of amplitude A at f moves the carrier by K(f) A |E(f)| at its peak,
which is a phase modulation of index K(f) A |E(f)| / f, so each sideband lies at K(f) A |E(f)| / (2 f) relative to
the carrier. The model gives this sideband for A = 10 mV at 1, 10 and 30 MHz, with |E(f)| the largest over the
least, lock and greatest Kvco.

## 8. Decks

The model's decks are in scripts/lib/model_decks.tcl and run at the bench's corner from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, at most four side by side, each started as soon as one ends. The start-up deck goes first,
and the impulse-sensitivity, supply, pushing, tail noise, temperature and carry decks, which all start from its
settled state, are queued in that order as soon as its run is reduced. The varactor deck follows the pushing deck.
The table below lists them.

| Deck | Circuit | Gives |
|---|---|---|
| model_startup | oscillator with its loads, boost clocked from the reference, from a 1 mV seed | swing, carrier, start-up and settling after start-up, seed of the kicked copies |
| model_isf | two copies of the oscillator, one kicked | impulse sensitivity, bias points |
| model_oscillator_noise | oscillator with the tank held at each bias point, .noise | differential noise current at each point |
| model_pushing | two copies of the oscillator from the start-up's settled state, tail mirror's gate moved 4 mV up and down | pushing by the tail current, each copy's swing |
| model_swing | the varactor alone, driven at each pushing copy's swing | the varactor's share of the pushing |
| model_tail_noise | bias block, tail mirror and tail device, tail held at its mean, .noise with its summary by source | the tail's current noise, its 1/f part |
| model_pump_noise | pump into a held vtune; filter and varactor; varactor alone, .noise, the pump's with its summary by source | pump noise and its 1/f part, filter and feed noise |
| model_timing_slow | bias block from its enable, pump on hold from a discharged filter | bias start-up, vtune preset trace |
| model_timing_boost | boost from power-up with the logic clock | boost settling |
| model_timing_peak | calibration buffer, peak detector, amplifier and comparator after a 20 % fall of the second harmonic | peak detector settling |
| model_timing_pfd | detector and pump with aligned reference and feedback | pump on-time in lock |
| model_temp_T | oscillator with its loads at T, one deck for each of -40, 27 and 125 °C other than the corner's | carrier at T, temperature slope |
| model_carry_31, model_carry_32 | oscillator with its loads at band code 31 or 32 | carry of bank_cd |
| model_supply | two copies of the oscillator, one copy's vdd stepped by 20 mV | supply step response, pushing |

The oscillator decks load the tank with div_cml, the calibration buffer and the peak detector, as in the IP. The
converters after div_cml are left out, as in the oscillator's own bench, because they load the divider and not the
tank. The start-up deck runs for 42 ns with a looser truncation tolerance (trtol 30), so its step sits at a 6 ps
ceiling. Trapezoidal steps slow an oscillation by (2 pi f h)^2 / 12, which is 0.3 % at 6 ps against 0.1 % in the
kicked copies, and the carrier read there must agree with the copies within 0.5 %. The .noise decks use the Sparse
solver, because KLU breaks .noise. Each deck's CPU time is printed as cpu_NAME_s, and their sum as
cpu_model_decks_s.

## 9. Figures

The table below lists the figures of `python3 -m model figures`. Every line names the run behind it.

| Figure | Meaning |
|---|---|
| bandwidth_mhz | printed twice, at the least and at the greatest Kvco of the pump window and the lock point |
| peaking_db | worst over the Kvco spread |
| bandwidth_lock_mhz, peaking_lock_db, crossover_mhz, phase_margin_deg | at the lock-point Kvco |
| sweep_low_*, sweep_high_* | bandwidth and peaking at x0.7 and x1.3 of the lock point's loop gain |
| model_correction_pct | share of a 200 ps step removed in ten reference cycles |
| jitter_ps, jitter_SOURCE_ps | integrated jitter and each source's share, an estimate |
| jitter_pump_white_ps, jitter_pump_flicker_ps | the pump's white part (times the duty) and 1/f part (times the duty squared) |
| pump_flicker_corner_khz | where the pump's 1/f part falls below its white part, before the duty |
| jitter_oscillator_upconversion_ps | share of the tail's noise through the pushing |
| pushing_mhz_per_ma, pushing_varactor_mhz_per_ma, pushing_varactor_share_pct | the pushing by the tail current, and the varactor's part of it |
| tail_current_ma, tail_flicker_corner_khz | the tail current, and where its 1/f noise falls below its white noise |
| oscillator_noise_100k_dbc, oscillator_noise_1m_dbc | free-running oscillator with the tail's upconversion, an estimate |
| oscillator_noise_sensitivity_100k_dbc, oscillator_noise_sensitivity_1m_dbc | the same from the impulse sensitivity alone |
| pump_on_time_ps | the pump's on-time in lock |
| lock_time_us, lock_PHASE_us, lock_time_reset_us | cold start to lock and its phases |
| WAIT_need_us | the analog time that each of the logic's waits (bias, search, dwell, close) covers |
| WAIT_wait_short_us | printed only where an analog need exceeds the logic's wait |
| pump_table_code | the logic's pump table entry for the band found |
| carrier_TEMPc_ghz, temp_slope_mhz_per_k | carrier at each temperature (m40 for -40 °C), least-squares slope |
| carrier_code31_ghz, carrier_code32_ghz, carry_step_mhz, carry_band_steps | bank_cd's carry from 32 to 31, in MHz and in band steps |
| tracking_band_cold, tracking_band_hot | band locked at -40 °C and at 125 °C |
| tracking_headroom_pct, tracking_headroom_cold_pct, tracking_headroom_hot_pct | least headroom of vtune to the pump window's ends over both ramps, and over each |
| tracking_steps, tracking_hunts | bank_cd steps over both ramps, and those that landed past the other threshold |
| step_phase_error_ps, carry_phase_error_ps | peak phase error after one bank_cd step and after the carry |
| pushing_mhz_per_v | static supply pushing |
| pushing_1ns_mhz_per_v, pushing_5ns_mhz_per_v, pushing_20ns_mhz_per_v | the step response at 1, 5 and 20 ns after the step |
| pushing_1mhz_mhz_per_v, pushing_10mhz_mhz_per_v, pushing_30mhz_mhz_per_v | magnitude of the pushing's transfer |
| supply_spur_1mhz_dbc, supply_spur_10mhz_dbc, supply_spur_30mhz_dbc | sideband of a 10 mV supply tone in lock |
| cpu_model_range_decks_s | CPU time of the temperature, carry and supply decks together |

`python3 -m model step` writes the predicted phase error at each reference edge after a step, and
`python3 -m model agreement` prints step_error_pct, the largest difference from the transistor run's per-edge
error over the step, in % of the step. `python3 -m model overshoot` compares the settling run's overshoot past its
final value and the cycle of its peak with the model's from the same start, and prints the larger relative
difference as overshoot_error_pct.

## 10. Results

The rows below are the model bench's in the sign-off run named in the table's first line, and the figures under
them are the same run's. The plots doc/phase_noise_tt.png, doc/phase_noise_ss.png and doc/phase_noise_ff.png are the
model bench's plots of the same run, one a corner. The loop bench compares the transistors with the model's step
response alone, which needs only the loop inputs, so it runs no noise or timing deck.

<!-- tables: rows bandwidth peaking lock_time jitter -->
<!-- generated by scripts/tables.py from the sign-off run of commit 20b9cef made by .ci/run on a clean clone on 2026-12-23; do not edit -->

| Row | Unit | tt | ss | ff | Netlist |
|---|---|---|---|---|---|
| bandwidth | MHz | 3.068 to 3.817 (2 runs) | 3.338 to 3.841 (2 runs) | 3.324 to 3.899 (2 runs) | schematic |
| peaking | dB | 1.078 | 0.932 | 1.175 | schematic |
| lock_time | us | 137.4 | 137.4 | 137.4 | schematic |
| jitter | ps | not measured | 0.333 | not measured | schematic |

<!-- tables: end -->

<!-- tables: figures model kvco_lock_mhz_per_v kvco_least_mhz_per_v kvco_greatest_mhz_per_v icp_code icp_ua bandwidth_lock_mhz peaking_lock_db phase_margin_deg sweep_low_bandwidth_mhz sweep_low_peaking_db sweep_high_bandwidth_mhz sweep_high_peaking_db model_correction_pct jitter_ps jitter_pump_ps jitter_oscillator_ps jitter_reference_ps lock_time_us cpu_s -->
<!-- generated by scripts/tables.py from the sign-off run of commit 20b9cef made by .ci/run on a clean clone on 2026-12-23; do not edit -->

From the sign-off run.

| Figure | tt | ss | ff |
|---|---|---|---|
| kvco_lock_mhz_per_v | 108.5 | 104.4 | 100.5 |
| kvco_least_mhz_per_v | 87.1 | 92.4 | 94.5 |
| kvco_greatest_mhz_per_v | 109.3 | 108.2 | 110.9 |
| icp_code | 9 | 10 | 8 |
| icp_ua | 360.8 | 339.8 | 376.7 |
| bandwidth_lock_mhz | 3.791 | 3.722 | 3.537 |
| peaking_lock_db | 0.967 | 0.92 | 1.132 |
| phase_margin_deg | 59.7 | 57.5 | 62.3 |
| sweep_low_bandwidth_mhz | 2.675 | 2.67 | 2.47 |
| sweep_low_peaking_db | 1.169 | 1.025 | 1.417 |
| sweep_high_bandwidth_mhz | 4.788 | 4.629 | 4.566 |
| sweep_high_peaking_db | 0.977 | 1.169 | 0.986 |
| model_correction_pct | 45.9 | 44.3 | 45.7 |
| jitter_ps | 0.3279 | 0.333 | 1.302 |
| jitter_pump_ps | 0.1421 | 0.1922 | 0.0983 |
| jitter_oscillator_ps | 0.2661 | 0.2347 | 1.292 |
| jitter_reference_ps | 0.1087 | 0.1078 | 0.1069 |
| lock_time_us | 137.4 | 137.4 | 137.4 |
| cpu_s | 1500 | 1401 | 1678 |

<!-- tables: end -->

The rows are judged over the measured Kvco spread at each corner and hold there at every corner. The loop-gain sweep
of ±30 % about the lock point does not hold at ff, where ×0.7 reads 2.470 MHz against the specification's 2.5 MHz;
tt and ss hold it (2.675 to 4.788 MHz and 2.670 to 4.629 MHz). One pump code moves the loop gain by 10 to 12 %, so a
band-indexed table cannot centre every corner, and the gain measurement at start-up of the plan, section 11, is the
fallback. The case stands in signoff/pending (loop_gain_sweep), with the plan's 68 degrees of phase margin
(loop_phase_margin), which the model gives as 57.5 to 62.3 degrees with every load at vtune in C2.

The table below gives the figures of sections 6 and 7 from the same sign-off run. The corner's own temperature is
27, 125 and -40 °C at tt, ss and ff, and its carrier comes from the start-up deck.

| Figure | tt | ss | ff |
|---|---|---|---|
| band of the loop inputs, band step (MHz) | 36, 14.53 | 24, 18.22 | 43, 12.71 |
| carrier at -40, 27 and 125 °C (GHz) | 5.06619, 4.99195, 4.88334 | 5.15483, 5.08401, 4.99071 | 4.99125, 4.92362, 4.81261 |
| temp_slope_mhz_per_k | -1.1082 | -0.9915 | -1.0863 |
| carrier at codes 31 and 32 (GHz) | 5.07927, 5.04723 | 4.89092, 4.86267 | 5.15771, 5.12981 |
| carry_step_mhz, carry_band_steps | 32.039, 2.206 | 28.245, 1.550 | 27.907, 2.196 |
| tracking_band_cold, tracking_band_hot | 41, 30 | 32, 24 | 44, 31 |
| tracking_headroom_pct (row: at least 10) | 12.65 | 10.50 | 14.41 |
| tracking_steps, tracking_hunts (row: 0) | 38, 0 | 29, 0 | 46, 0 |
| step_phase_error_ps, with 50 ps of static error (row: at most 489) | 309.0 | 357.8 | 253.1 |
| carry_phase_error_ps, with 50 ps of static error (row: at most 489) | 643.2 | 538.4 | 513.0 |
| pushing_mhz_per_v | 45.429 | 118.112 | -52.084 |
| step response at 1, 5 and 20 ns (MHz/V) | -117.7, 62.1, 62.2 | 17.2, 195.1, 133.9 | -488.7, -181.5, -36.1 |
| transfer at 1, 10 and 30 MHz (MHz/V) | 46.8, 69.5, 88.2 | 119.3, 152.0, 191.9 | 52.5, 135.8, 362.1 |
| supply_spur_1mhz_dbc, 10mhz, 30mhz (rows: at most -40) | -18.0, -28.2, -36.5 | -10.6, -21.5, -29.8 | -17.8, -22.3, -24.2 |
| cpu_model_range_decks_s | 636.3 | 589.3 | 706.2 |

The headroom and hunting rows hold at every corner, the least headroom set by the late threshold (0.68 vdd plus the
monitor's 8 mV), with half a point of margin at ss. One bank_cd step stays within the rows' 489 ps with the static
error on top, but the carry from 32 to 31 does not at any corner (1.55 to 2.21 band steps, note "the carry's step
peaks past the lock samplers' window"); the logic blanks the samplers for the hold-off after each of its
steps. Every supply spur row is missed at every corner (note "supply tone: spur rows missed at 1, 10 and 30 MHz"):
with the varactor's taps filtered, the tank's own paths carry the pushing (oscillator datasheet, section 9), and the
rows need a regulated oscillator supply. The new decks take 729 CPU-seconds over the three corners, about 12
CPU-minutes, of which the supply deck takes 517.
