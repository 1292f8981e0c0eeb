# model: kicked copies parted by their dividers

With the copies seeded from the start-up's state (model bench's decks, tt, stand-in loop inputs), the
impulse-sensitivity deck stopped with "the copies differ by 3.441e-14 s before the first kick, against 2.405e-13 s
a kick". The copies agreed to 0.01 fs for the first 1.2 ns and then drifted 34 fs apart over the next 1.6 ns.

Each copy's div_cml started from the operating point with its latches balanced, because the held tank gives them
no state. Rounding grew the imbalance from 1e-11 V to a full swing in about 1 ns, and the two dividers resolved at
different moments. Both ended in the same phase, but their different transients moved the copies' phases apart.

The divider's four latch outputs are now held at their values at the start-up's last falling crossing, and its
inputs, like the varactor's gates, keep the mean voltage across their coupling capacitors. Both copies then start
with the divider in a definite state.
