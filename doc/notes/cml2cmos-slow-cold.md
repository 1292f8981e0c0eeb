# cml2cmos: no clean toggling at ss and -40 C

The cml2cmos bench run at ss with the temperature moved to -40 C (1.14 V, slow devices) gave toggles_ok = 0. At
2.5 GHz with 0.2 V peak per side the output held high for 2.3 ns after start and then showed high pulses shrinking
from 290 ps to 219 ps over the next 4 ns, so the steady duty cycle was 0.55. At 2.85 GHz it missed cycles within the
bench's window. With 0.4 V peak per side it toggled with a duty cycle of 0.505. The ss corner at 125 C, tt and ff
all pass.

Cold slow devices give the self-biased first inverter little gain at its trip point, so its output does not reach
the rails and the second inverter, which is not self-biased, slices it off centre. The input bias also settles
slowly through the 40 kohm feedback resistor.

Two changes were tried in hand-run decks. A self-biased, AC-coupled second stage with 20 kohm feedback centred the
duty cycle (0.504 to 0.515 at ss, tt and ff) but left only 0.2 to 0.9 V of output swing at ss and -40 C. Adding a
third inverter restored the swing at 2.5 GHz but still gave a duty cycle of 0.56 to 0.64 at 2.85 GHz. The block is
left as it was, and the crossing stays open.
