# pfd_cp: oscillator gain read at a fixed band code

The first pfd_cp bench read Kvco from the oscillator at band code 52 at every corner. At ss the nominal run read
4.63 GHz and 16 MHz/V, and every mismatch sample failed in that step. At tt and ff the gain also came from a
carrier away from 5 GHz. The code that gives 5 GHz moves with the corner, with mismatch and with every change to
the tank (40, 29 and 47 at tt, ss and ff in one oscillator run, 37, 26 and 38 after a later change).

The bench now searches for the band code itself. Each step is one oscillator copy at vtune vdd/2, kicked near its
settled swing and run for 1.8 ns, with the frequency read after 0.6 ns. The kick matters because the frequency
follows the swing while it settles. A secant on 1/f^2, which is close to linear in the code, picks the next code,
and the search stops when it repeats a code or after five runs. The code nearest 5 GHz is kept, and Kvco comes
from one more run 0.2 V higher in the window. A run whose swing does not hold after the kick stops the bench with
an error (checked with the oscillator's bias cut to 1 uA).
