# pfd_cp: static error moved with the time step

The static error comes from the net charge into vtune in two reference cycles with fb 20 ps early and 20 ps late,
interpolated to zero. The decks ran with a 20 ps step. Rerun with smaller steps, one deck of the previous pump at
ff and vdd/2 gave the figures below.

| Largest step | reltol | Static error (ps) | Analysis CPU (s) |
|---|---|---|---|
| 20 ps | 1e-3 | 1.78 | 9.9 |
| 10 ps | 1e-3 | 5.41 | 16.4 |
| 5 ps | 1e-3 | 5.39 | 30.9 |
| 50 ps | 1e-3 | 3.79 | 6.3 |
| 50 ps | 1e-4 | 5.44 | 10.9 |
| 100 ps | 1e-4 | 5.14 | 10.8 |

With a 20 ps step the second cycle's charge was 2.8 fC away from the converged value, which is 3.6 ps of static
error. The switch edges last about 30 ps and the local error control at the default reltol lets the step grow
across them. The decks now run with reltol 1e-4 and a step of at most 50 ps, which agrees with the 5 ps run
within 0.1 ps at about two thirds of the 10 ps run's CPU time. Running the three window points in one deck with
alterparam and reset saved nothing, because reset repeats the netlist expansion.
