# logic: calibration decision taken before the dwell's end

The sweep decided each pair on the comparator as synchronised at the dwell's last cycle, which was the comparator
sampled two cycles earlier, 12 of the dwell's 16 reference cycles after the codes moved. The comparator's output
at that sample was its decision of one clock before, so a calibration path slower than about 64 ns credited its
flip to the next pair.

The synchroniser now takes the comparator on the dwell's last edge, and the decision follows CMP_SYNC cycles
later while the next pair already dwells. A flip sends the codes back to its pair. The path now has 89.6 ns, and
the calchain bench prints the margin: settle_margin_ns = 81.3 at ss (settle_rise_ns 6.6, settle_fall_ns 8.3,
`signoff sim signoff/hullclock.toml calchain --corner ss` on commit 091d2f7). The sweep's rate is unchanged, so the
cold start grows only by the confirmation of the flip.
