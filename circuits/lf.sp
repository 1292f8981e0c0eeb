* ----------------------------------------------------------------------------
* lf.sp  second-order passive loop filter
* ----------------------------------------------------------------------------
.subckt lf vtune vss

* R1, 12.1 kOhm
xr1a     vtune  r1a    vss          rppd          w=2u     l=23.15u        $ segment shared with the pump reference
xr1b     r1a    r1b    vss          rppd          w=2u     l=23.15u
xr1c     r1b    r1c    vss          rppd          w=2u     l=23.15u
xr1d     r1c    zero   vss          rppd          w=2u     l=23.15u

* C1, 44 pF
xc1      zero   vss    cap_cmim     w=42.76u l=42.76u m=16               $ 16 units of 2.75 pF

* C2, 1.42 pF
* The idle pump (0.30 pF) and the varactor's gate feeds (0.88 pF) add to it at
* vtune. Cut to 0.30 pF, net of them, the fast corner's loop wandered by 3 ps
* from cycle to cycle, so the model takes the whole at vtune instead.
xc2      vtune  vss    cap_cmim     w=30.72u l=30.72u                    $ each pulse's charge held to 50 mV

* wire loads
cw1      zero   vss    20f                                               $ wire estimate

.ends lf
