# ----------------------------------------------------------------------------
# comparator.tcl  trip point, hysteresis and delay of the comparator
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] .. lib bench.tcl]

set dir    [bench::dir]
set vdd    [bench::corner vdd]
set period 12.8e-9
set level  0.35
set edge   100e-12

# overdrive per cycle: 10 mV held for four cycles either way, then a ramp up and down in 0.5 mV steps
# Holds are needed because the comparator filters its inputs with a 15 ns time constant.
set drives {0.01 0.01 0.01 0.01 -0.01 -0.01 -0.01 -0.01}
for {set k -16} {$k <= 16} {incr k} { lappend drives [expr {$k*0.0005}] }
for {set k 16} {$k >= -16} {incr k -1} { lappend drives [expr {$k*0.0005}] }
set cycles [llength $drives]

# input steps while the clock is low, ahead of each rising edge at half a period
set points {}
set index 0
foreach drive $drives {
    set start [expr {$index*$period}]
    lappend points [expr {$start + $edge}] [expr {$level + $drive}] [expr {$start + $period}] [expr {$level + $drive}]
    incr index
}

# deck
set deck [file join $dir comparator.cir]
set fh [open $deck w]
bench::preamble $fh "comparator trip point and delay" {}
puts $fh ".param supply = {vdd}"
puts $fh "vdd   vdd   0  {supply}"
puts $fh "vdut  vdut  0  {supply}"
puts $fh "vclk  clks  0  pulse(0 {supply} [expr {$period/2}] $edge $edge [expr {$period/2 - $edge}] $period)"
puts $fh "rclk  clks  clk  50"
puts $fh ""
puts $fh "* amplifier and ladder stand-ins"
puts $fh "vpos  pos   0  pwl(0 $level [join $points { }])"
puts $fh "rpos  pos   inp  1k"
puts $fh "vneg  neg   0  $level"
puts $fh "rneg  neg   inn  27k"
puts $fh "cneg  inn   0  490f"
puts $fh "xdut  inp   inn  clk  out  vdut  0  comparator"
puts $fh "xload load  out  vdd  0  sg13g2_inv_1"
puts $fh ""
puts $fh ".control"
puts $fh "tran 20p [expr {$cycles*$period}]"
for {set index 0} {$index < $cycles} {incr index} {
    puts $fh "meas tran decision$index find v(out) at=[expr {($index + 1)*$period - 0.5e-9}]"
}
set half [expr {$vdd/2}]
puts $fh "meas tran toggle_rise when v(out)=$half rise=1 td=[expr {8*$period}]"
puts $fh "meas tran toggle_fall when v(out)=$half fall=1 td=[expr {41*$period}]"
puts $fh "meas tran idd_avg avg i(vdut) from=0 to=[expr {8*$period}]"
puts $fh ".endc"
puts $fh ".end"
close $fh

# run
set log [bench::ngspice $deck]
for {set index 0} {$index < $cycles} {incr index} {
    set decision($index) [expr {[bench::measure $log decision$index] > $vdd/2 ? 1 : 0}]
}
foreach name {toggle_rise toggle_fall idd_avg} {
    set value($name) [bench::measure $log $name]
}

# 10 mV, settled, must decide right
foreach index {3 7} {
    set expect [expr {[lindex $drives $index] > 0 ? 1 : 0}]
    if {$decision($index) != $expect} {
        error "wrong decision at 10 mV overdrive in cycle $index"
    }
}

# delay from the clock edge that made the toggle, at the trip of each ramp
proc delay {toggle} {
    global period edge
    set cycle [expr {floor(($toggle - $period/2)/$period)}]
    return [expr {$toggle - ($period/2 + $cycle*$period + $edge/2)}]
}
set delay_rise [delay $value(toggle_rise)]
set delay_fall [delay $value(toggle_fall)]

# trip points on the ramps, midway between the last wrong and the first right step
proc trip {first last expect} {
    global decision drives
    set step [expr {$first < $last ? 1 : -1}]
    for {set index $first} {$index != $last + $step} {incr index $step} {
        if {$decision($index) == $expect} {
            if {$index == $first} { error "decision already flipped at the start of the ramp" }
            return [expr {([lindex $drives $index] + [lindex $drives [expr {$index - 1}]])/2}]
        }
    }
    error "no flip on the ramp"
}
set up   [trip 8 40 1]
set down [trip 41 73 0]

# figures
set run "schematic, tran, 78.125 MHz clock through 50 ohm, 0.35 V common mode"
bench::figure offset_mv      [expr {($up + $down)/2*1e3}]           %.2f "$run, mean of both ramp trips"
bench::figure hysteresis_mv  [expr {($up - $down)*1e3}]             %.2f "$run, 0.5 mV steps"
bench::figure resolution_mv  0.5                                    %.1f "$run, ramp step resolved on both ramps"
bench::figure delay_ps       [expr {max($delay_rise, $delay_fall)*1e12}] %.0f "$run, clk to out at the ramp trips, worst"
bench::figure idd_ua         [expr {-$value(idd_avg)*1e6}]          %.2f "$run, vdd pin, average"

bench::cpu_figure
