# ----------------------------------------------------------------------------
# varactor.tcl  large-signal C-V curve and terminal voltages
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] .. lib bench.tcl]

set dir    [bench::dir]
set vdd    [bench::corner vdd]
set corner [bench::corner corner]

# ---------------------------------------------------------------- settings

# Drain swing per side: the settled swing of the oscillator near the carrier at
# each corner, and a rating swing above the largest the tank reaches at ff.
set swings {tt 0.45 ss 0.30 ff 0.60}
set swing        [dict get $swings $corner]
set rating_swing 0.70
set tune_low     0.3
set tune_high    [expr {$vdd - 0.3}]
set tune_step    0.05
set carrier      5e9

set tunes {}
set count [expr {int(round(($tune_high - $tune_low) / $tune_step))}]
for {set i 0} {$i <= $count} {incr i} {
    lappend tunes [expr {$tune_low + ($tune_high - $tune_low) * $i / $count}]
}

# ---------------------------------------------------------------- deck

# The drains are driven with a 5 GHz sine, and the quadrature part of the drive
# current's fundamental gives the capacitance per side. Each point runs 12 ns and
# reads the last 2 ns, because the gates recover through their feed in about 2.5 ns.
set deck [file join $dir varactor.cir]
set fh [open $deck w]
bench::preamble $fh "varactor under tank swing"
puts $fh ".param tune=0.3 amplitude=$swing"
puts $fh "vdd    vdd    0  dc $vdd"
puts $fh "vtune  vtune  0  dc {tune}"
puts $fh "vp     p      0  sin($vdd {amplitude} $carrier)"
puts $fh "vn     n      0  sin($vdd {-amplitude} $carrier)"
puts $fh "xvar   p n vtune vdd 0 varactor"
puts $fh ".control"
set pairs {}
foreach gate {gp gn} {
    foreach section {s1 s2 s3} {
        lappend pairs "v(xvar.$gate)-v(xvar.$section)"
    }
}
set points {}
foreach tune $tunes {
    lappend points [list cv $tune $swing]
}
foreach tune [list $tune_low $tune_high] {
    lappend points [list rating $tune $rating_swing]
}
foreach point $points {
    lassign $point kind tune amplitude
    puts $fh "alterparam tune=$tune"
    puts $fh "alterparam amplitude=$amplitude"
    puts $fh "reset"
    puts $fh "tran 2p 12n 10n 2p"
    puts $fh "fourier $carrier vp#branch"
    puts $fh "let peak = 0"
    foreach pair $pairs {
        puts $fh "let t = vecmax(abs($pair))"
        puts $fh "if t > peak"
        puts $fh "let peak = t"
        puts $fh "end"
    }
    puts $fh "echo \"point $kind [format %.4f $tune] \$&peak\""
}
puts $fh ".endc"
puts $fh ".end"
close $fh

# ---------------------------------------------------------------- tap deck

# The sections' channels against a ripple on vdd (AC, the tank held on its own
# source, since the tank's common mode is a pushing path of its own) and from a
# supply that rises from 0 V in 1 us with nothing charged. The taps count as
# settled once each is within 1 mV of its operating point, about 0.1 MHz.
set ramp      1e-6
set tap_stop  12e-6
set tap_error 1e-3
set sections  {s1 s2 s3}
set tones     {1e6 10e6 30e6}

set tap_deck [file join $dir varactor_taps.cir]
set fh [open $tap_deck w]
bench::preamble $fh "varactor taps against the supply"
puts $fh "vdd    vdd    0  dc $vdd  pwl(0 0 $ramp $vdd)  ac 1"
puts $fh "vtank  tank   0  dc $vdd"
puts $fh "vtune  vtune  0  dc [expr {$vdd / 2}]"
puts $fh "xvar   tank tank vtune vdd 0 varactor"
puts $fh ".control"
puts $fh "op"
foreach section $sections {
    puts $fh "let dc_$section = v(xvar.$section)"
}
puts $fh "ac dec 20 100k 100meg"
foreach section $sections {
    foreach tone $tones {
        puts $fh "meas ac reject_${section}_[expr {int($tone / 1e6)}] find vdb(xvar.$section) at=$tone"
    }
}
puts $fh "tran 10n $tap_stop 0 10n uic"
set errors {}
foreach section $sections {
    puts $fh "let error_$section = abs(v(xvar.$section) - op1.dc_$section)"
    lappend errors error_$section
}
puts $fh "let error_all = max(max([lindex $errors 0], [lindex $errors 1]), [lindex $errors 2])"
puts $fh "meas tran tap_settle when error_all=$tap_error fall=last"
puts $fh "meas tran tap_final max error_all from=[expr {$tap_stop - 1e-6}] to=$tap_stop"
puts $fh ".endc"
puts $fh ".end"
close $fh

