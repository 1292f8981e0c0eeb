# Model inputs: the cold probe at ff creeps with the tail mirror, and its seeds kicked vboost

The model bench at ff stopped in its band search: the cold probe at the reset band (code 32) had not settled after
its 20 ns deck and six continuations of 8 ns. Over the seven decks the carrier moved 4.04, 2.86, 2.14, 1.71, 1.34,
1.24 and 1.06 MHz between the halves of the last 4 ns read, against the settle check's 1 MHz. With up to twelve
continuations the probe settled after eight, and the run read 30 group decks in all.

## 1. Slow settling of the cold probe

A 100 ns copy of the cold probe deck, run without a break, shows the oscillator's own settling. vboost stays at
2.4837 V within 0.2 mV from start to end. The carrier settles with a time constant of about 15 ns, and it follows
the gate of the 1:200 tail mirror (ibv), which falls from 0.6793 V at the operating point to 0.6647 V. That gate
carries the gate capacitance of the 2400 um tail device and is fed through the 20 uA diode. The settle check first
passes 42 ns into the run, at 5.1408 GHz, and the carrier reaches 5.1477 GHz at 100 ns.

## 2. Continuation seeds

The rise of vboost in the continuations (2.484 V to 2.515 V over eight decks) was made by the seeds. A seed moves
each tank node by the drop across its coil half, because the operating point shorts the coil. At the rising tank
crossing of the probe the two moves were -114 mV and -30 mV, mostly common mode. Every net that a capacitor ties to
the tank was moved by the whole move, but the tank returns within a cycle and takes such a net back only by its
share of the swing (0.81 for a varactor gate, 0.66 for an off bank node, 0.43 for an on bank node). The nets that
were not moved at all pulled the others further: the gates of the on bank switches stayed put while their channel
moved, and on release they pushed charge into vboost.

The comparison below is between a continuation started from the end of the probe's seventh continuation and that
deck run on without a break, as cycle averages over the first four carrier cycles after the seed's instant. The
first column is the eighth continuation as the bench ran it, the second the same deck with the new seed.

| Net                        | Whole move     | Shares        |
|----------------------------|----------------|---------------|
| varactor gate, tank p side | -18.0 mV       | +14.7 mV      |
| varactor gate, tank n side | -15.1 mV       | -4.0 mV       |
| on bank switch drains      | -22.0 mV       | +1.0 mV       |
| on bank switch gate        | +10.1 mV       | -0.1 mV       |
| off bank nodes             | -31.4 to 0 mV  | -2.1 to +4.1 mV |
| vboost                     | +4.0 mV        | +0.1 mV       |
| carrier                    | -5.1 MHz       | -0.9 MHz      |

The group seed now moves every net of the oscillator, and every net that a capacitor ties to the tank, by its own
shares of the two tank moves. The shares are fitted on the last read of the deck that gave the state (the net
against both tank nodes, with a constant and a time term), so they follow the corner and the code. The varactor
sections take a share of the common mode that comes partly from the rectified swing, which leaves the p-side gate
15 mV high at the start; it returns through its 6 kohm feed in about 2.5 ns, before the read.

## 3. Results

The model bench was run at ff and tt before and after the change. The runs before used the oscillator group code of
the commit before this change; the runs after are of this change, each pinned to two cores. Every value below is
from the bench's own figures, except the simulated time of the group decks, which is summed from their decks.

| Figure                        | ff before | ff after | tt before | tt after |
|-------------------------------|-----------|----------|-----------|----------|
| band_code                     | 43        | 43       | 36        | 36       |
| band_frequency_ghz            | 5.0025    | 5.0007   | 4.9938    | 4.9934   |
| band_step_mhz                 | 12.50     | 12.44    | 13.99     | 14.18    |
| vtune_lock_v                  | 0.6081    | 0.6268   | 0.6500    | 0.6561   |
| kvco_lock_mhz_per_v           | 111.6     | 110.3    | 110.2     | 108.5    |
| kvco_least_mhz_per_v          | 95.0      | 95.5     | 90.6      | 88.3     |
| kvco_greatest_mhz_per_v       | 110.8     | 110.2    | 110.7     | 109.9    |
| group decks                   | 30        | 16       | 11        | 11       |
| group decks, simulated ns     | 243       | 131      | 91        | 91       |
| group decks, analysis time, s | 669.9     | 489.8    | 238.6     | 303.6    |
| cpu_s of the bench            | 1018.8    | 834.9    | 561.1     | 634.5    |

At ff the probe settles after four continuations instead of eight, and every band and curve deck settles in its
first deck (before, three band decks and four curve points needed one to four continuations). The analysis times
are elapsed times and depend on the load: the runs after ran the band search's three decks on two cores, which
nearly doubles those decks' times, so the simulated time is the better measure of the work. Each shares fit costs
about 2.7 s of CPU time, and it is made only for a deck whose state seeds another (six at tt).

The reads came out lower than before, by 1.7 to 2.6 MHz at ff and by 0.3 to 1.5 MHz at tt. At ff the band and
curve decks start from a probe state taken 52 ns after the cold start instead of 84 ns, with the tail mirror's gate
less far along, and the lock point moves 19 mV higher with the band read. At tt every deck is still a first deck,
and its read, which starts 2.3 ns (curve) or 3.8 ns (band) after the seed, still holds part of the seed's disturbance, which differs
between the two seeds. The tt curve points moved by 0.7 to 1.5 MHz, which changes the slopes between points 0.12 V
apart by up to 2.3 MHz/V.

## 4. Open point

The settle check passes at ff while the tail mirror's gate is still settling, so the reads at ff sit below their
long-run values: the probe passes at 5.1394 GHz, 8 MHz below its value at 100 ns, and the seeded band and curve
decks carry a similar offset. An estimate of the mirror gate's settled value from the probe's own run was computed
but not run as a seed: its slope over the read and the carrier's time constant (15 ns, from three reads of the
probe) place it within about 1 mV, and 1 mV moves the carrier by about 6 MHz, so that seed was not adopted.
