# Sign-off: the loop bench started a quarter of an hour into the rows

signoff run starts as many bench runs at once as the machine has cores, eight here, in the order of the
specification's rows. The vco's three corners, the thirty pfd_cp mismatch samples, pfd_cp and the model come ahead
of the loop, so in the sign-off runs of commits 4d40cdc and 6ae38a1 the loop bench started 10 to 18 minutes into
the rows. Its chain of decks (loop inputs, settling run, transistor runs) is the longest of the run: 13.5 minutes
at tt on an idle machine, 44 minutes in the sign-off run of 6ae38a1. That late start, not the loop's CPU time alone,
kept the whole CI over an hour.

`make test` now runs `signoff run -j` with eight times nproc (64 here), so the 52 runs of the rows start together.
The core slots (scripts/lib/slot) still hold the simulators to nproc, and they became a queue: every waiting run
holds a ticket by arrival, the loop bench's runs (class 0) go ahead of every other bench's (class 1), and a run
takes a free slot once fewer live tickets stand ahead of it than there are free slots. A plain race for the slots,
as before, could leave one bench's deck waiting through forty others and past its time-out. The benches that
queue behind the loop (pfd_cp, cp, pfd, outmux, model) now allow 75 minutes a run, and vco 60, since every bench's
clock starts with the run. The vco bench still runs outside the slots.

The first queue (commit dff75f4) read each ticket's process through a command substitution, one fork a ticket at
every poll. A CI run of that commit on a clean clone was stopped two minutes into the rows: the machine's load
stood at 20, and each simulator got about a third of a core. Tickets and slots are now files made with noclobber,
each naming its process and that process's start time, and a poll forks nothing. Sixty waiters behind eight busy
slots take 0.08 of a core.

One corner of the rows was run together with the first queue, before its CI run (signoff sim at tt of loop, model,
vco and cp, beside pfd_cp with ten samples, at -j 64, about fifteen waiters at most). It took 13.3 minutes, the
loop's own chain, and every figure equalled that of each bench run alone.

The whole CI of commit 5d81373, with the queue that forks nothing, took 1399 s on a clean clone: 1193 s for the
rows, which took 140 CPU-minutes, and 190 s for the three faults (16 CPU-minutes). Every figure equals that of the
sign-off run of commit 6ae38a1 (4298 s). That machine gave the same decks 2.6 to 2.8 times the CPU time of this
one, so the start order accounts for only part of the difference; its 370 CPU-minutes of rows need at least 46
minutes on 8 cores however the runs are started.
