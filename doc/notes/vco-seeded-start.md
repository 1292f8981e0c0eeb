# vco: cold start of the band sweep decks

Each band sweep deck started cold with a kick and held its first slot 60 ns, about an eighth of the deck, because
two slow starts lay under the first read. The tail node rises as the swing grows (by 107 mV at tt and 144 mV at
ff), and that rise couples into the tail mirror's gate (ib), which recovers with a time constant of about 13 ns. A
cold read at code 12 at ff still drifted by 1.2 MHz 40 ns after the kick and read 9 MHz below the settled value. The
divider sits at its balanced operating point after the kick and starts only when noise pulls it apart, which took 10
to 20 ns at ss and moved the carrier by about 1.5 MHz.

## Fix

The sweep decks now start with the tail node set by .ic to an oscillating average at the first code, taken by two
seed decks of 12 ns ahead of the sweeps. The first starts cold at mid-window, the second at each window end starts
from the first's average. The divider's output and master latch are set apart by .ic in every seeded deck (one side
at vdd, the other 0.5 V below), so the divider toggles from the first cycle. The slope deck keeps its seed from the
sweep. The first slot of the sweep and slope decks is 12 ns.

## Attempts

One cold seed deck of 12 ns was enough at tt (5 mV short of the settled 0.357 V) and ss (1 mV), but at ff it read
0.489 V against 0.509 V. The first read of the sweep then drifted by 1.24 MHz and failed the settle check, and the
bit 0 reads after it drifted by up to 0.84 MHz. Started from the cold deck's average, a second seed deck at ff reads
0.507 V, 2.6 mV short.

With the tail seeded and the divider still balanced, a first slot of 24 ns passed at ss but the first read at the
high end drifted by 0.64 MHz, where the divider started during the read. A deck run on its own at ss (code 12, low end,
tail from the seed deck) showed the effect of the divider's .ic.

| Read end after the kick | Tail seeded | Tail seeded, divider set |
|---|---|---|
| 8 ns | -0.18 MHz | -0.29 MHz |
| 10 ns | -0.93 MHz | -0.05 MHz |
| 12 ns | -1.73 MHz | -0.00 MHz |
| 16 ns | -0.05 MHz | -0.02 MHz |
| 24 ns | -0.01 MHz | -0.01 MHz |

The settled frequencies of the two decks agree within 0.06 MHz.

The holds of the band sweep stay as they are. At ss the reads after the present holds drift by 0.38 to 0.61 MHz
(bits 0 to 3), 0.26 MHz (bit 4) and 0.31 MHz (bit 5), and half a nanosecond less raises each by about 0.1 to
0.2 MHz. The slope deck's reads drift by 0.16 to 0.28 MHz after its 8 ns hold at tt, rising to 0.38 MHz a nanosecond
earlier, so its hold stays too.

## Result

The sweep decks are 436.5 ns instead of 484.5 ns and the slope deck 84 ns instead of 96 ns, and the three seed decks
take 14 to 27 CPU seconds each. The first 110 ns of the earlier tt low-end sweep deck and the matching first 62 ns
of the seeded one (the same reads), run side by side, took 179.9 and 108.4 CPU seconds. Whole runs vary by about
15 % with the machine's load, which hides most of that gain in single runs.

The following table gives the CPU seconds of each deck, from vco bench runs at each corner made on their own
before the sign-off run of commit 4d40cdc, the earlier bench's at tt on the commit before the change.

| Deck | tt, earlier bench | tt | ss | ff |
|---|---|---|---|---|
| seed_mid, seed_low, seed_high | | 15.3, 15.0, 16.7 | 21.0, 14.4, 19.6 | 17.6, 27.0, 16.9 |
| sweep_low, sweep_high | 623.5, 623.1 | 656.2, 619.0 | 612.8, 574.7 | 695.6, 677.9 |
| slope | 115.7 | 121.1 | 117.2 | 135.0 |
| whole bench | 1399.4 | 1480.3 | 1396.8 | 1616.2 |

At tt every sweep read agrees with the earlier bench within 0.051 MHz and every slope read within 0.17 MHz. The
largest drift of a read is 0.094 MHz in the sweep and 0.286 MHz in the slope deck at tt, and 0.303 and 0.287 MHz
at ff, where the first read of the sweep drifts by 0.30 MHz. At ss the first read drifts by 0.01 MHz and the largest
drift is 0.539 MHz, after a hold of bit 3.