# ---------------------------------------------------------------- run

set tap_run [bench::ngspice_start $tap_deck]
set log [bench::ngspice $deck]
set tap_log [bench::ngspice_finish $tap_run]

# ---------------------------------------------------------------- figures

set harmonics [regexp -all -inline -line {^\s*1\s+(?:5e\+09|5000000000)\s+(\S+)\s+(\S+)} $log]
set echoes    [regexp -all -inline -line {^point (\S+) (\S+) (\S+)$} $log]
if {[llength $harmonics] != 3 * [llength $points] || [llength $echoes] != 4 * [llength $points]} {
    error "fundamental of the drive current missing for some vtune point"
}
set pi [expr {acos(-1)}]
set curve {}
set rating_peak 0.0
set operating_peak 0.0
foreach {-> magnitude phase} $harmonics {-> kind tune peak} $echoes point $points {
    set amplitude [lindex $point 2]
    set capacitance [expr {$magnitude * sin(-$phase * $pi / 180) / (2 * $pi * $carrier * $amplitude)}]
    set conductance [expr {-$magnitude * cos($phase * $pi / 180) / $amplitude}]
    if {$kind eq "cv"} {
        lappend curve [list $tune $capacitance $conductance]
        set operating_peak [expr {max($operating_peak, $peak)}]
    } else {
        set rating_peak [expr {max($rating_peak, $peak)}]
    }
}

set table [file join $dir cv.csv]
set fh [open $table w]
puts $fh "vtune_v,c_ff,g_ms"
foreach row $curve {
    lassign $row tune capacitance conductance
    puts $fh "[format %.4f $tune],[format %.3f [expr {$capacitance * 1e15}]],[format %.5f [expr {$conductance * 1e3}]]"
}
close $fh

set run "transient, 5 GHz drive of $swing V per side, vtune $tune_low to [format %.2f $tune_high] V in [llength $tunes] points, last 2 ns of 12 ns"
lassign [lindex $curve 0]   tune c_low  g_low
lassign [lindex $curve end] tune c_high g_high
set w [expr {2 * $pi * $carrier}]
bench::figure c_low_ff   [expr {$c_low * 1e15}]  {%.2f} $run
bench::figure c_high_ff  [expr {$c_high * 1e15}] {%.2f} $run
bench::figure delta_c_ff [expr {($c_low - $c_high) * 1e15}] {%.2f} $run
bench::figure q_low      [expr {$w * $c_low / $g_low}]   {%.1f} $run
bench::figure q_high     [expr {$w * $c_high / $g_high}] {%.1f} $run

# slope of each segment between adjacent points
set slopes {}
foreach a [lrange $curve 0 end-1] b [lrange $curve 1 end] {
    lappend slopes [expr {-([lindex $b 1] - [lindex $a 1]) / ([lindex $b 0] - [lindex $a 0])}]
}
set least    [tcl::mathfunc::min {*}$slopes]
set greatest [tcl::mathfunc::max {*}$slopes]
if {$least <= 0} {
    error "capacitance does not fall with vtune over the whole window"
}
bench::figure dcdv_least_ff_per_v    [expr {$least * 1e15}]    {%.2f} "$run, [llength $slopes] segments"
bench::figure dcdv_greatest_ff_per_v [expr {$greatest * 1e15}] {%.2f} "$run, [llength $slopes] segments"
bench::figure dcdv_spread            [expr {$greatest / $least}] {%.3f} "$run, greatest over least segment slope"
bench::figure terminal_peak_v        $operating_peak {%.3f} "$run, largest gate to channel and well of any section"
bench::figure terminal_rating_peak_v $rating_peak    {%.3f} "transient, 5 GHz drive of $rating_swing V per side at both window ends, gate to channel and well"

# taps
set tap_settle [bench::measure $tap_log tap_settle]
if {[bench::measure $tap_log tap_final] >= $tap_error} {
    error "a varactor tap is still more than [expr {$tap_error * 1e3}] mV from its operating point at the end of the start-up run"
}
set tap_run_name "varactor alone, tank held at vdd, supply rising from 0 V over [expr {$ramp * 1e6}] us with nothing charged"
bench::figure tap_settle_us [expr {$tap_settle * 1e6}] {%.2f} "$tap_run_name, last time any section's channel is 1 mV or more from its operating point"
foreach tone $tones {
    set tag [expr {int($tone / 1e6)}]
    set worst [tcl::mathfunc::max {*}[lmap section $sections {bench::measure $tap_log reject_${section}_$tag}]]
    bench::figure tap_ripple_${tag}mhz_db $worst {%.1f} "AC from vdd with the tank held, largest of the three sections' channels"
}

bench::cpu_figure
