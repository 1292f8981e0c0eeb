# Loop inputs: tuning-curve reads that crept after a vtune step

With the three-section PMOS varactor the model bench at tt needed continuation decks for two of the six tuning-curve
points and for both cold band probes, and its inputs alone took about 700 s of CPU time. The curve point at 0.78 V,
seeded from the point at 0.66 V, still moved 1.35 to 1.45 MHz between the halves of every 4 ns read that ended
6.5, 7.2 or 8 ns into its deck.

A 24 ns copy of that deck showed the cause. The varactor's gates take vtune through 6 kohm and the tank through
315 fF, and the seed left them at the old point's level (0.668 V against 0.78 V). They relaxed with a time constant
of about 3 ns, and the carrier rose by 13 MHz, from 5.003 GHz in the first nanosecond to 5.016 GHz after 12 ns. The
tail mirror's gate, the tail node and vboost moved by less than 1 mV over the same time.

Every seed that changes vtune now moves both varactor gates by the step of vtune, on top of the move that keeps
their coupling capacitors charged. The gates are found from the varactor's subcircuit (the nets that its cmim
capacitors tie to the tank ports), so the seed follows the circuit. The curve decks are 6.5 ns instead of 8 ns,
and at tt all six points settle in their first deck. The same move is made in the whole-IP start decks, where
the secant steps vtune.

The band search now starts from one cold probe at the logic's reset band (code 32), read over 20 ns, instead of
two probes of 15 ns at codes 12 and 52. The first estimate takes a guessed step of 15 MHz a code, and the seeded
reads of the estimate and its neighbours correct it. At tt the probe settles in its first deck and the search
reads codes 34 to 37.
