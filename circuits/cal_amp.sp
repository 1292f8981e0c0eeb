* ----------------------------------------------------------------------------
* cal_amp.sp  gain of six for the peak detector output
* ----------------------------------------------------------------------------
.subckt cal_amp in out en ib vdd vss

* enable
xmpe   enb    en     vdd    vdd   sg13_lv_pmos  w=0.5u  l=0.13u  ng=1   $ minimum inverter
xmne   enb    en     vss    vss   sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

* bias
xmb0   ib     ib     foot0  vss   sg13_lv_nmos  w=2u    l=1u     ng=1   $ 20 uA diode
xms0   foot0  en     vss    vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1   $ ib opens when disabled
xmb1   pbias  ib     foot1  vss   sg13_lv_nmos  w=2u    l=1u     ng=1   $ 20 uA to the pmos diode
xms1   foot1  en     vss    vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1
xmp0   pbias  pbias  vdd    vdd   sg13_lv_pmos  w=4u    l=1u     ng=2   $ diode of the tail and load mirrors
xmpo   pbias  en     vdd    vdd   sg13_lv_pmos  w=0.5u  l=0.13u  ng=1   $ pmos mirror off when disabled

* detector replica
* The reference copies the peak detector at zero signal, so its level and drift cancel.
* It runs at twice the current to stiffen the node that the feedback returns to.
xrtop  vdd    rbias  vss    rppd  w=0.5u  l=60u                         $ as the detector divider
xrbot  rbias  rfoot  vss    rppd  w=0.5u  l=90u
xmsb   rfoot  en     vss    vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1   $ replica divider off when disabled
xcb    rbias  vss    cap_cmim  w=10u  l=10u                             $ bias decoupling
xmr    vdd    rbias  ref    vss   sg13_lv_nmos  w=8u    l=0.13u  ng=4   $ twice the detector follower
xcr    ref    vss    cap_cmim  w=8u   l=8u                              $ twice the hold capacitor
xrl    ref    rdrain vss    rppd  w=0.5u  l=60u                         $ half the bleed, same current density
xmsl   rdrain en     vss    vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1   $ replica bleed off when disabled

* input stage
xmt    tail   pbias  vdd    vdd   sg13_lv_pmos  w=8u    l=1u     ng=4   $ 40 uA tail
xmp1   d1     fb     tail   vdd   sg13_lv_pmos  w=8u    l=0.5u   ng=4   $ 2 mV offset at 1 sigma
xmp2   d2     in     tail   vdd   sg13_lv_pmos  w=8u    l=0.5u   ng=4
xmn3   d1     d1     vss    vss   sg13_lv_nmos  w=2u    l=1u     ng=2   $ long mirror for low offset
xmn4   d2     d1     vss    vss   sg13_lv_nmos  w=2u    l=1u     ng=2
xmoff  d2     enb    vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ output stage off when disabled
ctail  tail   vss    2f                                                 $ wire estimate

* output stage
xmn5   out    d2     vss    vss   sg13_lv_nmos  w=4u    l=1u     ng=4   $ 2x the mirror, 40 uA
xmp5   out    pbias  vdd    vdd   sg13_lv_pmos  w=8u    l=1u     ng=4   $ 40 uA load
xrz    d2     zero   vss    rppd  w=1u    l=8u                          $ 2 kohm, zero near 1/gm5
xcc    zero   out    cap_cmim  w=7.3u  l=7.3u                           $ 80 fF Miller
cout   out    vss    3f                                                 $ wire estimate

* feedback
* Six units above one below give a gain of six, because the replica adds about one fifth
* of a unit (1/gm of its follower) in series with the lower unit.
xrf1   out    f1     vss    rppd  w=0.5u  l=40u                         $ 20 kohm unit
xrf2   f1     f2     vss    rppd  w=0.5u  l=40u
xrf3   f2     f3     vss    rppd  w=0.5u  l=40u
xrf4   f3     f4     vss    rppd  w=0.5u  l=40u
xrf5   f4     f5     vss    rppd  w=0.5u  l=40u
xrf6   f5     fb     vss    rppd  w=0.5u  l=40u
xrg    fb     ref    vss    rppd  w=0.5u  l=40u
cfb    fb     vss    2f                                                 $ wire estimate

.ends cal_amp
