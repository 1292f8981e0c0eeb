# pfd_cp: static points in one session

A sample run of the pfd_cp bench reads the static phase error at 0.3 V, vdd/2 and vdd - 0.3 V. With one deck a
point it took 45 to 48 CPU-s. One such deck of the current pump at tt spends 2.4 s expanding the netlist, 2.6 s on
the operating point and 13.5 s on the transient (593 accepted steps at 4.4 iterations each, 88 % of it in device
evaluation). The operating point always ends in gmin stepping, after a plain Newton attempt that fails.

The three points now run in one ngspice session. C1's node is held by a voltage source (vzero) instead of an
initial condition on vtune, and each point moves that source and runs its own transient. C1 moves by less than
1 mV in the two cycles read, and at tt the three reads agree with one deck a point within 0.01 ps. The netlist is
expanded once, and the pump's mismatch stays the same for the three points, since it is drawn per instance when
the netlist is read. The plain Newton attempt is skipped (noopiter), which left the charges of sample 1 unchanged
to every digit printed. By hand, one session of sample 1 took 40.6 CPU-s with the plain attempt and 35.1 CPU-s
without it, against about 53 CPU-s for three decks of the same pump. The lock point of a nominal run is read the
same way in a deck of its own, because it is known only after the oscillator's curve.

The other ways were measured and not taken.

| Change | Result |
|---|---|
| three instances side by side in one deck | each instance draws its own mismatch, so a sample would read three different pumps |
| one transient stepping vtune through the three points | the replica loop needs about 10 ns to settle to 5 % after a step and about 30 ns to the 0.1 % that 1 ps of static error needs, more than an operating point costs |
| largest step 100 ps or 200 ps instead of 50 ps | static error moved by up to 9 ps (steps of 20 ps and 10 ps agree with 50 ps within 0.8 ps) |
| trtol 10 | static error moved by 0.4 to 0.6 ps |

CPU figures of one deck vary by about 20 % with the load on the machine. The same sample deck read 51.8 CPU-s in a
bench run beside other work and 40.6 CPU-s by hand later.

With the current pump the bench gave the CPU figures below. The two tt runs used the same decks, and the
oscillator decks alone reported 175 s of analysis time in the first and 231 s in the second.

| Run | CPU (s) |
|---|---|
| ten samples at tt, one session each | 34.3 to 45.0 |
| nominal tt, with the plain Newton attempt | 290.8 |
| nominal tt | 379.6 |
| nominal ss | 294.6 |
| nominal ff | 433.2 |

A nominal run stays above the others because of the oscillator decks (cold band deck, its continuations at ff, and
four curve decks of 8 ns). Of the pump's own decks at tt, rerun by hand two at a time, the three window
points took 45.9 CPU-s, the lock point 13.1, the spur deck 25.8, the gate supply 8.2 and the match deck 4.2. A
spur deck held to a 50 ps step read the same spur within 0.2 dB and was not cheaper.
