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

* tap filters, two poles near 100 kHz each
* Each tap reaches its section through two RC stages, so vdd ripple at 1 MHz
* is cut about 100 times and the ladder no longer pushes the carrier at the
* tones the loop cannot follow. No DC current flows, so the taps keep their
* ladder values exactly. The large capacitor sits at the output because a
* vtune step pulls the channel through the section's capacitance, by about
* 9 % of the step on 1 pF, and the loop would see that as a lower gain above
* 100 kHz.
xrf1a  t1    m1    vss   rppd  w=0.5u  l=3200u               $ 1.6 Mohm
xcf1a  m1    vss   cap_cmim  w=26u   l=26u                   $ 1 pF, 1.6 us
xrf1b  m1    f1    vss   rppd  w=0.5u  l=800u                $ 400 kohm
xcf1b  f1    vss   cap_cmim  w=52u   l=52u                   $ 4 pF, 1.6 us, about 2 % pull from the section
xrf2a  t2    m2    vss   rppd  w=0.5u  l=3200u
xcf2a  m2    vss   cap_cmim  w=26u   l=26u
xrf2b  m2    f2    vss   rppd  w=0.5u  l=800u
xcf2b  f2    vss   cap_cmim  w=52u   l=52u
xrf3a  vdd   m3    vss   rppd  w=0.5u  l=3200u
xcf3a  m3    vss   cap_cmim  w=26u   l=26u
xrf3b  m3    f3    vss   rppd  w=0.5u  l=800u
xcf3b  f3    vss   cap_cmim  w=52u   l=52u

* precharge at power-up
* The filters alone would take tens of microseconds to settle after the
* supply rises, past the logic's bias wait. A timer holds switches from each
* tap to both filter nodes until 1.3 to 1.7 us after power-up, so the filters
* are charged from the ladder and start within 1 mV.
xrt    vdd   rel   vss   rppd  w=0.5u  l=2000u               $ 1 Mohm
xct    rel   vss   cap_cmim  w=36u   l=36u                   $ 2 pF, timer of 2 us
xmi1p  pre   rel   vdd   vdd   sg13_lv_pmos  w=0.5u  l=2u    ng=1   $ long, little current on a slow input
xmi1n  pre   rel   vss   vss   sg13_lv_nmos  w=0.5u  l=2u    ng=1
xmi2p  preb  pre   vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u ng=1   $ minimum logic, six small gates
xmi2n  preb  pre   vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u ng=1
xms1a  t1    pre   m1    vss   sg13_lv_nmos  w=0.5u  l=0.5u  ng=1   $ NMOS at 0.4 vdd, small for its charge on 1 pF
xms1b  t1    pre   f1    vss   sg13_lv_nmos  w=1u    l=0.5u  ng=1   $ charges 4 pF within 0.7 us at ss
xms2a  t2    preb  m2    t2    sg13_lv_pmos  w=0.5u  l=0.5u  ng=1   $ PMOS near vdd, small for its charge on 1 pF
xms2b  t2    preb  f2    f2    sg13_lv_pmos  w=1u    l=0.5u  ng=1   $ well on the output
xms3a  vdd   preb  m3    vdd   sg13_lv_pmos  w=0.5u  l=0.5u  ng=1
xms3b  vdd   preb  f3    f3    sg13_lv_pmos  w=1u    l=0.5u  ng=1

* section feeds
* Each section sits behind the same resistance to AC ground as on the bare
* ladder, so the sections' common-mode loss at 2f0 is unchanged.
xrs1   s1    f1    vss   rppd  w=0.5u  l=10u                 $ 5 kohm, the feed and the ladder's 2.9 kohm
xrs2   s2    f2    vss   rppd  w=0.5u  l=9u                  $ 4.5 kohm, the feed and the ladder's 2.5 kohm
xrs3   s3    f3    vss   rppd  w=0.5u  l=4u                  $ 2 kohm, floats the sections at 2f0

* wire and well estimates
cgp    gp    vss   1f                                        $ wire estimate
cgn    gn    vss   1f                                        $ wire estimate
cs1    s1    vss   12f                                       $ well and wire estimate
cs2    s2    vss   8f                                        $ well and wire estimate
cs3    s3    vss   10f                                       $ well and wire estimate
crel   rel   vss   2f                                        $ wire estimate
cpre   pre   vss   3f                                        $ wire estimate
cpreb  preb  vss   3f                                        $ wire estimate

* The gates follow vtune, so a section's capacitance falls as vtune rises past its
* tap less the PMOS threshold. The taps are staggered so that the three shifted C-V
* curves add up to a nearly constant slope over the pump window. Nothing draws DC
* current from vtune, because the pump sees any such load as a static phase error.
.ends varactor
