# boost: vboost fell slowly with en low

With en low, vboost must fall to about vdd or below. In the boost bench at tt vboost was still at 1.85 V 0.8 us
after en fell, with a 0.3 um hv NMOS and a 30 kohm rppd in series from vboost to vss.

The resistor sat in the source of the NMOS. At the start of the discharge a few microamperes raised the source
enough to take most of the 1.2 V gate drive away, so the switch limited the current, not the resistor. A 2 um
NMOS with 20 kohm in its source helped only partly (1.40 V at the same time).

The resistor was moved to the drain side and set to 20 kohm, with a 2 um hv NMOS whose source is at vss. vboost
now falls to 0.28 V at tt, 0.51 V at ss and 0.17 V at ff 0.8 us after en falls. The drain node rests at vboost
while the pump runs, so the NMOS stays an hv device.
