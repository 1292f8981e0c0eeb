# Supply tone: spur rows missed at 1, 10 and 30 MHz

The model bench at tt (commit b44f7ba) stepped one copy's vdd by 20 mV and read a static pushing of -50.6 MHz/V
(-189.6 MHz/V 1 ns after the step, -24.0 MHz/V at 5 ns, -29.7 MHz/V at 20 ns). The transfer of that step response
is 49.8, 23.2 and 69.8 MHz/V at 1, 10 and 30 MHz, and with the loop's error transfer a 10 mV tone gives sidebands
of -18.2, -37.6 and -38.5 dBc against the -40 dBc rows.

The design review (DR-24) traced nearly all of the static pushing to the varactor's tap ladder off vdd, and this
deck's hand-run copy showed the channels following vdd through it (7.9, 13.9 and 20.0 mV of the 20 mV step) while
the gates follow vtune. Neither run separated the paths. At 1 MHz the loop takes off only
about 6 dB (|1/(1+G)| of 0.49 at the least Kvco), so the -40 dBc row allows about 4.0 MHz/V in all at tt. The planned fix is the taps from a quiet reference or a filter well below the loop
bandwidth, precharged at start-up. The fast part of the response (-288, -91 and -39 MHz/V in the first three
1 ns windows, -24 MHz/V by 5 ns) sets most of the 30 MHz sideband, where the loop takes off nothing. With those
three windows held at the fourth's value the same transform gives 19.0 instead of 69.8 MHz/V at 30 MHz, so that
path must be found and lowered as well. The rows stay as they are and fail until then.

## With the taps filtered

The varactor's taps now reach their sections through two RC stages near 100 kHz (oscillator datasheet, section 3).
The sign-off run of commit baea59f reads the static pushing as +45.4, +118.1 and -52.1 MHz/V at tt, ss and ff, and
the sidebands of a 10 mV tone as -18.6, -11.1 and -18.4 dBc at 1 MHz, -28.1, -21.4 and -22.2 dBc at 10 MHz and
-36.5, -29.8 and -24.2 dBc at 30 MHz. The ladder had partly cancelled the tank's own positive pushing at tt and ss,
so those corners read worse than before. The tank's common mode through the coil's centre tap, the banks' midpoints,
the bias block and the boost carry what is left (budget by path in the oscillator datasheet, section 9), and the rows
need a regulated oscillator supply (note on the supply tones).
