* ----------------------------------------------------------------------------
* vco.sp  LC oscillator: coil, core, varactor and banks
* ----------------------------------------------------------------------------
.subckt vco outp outn cm vtune bcd5 bcd4 bcd3 bcd2 bcd1 bcd0 bcc3 bcc2 bcc1 bcc0
+ bct2 bct1 bct0 ib vboost vdd vss

* tank
xcoil  outp  outn  vdd   coil
xcore  outp  outn  tail  ib  vss  vco_core
xvar   outp  outn  vtune vdd vss  varactor

* banks
xcd    outp  outn  bcd5 bcd4 bcd3 bcd2 bcd1 bcd0  vboost vdd vss  bank_cd
xcc    outp  outn  bcc3 bcc2 bcc1 bcc0            vboost vdd vss  bank_cc
xct    outp  outn  bct2 bct1 bct0                 vboost vdd vss  bank_ct

* common-mode sense
xsp    outp  cm    cap_cmim  w=3.6u  l=3.6u                  $ 20 fF
xsn    outn  cm    cap_cmim  w=3.6u  l=3.6u

* wire estimates
cwp    outp  vss   5f                                        $ wire estimate
cwn    outn  vss   5f                                        $ wire estimate
.ends vco
