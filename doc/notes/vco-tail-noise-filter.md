# vco: the bias block's noise kept out of the tail

With the tail's upconversion in the model (note "no 1/f^3 region in the oscillator's estimate"), the model bench at
commit e0c6192 put the integrated jitter at 2.4517 ps at ff, past the specification's 1.5 ps, with 2.429 ps of it
from the tail's current noise through the pushing (-57.50 MHz/mA at ff). By the tail deck's summary by source, 80 %
of that noise at 1 MHz was the bias block's white noise, which the tail mirror multiplies by 200 on its way from
ib_vco to the tail.

## 1. A filter at the tail's gate, not kept

The first fix tried was an rppd of about 50 kOhm from the mirror's diode to the tail's gate, with 8.1 pF of cmim to
vss beside the tail's own 3.8 pF of gate (pole near 0.3 MHz). In a hand-run copy of the model's tail noise deck (ff
models, tail held at 0.45 V) it cut the tail's noise from 2.37 to 0.89 nA/rtHz at 1 MHz and from 1.47 to 0.21
nA/rtHz at 4 MHz. The model bench at ff, run on commit 131198d with that filter in the working copy, stopped in its
impulse-sensitivity reduction: the kicked copies ran at 5.0222 GHz and the start-up deck's settled read was 4.9861
GHz.

The swing's start kicks the isolated gate. As the swing grows, the tail node's level and its 2f0 swing move charge
onto the gate through the tail device's drain side (the two were not separated further). With the diode on the gate
that charge leaves in about 15 ns. Behind the rppd it leaves with the filter's time constant, about 0.5 us. The cold
probe of the band search read the filtered gate at 0.6721 V against 0.6653 V at the diode, 6.8 mV high, and every
deck seeded from it carried the same offset (5.5 mV in band 42), at about 6 MHz a millivolt. The start-up deck of
the model has the same kick in its read, while the copies seeded from it set the diode's gate and leave the filtered
gate to the operating point, which places it at the diode's level, so the two disagree by 36 MHz. In the part the
kick would decay with that time constant, well within the logic's bias wait. In a bench the decks would need
microseconds or a seed for that internal node in every oscillator bench, so the filter was moved to where no swing
reaches it.

## 2. Fix: the filter in the bias block

The ib_vco output's PMOS mirror (xmo1) now takes its gate through an rppd of about 40 kOhm (w 0.5 um, l 75 um) with
six 30 um cmim squares (8.1 pF) to vdd, a pole near 0.4 MHz with the core's diode in series. The capacitors go to
vdd, so the mirror's source-gate voltage does not follow a supply step above the pole. The beta multiplier's own
noise then reaches the tail only below the pole, well inside the loop bandwidth (4.0 to 4.6 MHz at ff). The mirror's
own noise and that of the diode in vco_core are not filtered. In the same hand-run tail deck the tail's noise at ff
falls to 1.25 nA/rtHz at 1 MHz and 0.75 nA/rtHz at 4 MHz, and by the summary by source xmo1 and the diode then give
43 % and 41 % of it at 4 MHz. A pole twice as low (l 150 um) gave 1.3059 ps at ff in the model bench (working copy
on 131198d) but put the tail mirror's gate 5.9 us after en at ss within 2 mV of its final level (a hand-run copy of
the model's timing deck), against the 6.554 us bias wait, so the 75 um length was kept.

The filter's charge passes through gp, so every output of the bias block now starts more slowly. The bias bench at
commit dfc96ce gives 90 % of ib_vco 1.9 to 3.1 us after en (startup_ns 2434, 3072 and 1890 at tt, ss and ff, against
5.4, 9.1 and 3.6 ns in the sign-off run of 6ae38a1), and reads the outputs at 10 us, where they equal the figures
before the change. A separate replica branch (a copy of xm1 and a diode of two xm3 units) to charge the filter kept
the other outputs fast, but the replica's drain sits at another voltage than xm1's, so ib_vco came out 4.6 % (tt)
and 9.8 % (ff) above the other outputs and its change over vdd ±5 % rose from 4.2 % to 6.2 to 7.1 % (bias bench on
the working copy), and it was not kept.

## 3. Figures

The table below compares the model bench before and after. "Before" is the model bench at commit e0c6192 (note "no
1/f^3 region in the oscillator's estimate") and, for the lock time, the sign-off run of 5d81373. "After" is one
`signoff sim` run a corner on commit 5cd6781.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| jitter_ps | 0.7489 | 0.5339 | 0.6758 | 0.5692 | 2.4517 | 1.4006 |
| jitter_oscillator_upconversion_ps | 0.627 | 0.3420 | 0.430 | 0.2295 | 2.429 | 1.3603 |
| pushing_mhz_per_ma | -14.51 | -14.51 | +9.90 | +9.90 | -57.50 | -57.50 |
| tail_flicker_corner_khz | 181.0 | 158.9 | 186.9 | 174.6 | 181.7 | 153.2 |
| oscillator_noise_1m_dbc | -93.0 | -99.1 | -97.2 | -102.9 | -80.1 | -85.7 |
| lock_time_us | 137.2 | 137.22 | 137.2 | 137.22 | 137.2 | 137.22 |
| bias_need_us | not in that table | 3.235 | not in that table | 4.199 | not in that table | 2.470 |

The pushing is unchanged, because the oscillator is. The lock time is unchanged, because the bias wait still covers
the bias block's start with the filter. The vco bench drives ib from a bench source of 20 uA and does not take the
bias block, so its netlist and rows are unchanged and it was not rerun.

## 4. Open points

At ff the jitter keeps 0.1 ps of margin. What is left of the tail's noise near the loop bandwidth comes from the 20
uA mirror itself (xmo1 and the diode), which a larger mirror current would lower as its square root, and from the
pushing, which is four to six times that of tt and ss at ff and was not lowered here.
