# logic: the count window moved across the carry on a small error

Once the plant had bank_cd's measured carry, three tt cases failed (window_move, reset_midway and hold). The window
after calibration moves bCD by one code for every half code of error, and removes one code's worth (3.75 counts)
of error per move. Across the carry from 32 to 31 a move is about two codes, so in reset_midway a carrier 6 MHz
low at code 32 read a count of 2 low, moved to code 31 and ended 25.9 MHz high at vdd/2.

A move across the carry now takes CARRY_COUNTS_X16 (98 sixteenths, 6.1 counts or 29.9 MHz), between the carries
measured at the three corners, for its threshold and for the error it removes. The window cases test the one-code
rule, so their carrier now starts three band steps low and their flip lands clear of the carry. All three cases
pass in the logic bench of commit a593e7b.
