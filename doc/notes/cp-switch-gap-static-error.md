# cp: static phase error of 50 ps from a switch gap

The pfd_cp bench at tt first gave +22 fC of net charge per cycle at zero offset, a static phase error near -50 ps.
The detector's complementary outputs come from the flip-flop's Q_N, one inverter ahead of Q, so the up dump switch
turned off 47 ps before the up output switch turned on. In that gap the source charged psum toward vdd and spilled
the charge into vtune at turn-on. On the down side the same skew fell at the end of the pulse and went into the
dump node, so the two sides did not cancel.

The four switch drivers are now sized to turn their switch on fast and off slowly, so both switches of each pair
overlap on both edges. The net charge at zero offset fell to about -0.5 fC and the static error at tt to -1.6 ps.
