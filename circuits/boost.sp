* ----------------------------------------------------------------------------
* boost.sp  cross-coupled voltage doubler for the bank gates
* ----------------------------------------------------------------------------
.subckt boost vdd vss clk en vboost

* enable
xmpe   enb    en     vdd    vdd    sg13_lv_pmos  w=0.5u   l=0.13u  ng=1   $ minimum logic
xmne   enb    en     vss    vss    sg13_lv_nmos  w=0.3u   l=0.13u  ng=1

* clock inverse
xmpc   clkb   clk    vdd    vdd    sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ one kit-cell load on clk
xmnc   clkb   clk    vss    vss    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1

* phase gating
* Both phases rest low while en is low, so nothing switches once the pump is off.
xmpa1  ga     clkb   pa     vdd    sg13_lv_pmos  w=2u     l=0.13u  ng=2   $ series pair of the nor
xmpa2  pa     enb    vdd    vdd    sg13_lv_pmos  w=2u     l=0.13u  ng=2
xmna1  ga     clkb   vss    vss    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xmna2  ga     enb    vss    vss    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xmpb1  gb     clk    pb     vdd    sg13_lv_pmos  w=2u     l=0.13u  ng=2
xmpb2  pb     enb    vdd    vdd    sg13_lv_pmos  w=2u     l=0.13u  ng=2
xmnb1  gb     clk    vss    vss    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xmnb2  gb     enb    vss    vss    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1

* capacitor drivers
xmpa3  ab     ga     vdd    vdd    sg13_lv_pmos  w=3u     l=0.13u  ng=3   $ fanout of 4
xmna3  ab     ga     vss    vss    sg13_lv_nmos  w=1.5u   l=0.13u  ng=1
xmpa4  da     ab     vdd    vdd    sg13_lv_pmos  w=12u    l=0.13u  ng=12  $ 2 pF in about 250 ps
xmna4  da     ab     vss    vss    sg13_lv_nmos  w=6u     l=0.13u  ng=6
xmpb3  bb     gb     vdd    vdd    sg13_lv_pmos  w=3u     l=0.13u  ng=3
xmnb3  bb     gb     vss    vss    sg13_lv_nmos  w=1.5u   l=0.13u  ng=1
xmpb4  db     bb     vdd    vdd    sg13_lv_pmos  w=12u    l=0.13u  ng=12
xmnb4  db     bb     vss    vss    sg13_lv_nmos  w=6u     l=0.13u  ng=6

* flying capacitors
xcfa   na     da     cap_cmim      w=36u    l=36u                          $ 2 pF
xcfb   nb     db     cap_cmim      w=36u    l=36u

* cross-coupled doubler
xmn1   vdd    nb     na     vss    sg13_hv_nmos  w=8u     l=0.45u  ng=8   $ 2 vdd gates, wide for hot recovery
xmn2   vdd    na     nb     vss    sg13_hv_nmos  w=8u     l=0.45u  ng=8
xmp1   na     nb     vpump  vpump  sg13_hv_pmos  w=8u     l=0.4u   ng=8   $ well at the pumped node
xmp2   nb     na     vpump  vpump  sg13_hv_pmos  w=8u     l=0.4u   ng=8

* output filter
xcr    vpump  vss    cap_cmim      w=30u    l=30u                          $ 1.4 pF reservoir
xrf    vpump  vboost vss    rppd   w=0.5u   l=6u                           $ 3 kohm, 4 MHz with the load
xcf    vboost vss    cap_cmim      w=80u    l=80u                          $ 10 pF, holds a gate step

* discharge
xrd    vboost dis    vss    rppd   w=0.5u   l=40u                          $ 20 kohm, 0.3 us fall
xmnd   dis    enb    vss    vss    sg13_hv_nmos  w=2u     l=0.45u  ng=2   $ drain rests at vboost

* wire estimates
cwa    da     vss    3f                                                    $ wire estimate
cwb    db     vss    3f                                                    $ wire estimate
cwn    na     vss    2f                                                    $ wire estimate
cwm    nb     vss    2f                                                    $ wire estimate
cwp    vpump  vss    3f                                                    $ wire estimate
cwe    enb    vss    2f                                                    $ wire estimate
.ends boost
