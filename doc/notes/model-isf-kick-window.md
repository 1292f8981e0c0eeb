# model: kicks that land on a zero crossing

With the kicks starting 3 ns into the impulse-sensitivity deck (model bench's decks, tt, stand-in loop inputs),
the deck stopped with "the copies differ by 1.100e-13 s before the first kick, against 2.338e-13 s a kick". The
first kick's 10 ps window held a rising zero crossing 3 ps ahead of its centre, and the check counted that
crossing as one before the kick, although it already carried part of the kick's shift. The same fault hit the
shifts themselves. Each kick's shift was read up to the last crossing before the next kick, so a next kick that
landed on a crossing took part of its shift away (at ff one kick read 134 fs instead of 192 fs, which moved the
oscillator's estimate by 10.7 dB at 100 kHz and 7.1 dB at 1 MHz through the mean of the sensitivity).

Only crossings at least a quarter cycle ahead of a kick now count as before it, both for the check of the copies
and for the end of the previous kick's shift. A test with ramped phase jumps that land 2 ps after a crossing, once
on the first kick and once on a later one, holds both.

The last kick's shift was read up to the end of the run, about one cycle later than the others. The swing that a
kick moves keeps turning into phase for some cycles (about 20 fs a cycle at ss), so at ss the last kick read
137 fs, against 153 fs over the span of the others. Its shift now ends where a next kick would come, and a test
holds every window to the same span.
