# cp: reference current short of target

The first pump reference forced 0.4 vdd across twice R1 from vdd, through a PMOS whose source sat at 0.72 V and
whose gate came from an NMOS-input amplifier. In the cp bench at tt the reference settled at 11.8 µA instead of
19.8 µA, and code 11 gave 330 µA. The amplifier's output had railed near its tail node at 0.38 V, and the PMOS,
with its source 0.29 V below its well, could not reach the current at that gate voltage.

The resistor was moved to vss. An NMOS pass device now drives it from a PMOS-input amplifier whose common mode is
0.4 vdd, and the current is mirrored through a PMOS diode into the NMOS reference. Code 11 gives 440 µA at tt.
