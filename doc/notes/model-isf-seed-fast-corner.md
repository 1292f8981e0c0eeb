# model: kicked copies not settled at the fast corner

At ff (model bench's decks, hand-written loop inputs) the impulse-sensitivity deck stops with "the copies run at
4.890 GHz before the kicks, the settled read gave 4.947 GHz". The two copies start at the start-up deck's
settled swing (0.49 V a side), seeded by holding the tank at vdd plus and minus the swing over coil_q, which
sets the coil's current at the crossing. They start at 0.57 V instead and relax to 0.49 V with a time constant
of about 10 ns, and the carrier rises with the falling swing, so 6 ns of settling leaves them 1.2 % low.

The held tank also steers the whole tail current through one half of the coil, so the coil's current at the
start is the seed's share plus half the tail current (5.2 mA at ff), about 16 % too much. Handing the start-up's
level of the tail mirror's gate and the varactor's gates to the copies did not change the figure, so the excess
is in the tank's own energy. At tt and ss the tail current is smaller against the seed and the check passes.

Still open: the seed should subtract half the tail current times the coil's series resistance, or the copies
should settle for about 20 ns (about 90 CPU-seconds more). The check stays, so the ff run fails rather than read
the sensitivity on a swing 16 % above its settled value.
