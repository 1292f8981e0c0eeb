* ----------------------------------------------------------------------------
* bank_cd.sp  6-bit differential band bank, boosted hv switches
* ----------------------------------------------------------------------------

.subckt bank_cd outp outn b5 b4 b3 b2 b1 b0 vboost vdd vss

* bit 5, 32 units
xcp5   outp  mp5  cap_cmim      w=2.5u  l=2.5u  m=32    $ unit per side
xcn5   outn  mn5  cap_cmim      w=2.5u  l=2.5u  m=32
xsw5   mp5   g5   mn5   vss  sg13_hv_nmos  w=448u  l=0.45u  ng=32  as=86.4p  ad=86.4p  ps=480u  pd=480u   $ 14 um a unit, diffusions per unit
xrp5   mp5   bb5  vss   rppd  w=0.5u  l=2.72u   $ bias, R times C equal on every bit
xrn5   mn5   bb5  vss   rppd  w=0.5u  l=2.72u
cmp5   mp5   vss  3.2f   $ wire estimate
cmn5   mn5   vss  3.2f   $ wire estimate
xlp5   bb5   b5    vdd     vdd     sg13_lv_pmos  w=32u    l=0.13u  ng=32    $ output resistance well below the bias resistors
xln5   bb5   b5    vss     vss     sg13_lv_nmos  w=16u    l=0.13u  ng=32
xsa5   xa5   b5    vss     vss     sg13_hv_nmos  w=8u     l=0.45u  ng=4     $ 4x the pmos at 1.2 V of drive
xsb5   xb5   bb5   vss     vss     sg13_hv_nmos  w=8u     l=0.45u  ng=4
xpa5   xa5   xb5   vboost  vboost  sg13_hv_pmos  w=1u     l=0.4u   ng=1     $ cross-coupled load, drives the buffer
xpb5   xb5   xa5   vboost  vboost  sg13_hv_pmos  w=1u     l=0.4u   ng=1
xdp5   g5    xa5   vboost  vboost  sg13_hv_pmos  w=16u    l=0.4u   ng=8     $ switch gate in about 0.3 ns
xdn5   g5    xa5   vss     vss     sg13_hv_nmos  w=16u    l=0.45u  ng=8
cg5    g5    vss  2f     $ wire estimate

* bit 4, 16 units
xcp4   outp  mp4  cap_cmim      w=2.5u  l=2.5u  m=16
xcn4   outn  mn4  cap_cmim      w=2.5u  l=2.5u  m=16
xsw4   mp4   g4   mn4   vss  sg13_hv_nmos  w=224u  l=0.45u  ng=16  as=43.2p  ad=43.2p  ps=240u  pd=240u
xrp4   mp4   bb4  vss   rppd  w=0.5u  l=5.44u
xrn4   mn4   bb4  vss   rppd  w=0.5u  l=5.44u
cmp4   mp4   vss  1.6f   $ wire estimate
cmn4   mn4   vss  1.6f   $ wire estimate
xlp4   bb4   b4    vdd     vdd     sg13_lv_pmos  w=16u    l=0.13u  ng=16
xln4   bb4   b4    vss     vss     sg13_lv_nmos  w=8u     l=0.13u  ng=16
xsa4   xa4   b4    vss     vss     sg13_hv_nmos  w=8u     l=0.45u  ng=4
xsb4   xb4   bb4   vss     vss     sg13_hv_nmos  w=8u     l=0.45u  ng=4
xpa4   xa4   xb4   vboost  vboost  sg13_hv_pmos  w=1u     l=0.4u   ng=1
xpb4   xb4   xa4   vboost  vboost  sg13_hv_pmos  w=1u     l=0.4u   ng=1
xdp4   g4    xa4   vboost  vboost  sg13_hv_pmos  w=8u     l=0.4u   ng=4
xdn4   g4    xa4   vss     vss     sg13_hv_nmos  w=8u     l=0.45u  ng=4
cg4    g4    vss  2f     $ wire estimate

* bit 3, 8 units
xcp3   outp  mp3  cap_cmim      w=2.5u  l=2.5u  m=8
xcn3   outn  mn3  cap_cmim      w=2.5u  l=2.5u  m=8
xsw3   mp3   g3   mn3   vss  sg13_hv_nmos  w=112u  l=0.45u  ng=8  as=21.6p  ad=21.6p  ps=120u  pd=120u
xrp3   mp3   bb3  vss   rppd  w=0.5u  l=10.9u
xrn3   mn3   bb3  vss   rppd  w=0.5u  l=10.9u
cmp3   mp3   vss  0.8f   $ wire estimate
cmn3   mn3   vss  0.8f   $ wire estimate
xlp3   bb3   b3    vdd     vdd     sg13_lv_pmos  w=8u     l=0.13u  ng=8
xln3   bb3   b3    vss     vss     sg13_lv_nmos  w=4u     l=0.13u  ng=8
xsa3   xa3   b3    vss     vss     sg13_hv_nmos  w=8u     l=0.45u  ng=4
xsb3   xb3   bb3   vss     vss     sg13_hv_nmos  w=8u     l=0.45u  ng=4
xpa3   xa3   xb3   vboost  vboost  sg13_hv_pmos  w=1u     l=0.4u   ng=1
xpb3   xb3   xa3   vboost  vboost  sg13_hv_pmos  w=1u     l=0.4u   ng=1
xdp3   g3    xa3   vboost  vboost  sg13_hv_pmos  w=4u     l=0.4u   ng=2
xdn3   g3    xa3   vss     vss     sg13_hv_nmos  w=4u     l=0.45u  ng=2
cg3    g3    vss  1f     $ wire estimate

