# pfd_cp: settled oscillator reads over the window

The pump bench reads the oscillator as the IP runs it: the loop bench's oscillator group (bias block, div_cml,
both cml2cmos, both div_tspc, cal_buf and peak_det on the tank) and the boost clocked by the reference through a
div_tspc. It finds the band code nearest 5.0 GHz at vdd/2, reads the tuning curve at five points over the pump's
window, takes the lock point and its slope from the curve, and uses the steepest segment for the spur. Every read
passes the settle check.

The first version kicked each group with a 20 ps current pulse sized per corner and ran it for 16 to 24 ns. At tt
it gave the figures, but at ff the tank started above its settled swing (1.13 V against about 1.0 V) and the
frequency climbed by 60 to 80 MHz over the first 24 ns, so the read still moved 2.7 MHz. The bench took
334 CPU seconds at tt, half of it on a second band code.

The decks are now seeded as in the loop bench. A gate supply deck runs alone for 0.5 us and its state at a whole
number of reference periods starts the first oscillator deck, which is the only cold one (a 10 mV kick, 15 ns).
Every other deck starts from the settled state of an earlier deck, taken at a tank zero crossing with the
reference in phase. A band step changes the code and leaves the banks to the operating point. A curve point is
seeded from its neighbour already read, outward from vdd/2, two decks side by side, 8 ns each.

Two faults were met on the way.

- At ff the cold deck relaxes with a time constant of about 16 ns, most likely the tail mirror's gate node (a
  7 pF gate behind a 20 uA diode), so after 15 ns the read still moved 5.4 MHz, and 3.0, 1.9 and 1.2 MHz after
  each further 8 ns. A cold read that fails the settle check is now carried on from its own end state in 8 ns
  decks, up to five of them, and the last is read. At tt with the new varactor one such deck was needed.
- The new varactor feeds its gates from vtune through 6 kohm. A seed at another vtune kept the gates at the old
  level, and the read 0.15 V away still moved 1.6 MHz after 8 ns. The seed now moves both gates by the step.

With the new varactor the band nearest 5.0 GHz at tt is code 26, eight codes above the old varactor's 18, and the
guesses at ss and ff were moved by the same eight codes. 1/f^2 is close to linear in the code with a slope set
by the bank alone, so a wrong guess is corrected in one step.

The nominal runs gave the figures below (one run a corner, the cascoded pump and the new varactor). The CPU time
covers every deck of the bench. At ff the cold read took five decks in all, which puts the bench well above the
others.

| Corner | Band | Lock point (V) | Kvco at lock, least, greatest (MHz/V) | Spur (dBc) | CPU (s) |
|---|---|---|---|---|---|
| tt | 26 | 0.606 | 123.7, 76.9, 114.1 | -60.4 | 333 |
| ss | 13 | 0.588 | 102.3, 84.4, 100.3 | -59.3 | 247 |
| ff | 33 | 0.620 | 97.8, 80.4, 111.1 | -62.5 | 432 |

The slope at the lock point comes from the parabola through the three points around it, so it can exceed the
steepest straight segment, which is the one the spur uses.
