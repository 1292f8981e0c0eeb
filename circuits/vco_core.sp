* ----------------------------------------------------------------------------
* vco_core.sp  hv NMOS cross-coupled pair with mirrored tail
* ----------------------------------------------------------------------------
.subckt vco_core outp outn tail ib vss

* cross-coupled pair
xm1    outp  outn  tail  vss  sg13_hv_nmos  w=150u  l=0.45u  ng=75   $ 2 um fingers, wider adds more channel loss than gm
xm2    outn  outp  tail  vss  sg13_hv_nmos  w=150u  l=0.45u  ng=75

* tail mirror, 1:50
xbias  ib    ib    vss   vss  sg13_hv_nmos  w=48u   l=0.45u  ng=4    $ 80 uA near 0.7 V, settles the tail gate in 3 ns
xtail  tail  ib    vss   vss  sg13_hv_nmos  w=2400u l=0.45u  ng=600  $ 1:50, wide for 0.2 V of headroom

* wire estimates
ctail  tail  vss   5f                                            $ wire estimate
cib    ib    vss   2f                                            $ wire estimate

* The drains swing about 1 V above the tail, so the pair and the tail use the
* 3.3 V channel length.
.ends vco_core
