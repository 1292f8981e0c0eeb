# ----------------------------------------------------------------------------
# varactor.tcl  large-signal capacitance and terminal voltages
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] .. lib bench.tcl]

set dir   [bench::dir]
set vdd   [bench::corner vdd]
set swing 0.5
set ends  [list 0.3 [expr {$vdd - 0.3}]]

# deck
# The drains are driven with a 5 GHz sine of the tank's largest swing, and the
# fundamental of the drive current gives the capacitance per side.
set deck [file join $dir varactor.cir]
set fh [open $deck w]
bench::preamble $fh "varactor under tank swing"
puts $fh ".param tune=0.3"
puts $fh "vdd    vdd    0  dc $vdd"
puts $fh "vtune  vtune  0  dc {tune}"
puts $fh "vp     p      0  sin($vdd $swing 5e9)"
puts $fh "vn     n      0  sin($vdd -$swing 5e9)"
puts $fh "xvar   p n vtune vdd 0 varactor"
puts $fh ".control"
foreach tune $ends name {low high} {
    puts $fh "alterparam tune=$tune"
    puts $fh "reset"
    puts $fh "tran 2p 4n 2n 2p"
    puts $fh "fourier 5e9 vp#branch"
    set pairs {}
    foreach device {xvp xvn} gate {gp gn} {
        lappend pairs "v(xvar.$gate)-v(xvar.vt)" "v(xvar.$gate)"
    }
    puts $fh "let peak = 0"
    foreach pair $pairs {
        puts $fh "let t = vecmax(abs($pair))"
        puts $fh "if t > peak"
        puts $fh "let peak = t"
        puts $fh "end"
    }
    puts $fh "echo \"terminal_$name = \$&peak\""
}
puts $fh ".endc"
puts $fh ".end"
close $fh

# run
set log [bench::ngspice $deck]

# figures
set harmonics [regexp -all -inline -line {^\s*1\s+(?:5e\+09|5000000000)\s+(\S+)\s+(\S+)} $log]
if {[llength $harmonics] != 6} {
    error "fundamental of the drive current missing"
}
set run "transient, 5 GHz drive of $swing V per side, vtune at each window end"
set c {}
foreach {-> amplitude phase} $harmonics name {low high} {
    set cap [expr {$amplitude / (2 * acos(-1) * 5e9 * $swing) * 1e15}]
    lappend c $cap
    bench::figure c_${name}_ff $cap {%.2f} $run
    bench::figure q_$name [expr {abs(tan(($phase + 90) * acos(-1) / 180)) > 0 ? 1 / abs(tan(($phase + 90) * acos(-1) / 180)) : 1e6}] {%.1f} $run
}
bench::figure delta_c_ff [expr {[lindex $c 0] - [lindex $c 1]}] {%.2f} $run
set peak 0.0
foreach name {low high} {
    set peak [expr {max($peak, [bench::measure $log terminal_$name])}]
}
bench::figure terminal_peak_v $peak {%.3f} "$run, gate to channel and gate to bulk"
