* ----------------------------------------------------------------------------
* varactor.sp  three-section PMOS varactor, cmim coupled
* ----------------------------------------------------------------------------
.subckt varactor outp outn vtune vdd vss

* coupling
xcp    outp  gp    cap_cmim  w=14.4u l=14.4u                 $ 315 fF, about 3x the sections
xcn    outn  gn    cap_cmim  w=14.4u l=14.4u

* gate feed from vtune
xrgp   gp    vtune vss   rppd  w=0.5u  l=12u                 $ 6 kohm, 2.5 ns recovery
xrgn   gn    vtune vss   rppd  w=0.5u  l=12u

* sections, channel and well at 0.4, 0.7 and 1.0 of vdd
xv1p   s1    gp    s1    s1    sg13_lv_pmos  w=28u  l=0.2u  ng=28  rfmode=1
xv1n   s1    gn    s1    s1    sg13_lv_pmos  w=28u  l=0.2u  ng=28  rfmode=1
xv2p   s2    gp    s2    s2    sg13_lv_pmos  w=16u  l=0.2u  ng=16  rfmode=1
xv2n   s2    gn    s2    s2    sg13_lv_pmos  w=16u  l=0.2u  ng=16  rfmode=1
xv3p   s3    gp    s3    s3    sg13_lv_pmos  w=20u  l=0.2u  ng=20  rfmode=1
xv3n   s3    gn    s3    s3    sg13_lv_pmos  w=20u  l=0.2u  ng=20  rfmode=1

* tap ladder, 12 kohm
xrla   vdd   t2    vss   rppd  w=0.5u  l=7.2u                $ 3.6 kohm
xrlb   t2    t1    vss   rppd  w=0.5u  l=7.2u
xrlc   t1    vss   vss   rppd  w=0.5u  l=9.6u                $ 4.8 kohm

* section feeds
xrs1   s1    t1    vss   rppd  w=0.5u  l=4u                  $ 2 kohm, floats the sections at 2f0
xrs2   s2    t2    vss   rppd  w=0.5u  l=4u
xrs3   s3    vdd   vss   rppd  w=0.5u  l=4u

* wire and well estimates
cgp    gp    vss   1f                                        $ wire estimate
cgn    gn    vss   1f                                        $ wire estimate
cs1    s1    vss   12f                                       $ well and wire estimate
cs2    s2    vss   8f                                        $ well and wire estimate
cs3    s3    vss   10f                                       $ well and wire estimate

* The gates follow vtune, so a section's capacitance falls as vtune rises past its
* tap less the PMOS threshold. The taps are staggered so that the three shifted C-V
* curves add up to a nearly constant slope over the pump window. Nothing draws DC
* current from vtune, because the pump sees any such load as a static phase error.
.ends varactor
