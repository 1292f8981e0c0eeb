# vtune_mon: latch kickback on the filtered inputs

The first monitor put each StrongARM latch straight on its filtered inputs (PMOS pair 16 um by 0.5 um, NMOS pair
24 um by 0.5 um, 0.75 pF on every gate). In a hand-run deck at tt with vtune held at 0.806 V, the upper latch's
vtune input swung by 82 mV peak to peak every clock cycle and the lower latch's tap input by 50 mV. The pair's
channel charge forms at each evaluation and leaves at each reset, and with the gate area needed for a 1 mV offset
that is tens of fC. The input's mean sat 23 mV below vtune once the clock started and took about 220 ns to
return.

The charge does not cancel as common mode. The side that won the last decision ends its evaluation in another state,
so its gate carries a different waveform, and the mean over a cycle that the filter holds to vtune sets the
sample just before the next edge a few mV apart on the two sides. The monitor bench at tt read 17 mV of hysteresis
on the upper comparator, and the lower one first flipped 10 mV above its threshold and flipped back on the next
cycle. With one filter section of 200 kOhm the ripple on vtune was 108 uV with lf alone on it.

Each latch now decides from a static preamplifier (gain near 5, 17 kOhm rppd loads), whose large input
pair carries the offset and sees no clocked charge. The kick lands on the loads and recovers within the reset phase.
The preamplifier's drain coupling leaves spikes of 14 mV peak to peak on the inputs with no change of the mean. The
vtune side keeps two sections (100 kOhm with 0.5 pF, then 100 kOhm with 0.75 pF) and each tap gets 43 kOhm to
0.75 pF, so both inputs see the same impedance. The bench then read hysteresis within its 0.5 mV resolution at every
corner, threshold errors within 0.35 mV and a ripple of 0.5 to 1.5 uV. The preamplifiers raise the block's current
while on from about 45 uA to 117 uA at tt.
