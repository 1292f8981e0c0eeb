# logic: lock lost with temperature and never searched again

The carrier moves about −1.1 MHz/K at band 39 (hullclock design review, third round, DR-23), so a part locked at
27 °C leaves the 60 MHz pump window after about 22 K of warming. A lost lock went back to lock detect on the same
band and never searched again, so the part stayed unlocked until a reset.

Two changes answer it. While locked the logic steps bank_cd by one code whenever a window monitor on vtune
reports it outside 0.32 to 0.68 vdd for four samples in a row, with a 2.46 us hold-off after each step. After any
loss of lock it presets vtune, searches the band again with the calibration codes kept and relocks. In the logic
bench of commit 091d2f7 the ramps from −40 to 125 °C and back at 1 K/us, started from a lock at either end, lose no
lock on the tt, ss and ff sets, and a forced loss relocks in 70.5 us at each set.
