# ----------------------------------------------------------------------------
# peak_det.tcl  detector output against tone amplitude, settling
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] .. lib bench.tcl]

set dir     [bench::dir]
set vdd     [bench::corner vdd]
set tone    10e9
set dwell   20e-9
set edge    100e-12
set levels  {0 0.025 0.05 0.1 0}

# envelope: one dwell per level
set points "0 0"
set time 0
foreach level $levels {
    lappend points [expr {$time + $edge}] $level
    set time [expr {$time + $dwell}]
    lappend points $time $level
}
set stop $time

# deck
set deck [file join $dir peak_det.cir]
set wave [file join $dir peak_det.txt]
set fh [open $deck w]
bench::preamble $fh "peak_det output against amplitude at 10 GHz" {}
puts $fh ".param supply = {vdd}"
puts $fh "vdd   vdd   0  {supply}"
puts $fh "vdut  vdut  0  {supply}"
puts $fh "vctl  ctl   0  0"
puts $fh "xinv  en    ctl  vdd  0  sg13g2_inv_1"
puts $fh ""
puts $fh "* tone with stepped amplitude, through 50 ohm"
puts $fh "venv  envelope 0  pwl([join $points { }])"
puts $fh "btone src   0  v = v(envelope) * sin(2*pi*$tone*time)"
puts $fh "rsrc  src   in 50"
puts $fh "xdut  in    out  en  vdut  0  peak_det"
puts $fh "xload out   amp  en  ibamp  vdd  0  cal_amp"
puts $fh "iref_ibamp  pref_ibamp 0  20u"
puts $fh "xpref_ibamp pref_ibamp pref_ibamp vdd vdd sg13_lv_pmos w=2u l=1u"
puts $fh "xpout_ibamp ibamp pref_ibamp vdd vdd sg13_lv_pmos w=2u l=1u"
puts $fh "iprobe 0    out  dc 0 ac 1"
puts $fh ""
puts $fh ".control"
puts $fh "set wr_singlescale"
puts $fh "set wr_vecnames"
puts $fh "op"
puts $fh "let idd_on = -i(vdut)"
puts $fh "print idd_on"
puts $fh "ac dec 40 1e6 1e11"
puts $fh "let z = db(v(out))"
puts $fh "meas ac z_low find z at=1e6"
puts $fh "let edge = z_low - 3"
puts $fh "meas ac corner when z=edge fall=1"
puts $fh "tran 4p $stop"
set index 0
foreach level $levels {
    set to [expr {($index + 1)*$dwell}]
    puts $fh "meas tran level$index avg v(out) from=[expr {$to - 5e-9}] to=$to"
    incr index
}
puts $fh "wrdata $wave v(out)"
puts $fh "alter vctl dc=$vdd"
puts $fh "op"
puts $fh "let idd_off = -i(vdut)"
puts $fh "print idd_off"
puts $fh ".endc"
puts $fh ".end"
close $fh

# run
set log [bench::ngspice $deck]
foreach name {idd_on idd_off corner level0 level1 level2 level3 level4} {
    set value($name) [bench::measure $log $name]
}

# settling after the step to 50 mV and after the step back to zero
proc settle {wave step end} {
    return [bench::parse [bench::python settle \
        $wave v(out) --step $step --end $end --period 1e-10 --fraction 0.05]]
}
set rise [settle $wave [expr {2*$dwell}] [expr {3*$dwell}]]
set fall [settle $wave [expr {4*$dwell}] [expr {5*$dwell}]]

# figures
set run "schematic, tran, 10 GHz through 50 ohm, cal_amp load"
bench::figure out_v        $value(level0)                                  %.4f "$run, no tone"
bench::figure rise_25mv    [expr {($value(level1) - $value(level0))*1e3}]  %.3f "$run, mV at 25 mV amplitude"
bench::figure rise_50mv    [expr {($value(level2) - $value(level0))*1e3}]  %.3f "$run, mV at 50 mV amplitude"
bench::figure rise_100mv   [expr {($value(level3) - $value(level0))*1e3}]  %.3f "$run, mV at 100 mV amplitude"
bench::figure settle_ns    [dict get $rise settle_ns]                      %.2f "$run, 25 to 50 mV, within 5 %"
bench::figure release_ns   [dict get $fall settle_ns]                      %.2f "$run, 100 mV to none, within 5 %"
bench::figure corner_mhz   [expr {$value(corner)*1e-6}]                    %.0f "schematic, ac, output node -3 dB"
bench::figure idd_ua       [expr {$value(idd_on)*1e6}]                     %.1f "schematic, op, vdd pin"
bench::figure idd_off_ua   [expr {$value(idd_off)*1e6}]                    %.3f "schematic, op, en low"

bench::cpu_figure
