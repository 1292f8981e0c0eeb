# Band tracking: the carry's step peaks past the lock samplers' window

The model bench at tt (commit b44f7ba) read bank_cd's carry from code 32 to 31 at the lock vtune as 32.06 MHz
(5.04735 to 5.07941 GHz), 2.20 times the band step of 14.55 MHz that the loop inputs hold at band 36. The
sampled-data loop from that frequency offset peaks at 581.5 ps of phase error at the least Kvco of the window,
past the lock samplers' 489 ps, so a tracking step through the carry would flag a loss of lock. One band step
peaks at 251.6 ps, and the ramps themselves hold (12.31 % headroom, 38 steps, no hunting).

The cause is the bank. Its carry DNL is 0.71 LSB at tt in the bank_cd bench (note "double step at the major
carry"), and bits 0 to 2 weigh less than their share of an MSB unit. On the same loop inputs the peak grows about
linearly with the step: 320 ps at 1.25 band steps, 457 ps at 1.75 and 526 ps at 2.0, so the row needs the carry
below about 1.85 band steps at tt. Building bank_cd from repeated unit cells (the pending bank_cd_unit_cells item),
which holds the largest carry within 0.25 LSB of the mean, would put it near 320 ps. Until then the row
tracking_carry_phase fails at tt.

## With the static error on top

The rows now add the 50 ps of static phase error that the specification allows untrimmed. The sign-off run of
commit baea59f gives 305.4, 353.7 and 251.3 ps for one step and 640.6, 535.1 and 512.7 ps for the carry at tt, ss
and ff, so the carry misses at every corner. The logic ignores lk and lkfb for the hold-off after each tracking step
(logic datasheet, section 7), so the carry's transient no longer clears lock; the row stays, since it is the
margin that the lock samplers would see from a step that the logic did not command.