* bit 2, 4 units
xcp2   outp  mp2  cap_cmim      w=2.5u  l=2.5u  m=4
xcn2   outn  mn2  cap_cmim      w=2.5u  l=2.5u  m=4
xsw2   mp2   g2   mn2   vss  sg13_hv_nmos  w=56u  l=0.45u  ng=4  as=10.8p  ad=10.8p  ps=60u  pd=60u
xrp2   mp2   bb2  vss   rppd  w=0.5u  l=21.8u
xrn2   mn2   bb2  vss   rppd  w=0.5u  l=21.8u
cmp2   mp2   vss  0.4f   $ wire estimate
cmn2   mn2   vss  0.4f   $ wire estimate
xlp2   bb2   b2    vdd     vdd     sg13_lv_pmos  w=4u     l=0.13u  ng=4
xln2   bb2   b2    vss     vss     sg13_lv_nmos  w=2u     l=0.13u  ng=4
xsa2   xa2   b2    vss     vss     sg13_hv_nmos  w=8u     l=0.45u  ng=4
xsb2   xb2   bb2   vss     vss     sg13_hv_nmos  w=8u     l=0.45u  ng=4
xpa2   xa2   xb2   vboost  vboost  sg13_hv_pmos  w=1u     l=0.4u   ng=1
xpb2   xb2   xa2   vboost  vboost  sg13_hv_pmos  w=1u     l=0.4u   ng=1
xdp2   g2    xa2   vboost  vboost  sg13_hv_pmos  w=2u     l=0.4u   ng=1
xdn2   g2    xa2   vss     vss     sg13_hv_nmos  w=2u     l=0.45u  ng=1
cg2    g2    vss  1f     $ wire estimate

* bit 1, 2 units
xcp1   outp  mp1  cap_cmim      w=2.5u  l=2.5u  m=2
xcn1   outn  mn1  cap_cmim      w=2.5u  l=2.5u  m=2
xsw1   mp1   g1   mn1   vss  sg13_hv_nmos  w=28u  l=0.45u  ng=2  as=5.4p  ad=5.4p  ps=30u  pd=30u
xrp1   mp1   bb1  vss   rppd  w=0.5u  l=21.8u
xrn1   mn1   bb1  vss   rppd  w=0.5u  l=21.8u
cmp1   mp1   vss  0.2f   $ wire estimate
cmn1   mn1   vss  0.2f   $ wire estimate
xlp1   bb1   b1    vdd     vdd     sg13_lv_pmos  w=2u     l=0.13u  ng=2
xln1   bb1   b1    vss     vss     sg13_lv_nmos  w=1u     l=0.13u  ng=2
xsa1   xa1   b1    vss     vss     sg13_hv_nmos  w=8u     l=0.45u  ng=4
xsb1   xb1   bb1   vss     vss     sg13_hv_nmos  w=8u     l=0.45u  ng=4
xpa1   xa1   xb1   vboost  vboost  sg13_hv_pmos  w=1u     l=0.4u   ng=1
xpb1   xb1   xa1   vboost  vboost  sg13_hv_pmos  w=1u     l=0.4u   ng=1
xdp1   g1    xa1   vboost  vboost  sg13_hv_pmos  w=2u     l=0.4u   ng=1
xdn1   g1    xa1   vss     vss     sg13_hv_nmos  w=2u     l=0.45u  ng=1
cg1    g1    vss  1f     $ wire estimate

* bit 0, 1 unit
xcp0   outp  mp0  cap_cmim      w=2.5u  l=2.5u  m=1
xcn0   outn  mn0  cap_cmim      w=2.5u  l=2.5u  m=1
xsw0   mp0   g0   mn0   vss  sg13_hv_nmos  w=14u  l=0.45u  ng=1  as=2.7p  ad=2.7p  ps=15u  pd=15u
xrp0   mp0   bb0  vss   rppd  w=0.5u  l=21.8u
xrn0   mn0   bb0  vss   rppd  w=0.5u  l=21.8u
cmp0   mp0   vss  0.1f   $ wire estimate
cmn0   mn0   vss  0.1f   $ wire estimate
xlp0   bb0   b0    vdd     vdd     sg13_lv_pmos  w=1u     l=0.13u  ng=1
xln0   bb0   b0    vss     vss     sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xsa0   xa0   b0    vss     vss     sg13_hv_nmos  w=8u     l=0.45u  ng=4
xsb0   xb0   bb0   vss     vss     sg13_hv_nmos  w=8u     l=0.45u  ng=4
xpa0   xa0   xb0   vboost  vboost  sg13_hv_pmos  w=1u     l=0.4u   ng=1
xpb0   xb0   xa0   vboost  vboost  sg13_hv_pmos  w=1u     l=0.4u   ng=1
xdp0   g0    xa0   vboost  vboost  sg13_hv_pmos  w=2u     l=0.4u   ng=1
xdn0   g0    xa0   vss     vss     sg13_hv_nmos  w=2u     l=0.45u  ng=1
cg0    g0    vss  1f     $ wire estimate

* When a bit is off its midpoints sit at vdd, so the switch junctions stay reverse biased
* under the full swing. When on they sit at vss and the gate has the full vboost of drive.
* The switch diffusions are given per unit, because the kit's estimate for a
* single finger puts 75 % more junction on the LSB midpoints than on an MSB unit.
* Bits 0 and 1 take the bias resistor of bit 2, because a longer resistor body
* adds enough capacitance to their midpoints to shrink their steps.
.ends bank_cd
