# model: no 1/f^3 region in the oscillator's estimate

The oscillator's estimate took only the impulse sensitivity and the differential noise at the cycle's bias points.
In the sign-off run of commit 5d81373 (model bench, ss) it fell 20.5 dB a decade from -108.1 dBc/Hz at 1 MHz to
-87.6 dBc/Hz at 100 kHz, with no 1/f^3 region. Each kick's shift is read within two cycles, so the estimate leaves
out what the tail's low-frequency noise does through the swing, the common mode and the varactor's amplitude
dependence, which settle over nanoseconds. The sensitivity's own low-frequency term converts the tail's
differential share through the mean of h alpha, which nearly cancels over a symmetric cycle (note "low-frequency
noise of the oscillator overstated by a bound").

The model bench now measures the pushing by the tail current. Two copies of the oscillator with their loads start
from the start-up deck's settled state, with the tail mirror's gate moved 4 mV up in one and down in the other
through a bench source at the gate's settled mean (1 kOhm). Each carrier is read settled over the last 4 ns of 18
ns, and their difference, from which the drift common to both drops out, must move less than a tenth of itself over
that read. The tail current is the mean of the coil's currents at its tap over the same cycles. The tail's current
noise comes from .noise of the bias block, the tail mirror and the tail device at the tail's mean, split into its
1/f sources and the rest by the run's summary by source. The estimate adds L(f) = Kpush^2 S_I(f) / (2 f^2). The
varactor alone, driven at each copy's settled swing, gives the varactor's part of the pushing, which is printed as
a share and not added.

The table below gives the figures at each corner, from the model bench at commit e0c6192 (one `signoff sim` run a
corner). "Before" is the sign-off run of 5d81373. L is the free-running oscillator's phase noise, "alone" from the
impulse sensitivity without the upconversion. The split of the upconversion's jitter into the tail's 1/f part and
the rest is read with the model's own functions from the same runs' model_upconversion.json.

| Figure | tt | ss | ff |
|---|---|---|---|
| tail current | 4.542 mA | 4.390 mA | 5.237 mA |
| tail current step between the copies | 0.396 mA | 0.265 mA | 0.502 mA |
| pushing | -14.51 MHz/mA | +9.90 MHz/mA | -57.50 MHz/mA |
| varactor's part of it | +0.45 MHz/mA (-3.1 %) | +0.81 MHz/mA (8.2 %) | +0.72 MHz/mA (-1.2 %) |
| tail's 1/f corner | 181.0 kHz | 186.9 kHz | 181.7 kHz |
| L at 100 kHz, alone / with | -91.6 / -68.7 dBc/Hz | -87.6 / -73.0 dBc/Hz | -93.5 / -56.0 dBc/Hz |
| L at 1 MHz, alone / with | -111.8 / -93.0 dBc/Hz | -108.1 / -97.2 dBc/Hz | -114.1 / -80.1 dBc/Hz |
| oscillator's jitter share, before / after | 0.0985 / 0.6344 ps | 0.1643 / 0.4600 ps | 0.0681 / 2.4298 ps |
| upconversion alone, its 1/f part, the rest | 0.627, 0.238, 0.579 ps | 0.430, 0.176, 0.392 ps | 2.429, 0.871, 2.267 ps |
| integrated jitter, before / after | 0.5575 / 0.7489 ps | 0.6929 / 0.6758 ps | 0.4537 / 2.4517 ps |

The estimate now carries a 1/f^3 region below the tail's 1/f corner near 185 kHz. Most of the upconverted jitter
comes from the tail's white part. By the tail deck's summary by source (tt and ff alike), the bias block's white
noise, mirrored 1:200 into the tail, is 80 % of the tail's current noise at 1 MHz and 34 % at 100 kHz. Below its
corner the 1/f noise comes from the bias block (66 % at 1 kHz) and the tail mirror's diode (33 %), and the tail
device itself adds less than 2 % at any frequency. At ss the jitter stays within the specification's 1.5 ps,
because the pump's share fell by more than the oscillator's rose (note "pump flicker scaled by the duty"). At ff
the pushing is four to six times that of the other corners, and the estimate reads 2.45 ps, which the
specification's row does not judge (it holds the slow corner alone) but which is past its limit. The pushing
changes sign between tt and ss, so it passes through zero between those operating points, and the varactor's part
of it is small at every corner.

Lowering the tail's noise (a filter between the tail mirror's diode and the tail's gate) or the pushing at its
cause belongs to the oscillator and the bias block and was not done here. The pushing is read at calibration pair
0, as the loop inputs give it, and not at the calibrated pair.
