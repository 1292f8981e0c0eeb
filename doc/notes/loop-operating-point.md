# Loop transistor run: operating point of the whole IP

The first operating point of the whole IP (loop bench, transistor run, tt) failed dynamic and true gmin
stepping and was found only by source stepping, which took about 90 s of CPU time in each of three runs. At ff
(-40 C) it failed outright ("trouble with node ref"), because the dynamic nodes of the TSPC stages float while
their clocks rest and no junction leaks enough to tie them. A leak on every node (gmin 1e-10, rshunt 1e9) mended
ff but stopped source stepping at tt and ss, so the leak was chosen by corner, and the divider deck at ss found no
operating point at all.

Every deck of the loop and model benches now runs with the same options (trap integration and nothing else).
Each deck of the whole IP starts from a state: the first start deck from the settled oscillator group of the same
bench, mapped onto the IP's nets, with the four feedback TSPC stages and the count stage that the group lacks set
at rest (state 0, their first and second stages at the levels that their clock level gives), and every later deck
from the state of the deck before, the kit cells' internal nets included. The operating point then only solves
the nets that the state leaves free.

The first start deck at tt still falls back to source stepping (about 200 s of its 296 s), because the pump, the
detector, the output selector and the calibration path start without a state. Every later deck finds its
operating point directly.
