# pfd_cp: static phase error with the divider's feedback edge

The pfd_cp bench drove fb from a 50 ohm source with 100 ps edges, so its static phase error was centred for an edge
that the IP never has. With fb from the feedback divider's last stage (a div_tspc clocked through a kit inverter,
loaded by the detector, the count divider and 3 fF, as in the IP), the bench read the earlier detector at ss with
pump code 10 at −22.4 ps nominal at 0.32 vdd, and five of ten mismatch samples at ss and three at tt lay past
−50 ps (worst −97.4 ps at ss and −80.5 ps at tt, reference through two kit inverters).

## Cause

Three things added up, each found in hand-run decks of the detector, pump, filter and varactor at ss (vtune held at
the filter's C1 node, net charge over the last two of four reference cycles, ten seeds):

1. The count divider loads the last stage's output, so fb rose from 0.2 to 0.94 V in 82 ps at ss, slower than the
   50 ohm source's 65 ps. The kit flip-flop's clock-to-output delay follows its clock slope, which moved the lock
   point by about −18 ps.
2. The kit flip-flops (0.42 um devices) took about 240 ps from clock to output and 390 ps from reset to output at ss.
   With mismatch in the flip-flops alone the static error spread by 12.2 ps (one sigma).
3. The pump's replica branch was one source and one sink unit. The amplifier matches the replica's own currents, so
   the replica's mismatch against the arrays is the pump's. In the sample that read +52.1 ps at ss (sample 4, with
   the fast detector of attempt 2), removing mismatch from the devices in order showed the replica sink unit worth
   about +30 ps and the replica source unit about +16 ps.

## Attempts

| Attempt | Result (ss) |
|---|---|
| kit flip-flop topology at four times its widths, behind alike two-inverter input buffers | spread from the detector unchanged (12.1 ps), nominal still −18 ps with the divider's edge |
| sg13g2_buf_4 after the last divider stage with the count divider ahead of it, and a detector whose armed edge stage sets its side through one wide stack | nominal +6.9 ps (50 ohm reference) and −3.3 ps (kit inverters) at 0.365 V; spread 12.7 ps, 9.6 ps with the set path's widths doubled; bench: one sample of ten at +52.06 ps |
| the replica branch four units wide, its compensation scaled with it (2.9 pF and 625 ohm) | bench: every sample from −19.8 to +35.0 ps over both window ends and both reference drivers |

## Fix

The detector's sides are armed while their clock is low and set by a rising clock through one wide stack, behind
alike input buffers, so a pin-to-pump path is four stages and the overlap pulse about 310 ps at ss. The feedback
divider's output drives the count divider and a sg13g2_buf_4, which alone drives the detector. The replica branch is
four units wide. The edge nodes are held by keepers between edges, so benches that start from an operating point
write the detector's state in (both sides cleared in the pfd and pfd_cp benches, dn set and up clear in the loop
bench's start decks, where the reference is still).

## Result

In the sign-off run of commit 20b9cef every one of the ten samples at each corner holds the row over both window
ends and both reference drivers: −21.25 to +33.22 ps at tt, −19.79 to +34.95 ps at ss and −20.44 to +27.78 ps at
ff. The least distance of a static error inside its simulated pair is 2.76 ps (tt sample 7).
