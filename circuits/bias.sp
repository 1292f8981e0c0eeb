* ----------------------------------------------------------------------------
* bias.sp  beta-multiplier reference with four 20 uA outputs
* ----------------------------------------------------------------------------
.subckt bias vdd vss en ib_vco ib_cml ib_cal ib_amp

* enable
xmpe   enb    en     vdd    vdd    sg13_lv_pmos  w=0.5u   l=0.13u  ng=1   $ minimum logic
xmne   enb    en     vss    vss    sg13_lv_nmos  w=0.3u   l=0.13u  ng=1

* beta multiplier
xm1    gn     gn     vss    vss    sg13_lv_nmos  w=2u     l=2u     ng=2   $ long for output resistance
xm2    gp     gn     rs     vss    sg13_lv_nmos  w=8u     l=2u     ng=8   $ four units of xm1
xr1    rs     vss    vss    rppd   w=1u     l=48u                           $ 12.5 kohm, 10 uA a branch
xm3    gp     gp     vdd    vdd    sg13_lv_pmos  w=12u    l=2u     ng=6    $ 0.2 V overdrive at 10 uA
xm4    gn     gp     vdd    vdd    sg13_lv_pmos  w=12u    l=2u     ng=6

* start-up
* The inverter compares gn with a copy of xm1 against a weak pull-up, so it
* releases at the same current at every corner.
xms1   st     vss    vdd    vdd    sg13_lv_pmos  w=0.3u   l=20u    ng=1   $ about 0.2 uA
xms2   st     gn     vss    vss    sg13_lv_nmos  w=1u     l=2u     ng=1
xms3   gp     st     sx     vss    sg13_lv_nmos  w=1u     l=0.5u   ng=1
xms4   sx     en     vss    vss    sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ no start-up while off

* power down
xmpd   gp     en     vdd    vdd    sg13_lv_pmos  w=1u     l=0.13u  ng=1
xmnd   gn     enb    vss    vss    sg13_lv_nmos  w=1u     l=0.13u  ng=1

* outputs
xmo1   ib_vco gpv    vdd    vdd    sg13_lv_pmos  w=96u    l=2u     ng=48   $ eight units of xm4, 80 uA for a fast tail mirror
xmo2   ib_cml gp     vdd    vdd    sg13_lv_pmos  w=24u    l=2u     ng=12
xmo3   ib_cal gp     vdd    vdd    sg13_lv_pmos  w=24u    l=2u     ng=12
xmo4   ib_amp gp     vdd    vdd    sg13_lv_pmos  w=24u    l=2u     ng=12

* oscillator output gate filter
* The tail mirrors ib_vco 1:50, so the core's white noise sets most of the
* tail's noise near the loop bandwidth. The filter sits here rather than at
* the tail's gate, where the swing kicks an isolated gate by 7 mV (ff) and it
* would relax over microseconds.
xrv    gp     gpv    vss    rppd   w=0.5u   l=75u                           $ 40 kohm, pole near 0.4 MHz
xcv1   gpv    vdd    cap_cmim      w=30u    l=30u                           $ 1.35 pF each, to vdd so xmo1 sees no supply step
xcv2   gpv    vdd    cap_cmim      w=30u    l=30u
xcv3   gpv    vdd    cap_cmim      w=30u    l=30u
xcv4   gpv    vdd    cap_cmim      w=30u    l=30u
xcv5   gpv    vdd    cap_cmim      w=30u    l=30u
xcv6   gpv    vdd    cap_cmim      w=30u    l=30u

* wire estimates
cwp    gp     vss    8f                                                    $ wire estimate
cwn    gn     vss    2f                                                    $ wire estimate
.ends bias
