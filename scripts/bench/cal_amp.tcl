# ----------------------------------------------------------------------------
# cal_amp.tcl  gain, range and bandwidth of the calibration amplifier
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] .. lib bench.tcl]

set dir [bench::dir]
set vdd [bench::corner vdd]

# deck
set deck [file join $dir cal_amp.cir]
set fh [open $deck w]
bench::preamble $fh "cal_amp gain and bandwidth" {}
puts $fh ".param supply = {vdd}"
puts $fh "vdd   vdd   0  {supply}"
puts $fh "vdut  vdut  0  {supply}"
puts $fh "vctl  ctl   0  0"
puts $fh "xinv  en    ctl  vdd  0  sg13g2_inv_1"
puts $fh ""
puts $fh "* detector at rest, offset by the stimulus"
puts $fh "vbuf  bufout 0  {0.62*supply}"
puts $fh "xdet  bufout det  en  vdd  0  peak_det"
puts $fh "vstep in    det  dc 0 ac 1"
puts $fh "iref_ib  pref_ib 0  20u"
puts $fh "xpref_ib pref_ib pref_ib vdd vdd sg13_lv_pmos w=2u l=1u"
puts $fh "xpout_ib ib pref_ib vdd vdd sg13_lv_pmos w=2u l=1u"
puts $fh "xdut  in    out  en  ib  vdut  0  cal_amp"
puts $fh "vclk  clk   0  0"
puts $fh "xcmp  out   dac  clk  decision  vdd  0  comparator"
puts $fh "vdac  dac   0  0.3"
puts $fh ""
puts $fh ".control"
puts $fh "op"
puts $fh "let idd_on = -i(vdut)"
puts $fh "let out_zero = v(out)"
puts $fh "let offset = v(out) - v(det)"
puts $fh "print idd_on out_zero offset"
puts $fh "dc vstep -0.05 0.1 0.005"
puts $fh "meas dc out_low find v(out) at=0"
puts $fh "meas dc out_high find v(out) at=0.05"
puts $fh "meas dc out_top find v(out) at=0.1"
puts $fh "meas dc out_floor find v(out) at=-0.05"
puts $fh "ac dec 40 1e5 1e10"
puts $fh "let gaindb = db(v(out))"
puts $fh "meas ac gain_low find gaindb at=1e5"
puts $fh "meas ac gain_max max gaindb"
puts $fh "let edge = gain_low - 3"
puts $fh "meas ac corner when gaindb=edge fall=1"
puts $fh "alter vctl dc=$vdd"
puts $fh "op"
puts $fh "let idd_off = -i(vdut)"
puts $fh "print idd_off"
puts $fh ".endc"
puts $fh ".end"
close $fh

# run
set log [bench::ngspice $deck]
foreach name {idd_on out_zero offset out_low out_high out_top out_floor gain_low gain_max corner idd_off} {
    set value($name) [bench::measure $log $name]
}

# figures
set run "schematic, dc, detector at rest plus a series step, comparator load"
bench::figure gain           [expr {($value(out_high) - $value(out_low))/0.05}]  %.3f "$run, 0 to 50 mV"
bench::figure gain_top       [expr {($value(out_top) - $value(out_high))/0.05}]  %.3f "$run, 50 to 100 mV"
bench::figure out_zero_v     $value(out_zero)                                   %.4f "schematic, op, detector at rest"
bench::figure out_floor_v    $value(out_floor)                                  %.4f "$run, 50 mV below rest"
bench::figure bandwidth_mhz  [expr {$value(corner)*1e-6}]                       %.1f "schematic, ac, -3 dB"
bench::figure peaking_db     [expr {$value(gain_max) - $value(gain_low)}]       %.2f "schematic, ac"
bench::figure idd_ua         [expr {$value(idd_on)*1e6}]                        %.1f "schematic, op, vdd pin, 20 uA ib besides"
bench::figure idd_off_ua     [expr {$value(idd_off)*1e6}]                       %.3f "schematic, op, en low"

bench::cpu_figure
