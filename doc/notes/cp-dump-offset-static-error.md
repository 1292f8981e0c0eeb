# cp: dump offset from the pump mismatch current

After the overlap was shortened, one mismatch sample still gave -30 ps of static phase error at tt and -43 ps at
ss (pfd_cp bench, sample 10), while its up and down currents matched within 0.4 %. Turning off mismatch in the
replica branch moved that sample to -3 ps. A trace of the cycle showed the dump node 22 mV above vtune between
pulses, against 5 mV in the nominal run.

Between pulses the sources and sinks both run into the dump node, so the dump buffer takes their difference. The
buffer's output resistance, about 5 kohm with 20 uA tails, turned a mismatch of a few uA into tens of mV. At every
edge both switches of a pair conduct for a while, and psum and nsum move between dump and vtune, so that offset
leaks into vtune as charge.

The buffer's tails were raised to 80 uA and its devices widened fourfold. Sample 10 moved to -11 ps at tt and
-23 ps at ss, and the ten samples now span -11 to +23 ps at tt, -23 to +21 ps at ss and -11 to +19 ps at ff.
The pump draws 120 uA more.
