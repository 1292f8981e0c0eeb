# pfd_cp: net charge read with Simpson's rule

The static error comes from the net pump charge in two reference windows, which the decks read from the current
through vprobe. After each pump pulse that current rings from step to step by about 25 uA, the trapezoidal rule's
own ringing, until the next clock edge restarts the integrator at first order. The ringing carries no charge when it
is summed with the trapezoidal rule, which is the rule the simulator used to move that charge.

ngspice's `meas ... integ` does not always sum that way. It takes Simpson's rule wherever neighbouring steps are
equal in width to the last bits, and the trapezoidal rule elsewhere. On a ringing current a Simpson panel leaves a
charge of the order of the ringing times one step. With the largest step at 50 ps few steps are exactly equal, and
the reads agree with the trapezoidal rule within 0.001 ps. With a larger step most steps in the quiet part of the
cycle are equal and the read moved by several ps, as the table shows for the nominal tt pump (one session, three
points).

| Largest step | Rule | Static error low, mid, high (ps) |
|---|---|---|
| 50 ps | meas integ | -8.724, 1.968, 3.900 |
| 50 ps | trapezoidal | -8.725, 1.968, 3.900 |
| 200 ps | meas integ | -1.512, -5.816, 1.199 |
| 200 ps | trapezoidal | -8.616, 1.859, 3.836 |

At nominal ss the 50 ps step already meets equal steps: the Simpson read gave -11.67, 3.96 and 9.29 ps at the
low, middle and high points and 5.81 ps at the lock point, the trapezoidal read -10.05, 3.96, 8.64 and 5.33 ps.

The decks now take the running integral from `integ()`, which is trapezoidal, and read it at both ends of each
window with `meas ... find ... at`. The spur deck's residual charge is read the same way. Its deck runs with a
20 ps step, and at nominal tt the residual charge went from -0.096 fC to -0.203 fC. Rerun with a 5 ps step, the
trapezoidal read gave -0.187 fC and Simpson's rule -0.132 fC. Part of the movement with
the step that the earlier notes on the time step and on the static session report probably came from this rule,
since those reads used `meas integ`.

With the trapezoidal rule the simulation itself still moves by about 0.1 ps between a 50 ps and a 100 ps step, at
the first-order step that each falling clock edge forces into the ringing. The step is therefore still held at
50 ps.

## CPU time of a sample run

A sample run is one ngspice session with three transients. At tt, run on its own, one session spent about 3 s reading
and expanding the netlist (48 500 lines, most of them the corner libraries), 6 s on the three operating points and
31 s on the three transients, with 85 % of the analysis in device evaluation. Each transient takes about 590
accepted and 150 rejected steps at about 3.3 Newton iterations each.

Two changes keep every step and shorten the rest.

- reltol 1e-3 with trtol 0.7 in place of reltol 1e-4 with the default trtol 7. The truncation error bound goes with
  the product of the two, so the steps are the same (2224 against 2223 time points), while each Newton solve stops
  earlier (transient iterations 7348 against 7709 at nominal tt).
- itl2=15 in place of 50. The operating point always ends in gmin stepping, and a gmin step that has not converged
  in 15 iterations is retried with a smaller change of gmin. In sessions that stop right after the operating
  points, at nominal tt, ss and ff and four mismatch samples, the iterations fell by 39 to 49 %, and none failed.

In one pair of sessions of sample 2 run side by side the analysis time fell from 37.9 s to 31.4 s, of which the
operating points went from 6.6 s to 3.1 s. The static error moved by at most 0.02 ps. The match deck, whose six
operating points also end in gmin stepping, gets noopiter and itl2=15 and fell from 5.7 to 1.9 CPU-s with the
currents unchanged to nine digits.

The other ways were measured on the nominal tt pump and not taken, because each moved the static error by 0.1 ps
or more or saved nothing.

| Change | Static error change (ps) | Result |
|---|---|---|
| largest step 100 ps, trapezoidal rule | 0.11 | 10 % fewer iterations |
| trtol 10, or reltol 1e-3 with trtol 1 | 0.15 to 0.16 | 11 to 13 % fewer iterations |
| reltol 3e-3 or 1e-2, trtol scaled to keep the product | 0.08 to 0.13 | 7 to 11 % fewer transient iterations |
| gear | 0.3 to 0.6 | 30 % more time points |
| trapezoidal damping xmu 0.45 | 0.37 | no fewer time points |
| KLU solver | none | factoring is 6 % of the analysis, and KLU ran out of memory on an oscillator deck with its .ic lines |
| nodeset in place of .ic on the flip-flops | none | same steps, about 3 % fewer iterations |
| first reference edge 0.5 ns after the start | 0.04 | same time points, since each window stays one period |
| plain Newton with itl1 up to 1000 | none | never converged |
| source stepping, spice3 gmin stepping, gminfactor 3 to 100 | none | no fewer iterations |

The start of every transient costs about 40 short steps, because the operating point leaves the varactor's
non-quasi-static internal nodes away from the state that the transient settles them to within about 40 ps.
