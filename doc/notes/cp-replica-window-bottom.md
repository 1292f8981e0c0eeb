# cp: replica offset at the bottom of the window

Near vtune = 0.3 V only the amplifier's PMOS pair conducts, and its output device had its drain on pbias (about
0.7 V) while its source sat only 0.4 to 0.5 V above vtune. The device fell into triode and the loop gain
collapsed. The replica node then sat 41 mV above vtune at ff in the original pump and 47 mV in the first
diode-loaded version, which gave up/down mismatches of 2.4 % and 2.7 % at code 11 (cp bench, vtune 0.3 V).

Both drains of the PMOS pair now sit on NMOS diodes, whose currents are mirrored into pbias, one side directly
and the other through a PMOS mirror. The offset at the bottom of the window fell to 17 to 19 mV, and the worst
match over codes 4, 11 and 15 and the window is 1.7 % at every corner (cp bench, one run a corner). Code 4 at
the top of the window is the worst point, from the steering switch drop that the replica models at code 11.
