# model: impulse sensitivity scattered by the kicks' own swing response

The first impulse-sensitivity deck (model bench, tt, hand-written loop inputs) kicked the oscillator 24 times
with +3 fC, two cycles apart. Where kicks from the start and the end of the run landed at neighbouring phases
(2.2 to 3.0 rad), their sensitivities differed by up to 0.4e12 rad/C on a peak of 2.1e12, so the curve zig-zagged.

Each kick also moves the swing, and the swing relaxes with a time constant of several nanoseconds, far longer
than the two cycles before the next kick. The swing's response to kicks of one sign builds up over the run and
turns into phase through the tank's amplitude-to-phase conversion, so later kicks read a different shift. The
carrier also still drifted by 0.6 % over the first 8 ns, so phases converted with one fixed period were bunched.

The kicks now alternate in sign, so the swing's responses cancel over the run, and each kick's phase and shift
are read with the period of the cycle that holds it. The curve is then smooth and close to a cosine (peak
2.4e12 rad/C at tt), and the estimate of the oscillator at 1 MHz moved by less than 1 dB. A test on two
synthetic sines with known phase jumps of alternating sign holds the sign and the scale.
