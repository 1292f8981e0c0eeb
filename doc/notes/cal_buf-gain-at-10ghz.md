# cal_buf: little gain at 10 GHz

The buffer must load the common-mode node with less than about 10 fF, which limits its input device to 3 um.
At 180 uA that device gives about 1.25 mS. Its output node carries the cascode drain, the 2.5 kohm load, a
wire estimate and the coupling into the detector, about 13 fF in all, so the pole sits near 5 GHz and the gain
at 10 GHz is 1.05 at tt, 0.76 at ss and 1.27 at ff.

Three identical stages coupled through 50 fF were tried at tt. Each stage, loaded by the next, gave only 1.0
to 1.2 at 10 GHz, so three stages tripled the current for almost no gain, and the single stage was kept.

Because the detector follower is square law below about 50 mV at its gate, the chain responds weakly to
small second-harmonic amplitudes. The chain bench gives about 0.6 mV at the amplifier output per mV of
source amplitude between 20 and 40 mV, and about 0.9 between 40 and 80 mV at tt. One 10 mV ladder step is
then about 11 mV of source amplitude near 50 mV. Finer steps near the top of the sweep need a larger
second harmonic at the common-mode node, or more gain after the detector.
