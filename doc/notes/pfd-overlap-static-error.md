# pfd: long overlap pulse widened the static phase error

With a delay cell in the reset path, both pump pulses stayed on for about 500 ps at tt (700 ps at ss), and the
static phase error of the pfd_cp bench spread from -33.5 to +41.5 ps over ten mismatch samples at tt, with a
sigma near 25 ps around a mean near zero. Within each pulse the down current starts about 70 ps ahead of the up
current, because the down output switch is driven from the flip-flop's Q_N, and the up current makes this back
at the end of the pulse. The static error is the small difference of these large skews and of the two currents
over the whole overlap, so every picosecond of overlap adds mismatch charge.

The delay cell was removed, and the NAND drives both resets directly. The flip-flops' own reset-to-output time
still holds both outputs for 362 ps at tt (510 ps at ss, 266 ps at ff), and the pfd bench gives a gain between
0.96 and 1.26 at offsets of 5 ps and 20 ps at every corner, so no dead zone opens. The sigma at tt fell to about
16 ps. The down output switch's turn-on driver was narrowed from 12 um to 10.5 um to centre the samples, which
sit a few ps above the nominal.
