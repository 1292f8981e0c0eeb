# Loop settling run: feedback edges skipped by the time step

The settling run of the loop bench (tt) first gave a phase error that jumped by 30 to 60 ps from one reference
cycle to the next once the largest time step was raised from 20 ps to 200 ps. At 20 ps each cycle moved smoothly.

The fitted oscillator's feedback edge is a function of time alone, so ngspice's truncation-error control never
sees it coming. With a 37 ps edge and 150 ps steps the edge was jumped in one step, and the flip-flop in pfd was
clocked at whatever time point came next.

The edge of the model was slowed to about 150 ps and followed by an RC of 20 ps, and the largest step was set to
50 ps. Over 200 ns the phase error then stays within 10 ps of a 20 ps-step run, at 45 % of its CPU time.
