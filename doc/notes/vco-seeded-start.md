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
high end drifted by 0.64 MHz, where the divider started during the read. A hand deck at ss (code 12, low end, tail
from the seed deck) showed the effect of the divider's .ic.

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
