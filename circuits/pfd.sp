* ----------------------------------------------------------------------------
* pfd.sp  tri-state phase detector with late-pulse samplers
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- one side
* A rising clk pulls n2 low while the side is armed (n1 high), which sets q.
* rst clears n1, which recharges n2 and clears q. n1 is armed again only
* while clk is low, so a side is never set twice by one edge.
.subckt pfd_side q clk clkb rst vdd vss

* arm latch, set while clk is low, cleared by rst
xma1    n1    rst   vss   vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1   $ sets the reset-to-output delay
xma2    n1    n1x   vss   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xma3    a1    rst   vdd   vdd   sg13_lv_pmos  w=4u    l=0.13u  ng=1
xma4    n1    n1x   a1    vdd   sg13_lv_pmos  w=4u    l=0.13u  ng=1
xmb1    n1x   clkb  vss   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmb2    n1x   n1    vss   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmb3    b1    clkb  vdd   vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1
xmb4    n1x   n1    b1    vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1

* edge stage
* Wide so that the two sides' delays match to a few ps under mismatch.
xme1    n2    clk   x2    vss   sg13_lv_nmos  w=8u    l=0.13u  ng=4
xme2    x2    n1    vss   vss   sg13_lv_nmos  w=8u    l=0.13u  ng=4
xme3    n2    n1    vdd   vdd   sg13_lv_pmos  w=8u    l=0.13u  ng=4

* n2 floats between edges, low while a side waits for the other edge and
* high while armed with clk low. A weak keeper holds it there at 125 C.
xmk1    n2    q     vdd   vdd   sg13_lv_pmos  w=0.3u  l=0.5u   ng=1   $ weak against the edge stage
xmk2    n2    q     vss   vss   sg13_lv_nmos  w=0.3u  l=0.5u   ng=1   $ weak against the edge stage

* output
xmo1    q     n2    vss   vss   sg13_lv_nmos  w=4u    l=0.13u  ng=2
xmo2    q     n2    vdd   vdd   sg13_lv_pmos  w=8u    l=0.13u  ng=4
.ends pfd_side

* ---------------------------------------------------------------- detector
.subckt pfd vdd vss ref fb up upb dn dnb lk lkfb

* input buffers, alike on both inputs
* A buffer's delay grows with the edge at its pin. In the IP fb comes from
* the sg13g2_buf_4 and ref from the reference's driver, so a slower reference
* edge moves the lock point to a later fb.
xmr1n   refb  ref   vss   vss   sg13_lv_nmos  w=3u    l=0.13u  ng=2   $ light load on ref
xmr1p   refb  ref   vdd   vdd   sg13_lv_pmos  w=6u    l=0.13u  ng=4   $ 2:1 on mobility
xmr2n   refc  refb  vss   vss   sg13_lv_nmos  w=6u    l=0.13u  ng=4   $ edge stage and sampler chain
xmr2p   refc  refb  vdd   vdd   sg13_lv_pmos  w=12u   l=0.13u  ng=4
xmf1n   fbb   fb    vss   vss   sg13_lv_nmos  w=3u    l=0.13u  ng=2
xmf1p   fbb   fb    vdd   vdd   sg13_lv_pmos  w=6u    l=0.13u  ng=4
xmf2n   fbc   fbb   vss   vss   sg13_lv_nmos  w=6u    l=0.13u  ng=4
xmf2p   fbc   fbb   vdd   vdd   sg13_lv_pmos  w=12u   l=0.13u  ng=4

* sides
xup     qup   refc  refb  rst   vdd   vss   pfd_side
xdn     qdn   fbc   fbb   rst   vdd   vss   pfd_side

* reset while both sides are set
xmn1    rstb  qup   rn    vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1
xmn2    rn    qdn   vss   vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1
xmn3    rstb  qup   vdd   vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1
xmn4    rstb  qdn   vdd   vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1
xmi1    rst   rstb  vss   vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1   $ drives both arm latches
xmi2    rst   rstb  vdd   vdd   sg13_lv_pmos  w=4u    l=0.13u  ng=2

* output drivers
xmua1   upa   qup   vss   vss   sg13_lv_nmos  w=4u    l=0.13u  ng=2
xmua2   upa   qup   vdd   vdd   sg13_lv_pmos  w=8u    l=0.13u  ng=4
xmua3   up    upa   vss   vss   sg13_lv_nmos  w=8u    l=0.13u  ng=4   $ drives two pump gates
xmua4   up    upa   vdd   vdd   sg13_lv_pmos  w=16u   l=0.13u  ng=4
xmub1   upb   qup   vss   vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1   $ unused by the pump
xmub2   upb   qup   vdd   vdd   sg13_lv_pmos  w=4u    l=0.13u  ng=2
xmda1   dna   qdn   vss   vss   sg13_lv_nmos  w=4u    l=0.13u  ng=2
xmda2   dna   qdn   vdd   vdd   sg13_lv_pmos  w=8u    l=0.13u  ng=4
xmda3   dn    dna   vss   vss   sg13_lv_nmos  w=8u    l=0.13u  ng=4
xmda4   dn    dna   vdd   vdd   sg13_lv_pmos  w=16u   l=0.13u  ng=4
xmdb1   dnb   qdn   vss   vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1
xmdb2   dnb   qdn   vdd   vdd   sg13_lv_pmos  w=4u    l=0.13u  ng=2

* late-pulse samplers
* A leading fb pulse is cleared by the next ref edge before a ref-timed
* sample, so a second sampler is clocked from fb.
xany    any   qup   qdn   vdd   vss   sg13g2_or2_1
xrd1    rd1   refc  vdd   vss         sg13g2_dlygate4sd3_1     $ three stages, about 1 ns at ss
xrd2    rd2   rd1   vdd   vss         sg13g2_dlygate4sd3_1
xrd3    rd3   rd2   vdd   vss         sg13g2_dlygate4sd3_1
xfd1    fd1   fbc   vdd   vss         sg13g2_dlygate4sd3_1
xfd2    fd2   fd1   vdd   vss         sg13g2_dlygate4sd3_1
xfd3    fd3   fd2   vdd   vss         sg13g2_dlygate4sd3_1
xlk     lk    lkn   rd3   any   vdd   vdd  vss  sg13g2_dfrbp_1
xlkfb   lkfb  lkfbn fd3   any   vdd   vdd  vss  sg13g2_dfrbp_1

* wire loads
cw1     qup   vss   2f                                         $ wire estimate
cw2     qdn   vss   2f                                         $ wire estimate
cw3     rst   vss   3f                                         $ wire estimate
cw5     any   vss   3f                                         $ wire estimate
cw6     rd3   vss   1f                                         $ wire estimate
cw7     fd3   vss   1f                                         $ wire estimate

.ends pfd
