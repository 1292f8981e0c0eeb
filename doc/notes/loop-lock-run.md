# Loop bench: the static phase error from a run started in lock

The transistor runs start at the static phase error of the settling run, which at tt is the longest deck before
them (742 s of CPU time in the sign-off run of commit 4d40cdc, 273 reference cycles from the hold preset). A
shorter run started in lock was tried as its source: the same deck at the fitted curve's lock point (vtune, the
filter's nodes and the pump's dump node set to 0.65609 V by .ic), hold off, the first feedback edge on the first
reference edge, and as many cycles as the model needs to bring a 25 ps phase step within 1.5 ps, plus 40 (129
cycles at tt).

## Attempt 1: feedback gated as in the settling run

With the model's first edge gated to the third reference edge, as the settling run has it, the first two
reference edges met no feedback edge with hold already off, and the pump lifted vtune from 0.656 V to 1.146 V
within 4 ns. The loop then came back over about 40 cycles. The deck now lets the first feedback edge meet the first
reference edge.

## Attempt 2: first edges together

The deck at tt (a copy of the settling deck of a CI run of commit f63f32b with those changes, 341 s of CPU time)
started at 29 ps and held 10.0 ps from cycle 80 on; over its last 32 cycles it reads a mean of 9.39 ps, a spread of
1.89 ps and vtune 0.6556 V. The settling run of that CI run reads 21.54 ps, a spread of 2.27 ps and vtune 0.6557 V,
as does the sign-off run of commit 6ae38a1. Both
pass the settle check (spread under 5 ps), and their means differ by 12 ps: over its last 32 cycles the settling
run still falls (22.68 to 20.41 ps) and the lock run still rises, so the loop's slowest mode, through C1, has not
died out in either, and the spread check does not bound the mean to a few ps.

The lock run is not used. The transistor runs start at the settling run's static error, as before, which may lie
some ps from the loop's final one; at half a correction in ten cycles that would move the base run's drift by a
few ps, well short of the -26 ps at tt. The same finding stands against any shorter source of the static error.
