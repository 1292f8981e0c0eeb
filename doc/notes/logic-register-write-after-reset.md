# logic bench: DAC start code written while the reset was still held

The first failing-calibration case wrote DAC start code 63 in the first cycle after rst_n rose and reported lock
in 124.2 us. The sweep had started from code 48. The registers are held by the reset synchroniser for two more
cycles, so the write was dropped, and the case did not run the worst cold start it was meant to.

The case now writes after four cycles and checks that the first sweep runs at code 63. It locks in 136.5 us, the
worst case of the sequence. The datasheet states that registers accept writes from the third cycle after rst_n
rises.
