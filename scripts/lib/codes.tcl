# ----------------------------------------------------------------------------
# codes.tcl  bank code drivers and latch states of the oscillator benches
# ----------------------------------------------------------------------------

namespace eval codes {}

# code inputs stepping through the slots, each bit from a kit inverter
proc codes::steps {fh codes ends bank width vdd edge} {
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        set level [expr {$vdd - $vdd * (([lindex $codes 0] >> $bit) & 1)}]
        set points [list 0 $level]
        for {set k 1} {$k < [llength $codes]} {incr k} {
            set next [expr {$vdd - $vdd * (([lindex $codes $k] >> $bit) & 1)}]
            if {$next != $level} {
                set at [lindex $ends [expr {$k - 1}]]
                lappend points [format %.5e $at] $level [format %.5e [expr {$at + $edge}]] $next
                set level $next
            }
        }
        puts $fh "xb$bank$bit  b$bank$bit  b${bank}${bit}_n  vdd  0  sg13g2_inv_1"
        puts $fh "vb$bank$bit  b${bank}${bit}_n  0  pwl([join $points { }])"
    }
}

# level shifter latches of one bank, set for its first code
proc codes::latches {instance code width vboost} {
    set nodes {}
    for {set bit 0} {$bit < $width} {incr bit} {
        set on [expr {($code >> $bit) & 1}]
        lappend nodes "v(xvco.$instance.xa$bit)=[expr {$on ? 0 : $vboost}]"
        lappend nodes "v(xvco.$instance.xb$bit)=[expr {$on ? $vboost : 0}]"
    }
    return $nodes
}
