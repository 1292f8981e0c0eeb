# ----------------------------------------------------------------------------
# lf.tcl  filter impedance against the hand values
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] .. lib bench.tcl]

set dir [bench::dir]
set r1  12.1e3
set c1  44e-12
set c2  1.42e-12
set frequencies {1e5 1e6 1e7 1e8}

# deck
set deck [file join $dir lf.cir]
set fh [open $deck w]
bench::preamble $fh "lf impedance"
puts $fh "xlf vtune 0 lf"
puts $fh "iac 0 vtune dc 0 ac 1"
puts $fh ".control"
puts $fh "op"
foreach f $frequencies {
    set tag [format %.0f [expr {$f/1e3}]]
    puts $fh "ac lin 1 $f $f"
    puts $fh "let zmag_$tag = mag(v(vtune))"
    puts $fh "let zphase_$tag = 180/pi*cph(v(vtune))"
    puts $fh "print zmag_$tag zphase_$tag"
}
puts $fh ".endc"
puts $fh ".end"
close $fh

# run
set log [bench::ngspice $deck]

# figures: impedance of R1 + C1 with C2 across, against the hand values
set run "lf schematic, rppd and cmim, AC"
set worst 0.0
foreach f $frequencies {
    set tag [format %.0f [expr {$f/1e3}]]
    set mag [bench::measure $log zmag_$tag]
    set w [expr {2*acos(-1)*$f}]
    # Z = (1 + s R1 C1) / (s (C1 + C2) + s^2 R1 C1 C2), evaluated at s = jw
    set nr 1.0;  set ni [expr {$w*$r1*$c1}]
    set dr [expr {-$w*$w*$r1*$c1*$c2}];  set di [expr {$w*($c1 + $c2)}]
    set hand [expr {hypot($nr, $ni)/hypot($dr, $di)}]
    set error [expr {100.0*($mag/$hand - 1)}]
    if {abs($error) > abs($worst)} {set worst $error}
    bench::figure z_[expr {$f >= 1e6 ? [format %gmhz [expr {$f/1e6}]] : [format %gkhz [expr {$f/1e3}]]}]_kohm [expr {$mag/1e3}] %.3f "$run, hand value [format %.3f [expr {$hand/1e3}]] kOhm"
}
bench::figure z_error_pct $worst %.2f "$run, largest error against the hand values"

bench::cpu_figure
