* ----------------------------------------------------------------------------
* pfd.sp  tri-state phase detector with late-pulse samplers
* ----------------------------------------------------------------------------
.subckt pfd vdd vss ref fb up upb dn dnb lk lkfb

* state flip-flops
xffup   qup   qupn  ref   vdd   rstb  vdd  vss  sg13g2_dfrbp_1
xffdn   qdn   qdnn  fb    vdd   rstb  vdd  vss  sg13g2_dfrbp_1

* reset path
* The NAND drives both resets without a delay cell. The flip-flops' own
* reset-to-output time keeps both outputs high for about 360 ps at tt, enough
* for full-height pump pulses, and a longer overlap only adds mismatch charge.
xreset  rstb  qup   qdn   vdd   vss   sg13g2_nand2_2           $ drives both resets

* output drivers
xupa    upa   qup   vdd   vss         sg13g2_inv_1
xupo    up    upa   vdd   vss         sg13g2_inv_2             $ drives two pump gates
xupba   upba  qupn  vdd   vss         sg13g2_inv_1
xupbo   upb   upba  vdd   vss         sg13g2_inv_2
xdna    dna   qdn   vdd   vss         sg13g2_inv_1
xdno    dn    dna   vdd   vss         sg13g2_inv_2
xdnba   dnba  qdnn  vdd   vss         sg13g2_inv_1
xdnbo   dnb   dnba  vdd   vss         sg13g2_inv_2

* late-pulse samplers
* A leading fb pulse is cleared by the next ref edge before a ref-timed
* sample, so a second sampler is clocked from fb.
xany    any   qup   qdn   vdd   vss   sg13g2_or2_1
xrd1    rd1   ref   vdd   vss         sg13g2_dlygate4sd3_1     $ three stages, about 1 ns
xrd2    rd2   rd1   vdd   vss         sg13g2_dlygate4sd3_1
xrd3    rd3   rd2   vdd   vss         sg13g2_dlygate4sd3_1
xfd1    fd1   fb    vdd   vss         sg13g2_dlygate4sd3_1
xfd2    fd2   fd1   vdd   vss         sg13g2_dlygate4sd3_1
xfd3    fd3   fd2   vdd   vss         sg13g2_dlygate4sd3_1
xlk     lk    lkn   rd3   any   vdd   vdd  vss  sg13g2_dfrbp_1
xlkfb   lkfb  lkfbn fd3   any   vdd   vdd  vss  sg13g2_dfrbp_1

* wire loads
cw1     qup   vss   2f                                         $ wire estimate
cw2     qdn   vss   2f                                         $ wire estimate
cw3     rstb  vss   3f                                         $ wire estimate
cw5     any   vss   3f                                         $ wire estimate
cw6     rd3   vss   1f                                         $ wire estimate
cw7     fd3   vss   1f                                         $ wire estimate

.ends pfd
