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
     - A kit flip-flop samples up OR dn 1 ns after each reference edge (lk). Lock needs 256 clean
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
     - A second kit flip-flop samples up OR dn 1 ns after each feedback edge (lkfb). The pfd bench
       shows lk for lagging and lkfb for leading feedback, held by the rows lock_sampler_lag,
       lock_sampler_lead, lock_sampler_clean_ref and lock_sampler_clean_fb.
   * - R2-4
     - A change of the output divider while running sends a runt pulse into the fabric.
     - fixed
     - outmux switches its inputs through a glitch-free clock switch that retimes sel in each output
       clock domain on falling edges. The outmux bench switches sel in both directions at 16 phases,
       held by the rows output_switch_high and output_switch_low (at least 160 ps).
