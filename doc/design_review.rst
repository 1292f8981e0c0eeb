.. ----------------------------------------------------------------------------
.. design_review.rst  findings against the plan and their coverage
.. ----------------------------------------------------------------------------

=========================
hullclock design review
=========================

1. Findings
===========

The plan was worked through by reviewers who had no part in it, on concrete cases at the worst corner.
Every finding below was shown with a failing case before the plan was fixed. The table gives the case,
its severity, the fix and the bench or run that covers it. A finding whose bench is not built yet stands
in signoff/pending under the key given.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - Bank switches (sg13_hv_nmos) with 1.2 V of gate drive have Ron·Coff of 2.4 to 4.3 ps, so only a
       third of each unit switches and code 8 falls below 5.10 GHz at tt and ss.
     - high
     - Switch gates driven to vboost (about 2.2 V) from the boost block through hv level shifters.
       Midpoints held through rppd. Leftover capacitance counted in the tank budget.
     - vco bench at tt, ss and ff: f_high_ghz, f_low_ghz, and each bank unit's Q and on/off
       capacitance.
   * - DR-2
     - The eight calibration pairs add only 56 fF to a fixed C_C. At the cmim corners the best C_C
       moves about 14 % and lies outside the sweep. The varactor and bank_cd load the common mode.
     - high
     - Varactor fed through rppd so it floats for the common mode. bank_cd gates and midpoints biased
       through rppd. 3-bit coarse trim bank_ct preset from a band-indexed table.
     - vco bench: cm_bracket (pairs 0 and 7 bracket twice the carrier at both window ends) at every
       corner. Calibration bench penalty row: pending (calibration_bench).
   * - DR-3
     - Pump current from the beta multiplier moves Icp·R1 by about 2x over temperature. Bandwidth
       falls to 1.2 MHz with 2.6 dB peaking slow and cold, and rises to 14 MHz fast and hot.
     - high
     - Pump reference is a fixed fraction of vdd across an rppd matched to R1. The pump table trims
       Kvco only.
     - cp bench (current against vdd and temperature). Model rows at every corner and the crossings:
       pending (model, crossings).
   * - DR-4
     - The plan's loop values give 4.15 MHz and 1.13 dB. A 12 % rise in loop gain breaks 5 MHz.
     - medium
     - R1 12.1 kOhm, C1 44 pF, C2 1.42 pF, Icp 440 uA: 3.65 MHz, 0.8 dB, rows held from x0.72 to
       x1.33 loop gain.
     - Model bench with a loop-gain sweep: pending (model).
   * - DR-5
     - Nothing holds vtune during band search, so the band found puts 5 GHz below the pump's window.
     - high
     - hold turns the pump off and presets vtune to vdd/2 through an rppd divider until loop closing.
     - pfd_cp bench: preset settling and release of hold at every corner. Model cold start: pending
       (model).
   * - DR-6
     - The window after calibration accepts a carrier 29 MHz off, beyond the varactor's ±27 MHz at ss.
     - medium
     - One 1024-cycle window moves bCD whenever the carrier is more than half a code off.
     - pfd_cp bench prints the up/down match at both window ends. Logic bench case: pending (logic).
   * - DR-7
     - A stopped reference freezes the lock flag high while vtune runs to a rail.
     - high
     - A watchdog in the count-clock domain clears lock after 8 count-clock cycles without a
       logic-clock edge.
     - Logic bench case: pending (logic).
   * - DR-8
     - Frequency-only lock detect accepts a loop that slips a cycle every 14 µs.
     - high
     - A kit flip-flop samples up OR dn three delay cells after each reference edge (lk). Lock needs 256 clean
       cycles and a frequency window within ±1 count.
     - pfd bench (lk and lkfb with leading and lagging feedback). Logic bench case: pending (logic).
   * - DR-9
     - Cold start with DAC start code 63 sums to 132.7 µs with four frequency windows.
     - medium
     - Phase lock detect needs 1.6 µs and one frequency window. Worst case 122 µs.
     - Model lock_time at ss: pending (model).

2. Cases from a second review
=============================

