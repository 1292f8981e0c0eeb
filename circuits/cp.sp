* ----------------------------------------------------------------------------
* cp.sp  current-steering charge pump with vtune preset
* ----------------------------------------------------------------------------
.subckt cp vdd vss up upb dn dnb icp3 icp2 icp1 icp0 hold en vtune

* control inverters
xmenp    enb    en     vdd    vdd   sg13_lv_pmos  w=1u     l=0.13u  ng=1
xmenn    enb    en     vss    vss   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xmhdp    holdb  hold   vdd    vdd   sg13_lv_pmos  w=1u     l=0.13u  ng=1
xmhdn    holdb  hold   vss    vss   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xmb3p    bit3b  icp3   vdd    vdd   sg13_lv_pmos  w=1u     l=0.13u  ng=1
xmb3n    bit3b  icp3   vss    vss   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xmb2p    bit2b  icp2   vdd    vdd   sg13_lv_pmos  w=1u     l=0.13u  ng=1
xmb2n    bit2b  icp2   vss    vss   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xmb1p    bit1b  icp1   vdd    vdd   sg13_lv_pmos  w=1u     l=0.13u  ng=1
xmb1n    bit1b  icp1   vss    vss   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xmb0p    bit0b  icp0   vdd    vdd   sg13_lv_pmos  w=1u     l=0.13u  ng=1
xmb0n    bit0b  icp0   vss    vss   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1

* amplifier bias, 10 uA
xmbsw    btop   enb    vdd    vdd   sg13_lv_pmos  w=2u     l=0.13u  ng=1
xrbias   btop   nba    vss          rppd          w=1u     l=250u          $ 64 kOhm, 10 uA at tt
xmnba    nba    nba    vss    vss   sg13_lv_nmos  w=2u     l=1u     ng=1
xmnbaoff nba    enb    vss    vss   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xmnpba   pba    nba    vss    vss   sg13_lv_nmos  w=2u     l=1u     ng=1
xmppba   pba    pba    vdd    vdd   sg13_lv_pmos  w=4u     l=1u     ng=1
xmppoff  pba    en     vdd    vdd   sg13_lv_pmos  w=0.5u   l=0.13u  ng=1

* reference, 0.4 vdd across twice R1
xrd1     vdd    div1   vss          rppd          w=1u     l=77.6u         $ divider 3:2, 20 kOhm units
xrd2     div1   div2   vss          rppd          w=1u     l=77.6u
xrd3     div2   div    vss          rppd          w=1u     l=77.6u
xrd4     div    div4   vss          rppd          w=1u     l=77.6u
xrd5     div4   dbot   vss          rppd          w=1u     l=77.6u
xmdsw    dbot   en     vss    vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1
xmnpass  pref   ngref  xref   vss   sg13_lv_nmos  w=40u    l=0.5u   ng=8
xrr1     xref   rr1    vss          rppd          w=2u     l=23.15u        $ R1 segment
xrr2     rr1    rr2    vss          rppd          w=2u     l=23.15u
xrr3     rr2    rr3    vss          rppd          w=2u     l=23.15u
xrr4     rr3    rr4    vss          rppd          w=2u     l=23.15u
xrr5     rr4    rr5    vss          rppd          w=2u     l=23.15u
xrr6     rr5    rr6    vss          rppd          w=2u     l=23.15u
xrr7     rr6    rr7    vss          rppd          w=2u     l=23.15u
xrr8     rr7    vss    vss          rppd          w=2u     l=23.15u

* reference mirror, cascoded on both sides
* Both cascodes take their gate from div, so the drains of the two mirror
* devices sit at one voltage at every corner and the ratio holds without a
* width trim.
xmppref  pmd    pref   vdd    vdd   sg13_lv_pmos  w=12u    l=0.5u   ng=2   $ 20 uA
xmppc    pref   div    pmd    vdd   sg13_lv_pmos  w=24u    l=0.25u  ng=4
xmpproff pref   en     vdd    vdd   sg13_lv_pmos  w=0.5u   l=0.13u  ng=1
xmpnref  pmo    pref   vdd    vdd   sg13_lv_pmos  w=12u    l=0.5u   ng=2
xmpnc    nref   div    pmo    vdd   sg13_lv_pmos  w=24u    l=0.25u  ng=4
xmnref   nref   nref   vss    vss   sg13_lv_nmos  w=8.935u l=1u     ng=2   $ half a sink unit, 0.7 % short for 0.4 vdd against 0.44 mA x 12.1 kOhm
xmnroff  nref   enb    vss    vss   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1

