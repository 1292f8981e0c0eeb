* ----------------------------------------------------------------------------
* cal_buf.sp  common-mode node buffer for the peak detector
* ----------------------------------------------------------------------------
.subckt cal_buf in out en ib vdd vss

* enable
xmpe   enb    en     vdd    vdd   sg13_lv_pmos  w=0.5u  l=0.13u  ng=1   $ minimum inverter
xmne   enb    en     vss    vss   sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
xmpc   cgate  enb    vdd    vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1   $ charges the cascode decoupling
xmnc   cgate  enb    vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xcc    cgate  vss    cap_cmim  w=6u  l=6u                               $ cascode gate AC ground

* bias mirror
xmd    ib     ib     foot   vss   sg13_lv_nmos  w=0.33u l=0.13u  ng=1   $ 1:9 mirror, 180 uA in xm1
xms    foot   en     vss    vss   sg13_lv_nmos  w=4u    l=0.13u  ng=2   $ few mV drop at 20 uA
xcd    ib     vss    cap_cmim  w=8u  l=8u                               $ bias decoupling
xrb    ib     in     vss    rppd  w=0.5u  l=40u                         $ 20 kohm gate feed

* gain stage
xm1    mid    in     vss    vss   sg13_lv_nmos  w=3u    l=0.13u  ng=15  $ 1:9 of the diode, small for low input load
xm2    out    cgate  mid    vss   sg13_lv_nmos  w=2u    l=0.13u  ng=2   $ cascode against Miller load on in
xr1    vdd    out    vss    rppd  w=1u    l=9.5u                        $ 2.5 kohm, 0.45 V drop
cmid   mid    vss    1f                                                 $ wire estimate
cout   out    vss    2f                                                 $ wire estimate

.ends cal_buf
