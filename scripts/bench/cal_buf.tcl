# ----------------------------------------------------------------------------
# cal_buf.tcl  gain and input load of the calibration buffer
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] .. lib bench.tcl]

set dir  [bench::dir]
set vdd  [bench::corner vdd]
set tone 10e9

# deck
set deck [file join $dir cal_buf.cir]
set fh [open $deck w]
bench::preamble $fh "cal_buf gain and input capacitance at 10 GHz" {}
puts $fh ".param supply = {vdd}"
puts $fh "vdd   vdd   0  {supply}"
puts $fh "vdut  vdut  0  {supply}"
puts $fh "vctl  ctl   0  0"
puts $fh "xinv  en    ctl  vdd  0  sg13g2_inv_1"
puts $fh ""
puts $fh "* tank stand-in"
puts $fh "vsrc  src   0  dc 0 ac 1"
puts $fh "rsrc  src   s1 50"
puts $fh "csrc  s1    in 20f"
puts $fh "iref_ib  pref_ib 0  20u"
puts $fh "xpref_ib pref_ib pref_ib vdd vdd sg13_lv_pmos w=2u l=1u"
puts $fh "xpout_ib ib pref_ib vdd vdd sg13_lv_pmos w=2u l=1u"
puts $fh "xdut  in    out  en  ib  vdut  0  cal_buf"
puts $fh "xload out   det  en  vdd 0  peak_det"
puts $fh "xamp  det   amp  en  ibamp  vdd  0  cal_amp"
puts $fh "iref_ibamp  pref_ibamp 0  20u"
puts $fh "xpref_ibamp pref_ibamp pref_ibamp vdd vdd sg13_lv_pmos w=2u l=1u"
puts $fh "xpout_ibamp ibamp pref_ibamp vdd vdd sg13_lv_pmos w=2u l=1u"
puts $fh ""
puts $fh "* input admittance copy"
puts $fh "vprobe probe 0  dc 0 ac 1"
puts $fh "cblock probe in2 1"
puts $fh "iref_ib2  pref_ib2 0  20u"
puts $fh "xpref_ib2 pref_ib2 pref_ib2 vdd vdd sg13_lv_pmos w=2u l=1u"
puts $fh "xpout_ib2 ib2 pref_ib2 vdd vdd sg13_lv_pmos w=2u l=1u"
puts $fh "xcopy in2   out2  en  ib2  vdd  0  cal_buf"
puts $fh "xload2 out2 det2  en  vdd  0  peak_det"
puts $fh ""
puts $fh ".control"
puts $fh "op"
puts $fh "let idd_on = -i(vdut)"
puts $fh "let vout_dc = v(out)"
puts $fh "let vin_dc = v(in)"
puts $fh "print idd_on vout_dc vin_dc"
puts $fh "ac lin 3 [expr {$tone*0.999}] [expr {$tone*1.001}]"
puts $fh "let gain = mag(v(out)/v(in))"
puts $fh "let transfer = mag(v(out)/v(src))"
puts $fh "let cin = imag(-i(vprobe))/(2*pi*frequency)"
puts $fh "meas ac gain_10g find gain at=$tone"
puts $fh "meas ac transfer_10g find transfer at=$tone"
puts $fh "meas ac cin_10g find cin at=$tone"
puts $fh "ac dec 20 1e8 1e11"
puts $fh "let gaindb = db(v(out)/v(in))"
puts $fh "meas ac gain_1g find gaindb at=1e9"
puts $fh "let edge = gain_1g - 3"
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
foreach name {idd_on vout_dc vin_dc idd_off gain_10g transfer_10g cin_10g gain_1g corner} {
    set value($name) [bench::measure $log $name]
}

# figures
set run "schematic, ac at 10 GHz, peak_det load"
bench::figure gain_10g      $value(gain_10g)                   %.3f "$run, out over in"
bench::figure transfer_10g  $value(transfer_10g)               %.3f "$run, out over source through 50 ohm and 20 fF"
bench::figure cin_ff        [expr {$value(cin_10g)*1e15}]      %.2f "$run, input capacitance"
bench::figure corner_ghz    [expr {$value(corner)*1e-9}]       %.2f "schematic, ac, -3 dB from 1 GHz"
bench::figure out_dc_v      $value(vout_dc)                    %.3f "schematic, op"
bench::figure idd_ua        [expr {$value(idd_on)*1e6}]        %.1f "schematic, op, vdd pin, 20 uA ib besides"
bench::figure idd_off_ua    [expr {$value(idd_off)*1e6}]       %.3f "schematic, op, en low"

bench::cpu_figure
