# Benches: decks of all benches together overloaded the machine

The model and pfd_cp benches were changed to run more of their decks side by side (the model's decks four at a time,
the oscillator group's three, pfd_cp's four). A whole CI run of commit f46f7bb on a clean clone, with those changes,
on 8 cores, was stopped after 22 minutes: the load stood at 14 to 16, each pfd_cp corner took 5 to 12 minutes with
361 to 581 s of CPU time against 231 to 363 s in the sign-off run of commit 4d40cdc (load 11 to 13), and the loop
bench at tt started 14 minutes into the rows, against 10 minutes before. Runs of one bench at a time had shown the
same decks taking 1.3 to 1.9 times their CPU time when the machine was shared.

Every bench but vco now starts its ngspice runs through scripts/lib/slot, which holds one of nproc lock files for
the run's life, so no more than nproc decks of all benches run at once. The loop bench polls for a freed slot every
0.1 s and the others every 0.5 s, so the loop's chain of decks, the longest of the run, takes a freed slot first.
The vco bench's two sweep decks run about ten minutes each from the start, so the vco bench runs outside the slots:
inside them its decks would hold six of the eight slots that the mismatch samples, pfd_cp and the model wait for.

The first CI run with the slots (commit 881e53b) used one slot only: GNU nproc follows OMP_NUM_THREADS, which the
benches set to 1 for every process they start, so every pfd_cp sample but one waited. The slot script now counts the
cores with those variables removed.

The CI run of commit f63f32b, with the vco bench at nice 10 outside the slots, was stopped 55 minutes in: the vco
sweeps, which got about an eighth of a core each while the slots were full, had run 4.3 of their 10 CPU-minutes
after 20 minutes, and signoff ended the bench at its 30-minute limit. The vco bench now runs at the normal priority.

In the sign-off run of commit 6ae38a1, with the slots and the vco bench at the normal priority, the pfd_cp corners
took 5.5 to 10 minutes and the loop bench started 12 to 18 minutes into the rows. Every bench, cp, pfd and outmux
too, whose decks did not change, took 35 to 60 % more CPU time than in the run of 4d40cdc on the same machine
earlier that day, so that run does not show what the slots alone gained.

In the clean-clone run of commit f4e3776 the loop bench's ff corner ran alone on two cores for its last twelve
minutes, while the rows took 4277 s against 3780 s for their CPU time over eight cores. Every slot run but the loop
bench's, and the vco bench's decks, now run at nice 4, the same for all of them, so the vco sweeps are not starved
as at nice 10 behind every other bench, but give way to the loop bench. The run of commit 20b9cef took 3970 s for
its rows.
