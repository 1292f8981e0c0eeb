# cml2cmos: cross-coupled pair latched at ss

The first cml2cmos held two self-biased inverters, one on each input, with a cross-coupled pair of inverters at a
third of their size between the two first-stage outputs. Driven by div_cml at 5 GHz with 0.25 V peak per side in a
hand-run deck, the output toggled at tt and ff but missed most cycles at ss (clock period 340 ps to 1.7 ns instead of
400 ps). The first-stage output only reached 0.7 V.

Moving the pair to the second-stage outputs toggled at 5 GHz, but still failed at ss at 5.7 GHz on the tank side
(2.85 GHz out), even with the pair at 0.4/0.2 um.

The first stages are driven by about 0.35 V of swing around their trip point, so their drive is weak. A full-swing
cross-coupled pair overpowers them and acts as a latch that the input can flip only late, or not at all, when the
devices are slow.

The cross-coupled pair was removed. Only inp is converted, and the inn side keeps its coupling capacitor and two
inverters as a matching load for the divider. Duty cycle rests on the self-biased trip point and stays between 0.507
and 0.526 (cml2cmos bench at every corner, fbchain at tt). The converter toggles up to 4.5 GHz at ss with 0.2 V peak
per side.
