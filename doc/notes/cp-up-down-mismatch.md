# cp: up and down currents 12 % apart

With the sources and sinks at L = 0.5 µm and only a dump buffer, the cp bench at tt gave 330 µA up and 375 µA down
at code 11 with vtune at vdd/2. The mirrors hop through devices at different drain voltages, and at this length a
60 mV difference moved the current by 4 %.

A replica branch (one unit of source, sink and switches) and a rail-to-rail replica amplifier now set the source
gate so that the replica node sits at vtune. A replica built at a quarter unit left 3 to 7 % because its narrow
switches dropped more than the pump's own. The replica is now one whole unit with the steering switch scaled at
code 11, and the sources and sinks are 1 µm long. The bench gives under 1.6 % at codes 4, 11 and 15 over the window.

A node first named gnd in the switch drivers was taken by ngspice as ground and held the down dump switch off.
It is now gdnd.
