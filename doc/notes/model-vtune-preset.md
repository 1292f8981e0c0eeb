# model: vtune preset slower than the bias wait

The lock time at tt (model bench, hand-written loop inputs, cycle counts from a test copy of the logic's
constants with BIAS_WAIT of 256 cycles) printed bias_wait_short_us = 0.241. The pump's preset pulls vtune from
0 V to vdd/2 through two 20 kOhm rppd into C1 behind R1 and C2, about 45 pF, and takes 3.52 us to come within
8 mV, a quarter of one band-search count (9.8 MHz) at the greatest Kvco of the window (306 MHz/V). The 256-cycle
wait is 3.28 us.

The model times the sequence with the longer analog figure, so the lock time stays honest, but the band search
would then start counting while vtune still moves. The logic's constants now give BIAS_WAIT 512 cycles (6.55 us),
which covers the preset at tt with room for the slow corner; the model prints the shortfall at every corner if
it returns.
