# pfd_cp: settled oscillator reads over the window

The pump bench first took Kvco from two reads 0.2 V apart above vdd/2, 1.8 ns after a kick and with the boost
unclocked. That placed the spur at one of the flattest parts of the curve (40.5 MHz/V at tt). The bench now
finds the band code nearest 5.0 GHz and reads the curve over the pump's window at four points, each settled,
with the oscillator loaded as in the IP (bias block, div_cml, cal_buf) and the boost clocked by the reference
through a div_tspc. The spur uses the steepest segment of the window, and the static phase error is read both
at the lock point and at vdd/2.

Three faults of the first version were found on the way. A kick set with .ic across the tank forced a large
current into the coils and started the tank at 3.5 V. The steps of vtune were written as bare PWL points, so
vtune ramped over the whole first segment instead of stepping, and the settle check failed at every length
tried. With a 20 ps current kick, stepped levels and a first segment of 16 ns, every read passes the settle
check at tt. The point at 0.3 V needs 12 ns after its step, because the swing changes with vtune.

At tt the bench found band 18 (4.9999 GHz at vdd/2), a lock point of 0.602 V, slopes of 33.8 to 254.4 MHz/V
over the window and 61.6 MHz/V at the lock point, a spur of -53.6 dBc and a static error of 3.24 ps at vdd/2
and 3.08 ps at the lock point (nominal run). The oscillator decks take most of the bench's 334 CPU seconds,
about half of which went to a second band code because the first guess was two codes off.

The slow and fast corners are still open. At ss the first run ended with a band whose curve did not reach
5.0 GHz inside the window, so the bench now moves the band by one code in that case and keeps only codes whose
curve reaches the target. At ff the tank starts above its settled swing (1.13 V against about 1.0 V) and the
frequency climbs by 60 to 80 MHz over the first 24 ns, so the read at 24 ns still moved 2.7 MHz. The first
segment was lengthened to 24 ns for that run. The bench has not been rerun at tt or ss since those two changes.
The next step is to seed each group's swing from a settled read of the bench's own instead of a fixed kick.
