# logic: lock flag one cycle behind the locked state

The first draft of the logic set the lock flag from a registered set pulse, one cycle after the sequencer entered
its locked state. The locked state treats a low lock flag as the watchdog's clear, so on its first cycle it would
have declared loss of lock every time. This was found on reading the RTL before its first simulation.

The lock flip-flop now takes its next value from the same conditions as the sequencer in the same cycle (the end
of a clean window within ±1 count in lock detect, or no loss in the locked state). It keeps its own asynchronous
clear from the watchdog. Every case that locks checks that lock then holds for several windows.
