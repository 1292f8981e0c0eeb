# CI: the run of commit a845163 passed its two hours

The CI run of commit a845163 was stopped at its limit of 7200 s, in the planted faults, after the rows had run. On
this machine a clean-clone run of commit 6aa1d58 (one commit earlier, with the same benches) took 4599 s: 3677 s
for the rows and 872 s for the faults, with calchain and vtune_mon stopped at their 30-minute limit while their
decks waited for core slots.

## Cause

Three things added up.

1. The machine is slower than the one of the landed run (commit baea59f, 2288 s). The outmux bench at tt, whose
   decks did not change, took 30.1 CPU-s alone here against 18 in that run, and the unchanged vco bench took 5544
   CPU-s over three corners against 2232 in the loaded sign-off run. The rows are bound by CPU time: 3677 s against
   about 3550 s for their CPU time over eight cores.
2. The cp_sink_ratio fault was caught by the model's bandwidth row, so the faults reran the whole model bench at
   three corners after the rows, about a quarter of an hour of the run's time on this machine.
3. The model bench and the loop bench ran the same oscillator group, detector, pump and load decks at each corner,
   about 600 CPU-s a corner at tt here.

A fourth fault, found while looking, could hold a run for good: scripts/lib/slot read the tickets ahead of a waiter
only when the waiter stood within twice nproc of the head, so a head of dead tickets (runs killed while they waited)
held every live waiter. 112 tickets left by stopped runs kept a lone outmux bench waiting here for ten minutes
until they were removed by hand.

## Fix

- The loop and model benches share their common decks within one sign-off run (scripts/lib/bench.tcl, deck-cache
  in the run's folder). Run together at tt they printed the same figures as apart, in 4008 CPU-s against 4602.
- cp_sink_ratio is caught by the pump bench's Icp*R1 row, where the slip is made: 91.98 % at tt with the patch
  against a limit of 7.5 %.
- Every waiter in the slot queue drops dead tickets at the head.
- Every deck but the loop bench's runs at nice 4, the vco bench's too (note on the core slots).

## Result

The clean-clone CI of commit f4e3776 (shared decks, the fault on the pump row and the queue) took 4515 s: 4277 s for the rows, 187 s for
the faults. With the priorities, that of commit 20b9cef took 4207 s: 3970 s for the rows and 188 s for the faults,
with the same figures in every row. The rows took 494.6 CPU-minutes and the faults 16.4. That is still over the
limits of 50 minutes and 270 CPU-minutes, and stands in signoff/pending. The rows' end is set by the loop bench's
chain at ff, whose last decks ran 66 minutes in.

Two other cuts were tried in hand-run decks and dropped. A 6 ps time step in place of 4 ps in the whole IP's start
deck took 22 % less time but moved the tank's edge by 9.4 ps over 6 ns (about 8 MHz). A 200 ps largest step in the
settling run spread its last 32 cycles' phase error over 52.3 ps against 2.4 ps.
