# vco: the carrier's temperature slope and its cause

The carrier falls by about 1 MHz/K at every corner, several times the pump's 60 MHz window over −40 to 125 °C.
The varactor was the first suspect, because its PMOS threshold moves with temperature. It is not the cause: the
cross-coupled pair and the temperature coefficient of the tail current set nearly all of the slope.

## Runs

Hand-run decks of the oscillator group as the model bench builds it (vco with the bias block, div_cml, cal_buf,
peak_det and the boost clocked from the reference through div_tspc), with vtune from a source, at the corner's
process, vdd and coil Q and at the last sign-off run's lock band and vtune (bCC 0, bCT 1). Circuits of commit
62e7963. Each deck starts cold with the tank kicked 50 mV apart and runs 60 ns (trap, 4 ps steps). The carrier is
read over the last 4 ns, and every read passed both checks: less than 1 MHz between the halves of the read (all
within 0.08 MHz) and less than 1 MHz against the read ending 16 ns earlier. At tt 27 °C a 150 ns copy moved by
0.2 MHz from 14 to 144 ns, so the varactor's body network was not seeded.

A block is held at 27 °C by giving each of its MOS devices and rppd resistors trise = 27 − T (the kit's subcircuits
pass it to PSP's dta and to the resistor model), while the rest of the group runs at T. A block's share is the
whole slope less the slope with that block held. cap_cmim has no temperature input, and its TC1 of 3.6 ppm/K is
the only temperature dependence left when every block is held (−0.004 MHz/K).

## Cause

The table below gives the slope and the shares at tt, and at ss and ff for the two largest.

| Block held at 27 °C | tt (MHz/K) | ss (MHz/K) | ff (MHz/K) |
|---|---|---|---|
| none (slope) | −1.114 | −0.996 | −1.094 |
| share of the pair (xm1, xm2) | −0.780 | −1.120 | −0.389 |
| share of the bias block | −0.278 | +0.211 | −0.887 |
| share of the tail mirror (xbias, xtail) | +0.062 | | |
| share of bank_cd | −0.040 | | |
| share of the varactor | −0.039 | | |
| share of div_cml | +0.010 | | |
| share of bank_cc and bank_ct | −0.007 | | |
| share of the boost and its clock divider | 0.000 | | |
| share of cal_buf and peak_det | 0.000 | | |
| pair and bias block held together | −1.106 | | |
| every block held | −1.110 | | |

The pair and the bias block together account for −1.106 of −1.114 MHz/K at tt. The bias block's beta multiplier
raises ib_vco with temperature, and the tail current pushes the carrier by a corner-dependent amount, so its share
changes sign between ss and ff, while the pair's own devices take the rest. Two copies of the pair at tt bound its
mechanism. With its junctions removed (as, ad, ps, pd near zero) the slope is −1.233 MHz/K at a carrier 82 MHz
higher, so the junctions are not the cause. At 120 um a side instead of 150 um the slope is −1.010 MHz/K at a
carrier 173 MHz higher, only 10 % less for a fifth less gate. The pair's gate charge under the swing, which grows
as its overdrive rises with temperature at a fixed current, is the likely mechanism, but it was not isolated further.

## What can be changed

No circuit was changed. The pair sets the start-up margin, so a narrower pair buys little slope at the margin's
cost. The tail current's temperature coefficient comes from bias.sp. With it flat (the bias block held at 27 °C)
the slope at tt is −0.836 MHz/K, and a current falling with temperature would cancel part of the pair's share as
well, at the cost of current and margin at ss 125 °C, where the tail already sits at 0.17 V. The varactor's taps
cannot carry the correction: the tuning slope at the lock point is 110 MHz/V (vtune 0.656 to 0.706 V at tt 27 °C),
so taps falling by 10.1 mV/K each would be needed, 1.67 V over the range. Taps falling by 0.35 mV/K each would
cancel the varactor's own share.

## Hazard met

At tt −40 °C the operating point of the group does not converge (gmin and source stepping both fail), and the
boost block alone fails the same way at that point. Nodesets on its doubler's nodes and a larger gmin did not help.
.options rshunt=1e12 did, and every deck above uses it at every temperature. Which node of the boost leaves the
solver without a solution was not found. The sign-off corners run tt at 27 °C only, so no bench had met it.
