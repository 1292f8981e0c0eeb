# ----------------------------------------------------------------------------
# bank.tcl  shared bench of the switched capacitor banks
# ----------------------------------------------------------------------------

namespace eval bank {}

# One bank alone: units on and off at 5 GHz, then the switch gates at DC.
# mode dm drives the two sides in antiphase, as the tank does.
proc bank::run {block prefix width} {
    set dir   [bench::dir]
    set vdd   [bench::corner vdd]
    set boost [expr {2 * $vdd - 0.03}]
    set units [expr {(1 << $width) - 1}]
    set inputs {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} { lappend inputs $prefix$bit }

    set deck [file join $dir $block.cir]
    set fh [open $deck w]
    bench::preamble $fh "$block units at 5 GHz"
    puts $fh ".param code=0 sign=-1"
    puts $fh "vdd    vdd    0  dc $vdd"
    puts $fh "vbst   vboost 0  dc $boost"
    puts $fh "vp     p      0  dc $vdd ac 1"
    puts $fh "vn     n      0  dc $vdd ac {sign}"
    foreach net $inputs {
        set bit [string range $net [string length $prefix] end]
        set value "floor(code / [expr {1 << $bit}]) - 2 * floor(code / [expr {2 << $bit}])"
        puts $fh "x$net   $net  ${net}_n  vdd  0  sg13g2_inv_1"
        puts $fh "v$net   ${net}_n  0  dc {$vdd - $vdd * ($value)}"
    }
    puts $fh "xbank  p n [join $inputs { }] vboost vdd 0 $block"
    puts $fh ".control"
    puts $fh "let w = 2*pi*5e9"
    foreach {mode sign} {dm -1 cm 1} {
        foreach {state code} [list off 0 on $units] {
            puts $fh "alterparam sign=$sign"
            puts $fh "alterparam code=$code"
            puts $fh "reset"
            puts $fh "ac lin 1 5e9 5e9"
            puts $fh "let c = -imag(vp#branch)/w*1e15"
            puts $fh "let q = imag(vp#branch)/real(vp#branch)"
            puts $fh "echo \"${mode}_$state \$&c \$&q\""
            if {$mode eq "dm"} {
                puts $fh "op"
                puts $fh "let gate = v(xbank.g[expr {$width - 1}])"
                puts $fh "let middle = v(xbank.mp[expr {$width - 1}])"
                puts $fh "echo \"gate_$state \$&gate \$&middle\""
            }
        }
    }
    for {set bit 0} {$bit < $width} {incr bit} {
        puts $fh "alterparam sign=-1"
        puts $fh "alterparam code=[expr {1 << $bit}]"
        puts $fh "reset"
        puts $fh "ac lin 1 5e9 5e9"
        puts $fh "let c = -imag(vp#branch)/w*1e15"
        puts $fh "echo \"bit_$bit \$&c\""
    }
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    set log [bench::ngspice $deck]

    set run "ac at 5 GHz and op, $block alone, vboost [format %.2f $boost] V"
    foreach key {dm_off dm_on cm_off cm_on gate_off gate_on} {
        if {![regexp -line "^$key (\\S+) (\\S+)$" $log -> first second]} {
            error "missing $key in the $block run"
        }
        set result($key) [list $first $second]
    }
    lassign $result(dm_on)  c_on q_on
    lassign $result(dm_off) c_off q_off
    lassign $result(cm_on)  cm_on
    lassign $result(cm_off) cm_off
    bench::figure unit_on_ff   [expr {$c_on / $units}]   {%.3f} "$run, differential drive, per unit"
    bench::figure unit_off_ff  [expr {$c_off / $units}]  {%.3f} "$run, differential drive, per unit"
    bench::figure ratio        [expr {$c_on / $c_off}]   {%.2f} $run
    bench::figure q_on         $q_on  {%.1f} $run
    bench::figure q_off        $q_off {%.1f} $run
    bench::figure cm_on_ff     [expr {$cm_on / $units}]  {%.3f} "$run, common-mode drive, per unit"
    bench::figure cm_off_ff    [expr {$cm_off / $units}] {%.3f} "$run, common-mode drive, per unit"

    # steps at the major carries, code 2^k - 1 to 2^k, against the mean unit
    set mean [expr {($c_on - $c_off) / $units}]
    set below 0.0
    set dnl_worst 0.0
    for {set bit 0} {$bit < $width} {incr bit} {
        if {![regexp -line "^bit_$bit (\\S+)$" $log -> c_bit]} {
            error "missing bit $bit in the $block run"
        }
        set delta [expr {$c_bit - $c_off}]
        set dnl [expr {($delta - $below) / $mean - 1}]
        if {abs($dnl) > abs($dnl_worst)} { set dnl_worst $dnl }
        set below [expr {$below + $delta}]
    }
    bench::figure carry_dnl_lsb $dnl_worst {%.3f} "$run, worst step at a major carry against the mean unit"
    bench::figure gate_on_v    [lindex $result(gate_on) 0]    {%.3f} "$run, MSB switch gate"
    bench::figure gate_off_v   [lindex $result(gate_off) 0]   {%.3f} "$run, MSB switch gate"
    bench::figure middle_on_v  [lindex $result(gate_on) 1]    {%.3f} "$run, MSB midpoint"
    bench::figure middle_off_v [lindex $result(gate_off) 1]   {%.3f} "$run, MSB midpoint"
}
