# logic: a tracking step across bank_cd's carry could clear lock

bank_cd's step between codes 31 and 32 is 1.55 to 2.20 band steps wide (32.06, 28.25 and 27.92 MHz at tt, ss and
ff, model bench of commits b44f7ba, c394dfa and 429f2f0). The model bench gives its peak phase error as 581.5,
479.1 and 459.4 ps, against the lock samplers' 489 ps with up to 50 ps of static phase error on top. A step that
the logic itself commanded could therefore flag a late pulse, clear lock and cost a 70 us relock, while the phase
detector is still linear up to a reference period of 6.4 ns.

lk and lkfb are now ignored for the hold-off after each step that moves bCD (a timing exception of the logic's
datasheet, section 7). The count window and the watchdog stay active, and the samplers count again at the
hold-off's end, once the step has settled. The plant now has the measured carry and flags late pulses at 489 ps
in place of 1 ns. Its carry peaks in the logic bench of commit a593e7b are 311, 307 and 278 ps, so no late pulse
came at a carry there. A forced two-cycle pulse inside a hold-off keeps lock, and a carrier jump inside the same
hold-off is flagged 1.86 us after the jump by the count rule.

At ss the ramps' bands (22 to 30 with calibration pair 2) never reach the carry, so a case with the carrier three
band steps high crosses it there.
