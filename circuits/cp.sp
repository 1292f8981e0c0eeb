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
* Both gates of a pair come from one detector output through chains of equal
* depth, the complement through a transmission gate where the other has an
* inverter, and cross-coupled inverters hold the two complementary nodes
* together. The pair then crosses at one instant with fast edges, so the
* handover from dump to vtune does not depend on where psum or nsum sits.
* upb and dnb are left unused.
xmux1a   upx    up     vdd    vdd   sg13_lv_pmos  w=8u     l=0.13u  ng=2
xmux1b   upx    holdb  vdd    vdd   sg13_lv_pmos  w=8u     l=0.13u  ng=2
xmux1c   upx    up     upx1   vss   sg13_lv_nmos  w=8u     l=0.13u  ng=2
xmux1d   upx1   holdb  vss    vss   sg13_lv_nmos  w=8u     l=0.13u  ng=2
xmut2p   upt    upx    vdd    vdd   sg13_lv_pmos  w=8u     l=0.13u  ng=2
xmut2n   upt    upx    vss    vss   sg13_lv_nmos  w=4u     l=0.13u  ng=1
xmuc2p   upc    vss    upx    vdd   sg13_lv_pmos  w=8u     l=0.13u  ng=2
xmuc2n   upc    vdd    upx    vss   sg13_lv_nmos  w=4u     l=0.13u  ng=1
xmuk1p   upc    upt    vdd    vdd   sg13_lv_pmos  w=2u     l=0.13u  ng=1
xmuk1n   upc    upt    vss    vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1
xmuk2p   upt    upc    vdd    vdd   sg13_lv_pmos  w=2u     l=0.13u  ng=1
xmuk2n   upt    upc    vss    vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1
xmut3p   uptb   upt    vdd    vdd   sg13_lv_pmos  w=20u    l=0.13u  ng=5
xmut3n   uptb   upt    vss    vss   sg13_lv_nmos  w=10u    l=0.13u  ng=2
xmuc3p   upcb   upc    vdd    vdd   sg13_lv_pmos  w=20u    l=0.13u  ng=5
xmuc3n   upcb   upc    vss    vss   sg13_lv_nmos  w=10u    l=0.13u  ng=2
xmgpd1   gupd   uptb   vdd    vdd   sg13_lv_pmos  w=40u    l=0.13u  ng=10
xmgpd2   gupd   uptb   vss    vss   sg13_lv_nmos  w=20u    l=0.13u  ng=5
xmgpo1   gupo   upcb   vdd    vdd   sg13_lv_pmos  w=40u    l=0.13u  ng=10
xmgpo2   gupo   upcb   vss    vss   sg13_lv_nmos  w=20u    l=0.13u  ng=5
xmdx1a   dnx    dn     vdd    vdd   sg13_lv_pmos  w=8u     l=0.13u  ng=2
xmdx1b   dnx    holdb  vdd    vdd   sg13_lv_pmos  w=8u     l=0.13u  ng=2
xmdx1c   dnx    dn     dnx1   vss   sg13_lv_nmos  w=8u     l=0.13u  ng=2
xmdx1d   dnx1   holdb  vss    vss   sg13_lv_nmos  w=8u     l=0.13u  ng=2
xmdt2p   dnt    dnx    vdd    vdd   sg13_lv_pmos  w=8u     l=0.13u  ng=2
xmdt2n   dnt    dnx    vss    vss   sg13_lv_nmos  w=4u     l=0.13u  ng=1
xmdc2p   dnc    vss    dnx    vdd   sg13_lv_pmos  w=8u     l=0.13u  ng=2
xmdc2n   dnc    vdd    dnx    vss   sg13_lv_nmos  w=4u     l=0.13u  ng=1
xmdk1p   dnc    dnt    vdd    vdd   sg13_lv_pmos  w=2u     l=0.13u  ng=1
xmdk1n   dnc    dnt    vss    vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1
xmdk2p   dnt    dnc    vdd    vdd   sg13_lv_pmos  w=2u     l=0.13u  ng=1
xmdk2n   dnt    dnc    vss    vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1
xmdt3p   dntb   dnt    vdd    vdd   sg13_lv_pmos  w=20u    l=0.13u  ng=5
xmdt3n   dntb   dnt    vss    vss   sg13_lv_nmos  w=10u    l=0.13u  ng=2
xmdc3p   dncb   dnc    vdd    vdd   sg13_lv_pmos  w=20u    l=0.13u  ng=5
xmdc3n   dncb   dnc    vss    vss   sg13_lv_nmos  w=10u    l=0.13u  ng=2
xmgno1   gdno   dntb   vdd    vdd   sg13_lv_pmos  w=40u    l=0.13u  ng=10
xmgno2   gdno   dntb   vss    vss   sg13_lv_nmos  w=20u    l=0.13u  ng=5
xmgnd1   gdnd   dncb   vdd    vdd   sg13_lv_pmos  w=40u    l=0.13u  ng=10
xmgnd2   gdnd   dncb   vss    vss   sg13_lv_nmos  w=20u    l=0.13u  ng=5

