# logic: reset in the sweep ends one band code low on the new tt plant

With the plants regenerated from the model bench of commit b9eb8a8, the logic bench fails one check. The case
reset_midway, a reset in the calibration sweep at tt, locks at bCD 31 where cold_tt locks at bCD 32 (bCC 8, bCT 1,
pump code 11 and DAC code 38 in both), so "codes as in the cold start" fails. Every other case passes, cold_ss and
cold_ff included.

The failure does not come from the new gain or filter. The plant_tt made from the tt loop inputs of the sign-off
run of 5d81373 (C2 of lf alone, kpd_a set to that run's icp_a) fails in the same way, at the same codes, and so
does the new tt plant with kpd_a set to icp_a. The plant that passed was made from older tt inputs (lock point
0.650 V, 13.99 MHz a band code, against 0.656 V and 14.18 MHz in both later runs). This suggests that the window's
decision after calibration lies near its half-code threshold at tt and that the path through a reset tips it, but
the cause was not traced here. The case stays in as a miss.

## Cause and fix

The window after calibration counts 1024 reference cycles, one count being 4.88 MHz of carrier, and moves bCD
while the error exceeds half a band code (7.09 MHz at tt). On the tt plant the calibrated pair leaves the carrier
about 1.5 to 2 counts from 5.0 GHz, so the count's phase at the window's start decides between bCD 32 and 31. The
plant runs on through the reset, so reset_midway counts from another phase than cold_tt; window_keep and
window_edge, which start their windows at other phases as well, lock at 31 on the same plant and pass, because
their checks allow the window's grain. Both bands are correct locks: with bCD 31 the carrier at vdd/2 lies 8.0 MHz
from 5.0 GHz, inside half a band code plus one count (11.97 MHz), the window's own limit.

The case now checks the calibration codes (bCC, bCT and the DAC code) exactly, and bCD equal to the cold start's or
one code from it with the carrier at vdd/2 inside the window's limit, as window_edge does. The logic bench at tt
then gives failures = 0 (pump table 32'h7789_ABCC, plants of commit b9eb8a8).
