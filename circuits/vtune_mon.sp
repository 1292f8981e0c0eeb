* ----------------------------------------------------------------------------
* vtune_mon.sp  clocked window comparators on vtune
* ----------------------------------------------------------------------------
.subckt vtune_mon vtune lclk track_en tune_high tune_low vdd vss

* enable and gated clock
xmpe   track_b   track_en  vdd    vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1   $ 2:1 on mobility
xmne   track_b   track_en  vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmpg1  clkb      lclk      vdd    vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1   $ nand of lclk and track_en
xmpg2  clkb      track_en  vdd    vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1
xmng1  clkb      lclk      gate   vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1   $ stack of two, drives the low tail
xmng2  gate      track_en  vss    vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1
xmpc   clk       clkb      vdd    vdd   sg13_lv_pmos  w=4u    l=0.13u  ng=2   $ drives the high tail and resets
xmnc   clk       clkb      vss    vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1

* ---------------------------------------------------------------- thresholds

* ladder of 25 equal units, 8 to 0.32 vdd, 9 more to 0.68 vdd, 8 more to vdd
* The switch opens the ladder between the taps, so while off tap_low rests at
* vss and tap_high at vdd. After track_en rises each tap settles from outside
* the window, and a tap can only be late to enter it.
xrl1   vss       rl1       vss    rppd  w=0.5u  l=20u                           $ 10.5 kohm unit, 4.6 uA in all
xrl2   rl1       rl2       vss    rppd  w=0.5u  l=20u
xrl3   rl2       rl3       vss    rppd  w=0.5u  l=20u
xrl4   rl3       rl4       vss    rppd  w=0.5u  l=20u
xrl5   rl4       rl5       vss    rppd  w=0.5u  l=20u
xrl6   rl5       rl6       vss    rppd  w=0.5u  l=20u
xrl7   rl6       rl7       vss    rppd  w=0.5u  l=20u
xrl8   rl7       tap_low   vss    rppd  w=0.5u  l=20u
xmsw   tap_low   track_en  open   vss   sg13_lv_nmos  w=8u    l=0.13u  ng=4   $ 0.2 kohm, 0.3 mV on each tap
xrm1   open      rm1       vss    rppd  w=0.5u  l=20u
xrm2   rm1       rm2       vss    rppd  w=0.5u  l=20u
xrm3   rm2       rm3       vss    rppd  w=0.5u  l=20u
xrm4   rm3       rm4       vss    rppd  w=0.5u  l=20u
xrm5   rm4       rm5       vss    rppd  w=0.5u  l=20u
xrm6   rm5       rm6       vss    rppd  w=0.5u  l=20u
xrm7   rm6       rm7       vss    rppd  w=0.5u  l=20u
xrm8   rm7       rm8       vss    rppd  w=0.5u  l=20u
xrm9   rm8       tap_high  vss    rppd  w=0.5u  l=20u
xrh1   tap_high  rh1       vss    rppd  w=0.5u  l=20u
xrh2   rh1       rh2       vss    rppd  w=0.5u  l=20u
xrh3   rh2       rh3       vss    rppd  w=0.5u  l=20u
xrh4   rh3       rh4       vss    rppd  w=0.5u  l=20u
xrh5   rh4       rh5       vss    rppd  w=0.5u  l=20u
xrh6   rh5       rh6       vss    rppd  w=0.5u  l=20u
xrh7   rh6       rh7       vss    rppd  w=0.5u  l=20u
xrh8   rh7       vdd       vss    rppd  w=0.5u  l=20u

* ---------------------------------------------------------------- input filters

* Each preamplifier input sits on its own 0.75 pF behind about 100 kohm, on the
* vtune and the tap side alike, so what the latch couples back through the
* preamplifier lands as common mode.
* vtune reaches both comparators through one shared 700 kohm section, which
* holds the monitor's load on vtune near the loop's bandwidth to about 2 uS.
xrs1   vtune       shared_1    vss  rppd  w=0.5u  l=332u                        $ 175 kohm, four in series
xrs2   shared_1    shared_2    vss  rppd  w=0.5u  l=332u
xrs3   shared_2    shared_3    vss  rppd  w=0.5u  l=332u
xrs4   shared_3    shared      vss  rppd  w=0.5u  l=332u
xcsd   shared      vss  cap_cmim  w=11.4u  l=11.4u                              $ 0.2 pF, splits the two kicks
xrvl   shared      sense_low   vss  rppd  w=0.5u  l=190u                        $ 100 kohm
xcsl   sense_low   vss  cap_cmim  w=22.4u  l=22.4u                              $ 0.75 pF against the kick
xrvh   shared      sense_high  vss  rppd  w=0.5u  l=190u
xcsh   sense_high  vss  cap_cmim  w=22.4u  l=22.4u
xrtl   tap_low     ref_low     vss  rppd  w=0.5u  l=82u                         $ 43 kohm, 100 kohm with the ladder
xcrl   ref_low     vss  cap_cmim  w=22.4u  l=22.4u                              $ equal to the vtune side
xrth   tap_high    ref_high    vss  rppd  w=0.5u  l=82u
xcrh   ref_high    vss  cap_cmim  w=22.4u  l=22.4u

