# bank_cd: double step at the major carry

The unit run of the vco bench (tt) gave the step of each bank_cd bit alone. Per unit, bit 0 added 4.1 fF and bit 5
added 6.3 fF, so the step from code 31 to code 32 was about two codes wide (1.04 LSB of DNL). With a varactor range
near 40 MHz and a code near 15 MHz, that single carry took most of the overlap.

Two loads did not scale with the bit weight. The LSB switch is a single finger, and the kit's junction estimate
for one finger gives each terminal a full outer diffusion, about 75 % more junction per unit than the shared
diffusions of the 32-finger switch of bit 5. The midpoint bias resistors are scaled in length only, so the LSB
carried an 87 um resistor whose body put about 2 fF on each midpoint, against a few hundredths of a femtofarad
per unit on bit 5. Both raised the off capacitance of the small bits and shrank their steps.

Every switch now has its diffusion areas and perimeters given as 2.7 pm2 and 15 um per unit, the midpoint wire
estimates are 0.1 fF per unit, and bits 0 and 1 take the 21.8 um resistor of bit 2. The bank_cd bench now prints
carry_dnl_lsb, the worst step at a major carry against the mean unit. It fell from 1.04 to 0.71 at tt, with the
on/off ratio kept at 2.7. The rest is the LSB's own resistor and switch edges.

A version with m copies of one unit switch read a DNL of 0.46 but moved the common-mode resonance down by 1.4 GHz.
The kit's transistor is a subcircuit that passes m into the model as well, so the switch of bit 5 was simulated
far larger than drawn. The switches carry no m.
