# cal_buf: series enable switch starved the bias diode

The first buffer had an NMOS switch in series between the ib pin and the NMOS bias diode, gated by en. In the
first AC run at tt the output sat at 1.0 V instead of 0.75 V and the gain at 10 GHz was below 1. The ib node
had risen to the compliance of the ideal bench source, because the switch, with its source at the diode's
0.72 V, had only 0.48 V of gate drive and could not pass 20 uA.

The switch was moved to the foot of the diode, where its source is at vss. It drops a few millivolts at
20 uA, and with en low it opens the ib path so that no current flows. The gain stage is cut off by its cascode,
whose gate follows en, so the mirror gate may float high without current. The amplifier uses the same foot
switches.
