* ----------------------------------------------------------------------------
* comparator.sp  pmos-input StrongARM latch with SR output latch
* ----------------------------------------------------------------------------
.subckt comparator inp inn clk out vdd vss

* clock
xmpc   clkb   clk    vdd    vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1   $ clock inverter, 2:1
xmnc   clkb   clk    vss    vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1

* input filters
* Equal RC on both inputs takes the kickback of the tail edge. Without it the amplifier
* side recovers within picoseconds while the ladder side holds its kick, which reads as
* an offset. The kick depends on each input device's own threshold, so the capacitors
* are made large enough to keep it near 5 mV, or it adds to the mismatch offset.
xrfp   inp    gp     vss    rppd  w=0.5u  l=20u                         $ 10 kohm
xrfn   inn    gn     vss    rppd  w=0.5u  l=20u
xcfp   gp     vss    cap_cmim  w=31.6u  l=31.6u                       $ 1.5 pF, 15 ns
xcfn   gn     vss    cap_cmim  w=31.6u  l=31.6u

* input pair and tail
* Pmos inputs, because the amplifier and the ladder sit between 0 and 0.7 V.
xmt    tail   clkb   vdd    vdd   sg13_lv_pmos  w=8u    l=0.13u  ng=4   $ evaluates while clk is high
xmp1   p1     gp     tail   vdd   sg13_lv_pmos  w=8u    l=0.5u   ng=4   $ 1.1 mV offset at 1 sigma per device
xmp2   p2     gn     tail   vdd   sg13_lv_pmos  w=8u    l=0.5u   ng=4
ctail  tail   vss    1f                                                 $ wire estimate

* latch
xmp3   outa   outb   p1     vdd   sg13_lv_pmos  w=4u    l=0.5u   ng=2   $ latch pmos, large against offset
xmp4   outb   outa   p2     vdd   sg13_lv_pmos  w=4u    l=0.5u   ng=2
xmn3   outa   outb   vss    vss   sg13_lv_nmos  w=6u    l=0.5u   ng=3   $ latch nmos, large against offset
xmn4   outb   outa   vss    vss   sg13_lv_nmos  w=6u    l=0.5u   ng=3

* reset while clk is low
xmr1   p1     clkb   vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ reset, small for low node load
xmr2   p2     clkb   vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmr3   outa   clkb   vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmr4   outb   clkb   vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* SR latch, outb sets and outa resets
xmps1  qs     outa   vdd    vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1   $ nor of outa and qb
xmps2  q      qb     qs     vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmns1  q      outa   vss    vss   sg13_lv_nmos  w=0.3u  l=0.13u  ng=1   $ minimum, loads the latch lightly
xmns2  q      qb     vss    vss   sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
xmpr1  qbs    outb   vdd    vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1   $ nor of outb and q
xmpr2  qb     q      qbs    vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmnr1  qb     outb   vss    vss   sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
xmnr2  qb     q      vss    vss   sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

* output buffer
xmpo   out    qb     vdd    vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1   $ drives the logic input
xmno   out    qb     vss    vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
couta  outa   vss    1f                                                 $ wire estimate
coutb  outb   vss    1f                                                 $ wire estimate

.ends comparator
