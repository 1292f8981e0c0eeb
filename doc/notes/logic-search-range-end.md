# logic: band search at a range end gave no sign

When the carrier lay beyond what codes 8 to 63 reach, the band search ended at code 8 or 63, the loop never
locked, and the status register showed only a sequence waiting in lock detect. Nothing told the host that the
band codes had run out.

The search now records whether it ended at code 8 or 63, and a lock-detect window that then ends without lock sets
a sticky out-of-range flag (status bit 30, cleared by writing a one to it). Tracking sets the same flag when it
would have to step past code 8 or 63. The bench's range_high and range_low cases put the carrier 500 MHz off at
tt and check the flag, the end code and the clear.
