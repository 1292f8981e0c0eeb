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