* sink cascode bias
* The sinks' cascodes hold every sink drain at the level of the nref diode,
* so the sinks copy nref exactly wherever vtune is.
xmpnb    pmb    pref   vdd    vdd   sg13_lv_pmos  w=6u     l=0.5u   ng=1   $ 10 uA
xmpnbc   ncb    div    pmb    vdd   sg13_lv_pmos  w=12u    l=0.25u  ng=2
xmncb    ncb    ncb    nrb    vss   sg13_lv_nmos  w=4.5u   l=0.5u   ng=1   $ a quarter cascode unit
xmnrb    nrb    nrb    vss    vss   sg13_lv_nmos  w=4.5u   l=1u     ng=1   $ a quarter sink unit
xmncboff ncb    enb    vss    vss   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1

* reference amplifier
* The cascoded load holds both load drains at one voltage, which leaves the
* amplifier an offset of 2 to 3 mV. The narrow pair and the wide pass device
* keep the pair's output device out of triode.
xmra     rcas   div    rtail  vdd   sg13_lv_pmos  w=2u     l=0.5u   ng=1
xmrb     ngref  xref   rtail  vdd   sg13_lv_pmos  w=2u     l=0.5u   ng=1
xmrca    rcas   rcas   rload  vss   sg13_lv_nmos  w=2u     l=0.5u   ng=1
xmrcb    ngref  rcas   rlo    vss   sg13_lv_nmos  w=2u     l=0.5u   ng=1
xmrla    rload  rload  vss    vss   sg13_lv_nmos  w=2u     l=0.5u   ng=1
xmrlb    rlo    rload  vss    vss   sg13_lv_nmos  w=2u     l=0.5u   ng=1
xmrt     rtail  pba    vdd    vdd   sg13_lv_pmos  w=4u     l=1u     ng=1   $ 10 uA tail
xmroff   ngref  enb    vss    vss   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xcref    ngref  vss    cap_cmim     w=10u   l=10u                        $ dominant pole

* up sources, 40 uA units
* Short so that the gate node stays light, which keeps the pbias pole well
* above the replica loop's crossover. The replica loop trims out the lower
* output resistance.
xmps3    ps3    pbias  vdd    vdd   sg13_lv_pmos  w=192u   l=0.5u   ng=64
xmps2    ps2    pbias  vdd    vdd   sg13_lv_pmos  w=96u    l=0.5u   ng=32
xmps1    ps1    pbias  vdd    vdd   sg13_lv_pmos  w=48u    l=0.5u   ng=16
xmps0    ps0    pbias  vdd    vdd   sg13_lv_pmos  w=24u    l=0.5u   ng=8
xmpw3    psum   bit3b  ps3    vdd   sg13_lv_pmos  w=64u    l=0.13u  ng=16
xmpw2    psum   bit2b  ps2    vdd   sg13_lv_pmos  w=32u    l=0.13u  ng=8
xmpw1    psum   bit1b  ps1    vdd   sg13_lv_pmos  w=16u    l=0.13u  ng=4
xmpw0    psum   bit0b  ps0    vdd   sg13_lv_pmos  w=8u     l=0.13u  ng=2    $ 10 mV per unit

* down sinks, 40 uA units
xmns3    ns3    nref   vss    vss   sg13_lv_nmos  w=144u   l=1u     ng=32
xmns2    ns2    nref   vss    vss   sg13_lv_nmos  w=72u    l=1u     ng=16
xmns1    ns1    nref   vss    vss   sg13_lv_nmos  w=36u    l=1u     ng=8
xmns0    ns0    nref   vss    vss   sg13_lv_nmos  w=18u    l=1u     ng=4    $ 0.15 V overdrive
xmnc3    nc3    ncb    ns3    vss   sg13_lv_nmos  w=144u   l=0.5u   ng=32
xmnc2    nc2    ncb    ns2    vss   sg13_lv_nmos  w=72u    l=0.5u   ng=16
xmnc1    nc1    ncb    ns1    vss   sg13_lv_nmos  w=36u    l=0.5u   ng=8
xmnc0    nc0    ncb    ns0    vss   sg13_lv_nmos  w=18u    l=0.5u   ng=4
xmnw3    nsum   icp3   nc3    vss   sg13_lv_nmos  w=32u    l=0.13u  ng=8
xmnw2    nsum   icp2   nc2    vss   sg13_lv_nmos  w=16u    l=0.13u  ng=4
xmnw1    nsum   icp1   nc1    vss   sg13_lv_nmos  w=8u     l=0.13u  ng=2
xmnw0    nsum   icp0   nc0    vss   sg13_lv_nmos  w=4u     l=0.13u  ng=1    $ 10 mV per unit

