# cal_amp: gain short of six from the replica node

The amplifier is a two-stage opamp in a non-inverting loop whose lower feedback resistor returns to a replica
of the peak detector at rest. With five 20 kohm units above one unit below, the first DC run at tt gave a gain
of 5.2 instead of 6.

The replica node is the source of a follower at 5 uA, about 9 kohm, and it sits in series with the lower unit.
The replica now runs at twice the detector current (twice the width, half the bleed), which lowers that
impedance to about 4.5 kohm, and the upper string has six units. The gain reads 5.97 at tt, 5.81 at ss and
6.10 at ff.

In the same bench the ideal 20 uA source into ib pushed the ib node far above vdd once en fell, and the supply
current read negative. The bench now feeds ib from a PMOS mirror on vdd, which stops at vdd as the bias block
does.
