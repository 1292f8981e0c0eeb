# ----------------------------------------------------------------------------
# vco_core.tcl  tail current and small-signal admittance at 5 GHz
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] .. lib bench.tcl]

set dir [bench::dir]
set vdd [bench::corner vdd]

# deck
set deck [file join $dir vco_core.cir]
set fh [open $deck w]
bench::preamble $fh "vco_core at the tank's operating point"
puts $fh ".param sign=-1"
puts $fh "vdd    vdd   0  dc $vdd"
puts $fh "iib    vdd   ib dc 80u"
puts $fh "vp     p     0  dc $vdd ac 1"
puts $fh "vn     n     0  dc $vdd ac {sign}"
puts $fh "xcore  p n tail ib 0 vco_core"
puts $fh ".control"
puts $fh "op"
puts $fh "let itail = -(vp#branch + vn#branch)*1e3"
puts $fh "let vtail = v(tail)"
puts $fh "let vib = v(ib)"
puts $fh "echo \"tail_ma = \$&itail\""
puts $fh "echo \"tail_v = \$&vtail\""
puts $fh "echo \"ib_v = \$&vib\""
foreach {mode sign} {dm -1 cm 1} {
    puts $fh "alterparam sign=$sign"
    puts $fh "reset"
    puts $fh "ac lin 1 5e9 5e9"
    puts $fh "let g = -real(vp#branch)*1e3"
    puts $fh "let c = -imag(vp#branch)/(2*pi*5e9)*1e15"
    puts $fh "echo \"g_${mode}_ms = \$&g\""
    puts $fh "echo \"c_${mode}_ff = \$&c\""
}
puts $fh ".endc"
puts $fh ".end"
close $fh

# run
set log [bench::ngspice $deck]

# figures
set run "op and ac at 5 GHz, drains at vdd, 80 uA into ib"
bench::figure tail_ma [bench::measure $log tail_ma] {%.3f} $run
bench::figure tail_v  [bench::measure $log tail_v]  {%.3f} $run
bench::figure ib_v    [bench::measure $log ib_v]    {%.3f} $run
foreach mode {dm cm} {
    bench::figure g_${mode}_ms [bench::measure $log g_${mode}_ms] {%.2f} "$run, $mode drive, per side"
    bench::figure c_${mode}_ff [bench::measure $log c_${mode}_ff] {%.1f} "$run, $mode drive, per side"
}

bench::cpu_figure
