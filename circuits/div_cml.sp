* ----------------------------------------------------------------------------
* div_cml.sp  current-mode logic divide-by-two from the tank
* ----------------------------------------------------------------------------
.subckt div_cml inp inn outp outn ib vdd vss

* The clock devices sit on vss and take the diode voltage through the gate
* resistors, so they mirror ib with no tail device below them. That leaves a
* stack of two, which still switches at 1.14 V.

* bias diode
xmb   ib    ib     vss   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1   $ unit of the clock mirrors

* input coupling
xcp   inp   gp     cap_cmim  w=7u    l=7u                           $ 75 fF against about 20 fF of gates
xcn   inn   gn     cap_cmim  w=7u    l=7u
xrp   ib    gp     vss   rppd  w=0.5u  l=20u                         $ 10 kohm, corner near 200 MHz
xrn   ib    gn     vss   rppd  w=0.5u  l=20u

* master latch
xmc1  sm    gp     vss   vss   sg13_lv_nmos  w=12u   l=0.13u  ng=6   $ 12x the diode, about 240 uA at rest
xmc2  hm    gn     vss   vss   sg13_lv_nmos  w=12u   l=0.13u  ng=6
xmd1  mn    outn   sm    vss   sg13_lv_nmos  w=4u    l=0.13u  ng=2   $ a third of the clock device
xmd2  mp    outp   sm    vss   sg13_lv_nmos  w=4u    l=0.13u  ng=2
xmx1  mp    mn     hm    vss   sg13_lv_nmos  w=4u    l=0.13u  ng=2   $ loop gain above 2 at ss
xmx2  mn    mp     hm    vss   sg13_lv_nmos  w=4u    l=0.13u  ng=2
xrm1  vdd   mp     vss   rppd  w=1u    l=4u                          $ 1 kohm, 1 V differential swing
xrm2  vdd   mn     vss   rppd  w=1u    l=4u

* slave latch, crossed data for the inversion
xmc3  ss    gn     vss   vss   sg13_lv_nmos  w=12u   l=0.13u  ng=6
xmc4  hs    gp     vss   vss   sg13_lv_nmos  w=12u   l=0.13u  ng=6
xmd3  outp  mn     ss    vss   sg13_lv_nmos  w=4u    l=0.13u  ng=2
xmd4  outn  mp     ss    vss   sg13_lv_nmos  w=4u    l=0.13u  ng=2
xmx3  outp  outn   hs    vss   sg13_lv_nmos  w=4u    l=0.13u  ng=2
xmx4  outn  outp   hs    vss   sg13_lv_nmos  w=4u    l=0.13u  ng=2
xrs1  vdd   outp   vss   rppd  w=1u    l=4u
xrs2  vdd   outn   vss   rppd  w=1u    l=4u

* wire estimates
cw1   gp    vss  2f  $ wire estimate
cw2   gn    vss  2f  $ wire estimate
cw3   mp    vss  2f  $ wire estimate
cw4   mn    vss  2f  $ wire estimate
cw5   outp  vss  3f  $ wire estimate
cw6   outn  vss  3f  $ wire estimate
.ends div_cml