* ---------------------------------------------------------------- bias

* about 6 uA from rppd into an nmos diode, mirrored 1:4 into each preamp tail
xrb    vdd       bias_top  vss    rppd  w=0.5u  l=230u                          $ 120 kohm
xmbs   bias_top  track_en  nbias  vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1   $ opens the branch while off
xmbn   nbias     nbias     vss    vss   sg13_lv_nmos  w=4u    l=1u     ng=2   $ long for matching
xmbo   nbias     track_b   vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ holds the tails off
xmbm   pbias     nbias     vss    vss   sg13_lv_nmos  w=4u    l=1u     ng=2   $ 1:1 into the pmos diode
xmbp   pbias     pbias     vdd    vdd   sg13_lv_pmos  w=8u    l=1u     ng=4
xmbq   pbias     track_en  vdd    vdd   sg13_lv_pmos  w=0.5u  l=0.13u  ng=1   $ holds the tails off

* ---------------------------------------------------------------- preamplifiers

* The latch's input pair would kick a filtered gate by tens of mV, and by a
* few mV more on the side that won the last decision, which reads as
* hysteresis. A static preamplifier with a gain near 5 takes the kick on
* 17 kohm loads that recover within a fraction of the reset phase, and its
* own large input pair keeps the offset.
xmptl  ptail_low   pbias     vdd    vdd   sg13_lv_pmos  w=32u   l=1u     ng=16  $ 1:4 of the bias
xmpl1  pa_low      ref_low   ptail_low  vdd  sg13_lv_pmos  w=32u  l=0.5u   ng=16  $ 0.55 mV offset at 1 sigma per device
xmpl2  pb_low      sense_low ptail_low  vdd  sg13_lv_pmos  w=32u  l=0.5u   ng=16
xrpla  pa_low      vss       vss    rppd  w=0.5u  l=33.5u                       $ 17.4 kohm, about 0.3 V drop
xrplb  pb_low      vss       vss    rppd  w=0.5u  l=33.5u

xmnth  ntail_high  nbias     vss    vss   sg13_lv_nmos  w=16u   l=1u     ng=8   $ 1:4 of the bias
xmph1  pa_high     sense_high  ntail_high  vss  sg13_lv_nmos  w=48u  l=0.5u  ng=24  $ 0.8 mV offset at 1 sigma per device
xmph2  pb_high     ref_high    ntail_high  vss  sg13_lv_nmos  w=48u  l=0.5u  ng=24
xrpha  vdd       pa_high   vss    rppd  w=0.5u  l=33.5u                         $ 17.4 kohm, about 0.3 V drop
xrphb  vdd       pb_high   vss    rppd  w=0.5u  l=33.5u

* ---------------------------------------------------------------- low comparator

* pmos input at 0.2 V from the preamplifier; outlb rises when the tap is above vtune
xmtl   taill     clkb      vdd    vdd   sg13_lv_pmos  w=8u    l=0.13u  ng=4   $ evaluates while clk is high
xmil1  dla       pb_low    taill  vdd   sg13_lv_pmos  w=8u    l=0.25u  ng=4   $ 2.2 mV offset, a fifth at the input
xmil2  dlb       pa_low    taill  vdd   sg13_lv_pmos  w=8u    l=0.25u  ng=4
xmll1  outla     outlb     dla    vdd   sg13_lv_pmos  w=4u    l=0.5u   ng=2   $ latch, long against offset
xmll2  outlb     outla     dlb    vdd   sg13_lv_pmos  w=4u    l=0.5u   ng=2
xmll3  outla     outlb     vss    vss   sg13_lv_nmos  w=6u    l=0.5u   ng=3
xmll4  outlb     outla     vss    vss   sg13_lv_nmos  w=6u    l=0.5u   ng=3
xmrl1  dla       clkb      vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ reset, small for low node load
xmrl2  dlb       clkb      vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmrl3  outla     clkb      vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmrl4  outlb     clkb      vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* buffers
* The latch's gate capacitance depends on the state it holds. Loading outla
* and outlb with it directly made the side of the last decision slower to
* fall, which read as 8 mV of hysteresis at the input (high comparator).
* Both outputs leave reset together before one turns back, so each buffer
* switches only near the far rail, and the turning side never sets the latch.
xmbl1  nla       outla     vdd    vdd   sg13_lv_pmos  w=4u    l=0.13u  ng=2   $ skewed, trips near 0.8 vdd
xmbl2  nla       outla     vss    vss   sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
xmbl3  nlb       outlb     vdd    vdd   sg13_lv_pmos  w=4u    l=0.13u  ng=2
xmbl4  nlb       outlb     vss    vss   sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

