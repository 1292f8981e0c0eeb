# varactor: tap filter that lowered the tuning slope and held start-up errors

The varactor's taps now reach the sections through two RC stages (oscillator datasheet, section 3). Two versions
of the filter failed before the one that was kept, and the kept one first settled late at ss.

## Small capacitor at the output

The first version put 4 pF behind 400 kohm first and 1 pF behind 1.6 Mohm at the output. On the vco bench at tt
(commit 3bd58f9) every row held, but the slope deck read kvco_mid_mhz_per_v 95.6 and kvco_greatest_mhz_per_v 101.2
against 106.9 and 111.5 with the bare ladder, about 10 % low.

A vtune step moves the gates, and each section couples that step into its channel through its own capacitance
(about 90 fF for section 1 in inversion). The bare ladder returned that charge through a few kohm within a
nanosecond. Behind the filter it sat on the 1 pF output and left the channel following vtune by about 9 % of the
step for the filter's microseconds. The loop would see this as a gain about 10 % lower above 100 kHz than at DC,
a doublet that the model does not hold.

The two stages were swapped, so the 4 pF sits at the output and the pull is about 2 %. The vco bench at tt
(commit 799dd8e) then read 103.4 MHz/V in the middle and a slope spread of 1.247.

## Precharge charge left on the filter

With the swap, the first precharge (switches of 1 um by 0.5 um across each stage) left the 0.7 vdd tap 6 mV off
after turn-off, in a hand-run start-up deck of the varactor alone at tt. The filter's slow pole near 10 us kept it
more than 2 mV off at 12 us, a few tenths of a MHz of carrier during the band search. The channel charge of two
PMOS switches at 0.84 V came off onto the 1 pF middle node.

Each tap then got half-width switches, one from the tap to the middle node and one from the tap straight to the
output, with the output switch's well on the output. The taps were within 1 mV of their operating points 1.5 us
after the supply started to rise (tap_settle_us of the varactor bench, tt, commit 799dd8e), when the timer
released the switches.

## Slow precharge at ss

On the varactor bench at ss (commit 799dd8e) tap_settle_us read 9.77 us, past the logic's bias wait of 6.6 us,
while tt and ff read 1.5 and 1.28 us. At 125 C the half-width PMOS switch to the 0.7 vdd tap's 4 pF output left it
3 mV short when the timer released at 1.73 us, and the filter's slow pole then took about 8 us more. The three
switches to the outputs were widened to 1 um (commit 733eadb). Their charge at turn-off leaves the outputs about
0.7 mV off, and the bench now reads 1.26, 1.45 and 3.58 us at tt, ss and ff.
