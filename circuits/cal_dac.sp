* ----------------------------------------------------------------------------
* cal_dac.sp  6-bit R-2R threshold ladder, 10 mV steps
* ----------------------------------------------------------------------------
.subckt cal_dac code5 code4 code3 code2 code1 code0 out en vdd vss

* leg drivers, code and en
xmpa5   nand5   code5   vdd     vdd     sg13_lv_pmos  w=0.5u  l=0.13u  ng=1     $ minimum nand
xmpb5   nand5   en      vdd     vdd     sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
xmna5   nand5   code5   stack5  vss     sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmnb5   stack5  en      vss     vss     sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmpd5   leg5    nand5   vdd     vdd     sg13_lv_pmos  w=4u    l=0.13u  ng=2     $ 0.5 kohm, 0.5 % of a leg
xmnd5   leg5    nand5   vss     vss     sg13_lv_nmos  w=2u    l=0.13u  ng=1     $ matches the pmos on resistance

xmpa4   nand4   code4   vdd     vdd     sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
xmpb4   nand4   en      vdd     vdd     sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
xmna4   nand4   code4   stack4  vss     sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmnb4   stack4  en      vss     vss     sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmpd4   leg4    nand4   vdd     vdd     sg13_lv_pmos  w=4u    l=0.13u  ng=2
xmnd4   leg4    nand4   vss     vss     sg13_lv_nmos  w=2u    l=0.13u  ng=1

xmpa3   nand3   code3   vdd     vdd     sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
xmpb3   nand3   en      vdd     vdd     sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
xmna3   nand3   code3   stack3  vss     sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmnb3   stack3  en      vss     vss     sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmpd3   leg3    nand3   vdd     vdd     sg13_lv_pmos  w=4u    l=0.13u  ng=2
xmnd3   leg3    nand3   vss     vss     sg13_lv_nmos  w=2u    l=0.13u  ng=1

xmpa2   nand2   code2   vdd     vdd     sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
xmpb2   nand2   en      vdd     vdd     sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
xmna2   nand2   code2   stack2  vss     sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmnb2   stack2  en      vss     vss     sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmpd2   leg2    nand2   vdd     vdd     sg13_lv_pmos  w=4u    l=0.13u  ng=2
xmnd2   leg2    nand2   vss     vss     sg13_lv_nmos  w=2u    l=0.13u  ng=1

xmpa1   nand1   code1   vdd     vdd     sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
xmpb1   nand1   en      vdd     vdd     sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
xmna1   nand1   code1   stack1  vss     sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmnb1   stack1  en      vss     vss     sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmpd1   leg1    nand1   vdd     vdd     sg13_lv_pmos  w=4u    l=0.13u  ng=2
xmnd1   leg1    nand1   vss     vss     sg13_lv_nmos  w=2u    l=0.13u  ng=1

xmpa0   nand0   code0   vdd     vdd     sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
xmpb0   nand0   en      vdd     vdd     sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
xmna0   nand0   code0   stack0  vss     sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmnb0   stack0  en      vss     vss     sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmpd0   leg0    nand0   vdd     vdd     sg13_lv_pmos  w=4u    l=0.13u  ng=2
xmnd0   leg0    nand0   vss     vss     sg13_lv_nmos  w=2u    l=0.13u  ng=1

* ladder, 2R legs
xlegr5  leg5    node5   vss     rppd          w=0.5u  l=200u                    $ 100 kohm
xlegr4  leg4    node4   vss     rppd          w=0.5u  l=200u
xlegr3  leg3    node3   vss     rppd          w=0.5u  l=200u
xlegr2  leg2    node2   vss     rppd          w=0.5u  l=200u
xlegr1  leg1    node1   vss     rppd          w=0.5u  l=200u
xlegr0  leg0    node0   vss     rppd          w=0.5u  l=200u
xmterm  term    vdd     vss     vss     sg13_lv_nmos  w=2u    l=0.13u  ng=1     $ on resistance of a low leg
xtermr  term    node0   vss     rppd          w=0.5u  l=200u

* ladder, R series
xser0   node0   node1   vss     rppd          w=0.5u  l=100u                    $ 50 kohm
xser1   node1   node2   vss     rppd          w=0.5u  l=100u
xser2   node2   node3   vss     rppd          w=0.5u  l=100u
xser3   node3   node4   vss     rppd          w=0.5u  l=100u
xser4   node4   node5   vss     rppd          w=0.5u  l=100u

* attenuator
* The ladder spans vdd in 64 steps. A shunt of 8/7 of R to vss scales it to 10 mV steps at 1.2 V.
xshunt  node5   vss     vss     rppd          w=0.5u  l=114.3u                  $ 57 kohm
xfilter node5   vss     cap_cmim      w=18u  l=18u                              $ 490 fF against comparator kickback
xrout   node5   out     vss     rppd          w=0.5u  l=4u                      $ 2 kohm isolation
cout    out     vss     2f                                                      $ wire estimate

.ends cal_dac
