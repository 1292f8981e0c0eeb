# Supply tone: spur rows missed at 1, 10 and 30 MHz

The model bench at tt (commit b44f7ba) stepped one copy's vdd by 20 mV and read a static pushing of -50.6 MHz/V
(-189.6 MHz/V 1 ns after the step, -24.0 MHz/V at 5 ns, -29.7 MHz/V at 20 ns). The transfer of that step response
is 49.8, 23.2 and 69.8 MHz/V at 1, 10 and 30 MHz, and with the loop's error transfer a 10 mV tone gives sidebands
of -18.2, -37.6 and -38.5 dBc against the -40 dBc rows.

Most of the static part comes through the varactor. Its channels follow vdd through the tap ladder (7.9, 13.9 and
20.0 mV of a 20 mV step), while its gates follow vtune, which the loop holds. At 1 MHz the loop takes off only
about 9 dB, so the -40 dBc row allows about 4 to 5.6 MHz/V in all. The fix is the one planned: the taps from a
quiet reference or a filter well below the loop bandwidth, precharged at start-up. The fast part of the response
(about -290 MHz/V in the first nanosecond, settling to -24 MHz/V within 5 ns) sets the 30 MHz sideband, which
the loop does not touch. It comes from the tank's common mode and the bias paths that follow vdd directly, and
must be lowered at its cause as well. The rows stay as they are and fail until then.
