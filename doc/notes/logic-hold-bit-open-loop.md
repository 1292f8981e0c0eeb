# logic: the hold bit left the loop open after a loss of lock

With the hold bit set in lock, no tracking step was taken. At ss, vtune at the upper trip point lies 57 mV from
the pump window's end, about 6 K of drift, so the band was soon lost. The locked state then raised hold and went
to the bias state, where the sequence only runs while the hold bit is clear. The sequencer stayed there with vtune
preset to vdd/2 and the loop open until software cleared the bit.

A relock now runs through the hold bit, and tracking steps go on under it, because a held band only trades one
code step for a loss of lock and a relock that moves the code anyway. The hold bit still freezes the cold start up
to loop closing. In the logic bench of commit a593e7b the hold_lock case (ss set, lock at 85 °C, hold bit set,
ramp to 125 °C) keeps lock with one step, and a carrier jump of 4.5 band codes with the bit still set relocks in
70.48 us. With the old rule restored on a copy of the RTL, the same case lost lock in the ramp and did not relock
within 150 us.
