# Band overlap at the slow corner

The band_overlap row (adjacent codes sharing at least a quarter of the varactor range) is missed at ss after
three recorded attempts, each on the vco bench at ss on the schematic.

| Attempt | Change | Overlap at ss | Worst pair |
|---|---|---|---|
| 1 | first cut: varactor 54 um behind 300 fF, bank_cd switch diffusions left to the kit | -7.32 | frequency unsettled after each code step |
| 2 | switch diffusions scaled with the bit weight (carry step 1.04 to 0.66 LSB), varactor 80 um behind 440 fF, each code kicked from its own operating point | -0.082 | 31 to 32 |
| 3 | varactor 120 um behind 670 fF | 0.080 | 31 to 32 |

Cause. At ss the window is only 0.3 V to 0.84 V, the tank swing is 0.14 V with a start-up margin of 1.1, and the
varactor moves the carrier by about half as much as at tt (Kvco 54 MHz/V at the 5 GHz code against about
90 MHz/V at tt). The binary bank's major carries (31 to 32, 47 to 48, 15 to 16) step by up to 26 MHz, more than
the 16 MHz mean code step. Attempt 3 also lowered f_high at ss from 5.33 GHz to 5.21 GHz, so more fixed varactor
capacitance is close to costing the tuning_high row.

Fix still open. The carries can be removed by thermometer-coding the upper bits of bank_cd, and the ss swing needs
about twice the tail current or a higher coil Q. Both change the oscillator's budget and stay for later work.
The row stays in signoff/pending with its best figure, 0.080 at ss.
