# model: low-frequency noise of the oscillator overstated by a bound

The first estimate of the oscillator's low-frequency noise took the mean over the cycle of |h(x)| times the root
of the low-frequency density at each bias point, an upper bound that ignores the sign of each device's share. At
tt (model bench, hand-written loop inputs) it gave -79 dBc/Hz at 1 MHz and 3.0 ps of integrated jitter, nearly all
of it from the oscillator.

With the tank held away from its crossing, the tail's low-frequency noise (13 nA/rtHz at 1 kHz, the bias block's
noise mirrored 1:200 and the tail's own) flows almost wholly into one side, so it appears as a differential
current whose sign follows the waveform. The impulse sensitivity changes sign with the waveform as well, and the
product of the two averages out over a symmetric cycle. The bound kept both magnitudes and so counted the tail's
noise as if it were converted fully.

The estimate now follows Hajimiri and Lee: the effective sensitivity is h(x) times a noise modulating function
taken from the white density at each bias point, and low-frequency noise is converted through the mean of that
product. At tt the oscillator gives -104.8 dBc/Hz at 1 MHz and 0.18 ps of the 0.49 ps integrated. Upconversion
through the common mode and the varactor's amplitude dependence is not part of this estimate.
