# cp bench: figures lost in a split log line

The cp bench at ff stopped with "measure iup4_mid not found". ngspice writes its notes on gmin stepping to
stderr, and the bench collects stdout and stderr in one log, so a note landed in the middle of a printed line
(idn4_midNote: Starting dynamic gmin stepping). Each value that the pump benches read is now printed by ngspice
into a file of its own (print ... >> file), and the bench reads that file.
