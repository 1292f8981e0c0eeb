# ----------------------------------------------------------------------------
# pfd.tcl  pulse widths, dead zone and late-pulse samplers
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] .. lib bench.tcl]

set dir    [bench::dir]
set vdd    [bench::corner vdd]
set period 6.4e-9
set start  0.3e-9

# cases: name and fb offset against ref (positive: fb lags)
set cases {
    lock    0
    lag     2e-9
    lead   -2e-9
    lag20   20e-12
    lead20 -20e-12
    lag5    5e-12
    lead5  -5e-12
}

# sampler thresholds on a coarse grid around 489 ps, samplers only
set grid {300 500 900}
foreach size $grid {
    lappend cases lagt$size [expr {$size*1e-12}] leadt$size [expr {-$size*1e-12}]
}
proc threshold_case {name} {
    return [regexp {^(lag|lead)t[0-9]+$} $name]
}

# deck
set deck [file join $dir pfd.cir]
set fh [open $deck w]
bench::preamble $fh "pfd pulse widths and samplers" {}
puts $fh ".param supply = {vdd}"
puts $fh "vdd  vdd  0  {supply}"
# The earlier edge comes first from power-up, so a leading fb is not taken
# for a fb that lags by most of a period.
foreach {name offset} $cases {
    set refdelay [expr {$start + max(0.0, -$offset)}]
    set fbdelay  [expr {$start + max(0.0, $offset)}]
    puts $fh "vref_$name refs_$name 0 pulse(0 {supply} $refdelay 100p 100p [expr {$period/2 - 100e-12}] $period)"
    puts $fh "rref_$name refs_$name ref_$name 50"
    puts $fh "vfb_$name fbs_$name 0 pulse(0 {supply} $fbdelay 100p 100p [expr {$period/2 - 100e-12}] $period)"
    puts $fh "rfb_$name fbs_$name fb_$name 50"
    puts $fh "x$name vdd 0 ref_$name fb_$name up_$name upb_$name dn_$name dnb_$name lk_$name lkfb_$name pfd"
    # Both sides start cleared. Each side's edge node is held only by its
    # keeper between edges, and an operating point with both sides set loses
    # the first edge to the reset.
    puts $fh ".ic v(x$name.xup.n2)=$vdd v(x$name.xdn.n2)=$vdd"
    # pump switch-driver gates and wire
    foreach pin {up upb dn dnb} load {10f 7f 10f 16f} {
        puts $fh "c${pin}_$name ${pin}_$name 0 $load"
    }
}

# measures in the second cycle
set window [expr {$start + $period - 0.5e-9}]
set sample [expr {$start + 2*$period - 0.5e-9}]
puts $fh ".option method=trap"
puts $fh ".control"
puts $fh "tran 20p [expr {$sample + 0.1e-9}]"
foreach {name offset} $cases {
    foreach pin [expr {[threshold_case $name] ? {} : {up dn}}] {
        puts $fh "meas tran w${pin}_$name trig v(${pin}_$name) val=[expr {$vdd/2}] rise=1 td=$window targ v(${pin}_$name) val=[expr {$vdd/2}] fall=1 td=$window"
    }
    puts $fh "meas tran lk_$name find v(lk_$name) at=$sample"
    puts $fh "meas tran lkfb_$name find v(lkfb_$name) at=$sample"
}
puts $fh ".endc"
puts $fh ".end"
close $fh

# run
set log [bench::ngspice $deck]
foreach {name offset} $cases {
    foreach key [expr {[threshold_case $name] ? {lk lkfb} : {wup wdn lk lkfb}}] {
        set value($key,$name) [bench::measure $log ${key}_$name]
    }
}

# figures
set run "transistor pfd, 50 ohm sources, 100 ps edges"
bench::figure up_width_ps  [expr {$value(wup,lock)*1e12}] %.1f "$run, in lock"
bench::figure dn_width_ps  [expr {$value(wdn,lock)*1e12}] %.1f "$run, in lock"
bench::figure width_skew_ps [expr {($value(wup,lock) - $value(wdn,lock))*1e12}] %.1f "$run, in lock"
# A dead zone shows as a gain at 5 ps well below the gain at 20 ps.
foreach {name label offset} {lag20 lag 20.0 lead20 lead -20.0 lag5 lag 5.0 lead5 lead -5.0} {
    set net [expr {($value(wup,$name) - $value(wdn,$name))*1e12}]
    set lock [expr {($value(wup,lock) - $value(wdn,lock))*1e12}]
    set size [expr {abs(int($offset))}]
    bench::figure gain_${label}_${size}ps [expr {($net - $lock)/$offset}] %.3f "$run, fb [string map {lag lags lead leads} $label] $size ps, net width over offset"
}
foreach {name label} {lock lock lag lag_2ns lead lead_2ns} {
    bench::figure lk_$label   [expr {$value(lk,$name)   > $vdd/2}] %d "$run, ref-timed sampler"
    bench::figure lkfb_$label [expr {$value(lkfb,$name) > $vdd/2}] %d "$run, fb-timed sampler"
}

# smallest offset of the grid that a sampler flags, and the largest that it
# does not; the flags must switch once over the grid
foreach {label sampler} {lag lk lead lkfb} {
    set flags [lmap size $grid {expr {$value($sampler,${label}t$size) > $vdd/2}}]
    set first [lsearch $flags 1]
    if {$first < 1 || [lsearch -start $first $flags 0] >= 0} {
        error "the $sampler sampler's flags over fb ${label}s of [join $grid {, }] ps do not switch once from clear to flagged: $flags"
    }
    set text "$run, fb [string map {lag lags lead leads} $label] the reference, grid of [join $grid {, }] ps, $sampler sampled in the second cycle"
    bench::figure ${sampler}_flag_ps  [lindex $grid $first] %d "$text, smallest offset flagged"
    bench::figure ${sampler}_clear_ps [lindex $grid [expr {$first - 1}]] %d "$text, largest offset not flagged"
}

bench::cpu_figure
