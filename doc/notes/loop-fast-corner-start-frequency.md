# Transistor run starts off lock at the fast corner

Seen in the sign-off run at ff: the loop bench's transistor run counted 33 oscillator cycles in one of its ten
reference cycles, with the whole IP at 5.0202 GHz and a phase error that drifted to -258 ps.

Cause. The start vtune comes from a tuning curve fitted to the oscillator's own bench, and the whole IP runs
24.6 MHz above that curve at ff (2.1 MHz at tt), with its other loads on the tank and the pump's hold divider
pulling vtune. A first pre-run now measures that offset and moves the start vtune, which brings tt to 5.0011 GHz,
but at ff it still leaves 20 MHz. The fitted curve is flat near the start point at ff, so the straight-line
correction moves vtune too little.

Fix still open. Repeat the offset pre-run until the frequency is within a few MHz, or fit the start vtune on the
whole IP itself. The row lock_count stays in signoff/pending until then.
