# comparator: mismatch offset of 4 mV

With the input filters in place, eight mismatch samples of the comparator bench at tt gave offsets from -7.3 to
+4.8 mV, about 4 mV at 1 sigma, although the 8 um by 0.5 um input pair alone accounts for 1.6 mV. Two runs of
four samples each, one with mismatch on the input pair only and one on the latch only, showed that the latch
devices (2 um by 0.3 um) gave as much offset as the pair, and one latch-only sample exceeded 10 mV.

The latch devices were enlarged to 4 um by 0.5 um (pmos) and 6 um by 0.5 um (nmos). The input filters went
from 20 kohm with 490 fF to 10 kohm with 1.5 pF, which holds the tail kick near 5 mV, because the kick depends
on each input device's own threshold. Eight samples at tt now give -4.0 to +1.25 mV (mean -2.1 mV, 1.8 mV at
1 sigma). Devices with 1 um channels halved the offset further but took the worst-case decision at ss to 5.7 ns
of the 6.4 ns evaluation phase, so 0.5 um was kept (2.6 ns at ss).
