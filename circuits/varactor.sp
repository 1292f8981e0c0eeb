* ----------------------------------------------------------------------------
* varactor.sp  floating MOS varactor pair, cmim coupled
* ----------------------------------------------------------------------------
.subckt varactor outp outn vtune vdd vss

* coupling
xcp    outp  gp    cap_cmim  w=21u  l=21u                    $ 670 fF, about 4x the varactor
xcn    outn  gn    cap_cmim  w=21u  l=21u

* varactor pair
xvp    vt    gp    vt    vss  sg13_lv_nmos  w=120u l=0.2u  ng=120 rfmode=1   $ 36 fF of swing per side, range over the slow corner's code step
xvn    vt    gn    vt    vss  sg13_lv_nmos  w=120u l=0.2u  ng=120 rfmode=1

* gate bias at vdd/2
xrga   vdd   vg    vss   rppd  w=0.5u  l=40u                 $ 20 kohm divider
xrgb   vg    vss   vss   rppd  w=0.5u  l=40u
xrgp   gp    vg    vss   rppd  w=0.5u  l=20u                 $ 10 kohm, Q near 80 and 4 ns recovery
xrgn   gn    vg    vss   rppd  w=0.5u  l=20u

* tuning feed
xrt    vtune vt    vss   rppd  w=0.5u  l=6u                  $ 3 kohm, settles in 0.3 ns and still floats the pair

* wire estimates
cgp    gp    vss   1f                                        $ wire estimate
cgn    gn    vss   1f                                        $ wire estimate
cvt    vt    vss   2f                                        $ wire estimate

* The gates sit at vdd/2 and vt at vtune, so no terminal pair of the thin-oxide
* devices sees more than 1.5 V with the tank swing added.
.ends varactor
