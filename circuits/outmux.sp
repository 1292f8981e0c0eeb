* ----------------------------------------------------------------------------
* outmux.sp  glitch-free output clock selector and fabric driver
* ----------------------------------------------------------------------------
.subckt outmux in2g5 in1g25 sel out vdd vss

* Each enable is retimed twice in its own clock domain and changes only on a
* falling edge, so a gated clock is switched only while it is low. Each domain
* waits for the other enable to clear first. sel high selects in1g25.

* local inversions
xmp0  selb  sel    vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmn0  selb  sel    vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmp1  fastb in2g5  vdd   vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1   $ clocks two flops
xmn1  fastb in2g5  vss   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmp2  slowb in1g25 vdd   vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1
xmn2  slowb in1g25 vss   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1

* request for in2g5: sel low and in1g25 disabled
xmp3  ra    sel    vdd   vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1   $ series pair
xmp4  dfast enslow ra    vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1
xmn3  dfast sel    vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmn4  dfast enslow vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* request for in1g25: sel high and in2g5 disabled
xmp5  rb    selb   vdd   vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1
xmp6  dslow enfast rb    vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1
xmn5  dslow selb   vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmn6  dslow enfast vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* in2g5 domain, first flop on the rising edge
xmp10 fa1   dfast  vdd   vdd   sg13_lv_pmos  w=1.5u  l=0.13u  ng=1   $ TSPC, as in div_tspc
xmp11 fs1   in2g5  fa1   vdd   sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
xmn10 fs1   dfast  vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmp12 fs2   in2g5  vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmn11 fs2   fs1    fa2   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmn12 fa2   in2g5  vss   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmp13 fs3   fs2    vdd   vdd   sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
xmn13 fs3   in2g5  fa3   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmn14 fa3   fs2    vss   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmp14 fq1   fs3    vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmn15 fq1   fs3    vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* in2g5 domain, second flop on the falling edge
xmp15 fb1   fq1    vdd   vdd   sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
xmp16 ft1   fastb  fb1   vdd   sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
xmn16 ft1   fq1    vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmp17 ft2   fastb  vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmn17 ft2   ft1    fb2   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmn18 fb2   fastb  vss   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmp18 ft3   ft2    vdd   vdd   sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
xmn19 ft3   fastb  fb3   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmn20 fb3   ft2    vss   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmp19 enfast ft3   vdd   vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1   $ gate and request loads
xmn21 enfast ft3   vss   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1

* in1g25 domain, first flop on the rising edge
xmp20 sa1   dslow  vdd   vdd   sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
xmp21 ss1   in1g25 sa1   vdd   sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
xmn30 ss1   dslow  vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmp22 ss2   in1g25 vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmn31 ss2   ss1    sa2   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmn32 sa2   in1g25 vss   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmp23 ss3   ss2    vdd   vdd   sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
xmn33 ss3   in1g25 sa3   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmn34 sa3   ss2    vss   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmp24 sq1   ss3    vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmn35 sq1   ss3    vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* in1g25 domain, second flop on the falling edge
xmp25 sb1   sq1    vdd   vdd   sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
xmp26 st1   slowb  sb1   vdd   sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
xmn36 st1   sq1    vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmp27 st2   slowb  vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmn37 st2   st1    sb2   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmn38 sb2   slowb  vss   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmp28 st3   st2    vdd   vdd   sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
xmn39 st3   slowb  sb3   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmn40 sb3   st2    vss   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmp29 enslow st3   vdd   vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1
xmn41 enslow st3   vss   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1

* clock gates
xmp30 gfast in2g5  vdd   vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1
xmp31 gfast enfast vdd   vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1
xmn50 gfast in2g5  ga    vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1   $ series pair
xmn51 ga    enfast vss   vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1
xmp32 gslow in1g25 vdd   vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1
xmp33 gslow enslow vdd   vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1
xmn52 gslow in1g25 gb    vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1
xmn53 gb    enslow vss   vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1

* merge
xmp34 merged gfast vdd   vdd   sg13_lv_pmos  w=3u    l=0.13u  ng=2
xmp35 merged gslow vdd   vdd   sg13_lv_pmos  w=3u    l=0.13u  ng=2
xmn54 merged gfast gm    vss   sg13_lv_nmos  w=3u    l=0.13u  ng=2
xmn55 gm    gslow  vss   vss   sg13_lv_nmos  w=3u    l=0.13u  ng=2

* driver into the fabric, fanout near 4 per stage
xmp36 drive merged vdd   vdd   sg13_lv_pmos  w=8u    l=0.13u  ng=4
xmn56 drive merged vss   vss   sg13_lv_nmos  w=4u    l=0.13u  ng=2
xmp37 out   drive  vdd   vdd   sg13_lv_pmos  w=32u   l=0.13u  ng=16  $ 200 fF in about 40 ps
xmn57 out   drive  vss   vss   sg13_lv_nmos  w=16u   l=0.13u  ng=8

* wire estimates
cw1   enfast vss  2f  $ wire estimate
cw2   enslow vss  2f  $ wire estimate
cw3   gfast  vss  1f  $ wire estimate
cw4   gslow  vss  1f  $ wire estimate
cw5   merged vss  2f  $ wire estimate
cw6   drive  vss  4f  $ wire estimate
.ends outmux
