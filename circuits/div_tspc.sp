* ----------------------------------------------------------------------------
* div_tspc.sp  true single-phase clock divide-by-two
* ----------------------------------------------------------------------------
.subckt div_tspc clk q qb vdd vss

* No reset is needed. The loop through state has no stable point while clk
* runs, so the divider starts from any state.

* precharged input stage
xmp1  x1    state  vdd   vdd   sg13_lv_pmos  w=1.5u  l=0.13u  ng=1   $ stacked pull-up, 2:1 on mobility
xmp2  s1    clk    x1    vdd   sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
xmn1  s1    state  vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ ratioed against the stack

* evaluate stage
xmp3  s2    clk    vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1   $ precharge
xmn2  s2    s1     x2    vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1   $ stack of two against one pull-up
xmn3  x2    clk    vss   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1

* output stage, feeds back as data
xmp4  state s2     vdd   vdd   sg13_lv_pmos  w=1.5u  l=0.13u  ng=1   $ feeds back to the input stage
xmn4  state clk    x3    vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmn5  x3    s2     vss   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1

* output buffers
xmp6  q     state  vdd   vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=2   $ drives the next clock input
xmn6  q     state  vss   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmp7  qb    q      vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1   $ light, often unused
xmn7  qb    q      vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* wire estimates
cw1   s1    vss  0.5f  $ wire estimate
cw2   s2    vss  0.5f  $ wire estimate
cw3   state vss  1f    $ wire estimate
.ends div_tspc
