* ----------------------------------------------------------------------------
* bank_cc.sp  4-bit common-mode calibration bank
* ----------------------------------------------------------------------------

.subckt bank_cc outp outn c3 c2 c1 c0 vboost vdd vss

* bit 3, 8 units
xcp3   outp  mp3   cap_cmim  w=1.95u l=1.95u m=8        $ unit per side
xcn3   outn  mn3   cap_cmim  w=1.95u l=1.95u m=8
xsp3   mp3   g3   vss   vss   sg13_hv_nmos  w=28u  l=0.45u  ng=8   $ on/off near 4
xsn3   mn3   g3   vss   vss   sg13_hv_nmos  w=28u  l=0.45u  ng=8
xrp3   mp3   bb3  vss  rppd  w=0.5u  l=14.5u   $ bias, R times C equal on every bit
xrn3   mn3   bb3  vss  rppd  w=0.5u  l=14.5u
cmp3   mp3   vss  0.5f                                 $ wire estimate
cmn3   mn3   vss  0.5f                                 $ wire estimate
xlp3   bb3  c3    vdd    vdd    sg13_lv_pmos  w=8u      l=0.13u  ng=8    $ output resistance well below the bias resistors
xln3   bb3  c3    vss    vss    sg13_lv_nmos  w=4u    l=0.13u  ng=8
xsa3   xa3  c3    vss    vss    sg13_hv_nmos  w=8u      l=0.45u  ng=4    $ 4x the pmos at 1.2 V of drive
xsb3   xb3  bb3   vss    vss    sg13_hv_nmos  w=8u      l=0.45u  ng=4
xpa3   xa3  xb3   vboost vboost sg13_hv_pmos  w=1u      l=0.4u   ng=1    $ cross-coupled load, drives the buffer
xpb3   xb3  xa3   vboost vboost sg13_hv_pmos  w=1u      l=0.4u   ng=1
xdp3   g3   xa3   vboost vboost sg13_hv_pmos  w=8u      l=0.4u   ng=4    $ switch gate in about 0.3 ns
xdn3   g3   xa3   vss    vss    sg13_hv_nmos  w=8u      l=0.45u  ng=4
cg3    g3   vss    1f                                              $ wire estimate

* bit 2, 4 units
xcp2   outp  mp2   cap_cmim  w=1.95u l=1.95u m=4        $ unit per side
xcn2   outn  mn2   cap_cmim  w=1.95u l=1.95u m=4
xsp2   mp2   g2   vss   vss   sg13_hv_nmos  w=14u  l=0.45u  ng=4   $ on/off near 4
xsn2   mn2   g2   vss   vss   sg13_hv_nmos  w=14u  l=0.45u  ng=4
xrp2   mp2   bb2  vss  rppd  w=0.5u  l=29u   $ bias, R times C equal on every bit
xrn2   mn2   bb2  vss  rppd  w=0.5u  l=29u
cmp2   mp2   vss  0.5f                                 $ wire estimate
cmn2   mn2   vss  0.5f                                 $ wire estimate
xlp2   bb2  c2    vdd    vdd    sg13_lv_pmos  w=4u      l=0.13u  ng=4    $ output resistance well below the bias resistors
xln2   bb2  c2    vss    vss    sg13_lv_nmos  w=2u    l=0.13u  ng=4
xsa2   xa2  c2    vss    vss    sg13_hv_nmos  w=8u      l=0.45u  ng=4    $ 4x the pmos at 1.2 V of drive
xsb2   xb2  bb2   vss    vss    sg13_hv_nmos  w=8u      l=0.45u  ng=4
xpa2   xa2  xb2   vboost vboost sg13_hv_pmos  w=1u      l=0.4u   ng=1    $ cross-coupled load, drives the buffer
xpb2   xb2  xa2   vboost vboost sg13_hv_pmos  w=1u      l=0.4u   ng=1
xdp2   g2   xa2   vboost vboost sg13_hv_pmos  w=4u      l=0.4u   ng=2    $ switch gate in about 0.3 ns
xdn2   g2   xa2   vss    vss    sg13_hv_nmos  w=4u      l=0.45u  ng=2
cg2    g2   vss    1f                                              $ wire estimate