A second reading of the plan and the specification raised four cases without simulation. Each was run on the
shortest bench that shows it. The table gives the outcome and the bench or row that now holds it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 14 42

   * - Case
     - Failing case
     - Outcome
     - Fix, test or run
   * - R2-1
     - The bank_ct preset after band search moves the carrier by several band codes, beyond what the
       window after calibration and the varactor can take, so the loop cannot lock.
     - not built yet
     - The vco bench prints ct_step_codes, about 3.8 band codes a bank_ct step at tt, ss and ff, so the
       case holds in size. The start-up sequence belongs to the logic, which is not built. Its pending
       row carries the rule: move bCD by the offsetting number of codes with the preset, then correct
       the whole remaining error in one 1024-cycle window before calibration.
   * - R2-2
     - Leftover capacitance of the off bank units keeps the common-mode resonance well below twice the
       carrier.
     - held in part
     - The leftover of bank_cd is mostly common mode, so C_C is 0.48 pF against the 0.42 pF budget
       (oscillator datasheet, section 3). The differential capacitance of the hv pair is larger than
       budgeted as well, so the resonance with bCT 0 lies above 10 GHz, not near 8 GHz. The coil
       coupling was lowered to k = 0.18 and bank_ct adds the rest. The vco bench prints cm_bracket,
       held at every corner by the project's row cm_bracket.
   * - R2-3
     - Feedback that leads the reference by 2 ns is reset before the reference-timed lock sample, so
       a slipping loop can be declared locked.
     - fixed
     - A second kit flip-flop samples up OR dn three delay cells after each feedback edge (lkfb). The pfd bench
       shows lk for lagging and lkfb for leading feedback, held by the rows lock_sampler_lag,
       lock_sampler_lead, lock_sampler_clean_ref and lock_sampler_clean_fb.
   * - R2-4
     - A change of the output divider while running sends a runt pulse into the fabric.
     - fixed
     - outmux switches its inputs through a glitch-free clock switch that retimes sel in each output
       clock domain on falling edges. The outmux bench switches sel in both directions at 16 phases,
       held by the rows output_switch_high and output_switch_low (at least 160 ps).

3. Cases from the first loop's review
=====================================

