# vco: bench CPU time above the sign-off budget

The vco bench took about 30 CPU minutes a corner against the 12 that CI can give it (150 CPU minutes over three
corners for the whole sign-off). Nearly all of it went into the two sweep decks of 505.5 ns each and the slope deck
of 132 ns.

## Where the time goes

ngspice's own statistics (rusage) of the tt sweep deck over its first 100 ns show every time point at the 4 ps
maximum step (25 086 accepted, 1 rejected), so truncation error never shortens the step and rejected steps cost
nothing. A step takes 3.5 Newton iterations at tt, 3.05 at ss and 3.65 at ff. Of the analysis time 83 % is device
load, 9 % factoring and 3 % solving. The copy holds 213 OSDI instances (173 PSP103 and 40 r3_cmc) in 1550
equations. A reltol of 1e-2 still leaves 3.2 iterations a step, so the iterations are not set by the tolerances.

The static parts weigh heavily. Without bank_cc and bank_ct (a measurement only, 10 ns at tt) the same deck runs
in 8.9 s instead of 16.9 s, although both banks hold code 0 through the whole sweep. Their 63 PSP103 instances
and 14 rppd carry about 7 internal equations each.

The cost per simulated nanosecond also depends on the machine's load. The same 40 ns deck ran at 1.56 CPU seconds
per nanosecond on a lightly loaded machine and at 2.15 with every core busy.

## Attempts

Each change was checked against the settle check and timed against the committed deck in the same batch (first
40 ns of the tt low-end sweep, both decks at once).

| Attempt | Change | Effect |
|---|---|---|
| 1 | save only the tank, the tail node and the stressed terminal nodes instead of every node, one kit inverter for the seven static bCC and bCT inputs | 85.5 to 77.0 CPU s (-10 %) |
| 2 | reltol 3e-3 | 77.0 to 74.5 CPU s (-3 %), 6 % fewer iterations, a settled read moved by 5 kHz |
| 3 | holds after a step of bits 0, 1 and 2 cut from 3, 4 and 5.5 ns to 2.5, 3.5 and 4.5 ns | sweep deck 505.5 to 477.5 ns |
| 4 | bit 2 back to 5.5 ns | sweep deck 484.5 ns |
| 5 | slope deck starts with the tail node set to the sweep's settled average at its code, first slot 60 to 16 ns | slope deck 132 to 88 ns, first read unsettled at ss (1.49 MHz) |
| 6 | first slot of the seeded slope deck 24 ns | slope deck 96 ns |

The holds of attempt 3 came from the first 110 ns of an ss sweep with the earlier varactor widths, where the settle
check's drift after a hold of 2.5 ns was at most 0.36 MHz for bit 0, 0.37 MHz after 3.5 ns for bit 1 and 0.11 MHz
after 4 ns for bit 2. The whole ss sweep with these holds and the present varactor passed, but one step of bit 2
(code 26 to 30) left 0.79 MHz, so bit 2 is back at 5.5 ns. Over that run the largest drift was 0.38 MHz for bit 0
and 0.45 MHz for bit 1. Bits 3 to 5 keep their holds.

Attempt 5 removes the slow start. As the swing grows, the tail node rises by about 35 mV at ff and couples into the
tail mirror's gate node, which recovers in about 17 ns, and the frequency drifts by 95 MHz over the first 55 ns.
With the tail node set by .ic to its oscillating average the gate node stays at its operating point, and the
frequency is within 1.5 MHz of its final value 3.5 ns after the kick. At ss the first read of that deck still
failed, because the divider leaves its balanced operating point about 12 ns after the kick and moves the carrier by
about 1.5 MHz. In the seeded ss deck every read ending 21 ns or more after the kick moves less than 0.02 MHz, so the first slot
is 24 ns.

The changes below were considered and not taken.

- A reltol of 1e-2 saves 9.5 % of the iterations but moves a read by 0.11 MHz, against 5 kHz at 3e-3.
- A maximum step above 4 ps gives fewer than 50 steps a cycle at the top of the band.
- Splitting the codes over more decks lowers the wall time only, since every deck adds a cold start.
- Stepping each code through both window ends in one deck replaces code steps by vtune steps, which need about
  8 ns each for the varactor's gates.
- The sweep decks cannot be seeded like the slope deck, because nothing of the bench has run before them. A seed
  extrapolated from a short cold start would save at most 28 ns a deck.

## Result

The 119 settled reads of 4 ns (56 codes at both window ends and 7 slope points) alone take 476 ns, about 13 CPU
minutes at 1.6 CPU seconds per nanosecond, so the bench cannot reach 12 CPU minutes a corner with this oscillator
copy, however the holds are cut. With every change above, whole runs of the bench on a fully loaded machine took
33 CPU minutes at tt (sweep decks 884 and 895 s, slope deck 167 s, 18.0 minutes of wall time), 29 CPU minutes at ss
(761 and 782 s, 152 s, 15.9 minutes) and 32 CPU minutes at ff (859 and 832 s, 173 s, 17.7 minutes). An earlier tt
run with attempts 1, 2, 3 and 5 took 29 CPU minutes in 15.7 minutes, on a machine less loaded, so these figures
vary by about 15 % with the load. The bench entry allows 30 minutes of wall time a run.

The next step is a lighter oscillator copy. The seven static bits of bank_cc and bank_ct cost about half of each
step, so bank drivers with fewer PSP103 instances a bit would lower every oscillator bench, the pump and loop
benches included.
