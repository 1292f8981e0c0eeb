* ----------------------------------------------------------------------------
* hullclock.sp  whole PLL from reference to fabric clock
* ----------------------------------------------------------------------------
.subckt hullclock ref out vdd vss en hold icp3 icp2 icp1 icp0
+ bcd5 bcd4 bcd3 bcd2 bcd1 bcd0 bcc3 bcc2 bcc1 bcc0 bct2 bct1 bct0
+ cal_en code5 code4 code3 code2 code1 code0 sel lk lkfb cnt lclk dec
+ track_en tune_high tune_low

* bias and gate supply
xbias     vdd     vss     en      ib_vco  ib_cml  ib_cal  ib_amp         bias
xboost    vdd     vss     lclk    en      vboost                         boost

* oscillator
xvco      tankp   tankn   cm      vtune
+         bcd5    bcd4    bcd3    bcd2    bcd1    bcd0
+         bcc3    bcc2    bcc1    bcc0    bct2    bct1    bct0
+         ib_vco  vboost  vdd     vss                                    vco

* phase detector, pump, filter
xpfd      vdd     vss     ref     fb      up      upb     dn      dnb  lk  lkfb  pfd
xcp       vdd     vss     up      upb     dn      dnb
+         icp3    icp2    icp1    icp0    hold    en      vtune          cp
xlf       vtune   vss                                                    lf

* feedback divider
xcml      tankp   tankn   half_p  half_n  ib_cml  vdd     vss            div_cml
xfbconv   half_p  half_n  feed2g5 vdd     vss                            cml2cmos
xfb1      feed2g5   feed1g25  feed1g25_b  vdd  vss                       div_tspc
xfb2      feed1g25  feed625m  feed625m_b  vdd  vss                       div_tspc
xfb3      feed625m  feed312m  feed312m_b  vdd  vss                       div_tspc
xfb4      feed312m  feed156m  feed156m_b  vdd  vss                       div_tspc
xcount    feed156m  cnt       cnt_b       vdd  vss                       div_tspc

* The count divider hangs ahead of the buffer, so the detector's fb edge is
* the buffer's own and does not slow with the count divider's load.
xfbbuf    fb        feed156m  vdd  vss                                   sg13g2_buf_4

* logic clock
xlogic    ref       lclk      lclk_b      vdd  vss                       div_tspc

* output path
xoutconv  half_p  half_n  in2g5   vdd     vss                            cml2cmos
xoutdiv   in2g5     in1g25    in1g25_b    vdd  vss                       div_tspc
xoutmux   in2g5   in1g25  sel     out     vdd     vss                    outmux

* calibration path
xcalbuf   cm      sensed  cal_en  ib_cal  vdd     vss                    cal_buf
xpeak     sensed  peak    cal_en  vdd     vss                            peak_det
xcalamp   peak    amplified  cal_en  ib_amp  vdd  vss                    cal_amp
xcaldac   code5   code4   code3   code2   code1   code0
+         threshold       cal_en  vdd     vss                            cal_dac
xcompare  amplified  threshold  lclk  dec  vdd    vss                    comparator

* band tracking
xmon      vtune   lclk    track_en  tune_high  tune_low  vdd  vss        vtune_mon

* wire loads between blocks
cwtp      tankp     vss  2f                                              $ wire estimate
cwtn      tankn     vss  2f                                              $ wire estimate
cwcm      cm        vss  1f                                              $ wire estimate
cwvt      vtune     vss  2f                                              $ wire estimate
cwvb      vboost    vss  3f                                              $ wire estimate
cwref     ref       vss  3f                                              $ wire estimate
cwup      up        vss  2f                                              $ wire estimate
cwupb     upb       vss  2f                                              $ wire estimate
cwdn      dn        vss  2f                                              $ wire estimate
cwdnb     dnb       vss  2f                                              $ wire estimate
cwhp      half_p    vss  3f                                              $ wire estimate
cwhn      half_n    vss  3f                                              $ wire estimate
cwf2      feed2g5   vss  2f                                              $ wire estimate
cwfb      fb        vss  3f                                              $ wire estimate
cwfq      feed156m  vss  1f                                              $ wire estimate
cwlc      lclk      vss  4f                                              $ wire estimate
cwo2      in2g5     vss  2f                                              $ wire estimate
cwo1      in1g25    vss  2f                                              $ wire estimate
cwsn      sensed    vss  1f                                              $ wire estimate
cwpk      peak      vss  1f                                              $ wire estimate
cwam      amplified vss  1f                                              $ wire estimate
cwth      threshold vss  1f                                              $ wire estimate
cwbv      ib_vco    vss  3f                                              $ wire estimate
cwbc      ib_cml    vss  3f                                              $ wire estimate
cwbl      ib_cal    vss  3f                                              $ wire estimate
cwba      ib_amp    vss  3f                                              $ wire estimate
.ends hullclock