* steering switches
xmpo     vtune  gupo   psum   vdd   sg13_lv_pmos  w=64u    l=0.13u  ng=8    $ small drop at code 15
xmpd     dump   gupd   psum   vdd   sg13_lv_pmos  w=64u    l=0.13u  ng=8
xmno     vtune  gdno   nsum   vss   sg13_lv_nmos  w=24u    l=0.13u  ng=6    $ small drop at code 15
xmnd     dump   gdnd   nsum   vss   sg13_lv_nmos  w=24u    l=0.13u  ng=6

* vtune dummy
* Shorted on vtune and driven from the up dump gate, it takes back the charge
* that the up output switch puts on vtune at each edge, which grows toward the
* top of the window as that switch goes deeper into triode.
xmpy     vtune  gupd   vtune  vdd   sg13_lv_pmos  w=24u    l=0.13u  ng=3

* replica branch, four units
* The amplifier matches the replica's own up and down currents, so the
* replica's mismatch against the arrays sets the pump's. Four units halve it
* against one.
xmprs    prs    pbias  vdd    vdd   sg13_lv_pmos  w=96u    l=0.5u   ng=32   $ four source units
xmprw    prw    vss    prs    vdd   sg13_lv_pmos  w=32u    l=0.13u  ng=8
xmprd    rep    vss    prw    vdd   sg13_lv_pmos  w=24u    l=0.13u  ng=4    $ steering switch, 4/11 of code 11's
xmnrs    nrs    nref   vss    vss   sg13_lv_nmos  w=72u    l=1u     ng=16   $ four sink units
xmnrc    nrc    ncb    nrs    vss   sg13_lv_nmos  w=72u    l=0.5u   ng=16
xmnrw    nrw    vdd    nrc    vss   sg13_lv_nmos  w=16u    l=0.13u  ng=4
xmnrd    rep    vdd    nrw    vss   sg13_lv_nmos  w=8.8u   l=0.13u  ng=2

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
* The capacitor returns to vtune, so a step of vtune carries rep along and
* the amplifier only trims the change in the sources' output conductance.
* Returned to vss, each net charge on vtune left pbias off for tens of ns,
* and the next cycle's charge carried it. Returned to dump, the main pump's
* idle current closed a second path around the loop, which then rang.
xrrep    rep    repc   vss          rppd          w=2u     l=4.85u         $ 625 Ohm, a quarter for four units
xcrep    repc   vtune  cap_cmim     w=44u   l=44u                        $ 2.9 pF, dominant pole, four times for four units

* dump buffer, rail to rail input
* Both input pairs sum their currents into dump, so one of them always
* follows vtune over the whole 0.3 V to vdd - 0.3 V window. Between pulses
* the buffer takes the up-down mismatch current, and its output resistance
* turns that into a dump offset that the switches spill into vtune on every
* edge, so the tails are four times the amplifier's. The load mirrors are
* wide and run at a small overdrive, because near the window's ends their
* output devices sit only 0.3 V from the rail and would otherwise leave
* saturation and pull dump 15 mV off vtune.
xmbna    bla    vtune  bnt    vss   sg13_lv_nmos  w=16u    l=0.5u   ng=4
xmbnb    dump   dump   bnt    vss   sg13_lv_nmos  w=16u    l=0.5u   ng=4
xmbnla   bla    bla    vdd    vdd   sg13_lv_pmos  w=64u    l=0.5u   ng=16
xmbnlb   dump   bla    vdd    vdd   sg13_lv_pmos  w=64u    l=0.5u   ng=16
xmbnt    bnt    nba    vss    vss   sg13_lv_nmos  w=16u    l=1u     ng=4   $ 80 uA tail
xmbpa    bpa    vtune  bpt    vdd   sg13_lv_pmos  w=32u    l=0.5u   ng=8
xmbpb    dump   dump   bpt    vdd   sg13_lv_pmos  w=32u    l=0.5u   ng=8
xmbpla   bpa    bpa    vss    vss   sg13_lv_nmos  w=32u    l=0.5u   ng=8
xmbplb   dump   bpa    vss    vss   sg13_lv_nmos  w=32u    l=0.5u   ng=8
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
