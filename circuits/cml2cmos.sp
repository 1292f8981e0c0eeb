* ----------------------------------------------------------------------------
* cml2cmos.sp  current-mode to rail-to-rail clock converter
* ----------------------------------------------------------------------------
.subckt cml2cmos inp inn out vdd vss

* Only inp is converted, and out is its inverse. The inn side repeats the
* input and both inverters so the divider sees equal loads. Cross-coupling the
* sides was dropped because the pair latched at ss with small input swing.

* input coupling
xcp   inp   ap     cap_cmim  w=8u    l=8u                           $ 100 fF, ten times the inverter gate
xcn   inn   an     cap_cmim  w=8u    l=8u

* self-biased first inverters
xmp1  bp    ap     vdd   vdd   sg13_lv_pmos  w=3u    l=0.13u  ng=2   $ trip point near vdd/2
xmn1  bp    ap     vss   vss   sg13_lv_nmos  w=1.5u  l=0.13u  ng=1
xmp2  bn    an     vdd   vdd   sg13_lv_pmos  w=3u    l=0.13u  ng=2
xmn2  bn    an     vss   vss   sg13_lv_nmos  w=1.5u  l=0.13u  ng=1
xrp   bp    ap     vss   rppd  w=0.5u  l=76u                         $ 40 kohm, corner well below the clock
xrn   bn    an     vss   rppd  w=0.5u  l=76u

* second inverters
xmp5  cp    bp     vdd   vdd   sg13_lv_pmos  w=3u    l=0.13u  ng=2   $ same ratio, same trip point
xmn5  cp    bp     vss   vss   sg13_lv_nmos  w=1.5u  l=0.13u  ng=1
xmp6  cn    bn     vdd   vdd   sg13_lv_pmos  w=3u    l=0.13u  ng=2
xmn6  cn    bn     vss   vss   sg13_lv_nmos  w=1.5u  l=0.13u  ng=1

* output driver
xmp7  out   cp     vdd   vdd   sg13_lv_pmos  w=6u    l=0.13u  ng=4   $ next clock input and wire
xmn7  out   cp     vss   vss   sg13_lv_nmos  w=3u    l=0.13u  ng=2

* wire estimates
cw1   ap    vss  1f  $ wire estimate
cw2   an    vss  1f  $ wire estimate
cw3   bp    vss  1f  $ wire estimate
cw4   bn    vss  1f  $ wire estimate
cw5   cp    vss  1f  $ wire estimate
cw6   cn    vss  1f  $ wire estimate
.ends cml2cmos
