# Loop bench: seeding the oscillator decks

Every oscillator read of the loop and model benches is settled (the frequency moves less than 1 MHz between the two
halves of the last 4 ns). A cold deck needs about 15 ns for that, so only the two band probes start cold. Every
other deck starts from the state of an earlier deck of the same bench, taken at a rising zero crossing of the tank,
with .ic on every net of the project's circuits and the operating point solving the rest. Three faults were met on
the way (tt unless stated).

The coil's own nodes are left free, and each tank node is set to vdd plus the drop that the snapshot shows across
the coil's series resistor, so that the operating point, which shorts the coil, gives it the snapshot's current.
That moves each tank node by about 50 mV. The varactor gates, tied to the tank through cmim, then started 0.12 V
apart and took about 7 ns to return to their bias, and the read at vtune 0.54 V moved 1.1 MHz. Every net that a
capacitor ties to a tank node is now moved with it, so each capacitor keeps its charge, and the gates start within
a few mV of their settled bias.

The probes started the gate supply from two node voltages only. The operating point then lifted vboost by 50 mV
above the gate supply's settled 2.371 V, and it relaxed by about 0.5 mV/ns through every later deck. The probes now
take the whole state of the gate supply deck at a whole number of reference periods, and every seeded deck starts
its reference in the phase that the state had, so the boost pump and the logic clock go on where they were.

The steep end of the tuning curve (vtune 0.3 V, about 380 MHz/V) still moved 1.3 MHz over the read after a step of
0.27 V from the band's read at vdd/2, settling with a time constant of about 2 ns. The curve is now read outward from
vdd/2, each point seeded from the nearest point already read (steps of 0.12 V), in decks of 8 ns.

At ff the cold probes still crept after 15 ns (5.324 to 5.332 GHz from 11 to 15 ns at code 12, with the swing
falling from 1.045 V to 1.027 V), and after three continuations of 8 ns they were still moving by 1.3 MHz over the
read, with the tank's common mode drifting with them. A read that has not settled now goes on in a deck of its own
from its last state, up to six times; at ff the probes settle after five continuations (about 55 ns in all), and
the band and curve decks, seeded from them, settle in their first deck. At tt and ss no continuation is needed.