The first closed loop was read again against its netlists, and short decks of the landed design were rerun. The
findings (DR-10 to DR-22 of the review's second round) and the faults met while fixing them are listed below with
the fix and the row or run that now covers each. A row named here is judged by the sign-off run, whose figures are
in the README (section 1). A case that is not fixed yet stands in signoff/pending under the key given.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Row or run that covers it
   * - DR-10
     - The vco bench read each code two cycles, 0.3 ns after a kick. At ss code 31 that read gave a varactor range
       of 26.2 MHz against 38.3 MHz settled, so band_overlap read 0.080 where a settled read passes. Kvco, band
       codes and ct_step_codes came from the same reads.
     - Every frequency, Kvco, band code and swing is read through the settle check (the frequency must move less
       than 1 MHz between the halves of the last 4 ns read, or the bench fails). The vco bench steps the codes in
       Gray order in one transient per window end, so each code starts from its neighbour's settled state. The
       pfd_cp, model and loop benches seed each deck from the node voltages of their own settled deck at a tank
       zero crossing.
     - The settle check in the vco, pfd_cp, model and loop benches. band_overlap, read settled, is met at every
       corner, so the case was right: the three earlier attempts on the ss overlap chased the early read, and the
       row no longer stands in signoff/pending.
   * - DR-11
     - The transistor loop run was not shown in lock. At ff it started from an unsettled curve and a preset
       divider still on, ran 24.6 MHz fast and drifted 258 ps, and a correction of 105 % was listed as met. The
       ss run stopped in a separate divider-delay deck.
     - The start vtune is found on the whole IP by a secant, with the loop open (the reference held low and the
       pump at code 0, so neither pump pulses nor the hold divider move vtune), on settled reads; the bench fails
       unless a start deck comes within 0.2 MHz of 5.0 GHz and holds within 0.25 MHz over its read (or, within
       0.2 MHz, has not lowered its drift by a quarter since the settled deck before). One option set serves every
       deck of a corner, TSPC stages start from explicit states, the settling run starts as soon as the loop inputs
       are read (its model's phase alone places the first feedback edge) and goes on beside the start decks, the
       runs start at the settling run's static phase error, and the ten cycles are counted per reference and per
       feedback period. The ss deck has its operating point.
     - lock_count, lock_settle and lock_correction at every corner; loop_base_drift (project row, within ±10 ps)
       judges the base run. Switched on 0.8 ns after the clearing edge, the pump met a dn switch still half on
       and pulled C2 down by 14 mV at tt and 90 mV at ss (−20.61 and +17.48 ps of drift); switched on after the
       detector's reset, with one cycle in lock before cycle 0, the sign-off run of commit 4d40cdc reads 0.01 ps
       at ss. At tt and ff the closed run runs faster than the open start decks, whose boost is unclocked while
       the reference is held (−25.97 ps at tt, −48.08 ps at ff, where the open decks creep by about 0.8 MHz a
       read), so loop_base_drift stands in signoff/pending (note on the base run's drift, which also records
       that seeding the start decks by the tank followers' shares left the drift as it was).
   * - DR-11
     - The correction of 18.3 % at tt was about a third of the 50 % that a hand calculation gave.
     - The hand calculation used the unsettled curve's slope near lock (306 MHz/V). Settled, the landed
       varactor's slope at lock was 40 MHz/V, and the model gave 31 % at tt, so the case was wrong in size. With
       the linearised varactor (about 110 MHz/V at lock, tt) the sign-off run of commit 4d40cdc reads a
       correction of 46.9 % at ss on transistors, judged on a base run in lock; at tt and ff, over base runs that
       drift, it reads 57.1 % and 55.8 % (not judged, case R3-7).
     - model_agreement (the model's sampled-data step against step minus base, every corner): 11.74 % at ss in
       the sign-off run of commit 4d40cdc; at tt and ff, not judged, 14.41 % and 25.05 %, in signoff/pending.
   * - DR-12
     - The pump's replica loop overshot 64 to 88 % and rang 14 to 28 ns after a 50 mV vtune step, because the
       replica node was a second slow pole.
     - The dominant pole sits at the replica node (cmim in series with rppd), and pbias is held at low impedance
       by a diode of two source units, so the amplifier only trims it.
     - replica_overshoot (at most 20 %) and replica_settle (within 5 % in 12.8 ns) at every corner from the cp
       bench's vtune steps; the planted fault cp_replica_pole.
   * - DR-17
     - The varactor's slope varied about 8:1 over the pump window, against the 1.5:1 that keeps bandwidth and
       peaking over the loop-gain window.
     - Three sg13_lv_pmos sections whose channels and wells sit on taps at 0.4, 0.7 and 1.0 of vdd, with the RF
       and vtune on the gates. Dividers from vtune were rejected, because their DC current would load the pump
       (about 1 ns of static phase error), and NMOS sections with staggered gate taps could not reach the top
       of the window inside the thin oxide's 1.5 V.
     - vco_slope_spread (project row, at most 1.5) at every corner; bandwidth and peaking judged at both ends of
       the measured Kvco spread; varactor_peak_v of the vco bench.
   * - DR-18
     - The spur took Kvco where the slope was among the flattest, with the boost unclocked.
     - The pfd_cp bench reads the settled tuning curve over the window with the boost clocked from the
       reference through a div_tspc, takes the spur at the steepest segment, and takes the static phase error
       at the lock point, at vdd/2 and at both window ends.
     - reference_spur and static_phase_error (pfd_cp).
   * - R3-1
     - Reading the static phase error at the window's ends showed the pump's switches turning on at a time that
       depends on vtune: +43.5 ps at 0.9 V at tt and up to +626 ps in a mismatch sample, where the net charge per
       picosecond of offset fell to a tenth of the pump current.
     - See the note on the static phase error at the window's ends: switch pairs driven from one detector output
       with fast edges, a dummy on vtune, and the replica loop's capacitor returned to vtune, so that a net charge
       on vtune no longer moves pbias for tens of ns (at ss sample 1 that memory halved the charge per offset in
       the bench's second cycle and gave +59.73 ps).
     - static_phase_error (pfd_cp, ten mismatch samples at each corner, window ends and middle): −38.95 to
       +32.04 ps at ss, −36.39 to +15.76 ps at tt and −30.48 to +10.92 ps at ff in the sign-off run of commit
       4d40cdc; replica_overshoot and replica_settle of the cp bench.
   * - DR-19
     - DR-3 and DR-5 were cited against benches that no CI row ran, and some document tables did not match the
       run they cited.
     - The cp bench carries rows at every corner: the vtune preset with hold on, the step at the release of hold,
       and Icp·R1 against 440 µA × 12.1 kΩ. The results tables of the README and the datasheets are generated
       from the named run by scripts/tables.py.
     - vtune_preset (±10 mV), vtune_release (±0.5 mV) and pump_gain_product (±7.5 %) at every corner.
   * - R3-2
     - Icp·R1 read −8.3 % at ss and +10.3 % at ff, beyond vdd's ±5 %, because both mirror stages of the pump
       ran their matched sides at different drain voltages and the reference amplifier sat 30 mV low.
     - Cascoded amplifier load, reference mirror and sinks, so each matched pair runs at one drain voltage.
     - pump_gain_product at every corner.
   * - DR-20
     - Settled reads without seeding would have put the vco and loop benches alone near 450 CPU-minutes. With
       seeding, the whole CI of commit 87259b2 still took 5420 s, with the loop bench's decks one after another.
     - Seeded decks run side by side, and every bench prints its CPU time. The loop bench runs its settling run
       beside the start decks and no noise or timing deck of the model; the vco sweeps start from a seeded tail
       node and a set divider (first slot 12 ns, not 60 ns); the oscillator group's seeds no longer kick the
       tank's followers (R3-5); the pfd_cp decks take looser Newton tolerances at the same step control; and
       every process that a bench starts runs one thread.
     - README, section 1: the whole CI of commit 6ae38a1 took 4298 s (4d40cdc: 3822 s, on a machine that then
       gave the same decks 35 to 60 % less CPU time); with every bench started at once (R3-11) the whole CI of
       commit 5d81373 took 1399 s, with 140 CPU-minutes of rows and 16 of faults.
   * - R3-3
     - Decks started side by side sometimes lost their device models, because one deck wrote the ngspice start-up
       file while another read it.
     - The start-up file is written under another name and renamed into place.
     - Every bench that runs decks side by side; a deck without its models fails the log scan.
   * - R3-4
     - The model's kicked oscillator copies ran 1.2 % slow at ff and failed their settle check, because the
       release of the tail node from its no-swing level lifted the tail mirror's gate.
     - The copies start from the start-up deck's own state at a falling zero crossing, with the tail nodes at
       their cycle means and the dividers' latches at their values there.
     - The model bench's carrier check against the settled start-up read, every corner.
   * - R3-5
     - The model bench's cold probe at ff had not settled after six continuations. The case first blamed vboost,
       pumped up by the tank's swing; that was wrong. A cold probe run on for 100 ns without a break holds vboost
       within 0.2 mV, and its carrier follows the tail mirror's gate with a time constant near 15 ns. Each
       continuation's seed moved every net that a capacitor ties to the tank by the whole tank move, which the
       tank takes back within a cycle: the varactor gates and bank nodes started 10 to 31 mV low, vboost jumped
       4 mV through the bank switches' gates, and the carrier dipped 5 MHz and crept back over the read.
     - Seeds move each such net by its own least-squares shares of the two tank nodes' moves, fitted over the
       last read of the deck that gave the state (note on the cold probe at the fast corner). The group decks
       may still go on up to twelve times.
     - The settle check of the model and loop benches at ff: the model bench at ff ran 16 group decks against
       30, and every band and curve deck settled in its first deck.
   * - R3-6
     - The model took the Kvco spread from chords between curve points, while the lock point's slope is a
       tangent; at ff the lock point read 111.6 MHz/V against a greatest chord of 110.8 MHz/V, so bandwidth was
       judged below its worst value.
     - The spread takes in the lock point's slope as well.
     - bandwidth and peaking at every corner; a unit test of the model with a lock slope outside the chords.
   * - R3-7
     - The correction and the model's agreement are read from the step run minus the base run, and were judged
       at tt and ff on base runs that drift by −29.40 and −49.99 ps over their ten cycles (sign-off run of commit
       87259b2), so lock_correction read as met there on a base run that was not shown in lock.
     - The loop bench prints the correction and the step error under names that no row reads
       (correction_base_unlocked_pct, step_error_base_unlocked_pct) wherever the base run drifts beyond the
       base drift row's 10 ps, so those rows are open at that corner, with the figures still printed.
     - lock_correction, lock_correction_typical and model_agreement: judged at ss in the sign-off run of commit
       4d40cdc (base drift 0.01 ps, correction 46.9 %, agreement 11.74 %); open at tt and ff in signoff/pending
       while loop_base_drift misses there (−25.97 and −48.08 ps).
   * - R3-8
     - The pfd_cp bench read the pump's net charge with ngspice's meas integ, which takes Simpson's rule wherever
       neighbouring time steps are equal and so leaves charge from the current's step-to-step ringing after each
       pulse. At nominal ss that moved the static error at the window's low end by 1.6 ps (−11.67 against
       −10.05 ps with the trapezoidal read, which converges with the step).
     - The charge is read from the running trapezoidal integral at both ends of each window (note on the pfd_cp
       charge read). The sample runs also take looser Newton tolerances at the same step control, which moved
       the static error by at most 0.02 ps.
     - static_phase_error (pfd_cp, ten mismatch samples at each corner) and reference_spur.
   * - R3-9
     - The cold probe of the model and loop benches at ff passed its settle check on a creep: every
       continuation took the tail mirror's gate from the last state, and that gate relaxes by itself with a
       time constant near 15 ns, so four continuations passed at 5.1394 GHz with 0.97 MHz of drift, and the
       band and curve reads seeded from it sat 2 to 4 MHz low.
     - A continuation leaves the tail mirror's gate to the operating point and takes every other net from the
       state (note on the probe's continuations); the six curve points are seeded at once from the band's read.
     - The settle check of the model and loop benches at ff; bandwidth, peaking and jitter at ff.
   * - R3-10
     - The loop bench's chain waited for more than the loop needs: the settling run took a divider delay from
       the first settled start deck, although the fitted oscillator's phase cancels it, and the secant at ff
       took eight start decks while its rule waited for two decks in a row within the goal. With more decks
       side by side in the model and pfd_cp benches, the decks of all benches together ran 14 to 16 at once on
       8 cores, and each took up to 60 % more CPU time.
     - The settling run starts once the loop inputs are read; a start deck within the goal is taken once its
       drift has not fallen by a quarter since the settled deck before; every bench but vco runs its decks in
       one of nproc core slots, the loop bench's first (notes on the settling run's start, the fast corner's
       start decks and the core slots). A lock run as a quicker source of the static error read 12 ps from the
       settling run's at tt and is not used (note on the lock run).
     - lock_settle, lock_count and loop_base_drift at every corner: in the sign-off run of commit 6ae38a1 the
       base drift reads -26.05, -0.09 and -48.07 ps at tt, ss and ff (4d40cdc: -25.97, 0.01 and -48.08 ps), with
       three, two and three start decks; the CI time in the README, section 1.
   * - R3-11
     - signoff run starts one bench run a core, in the order of the rows, so the loop bench, whose chain of decks
       is the longest, started 10 to 18 minutes into the rows behind the vco, the thirty pfd_cp samples, pfd_cp
       and the model, and the whole CI of commit 6ae38a1 took 72 minutes.
     - `make test` runs signoff with eight runs a core, so every run of the rows starts at once; the core slots
       queue the simulators by ticket, the loop bench's first, and fork nothing while they wait (note on the
       start order).
     - The CI time in the README, section 1.
   * - DR-13, DR-21, DR-22
     - The common-mode resonance has a Q below 1, so the second harmonic at cm hardly moves over the pairs.
     - Not built in this work: the oscillator's common-mode budget and contrast come with the drawn oscillator.
     - signoff/pending: cm_contrast.
   * - DR-14
     - The start-up margin is 1.03 to 1.10 at ss in the operating states.
     - Not built in this work.
     - signoff/pending: startup_margin_states.
   * - DR-15
     - Calibration pairs are not frequency-neutral (two bCC steps move the carrier 1.35 to 1.44 bCD steps).
     - Not built in this work.
     - signoff/pending: neutral_pairs.
   * - DR-16
     - bank_cd bits 0 to 2 weigh 0.79 to 0.96 of an MSB unit, so every major carry is oversized.
     - Not built in this work.
     - signoff/pending: bank_cd_unit_cells.

4. Cases from the model's review
================================

The landed logic, model and corners were read again against their netlists, short decks were rerun at tt beside the
benches, and the model's figures were recomputed from its own inputs (DR-23 to DR-36 of the review's third round).
The first cases below are those of the model's loop, the benches and the CI time; band tracking over temperature,
supply pushing and the logic's repairs (DR-23, DR-24, DR-29, DR-32 to DR-34) follow at the end of the table. Each
line gives the failing case, the fix and the row or run that covers it. The figures are from the runs named, whose
notes give the decks.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Row or run that covers it
   * - DR-25
     - The model fitted R1, C1 and C2 from lf alone. With the varactor's gate feeds and the idle pump, C2 at vtune
       was 2.56, 2.73 and 2.35 pF at tt, ss and ff, the phase margin 59.1 to 59.4 degrees instead of 68, and the
       model with that C2 gave the ss correction of the transistors (47.8 % against 47.0 %).
     - One AC deck fits R1, C1 and C2 at vtune with lf, the idle pump and the varactor at the lock point, and
       prints each load's share, and the model takes the whole. lf's C2 was cut to 0.30 pF, net of the other loads,
       which kept the plan's phase margin in the model, but the fast corner's settling run then wandered by 5 to 6
       ps over every 25 cycles and did not settle, and the transistors' ten-cycle correction moved by only 2.6 %
       between lf's C2 at 0.30 and 1.42 pF; lf's C2 is 1.42 pF again (note on the loads at vtune).
     - Model bench: c2_pf, c2_lf_pf, c_pump_pf, c_varactor_pf and phase_margin_deg at every corner (C2 2.55 pF and
       58.8 degrees at tt); bandwidth and peaking rows. The plan's 68 degrees stands in signoff/pending
       (loop_phase_margin).
   * - DR-26
     - The model took the detector and pump gain as Icp. Charge against offset on detector and pump together gives
       a small-signal slope 1.24, 1.22 and 1.27 times Icp at tt, ss and ff; the review's 0.96 at ff is not borne out
       for charge.
     - A transient of detector and pump at the lock point, offsets from -100 to +100 ps with a 5 ps step, gives kpd
       (slope within ±10 ps), which sets the open loop, the sampled-data step, the noise referral of the pump and
       the logic bench's plant.
     - Model bench: kpd_ua and kpd_over_icp at every corner; bandwidth, peaking and jitter rows.
   * - R4-1
     - With the measured gain the bandwidth row is missed at ff (5.805 MHz at the greatest slope, commit b9eb8a8),
       because the pump table rose with the band while the band found at 5.0 GHz follows the process: ss got the
       least current and ff the most.
     - The pump table falls with the band (32'h7789_ABCC, codes 10, 9 and 8 for the bands of ss, tt and ff), each
       code from `model pump-table --inputs` on that corner's loop inputs (model datasheet, section 2).
     - Bandwidth and peaking rows at every corner: 3.33 to 4.18 MHz and at most 1.15 dB over the three corners in
       the sign-off run of commit 6848bd2; the ±30 % sweep misses at tt only (5.108 MHz at ×1.3) and stays in
       signoff/pending (loop_gain_sweep).
   * - DR-27, DR-35
     - step_error_pct stays under 20 % for every wrong loop tried on a 200 ps step (C1 at 0.4 times 1.7 to 4.5 %,
       loop gain 0.7 or 1.4 times 15.0 to 17.6 %), and the 10 ps of allowed base drift was a fifth of the
       correction of a 100 ps step.
     - The step is 200 ps for step_error_pct, the correction and the model's predicted correction. The project
       row loop_settle_overshoot compares the settling run's overshoot past its final value, static error
       included, with the model's from the same start, in size and in the cycle of its peak; the settling run
       starts against its preset's offset so that both overshoot (note on the settling run's overshoot).
     - loop_settle_overshoot and model_agreement at every corner; unit tests show C1 at 0.4 times and the loop
       gain at 0.7 and 1.4 times reading above 20 % and the landed loop below 1 %. With Kpd at every width the
       model removed 56.6 to 62.0 % of the step against the transistors' 37.6 to 41.9 % and failed both rows (sign-off
       run of commit 6848bd2). The sampled-data model now gives each pulse the charge measured for its width, out to
       ±300 ps, which on wide pulses falls towards the pump current; the sign-off run of commit 367ab71 then reads
       step_error_pct 5.38, 4.92 and 9.03 % and loop_settle_overshoot 19.2, 14.9 and 14.8 % at tt, ss and ff, both
       met (note on the settling run's overshoot).
   * - DR-28
     - The pump's flicker was scaled by the duty instead of its square (0.66 of 0.69 ps of jitter at ss).
     - The pump's .noise is split by source: the 1/f part is scaled by the duty squared, the white part by the
       duty (note on the pump's duty rule).
     - Jitter row; model bench: jitter_pump_white_ps and jitter_pump_flicker_ps (ss 0.4597 and 0.1336 ps, commit
       e0c6192).
   * - DR-28
     - The oscillator's estimate had no 1/f³ region: the tail's low-frequency noise reaching the carrier through
       the pushing, and the varactor's AM-to-PM, were left out.
     - Two seeded, settled copies of the oscillator with the tail current moved ±3 to 5 % give the pushing, the
       varactor driven at each copy's swing gives its share, and the tail's .noise (bias block, mirror and tail,
       flicker included) gives S_I; the estimate adds Kpush² S_I / (2 f²) (note on the tail's upconversion).
     - Model bench: pushing_mhz_per_ma, the varactor's share, the tail's flicker corner and the phase noise at 100
       kHz and 1 MHz with and without the upconversion, at every corner; jitter row.
   * - R4-2
     - With the upconversion the jitter estimate at ff read 2.45 ps (-57.5 MHz/mA of pushing): the bias block's
       white noise, mirrored 1:200 into the tail, set 80 % of the tail's noise at 1 MHz.
     - The bias block filters the gate of its ib_vco mirror (40 kOhm of rppd, 8.1 pF of cmim to vdd, a pole near
       0.4 MHz) and the tail mirror is 1:50 from 80 uA. A filter at the tail's gate was rejected, because the
       swing's start kicks an isolated gate by 6.8 mV and it relaxes over about 0.5 us (note on the tail's noise
       filter).
     - Jitter row at ss, 0.4992 ps in the sign-off run of commit 6848bd2; the same run's estimate at ff, which no
       row judges, is 1.235 ps (pushing -57.5 MHz/mA there); lock_time 137.22 us.
   * - R4-3
     - A slow mode escaped the settle check: after a cold start the carrier crept 1.3 MHz between 36 and 200 ns at
       tt with every read inside 1 MHz over 4 ns. The cause is the gate of the 1:200 tail mirror, kicked through the
       tail device's gate-drain capacitance and held by a 20 uA diode (13 ns at tt, 16 ns at ff, 5 MHz a mV at ff),
       not the varactor's rf body network (rfmode 0 creeps the same, the varactor alone settles by 20 ns).
     - The tail mirror is 1:50 from an 80 uA bias output, so its gate relaxes in 3.2 ns at tt; the settled read
       has an optional second test against a read a hold earlier (note on the tail mirror's settling).
     - 200 ns group runs at tt, ss and ff (4.965085 to 4.965110 GHz from 36 to 200 ns at tt); the vco, model,
       pfd_cp and loop benches at every corner. The review's ss figure after a carry (2.2 to 2.8 MHz) was not
       reproduced; the residual there follows vboost (+0.24 MHz from 13 to 50 ns).
   * - DR-30
     - The base run's drift was put down to the boost left unclocked in the open start decks, but twin decks of
       the start deck show the closed run following the open twin within 0.2 MHz at one vtune, with vboost moving
       1.1 to 1.6 mV. The causes are the varactor gates seeded 15 mV low, which draw charge from C2 and recover
       through R1 over 30 ns; the tail mirror's gate seeded 2 mV high (the slow mode above); and runs placed at the
       settling run's static error (21.6 ps at tt) while the whole IP's own is -2.94 ps.
     - A bench switch (100 ohm) holds vtune through the start decks and opens 0.5 ns before cycle 0; the tail
       mirror's gate is seeded at its mean; the last start deck runs on over the runs' length with the reference
       at ±20 ps and the pump on, and the zero of its charge against error places the runs (note on the base run's
       drift).
     - loop_base_drift at every corner: -0.52, 0.20 and 3.13 ps at tt, ss and ff in the sign-off run of commit
       6848bd2 (-26.05, -0.09 and -48.07 ps in that of 5d81373), so the correction and agreement rows are now
       judged at every corner.
   * - DR-30
     - The vco band sweep ran with bCT 0 while the logic presets bCT 1 in every band, so the carrier in use sat
       about 1.3 % lower than the sweep read.
     - The sweep, seed and slope decks run at the logic's preset, read from TRIM_TABLE_RESET.
     - tuning_low, tuning_high, band_overlap and vco_slope_spread at every corner (tuning_high 5.3027 GHz at ss in
       the sign-off run of commit 6848bd2).
   * - DR-30
     - The fbchain bench drove 0.5 V a side, about twice the tank's swing at ss.
     - The bench reads the tank's settled swing from a seeded oscillator copy at the band nearest 5.0 GHz and
       drives the chain at it.
     - fbchain bench: tank_swing_v and delay_ps at every corner (blocks datasheet); the delay moves by less than
       8 ps.
   * - DR-30
     - No row held the lv devices' 1.5 V with vtune at the rails, which it reaches during acquisition.
     - Project row lv_rating: settled, seeded reads with vtune at 0 V and at vdd, every lv terminal pair of the
       oscillator and its div_cml load.
     - lv_rating at every corner: 1.605 V at ff in the sign-off run of commit 6848bd2, missed (varactor section 3,
       gate at 0 V against a channel at vdd), in signoff/pending; a tap at 0.88 vdd meets it but puts the slope
       spread at 2.15.
   * - DR-31
     - pfd_cp read the static error from a line through -20 and +20 ps even where the crossing lay outside (ss
       sample 1 at 0.84 V, +32.04 ps). Positive errors erred on the safe side; negative errors read up to 4.7 ps too
       small.
     - A crossing outside its pair is read again from a pair of the same span placed around it, at most twice; each
       figure names its pair (note on the static error read outside its pair).
     - Project row static_error_bracketed (the least margin inside the pair) with ten samples at every corner;
       static_phase_error.
   * - R4-4
     - With the plants made from the new loop inputs, the logic bench failed reset_midway: bCD 31 after the reset
       against 32 in the cold start, because the plant runs on through the reset and the window after calibration
       counts from another phase, on a carrier that sits near half a band code.
     - The case checks the calibration codes exactly and the band equal to the cold start's or one code from it
       with the carrier inside the window's limit, as window_edge does (note on reset_midway's band).
     - logic_failures.
   * - DR-36
     - The CPU cap was below the rows' CPU with no new row, and no bench was named to give.
     - The README gives the CPU budget by bench (267 CPU-minutes) beside each bench's CPU by corner and by deck.
     - The sign-off run of commit 367ab71 took 45 minutes on 8 cores, 233 CPU-minutes for the rows and 31 for the
       faults, 264 against 270 (README, section 1); the loop bench takes 135 of its 95 and the model bench 26 of its
       20. With the rows of band tracking and the supply tones, the sign-off run of commit baea59f took 38 minutes,
       202 CPU-minutes for the rows and 34 for the faults, 236 in all; the loop bench took 106 of its 95.
   * - DR-23
     - The carrier moves with temperature against a pump window of about 60 MHz, and a lost lock returned to ACQUIRE
       on the same band. Settled decks of the oscillator group at each corner's lock band and vtune give -1.114,
       -0.996 and -1.094 MHz/K at tt, ss and ff; holding one block at 27 C at a time puts -0.78 MHz/K of tt's slope
       in the cross-coupled pair and -0.28 in the bias block, and the varactor, the banks and the divider together
       in less than 0.1 (note on the carrier's temperature slope).
     - Band tracking in lock (next line) and a relock by a new band search with the calibration codes kept after any
       loss of lock, even under the hold bit. The slope was not lowered: a narrower pair gives -1.01 MHz/K at the
       cost of start-up margin, and a bias current that falls with temperature would take the tail's headroom at
       ss and 125 C.
     - Model bench: temp_slope_mhz_per_k and the carriers at -40, 27 and 125 C at every corner; logic bench cases
       relock_tt, relock_ss, relock_ff and hold_lock, rows logic_relock_* and logic_hold_relock.
   * - DR-32, DR-33
     - Tracking by bank_ct or by a wider window is out of reach (one bank_ct unit moves the carrier about 60 MHz; a
       window for 165 K needs 625 to 815 MHz/V).
     - While locked, the clocked window monitor vtune_mon (comparators at 0.32 and 0.68 vdd on a filtered copy of
       vtune) makes the logic step bank_cd alone by one code after four samples outside, with a hold-off of 192
       logic cycles (2.46 us) after each step. The inner window (at least 0.41 V at ss) is wider than the largest
       carry (1.55 to 2.20 band steps), so a step never lands past the other threshold.
     - Model rows tracking_headroom (at least 10 % of the window over ramps from -40 to 125 C and back, locked at
       either end), tracking_hunts and tracking_step_phase at every corner; logic bench rows logic_ramp_losses_* on
       plants drifting at the measured slopes with the measured carry; vtune_mon bench rows on its thresholds,
       ripple, load on vtune and input delay.
   * - DR-24, DR-34
     - The varactor's taps sat on a ladder off vdd, -74 MHz/V of pushing at tt in the review; a tap filter slow
       enough to stop 1 MHz would have taken 21 us to settle at start-up.
     - Each tap reaches its section through two RC stages near 100 kHz with precharge switches held by a power-up
       timer, so the taps settle within 1.3 to 3.6 us, inside the logic's bias wait; with the taps filtered the
       tank's common mode through the coil's centre tap and the banks' midpoints carry the pushing (budget by path
       in the oscillator datasheet, section 9). The 1 MHz row needs a regulated oscillator supply, which is not
       built; three recorded attempts are in the note on the supply tones.
     - Model rows supply_spur_1mhz, supply_spur_10mhz and supply_spur_30mhz at every corner from one vdd step of
       the oscillator group and the loop's error transfer, with the static pushing printed; missed and in
       signoff/pending with the ripple that meets -40 dBc.
   * - DR-29
     - The comparator was sampled 12 of 16 reference cycles into a dwell, one sample decided, a search ending at
       code 8 or 63 raised no flag, and pump entry 0 served unused codes.
     - The decision is the sample at the dwell's end, a flip is confirmed by a second dwell on the same pair, an
       out-of-range flag is set, and the pump table's entries cover codes 8 to 63, seven codes each
       (32'h7789_9ABC keeps codes 10, 9 and 8 at the bands of ss, tt and ff).
     - calchain bench row calibration_settle_margin at every corner (81.3 ns at ss); logic bench cases for a
       glitch on the sampling edge and for the range ends (logic_failures).

5. Review of the band tracking
==============================

One reviewer who had no part in the design read the requirements and the tracking design as written (logic
datasheet sections 6, 7 and 9, the vtune monitor's section of the blocks datasheet, the model datasheet's section
on band tracking, the oscillator datasheet's section on temperature, and the sources they describe), worked cases
through it and recomputed its numbers by hand. The cases that held include the thresholds and headroom at each
supply, the hysteresis against the largest carry, the hold-off against the loop's settling, the count rule during
a step, the range ends, the monitor's start-up, the relock time and the cold start. The faults found are below.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Row or run that covers it
   * - R5-1
     - medium
     - With the hold bit set in lock no step was taken, and the loss of lock that followed a few kelvin later left
       the sequencer in BIAS with vtune preset and the loop open until software cleared the bit.
     - A loss of lock runs the relock under the hold bit too, and tracking steps go on under it, since a step
       moves only bank_cd and keeps the codes that the bit freezes (note on the hold bit in lock).
     - Logic bench case hold_lock (ss, hold set in lock, 40 K ramp and a jump): rows logic_hold_ramp and
       logic_hold_relock.
   * - R5-2
     - medium
     - The largest carry with the 50 ps of static error allowed on top reaches past the lock samplers' 489 ps, so
       the logic's own step could clear lock and cost a 70 us relock.
     - lk and lkfb are blanked for the hold-off after each step (a timing exception of the logic); the count rule
       and the watchdog stay active. The model's phase-error rows now carry the 50 ps on top. The carry's size is
       bank_cd's differential error, which the unit-cell bank of the oscillator's drawing removes.
     - Logic bench case step_jump (a forced late pulse inside a hold-off is ignored and a jump is still caught) and
       the plants' carry, row logic_step_jump; model row tracking_carry_phase, missed at tt and in
       signoff/pending.
   * - R5-3
     - medium
     - bank_cc stays while bank_cd tracks, and after 165 K the common-mode resonance sits 0.5 to 2.7 pair steps
       from twice the carrier (oscillator datasheet, section 10.3), against the half step that calibration gives.
     - Not built. No fixed ratio of bank_cc to bank_cd codes follows the resonance; a comparison of pairs in lock
       belongs with the calibration bench and the common-mode contrast of the oscillator's drawing.
     - signoff/pending (cm_tracking).
   * - R5-4
     - medium
     - The monitor's two input filters loaded vtune with 13 to 15 uS at the loop bandwidth, which the model's
       filter and the settling run left out.
     - One shared 700 kohm section into 0.2 pF ahead of each comparator's own filter (1.7 to 2.0 uS at 3.5 MHz);
       the model's impedance deck at vtune includes the monitor, and the settling run carries it, off as during
       acquisition.
     - vtune_mon rows monitor_vtune_load and monitor_input_delay at every corner; model bench c_monitor_pf; loop
       rows.
   * - R5-5
     - low
     - No mismatch run of the monitor was made, and the ladder's resistor mismatch is not in the 4 mV of random
       offset that the model books.
     - Not built: a fixed-seed mismatch run of vtune_mon at ss.
     - signoff/pending (monitor_mismatch).
   * - R5-6
     - low
     - Four places in the text disagreed with the sources (hold-off, the taps' settling in clock cycles, the load
       figure, and "never falsely asserted" while the preamplifiers' bias starts).
     - The model reads the hold-off from the RTL, and the blocks datasheet was rewritten with the new input filter.
     - Model row tracking_hunts (each step must settle inside the RTL's hold-off).
   * - R5-7
     - high
     - With the divider's own fb edge, ss samples read to −97 ps.
     - fb buffer, faster detector, four-unit replica (note on the divider's feedback edge).
     - pfd_cp row static_phase_error, both reference drivers.
   * - R5-8
     - medium
     - A reference edge slower than the bench's moves the static phase error positive, as the ref buffer slows with
       its input edge.
     - Documents name the edges with which the row holds, and require a buffer for slower ones.
     - pfd_cp static_phase_error.
