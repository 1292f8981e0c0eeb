* ----------------------------------------------------------------------------
* peak_det.sp  source-follower peak detector with hold capacitor
* ----------------------------------------------------------------------------
.subckt peak_det in out en vdd vss

* gate bias
xrtop  vdd    bias   vss    rppd  w=0.5u  l=60u                         $ 30 kohm, bias at 0.6 vdd
xrbot  bias   foot   vss    rppd  w=0.5u  l=90u                         $ 45 kohm
xmsb   foot   en     vss    vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1   $ divider off when disabled
xcb    bias   vss    cap_cmim  w=10u  l=10u                             $ bias decoupling
xrg    bias   gate   vss    rppd  w=0.5u  l=100u                        $ 50 kohm feed, corner far below 10 GHz

* input coupling
xcac   in     gate   cap_cmim  w=6.5u  l=6.5u                           $ 63 fF against 4 fF of gate load

* detector
xm2    vdd    gate   out    vss   sg13_lv_nmos  w=4u    l=0.13u  ng=2   $ weak inversion for square-law gain
xc1    out    vss    cap_cmim  w=5.7u l=5.7u                            $ 48 fF hold, corner near 300 MHz
xrl    out    drain  vss    rppd  w=0.5u  l=120u                        $ 60 kohm bleed, 3 ns decay
xmsl   drain  en     vss    vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1   $ bleed off when disabled
cgate  gate   vss    1f                                                 $ wire estimate

.ends peak_det