* nand latch, nlb low sets ql and nla low clears it
* track_en low holds qlb high, so tune_low is released from reset.
xmsl1  ql        nlb       vdd    vdd   sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
xmsl2  ql        qlb       vdd    vdd   sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
xmsl3  ql        nlb       sl1    vss   sg13_lv_nmos  w=1.5u  l=0.13u  ng=1   $ stack of two
xmsl4  sl1       qlb       vss    vss   sg13_lv_nmos  w=1.5u  l=0.13u  ng=1
xmsl5  qlb       nla       vdd    vdd   sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
xmsl6  qlb       ql        vdd    vdd   sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
xmsl7  qlb       track_en  vdd    vdd   sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
xmsl8  qlb       nla       sl2    vss   sg13_lv_nmos  w=1.5u  l=0.13u  ng=1   $ stack of three
xmsl9  sl2       ql        sl3    vss   sg13_lv_nmos  w=1.5u  l=0.13u  ng=1
xmsl10 sl3       track_en  vss    vss   sg13_lv_nmos  w=1.5u  l=0.13u  ng=1

* ---------------------------------------------------------------- high comparator

* nmos input at vdd - 0.2 V from the preamplifier; outha falls when vtune is above the tap
xmth   tailh     clk       vss    vss   sg13_lv_nmos  w=8u    l=0.13u  ng=4   $ evaluates while clk is high
xmih1  dha       pb_high   tailh  vss   sg13_lv_nmos  w=8u    l=0.25u  ng=4   $ 3.9 mV offset, a fifth at the input
xmih2  dhb       pa_high   tailh  vss   sg13_lv_nmos  w=8u    l=0.25u  ng=4
xmlh1  outha     outhb     dha    vss   sg13_lv_nmos  w=8u    l=0.5u   ng=4   $ latch, long against offset
xmlh2  outhb     outha     dhb    vss   sg13_lv_nmos  w=8u    l=0.5u   ng=4
xmlh3  outha     outhb     vdd    vdd   sg13_lv_pmos  w=4u    l=0.5u   ng=2
xmlh4  outhb     outha     vdd    vdd   sg13_lv_pmos  w=4u    l=0.5u   ng=2
xmrh1  dha       clk       vdd    vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1   $ reset, small for low node load
xmrh2  dhb       clk       vdd    vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmrh3  outha     clk       vdd    vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmrh4  outhb     clk       vdd    vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1

* buffers
xmbh1  nha       outha     vdd    vdd   sg13_lv_pmos  w=0.3u  l=0.13u  ng=1   $ skewed, trips near 0.25 vdd
xmbh2  nha       outha     vss    vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1
xmbh3  nhb       outhb     vdd    vdd   sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
xmbh4  nhb       outhb     vss    vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1

* nor latch, nha sets qh and nhb clears it
* track_b holds qh low, so tune_high is released from reset.
xmsh1  sh1       nhb       vdd    vdd   sg13_lv_pmos  w=1.5u  l=0.13u  ng=1   $ stack of three
xmsh2  sh3       track_b   sh1    vdd   sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
xmsh3  qh        qhb       sh3    vdd   sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
xmsh4  qh        nhb       vss    vss   sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
xmsh5  qh        qhb       vss    vss   sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
xmsh6  qh        track_b   vss    vss   sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
xmsh7  sh2       nha       vdd    vdd   sg13_lv_pmos  w=1.5u  l=0.13u  ng=1   $ stack of two
xmsh8  qhb       qh        sh2    vdd   sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
xmsh9  qhb       nha       vss    vss   sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
xmsh10 qhb       qh        vss    vss   sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

* ---------------------------------------------------------------- outputs

xmol1  tune_low  qlb       vdd    vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1   $ drives a logic input
xmol2  tune_low  qlb       vss    vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmoh1  tune_high qhb       vdd    vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1   $ drives a logic input
xmoh2  tune_high qhb       vss    vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1

* wire loads
cwtl   taill     vss    1f                                                      $ wire estimate
cwth   tailh     vss    1f                                                      $ wire estimate
cwol   outla     vss    1f                                                      $ wire estimate
cwolb  outlb     vss    1f                                                      $ wire estimate
cwoh   outha     vss    1f                                                      $ wire estimate
cwohb  outhb     vss    1f                                                      $ wire estimate
cwsl   sense_low vss    2f                                                      $ wire estimate
cwsh   sense_high vss   2f                                                      $ wire estimate
cwrl   ref_low   vss    2f                                                      $ wire estimate
cwrh   ref_high  vss    2f                                                      $ wire estimate

.ends vtune_mon