* switch drivers, gated by hold
* Each switch turns on fast and off slowly, so both switches of a pair
* overlap on every edge. A gap lets psum or nsum run toward a rail and the
* next turn-on spills that charge into vtune.
xmgpo1   gupo   up     vdd    vdd   sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ slow turn-off
xmgpo2   gupo   holdb  vdd    vdd   sg13_lv_pmos  w=1u     l=0.13u  ng=1
xmgpo3   gupo   up     gupo1  vss   sg13_lv_nmos  w=6u     l=0.13u  ng=2   $ fast turn-on
xmgpo4   gupo1  holdb  vss    vss   sg13_lv_nmos  w=6u     l=0.13u  ng=2
xmgpd1   gupd1  hold   vdd    vdd   sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ slow turn-off
xmgpd2   gupd   upb    gupd1  vdd   sg13_lv_pmos  w=2u     l=0.13u  ng=1
xmgpd3   gupd   upb    vss    vss   sg13_lv_nmos  w=3u     l=0.13u  ng=1   $ fast turn-on
xmgpd4   gupd   hold   vss    vss   sg13_lv_nmos  w=3u     l=0.13u  ng=1
xmgno1   gdno1  hold   vdd    vdd   sg13_lv_pmos  w=10.5u  l=0.13u  ng=3   $ fast turn-on, width centres the static error
xmgno2   gdno   dnb    gdno1  vdd   sg13_lv_pmos  w=10.5u  l=0.13u  ng=3
xmgno3   gdno   dnb    vss    vss   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ slow turn-off
xmgno4   gdno   hold   vss    vss   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xmgnd1   gdnd   dn     vdd    vdd   sg13_lv_pmos  w=6u     l=0.13u  ng=2   $ fast turn-on
xmgnd2   gdnd   holdb  vdd    vdd   sg13_lv_pmos  w=6u     l=0.13u  ng=2
xmgnd3   gdnd   dn     gdnd1  vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ slow turn-off
xmgnd4   gdnd1  holdb  vss    vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1

* steering switches
xmpo     vtune  gupo   psum   vdd   sg13_lv_pmos  w=64u    l=0.13u  ng=8    $ small drop at code 15
xmpd     dump   gupd   psum   vdd   sg13_lv_pmos  w=64u    l=0.13u  ng=8
xmno     vtune  gdno   nsum   vss   sg13_lv_nmos  w=24u    l=0.13u  ng=6    $ small drop at code 15
xmnd     dump   gdnd   nsum   vss   sg13_lv_nmos  w=24u    l=0.13u  ng=6

* replica branch, one unit
xmprs    prs    pbias  vdd    vdd   sg13_lv_pmos  w=24u    l=0.5u   ng=8    $ one source unit
xmprw    prw    vss    prs    vdd   sg13_lv_pmos  w=8u     l=0.13u  ng=2
xmprd    rep    vss    prw    vdd   sg13_lv_pmos  w=6u     l=0.13u  ng=1   $ steering switch over 11
xmnrs    nrs    nref   vss    vss   sg13_lv_nmos  w=18u    l=1u     ng=4    $ one sink unit
xmnrc    nrc    ncb    nrs    vss   sg13_lv_nmos  w=18u    l=0.5u   ng=4
xmnrw    nrw    vdd    nrc    vss   sg13_lv_nmos  w=4u     l=0.13u  ng=1
xmnrd    rep    vdd    nrw    vss   sg13_lv_nmos  w=2.2u   l=0.13u  ng=1

* up source bias
* The diode carries two sink units, so pbias is a low-impedance node and the
* amplifier only trims its current.
xmpbd    pbias  pbias  vdd    vdd   sg13_lv_pmos  w=48u    l=0.5u   ng=16   $ two source units
xmpbw    pbias  ncb    pbs    vss   sg13_lv_nmos  w=36u    l=0.5u   ng=8    $ two cascode units
xmpbs    pbs    nref   vss    vss   sg13_lv_nmos  w=36u    l=1u     ng=8    $ two sink units
xmpboff  pbias  en     vdd    vdd   sg13_lv_pmos  w=0.5u   l=0.13u  ng=1

* replica amplifier, rail to rail input
* It trims pbias until the replica node sits at vtune, which makes up and
* down currents equal wherever vtune is in the window. The dominant pole is
* the capacitor at rep, with a series resistor for phase margin, because
* pbias drives the gates of every up source and can't be slowed without a
* second slow pole.
xmrna    rla    rep    rnt    vss   sg13_lv_nmos  w=16u    l=0.5u   ng=4
xmrnb    pbias  vtune  rnt    vss   sg13_lv_nmos  w=16u    l=0.5u   ng=4
xmrnla   rla    rla    vdd    vdd   sg13_lv_pmos  w=16u    l=0.5u   ng=4
xmrnlb   pbias  rla    vdd    vdd   sg13_lv_pmos  w=16u    l=0.5u   ng=4
xmrnt    rnt    nba    vss    vss   sg13_lv_nmos  w=16u    l=1u     ng=4    $ 80 uA tail

