# Model bench: no operating point for the oscillator group at -40 C with the typical models

The first deck of the oscillator group at -40 C on the typical models stopped before its transient. Dynamic and
true gmin stepping and source stepping all failed, and the transient operating point ended with "timestep too
small" and trouble at the reference node. The same deck at 27 C and at 125 C found its operating point at once,
and the same deck without the start-up's seed (.ic removed) failed at -40 C as well, so the seed was not the cause.
The fast corner's own decks run at -40 C with the fast models and converge.

With .options rshunt=1e12 (1 Tohm from every node to ground) the operating point converged at -40 C and the 24 ns
run settled in its first 4 ns at 5.0663 GHz (hand-run copy of the model bench's deck on the loop inputs of the
model bench at tt, commit 62e7963). The shunt draws 1 pA at 1 V, far below any bias current of the group, and every
deck of the oscillator group at another temperature or band code takes it, so the three carriers of the
temperature slope are read alike.
