# Loop transistor run: operating point of the whole IP

The first operating point of the whole IP (loop bench, transistor run, tt) failed dynamic and true gmin
stepping and was found only by source stepping, which took about 90 s of CPU time in each of three runs.

The pre-run and the two main runs start from the same state (reference low, hold on, the same initial
conditions), so the operating point of the pre-run is now handed to the main runs as node guesses. Their
operating points then converge without stepping.

At ff (-40 C) the operating point of the pre-run failed outright: gmin and source stepping both gave up and the
transient stopped at its first point ("trouble with node ref"). The dynamic nodes of the TSPC stages float while
their clocks rest, and at -40 C no junction leaks enough to tie them. With gmin at 1e-10 and rshunt at 1e9 ohm on
every node the operating point converges after dynamic gmin stepping. At 1 nA/V the shunt moves vtune by far less
than the pump's ripple.

At ss (125 C) the first feedback edge came only at 10.18 ns, after the end of start-up, so no earlier edge had set
the detector's state and the bench stopped. The loop now closes one reference period later in that case.