* The p pair works near the bottom of the window, where pbias would leave
* its drains no headroom, so both drains sit on diodes and are mirrored.
xmrpa    rpa    rep    rpt    vdd   sg13_lv_pmos  w=32u    l=0.5u   ng=8
xmrpb    rpb    vtune  rpt    vdd   sg13_lv_pmos  w=32u    l=0.5u   ng=8
xmrpla   rpa    rpa    vss    vss   sg13_lv_nmos  w=8u     l=0.5u   ng=2
xmrplb   rpb    rpb    vss    vss   sg13_lv_nmos  w=8u     l=0.5u   ng=2
xmrpsa   pbias  rpa    vss    vss   sg13_lv_nmos  w=8u     l=0.5u   ng=2
xmrpmb   rpm    rpb    vss    vss   sg13_lv_nmos  w=8u     l=0.5u   ng=2
xmrpmd   rpm    rpm    vdd    vdd   sg13_lv_pmos  w=16u    l=0.5u   ng=4
xmrpso   pbias  rpm    vdd    vdd   sg13_lv_pmos  w=16u    l=0.5u   ng=4
xmrpt    rpt    pba    vdd    vdd   sg13_lv_pmos  w=32u    l=1u     ng=8    $ 80 uA tail

* replica loop compensation
xrrep    rep    repc   vss          rppd          w=1u     l=9.7u          $ 2.5 kOhm
xcrep    repc   vss    cap_cmim     w=22u   l=22u                        $ 0.73 pF, dominant pole

* dump buffer, rail to rail input
* Both input pairs sum their currents into dump, so one of them always
* follows vtune over the whole 0.3 V to vdd - 0.3 V window. Between pulses
* the buffer takes the up-down mismatch current, and its output resistance
* turns that into a dump offset that the switches spill into vtune on every
* edge, so the tails are four times the amplifier's.
xmbna    bla    vtune  bnt    vss   sg13_lv_nmos  w=16u    l=0.5u   ng=4
xmbnb    dump   dump   bnt    vss   sg13_lv_nmos  w=16u    l=0.5u   ng=4
xmbnla   bla    bla    vdd    vdd   sg13_lv_pmos  w=16u    l=0.5u   ng=4
xmbnlb   dump   bla    vdd    vdd   sg13_lv_pmos  w=16u    l=0.5u   ng=4
xmbnt    bnt    nba    vss    vss   sg13_lv_nmos  w=16u    l=1u     ng=4   $ 80 uA tail
xmbpa    bpa    vtune  bpt    vdd   sg13_lv_pmos  w=32u    l=0.5u   ng=8
xmbpb    dump   dump   bpt    vdd   sg13_lv_pmos  w=32u    l=0.5u   ng=8
xmbpla   bpa    bpa    vss    vss   sg13_lv_nmos  w=8u     l=0.5u   ng=2
xmbplb   dump   bpa    vss    vss   sg13_lv_nmos  w=8u     l=0.5u   ng=2
xmbpt    bpt    pba    vdd    vdd   sg13_lv_pmos  w=32u    l=1u     ng=4   $ 80 uA tail
xcdump   dump   vss    cap_cmim     w=20u   l=20u                        $ 0.6 pF holds dump through pulses

* vtune preset, vdd/2
xmhtop   htop   holdb  vdd    vdd   sg13_lv_pmos  w=4u     l=0.13u  ng=1
xrht     htop   vtune  vss          rppd          w=1u     l=77.6u         $ 20 kOhm, 1 us with C1
xrhb     vtune  hbot   vss          rppd          w=1u     l=77.6u
xmhbot   hbot   hold   vss    vss   sg13_lv_nmos  w=2u     l=0.13u  ng=1

* wire loads
cw1      psum   vss    10f                                               $ wire estimate
cw2      nsum   vss    10f                                               $ wire estimate
cw3      dump   vss    5f                                                $ wire estimate
cw4      pbias  vss    10f                                               $ wire estimate
cw5      nref   vss    10f                                               $ wire estimate
cw11     rep    vss    5f                                                $ wire estimate
cw6      gupo    vss    3f                                                $ wire estimate
cw7      gupd    vss    3f                                                $ wire estimate
cw8      gdno    vss    3f                                                $ wire estimate
cw9      gdnd    vss    3f                                                $ wire estimate
cw10     xref   vss    2f                                                $ wire estimate

.ends cp