* bit 1, 2 units
xcp1   outp  mp1   cap_cmim  w=1.95u l=1.95u m=2        $ unit per side
xcn1   outn  mn1   cap_cmim  w=1.95u l=1.95u m=2
xsp1   mp1   g1   vss   vss   sg13_hv_nmos  w=7u  l=0.45u  ng=2   $ on/off near 4
xsn1   mn1   g1   vss   vss   sg13_hv_nmos  w=7u  l=0.45u  ng=2
xrp1   mp1   bb1  vss  rppd  w=0.5u  l=58u   $ bias, R times C equal on every bit
xrn1   mn1   bb1  vss  rppd  w=0.5u  l=58u
cmp1   mp1   vss  0.5f                                 $ wire estimate
cmn1   mn1   vss  0.5f                                 $ wire estimate
xlp1   bb1  c1    vdd    vdd    sg13_lv_pmos  w=2u      l=0.13u  ng=2    $ output resistance well below the bias resistors
xln1   bb1  c1    vss    vss    sg13_lv_nmos  w=1u    l=0.13u  ng=2
xsa1   xa1  c1    vss    vss    sg13_hv_nmos  w=8u      l=0.45u  ng=4    $ 4x the pmos at 1.2 V of drive
xsb1   xb1  bb1   vss    vss    sg13_hv_nmos  w=8u      l=0.45u  ng=4
xpa1   xa1  xb1   vboost vboost sg13_hv_pmos  w=1u      l=0.4u   ng=1    $ cross-coupled load, drives the buffer
xpb1   xb1  xa1   vboost vboost sg13_hv_pmos  w=1u      l=0.4u   ng=1
xdp1   g1   xa1   vboost vboost sg13_hv_pmos  w=2u      l=0.4u   ng=1    $ switch gate in about 0.3 ns
xdn1   g1   xa1   vss    vss    sg13_hv_nmos  w=2u      l=0.45u  ng=1
cg1    g1   vss    1f                                              $ wire estimate

* bit 0, 1 unit
xcp0   outp  mp0   cap_cmim  w=1.95u l=1.95u m=1        $ unit per side
xcn0   outn  mn0   cap_cmim  w=1.95u l=1.95u m=1
xsp0   mp0   g0   vss   vss   sg13_hv_nmos  w=3.5u  l=0.45u  ng=1   $ on/off near 4
xsn0   mn0   g0   vss   vss   sg13_hv_nmos  w=3.5u  l=0.45u  ng=1
xrp0   mp0   bb0  vss  rppd  w=0.5u  l=116u   $ bias, R times C equal on every bit
xrn0   mn0   bb0  vss  rppd  w=0.5u  l=116u
cmp0   mp0   vss  0.5f                                 $ wire estimate
cmn0   mn0   vss  0.5f                                 $ wire estimate
xlp0   bb0  c0    vdd    vdd    sg13_lv_pmos  w=1u      l=0.13u  ng=1    $ output resistance well below the bias resistors
xln0   bb0  c0    vss    vss    sg13_lv_nmos  w=0.5u    l=0.13u  ng=1
xsa0   xa0  c0    vss    vss    sg13_hv_nmos  w=8u      l=0.45u  ng=4    $ 4x the pmos at 1.2 V of drive
xsb0   xb0  bb0   vss    vss    sg13_hv_nmos  w=8u      l=0.45u  ng=4
xpa0   xa0  xb0   vboost vboost sg13_hv_pmos  w=1u      l=0.4u   ng=1    $ cross-coupled load, drives the buffer
xpb0   xb0  xa0   vboost vboost sg13_hv_pmos  w=1u      l=0.4u   ng=1
xdp0   g0   xa0   vboost vboost sg13_hv_pmos  w=2u      l=0.4u   ng=1    $ switch gate in about 0.3 ns
xdn0   g0   xa0   vss    vss    sg13_hv_nmos  w=2u      l=0.45u  ng=1
cg0    g0   vss    1f                                              $ wire estimate

.ends bank_cc
