# ----------------------------------------------------------------------------
# vtune_mon.tcl  trip points, ripple and current of the vtune monitor
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] .. lib bench.tcl]

set dir    [bench::dir]
set vdd    [bench::corner vdd]
set half   [expr {$vdd/2}]
set period 12.8e-9
set edge   100e-12
set ratios {low 0.32 high 0.68}
set cpu_start [bench::cpu_seconds]

# timeline in logic clock cycles
# The deck starts enabled with vtune held 10 mV below the threshold, lets
# vtune float on the filter to read the ripple, ramps it up past the
# threshold and down again, and ends with track_en low.
set below      0.010
set above      0.018
set step       0.0005
set rate       [expr {$step/$period}]
set open_from  [expr {8*$period}]
set read_from  [expr {16*$period}]
set open_to    [expr {24*$period}]
set ramp_start [expr {26*$period}]
set ramp_top   [expr {$ramp_start + round(($below + $above)/$step)*$period}]
set ramp_end   [expr {$ramp_top + round(2*$above/$step)*$period}]
set disable    [expr {$ramp_end + 2.3*$period}]
set stop       [expr {$disable + 6*$period}]

proc at {time} { return [format %.6e $time] }

# the monitor on its own supply, each output loading a logic gate
proc monitor {fh} {
    puts $fh "xdut  vtune  lclk  track_en  tune_high  tune_low  vdut  0  vtune_mon"
    puts $fh "xlh   high_load  tune_high  vdd  0  sg13g2_inv_1"
    puts $fh "xll   low_load   tune_low   vdd  0  sg13g2_inv_1"
}

proc deck {side lag} {
    global dir vdd half period edge ratios below above rate open_from open_to read_from
    global ramp_start ramp_top ramp_end disable stop
    set threshold [expr {[dict get $ratios $side]*$vdd}]
    set start     [expr {$threshold - $below}]
    set top       [expr {$threshold + $above}]
    set end       [expr {$threshold - $above}]
    set output    tune_$side
    set other     [expr {$side eq "low" ? "tune_high" : "tune_low"}]
    set rising    [expr {$side eq "low" ? "fall" : "rise"}]
    set falling   [expr {$side eq "low" ? "rise" : "fall"}]

    set path [file join $dir $side.cir]
    set fh [open $path w]
    bench::preamble $fh "vtune monitor, $side threshold" {}
    puts $fh ".param supply = {vdd}"
    puts $fh ".options method=trap vntol=1e-8"
    puts $fh "vdd   vdd   0  {supply}"
    puts $fh "vdut  vdut  0  {supply}"
    puts $fh ""
    puts $fh "* reference through 50 ohm into the logic clock divider, as in the IP"
    puts $fh "vref  refs  0  pulse(0 {supply} 0.5n $edge $edge [expr {$period/4 - $edge}] [expr {$period/2}])"
    puts $fh "rref  refs  ref  50"
    puts $fh "xdiv  ref   lclk  lclkb  vdd  0  div_tspc"
    puts $fh "cwlc  lclk  0  4f"
    puts $fh ""
    puts $fh "* track_en from a logic gate"
    puts $fh "ven   ens   0  pwl(0 0 [at $disable] 0 [at [expr {$disable + $edge}]] {supply})"
    puts $fh "xen   track_en  ens  vdd  0  sg13g2_inv_1"
    puts $fh ""
    puts $fh "* vtune: the loop filter, driven through a 100 ohm switch that opens while the ripple is read"
    # The input filter holds the comparator input a ramp's rate times its
    # delay behind vtune. vtune steps by that much at each turn, so the input
    # ramps at once and the overshoot past each trip stays short.
    set lead [expr {$rate*$lag}]
    set points [list 0 $start $ramp_start $start [expr {$ramp_start + $edge}] [expr {$start + $lead}] \
                     $ramp_top [expr {$top + $lead}] [expr {$ramp_top + $edge}] [expr {$top - $lead}] \
                     $ramp_end [expr {$end - $lead}]]
    puts $fh "vtsrc tsrc  0  pwl([join [lmap {time value} $points {format "%s %.5f" [at $time] $value}]])"
    puts $fh "vtsw  tsw   0  pwl(0 {supply} [at $open_from] {supply} [at [expr {$open_from + $edge}]] 0 [at $open_to] 0 [at [expr {$open_to + $edge}]] {supply})"
    puts $fh "stune tsrc  vtune  tsw  0  tune_switch"
    puts $fh ".model tune_switch sw vt={supply/2} vh=0.1 ron=100 roff=1e12"
    puts $fh "xlf   vtune  0  lf"
    puts $fh ""
    monitor $fh
    puts $fh ""
    puts $fh ".control"
    puts $fh "tran 100p [at $stop]"

    # held: current, output level and ripple with vtune floating on the filter
    puts $fh "meas tran idd_on avg i(vdut) from=[at $read_from] to=[at $open_to]"
    puts $fh "meas tran ripple pp v(vtune) from=[at $read_from] to=[at $open_to]"
    puts $fh "meas tran hold_out find v($output) at=[at $open_to]"
    # The deck starts from an operating point with track_en high, where each
    # latch holds what the solver found until the first decision.
    puts $fh "meas tran other_max max v($other) from=[at [expr {2*$period}]] to=[at $disable]"

    # Each trip is the comparator input's mean over the cycle that ends at
    # the first decision past it. The input has no DC path but vtune, so its
    # mean is the vtune that the decision stands for, lag and kick left out.
    puts $fh "meas tran clock_first when v(lclk)=$half rise=1"
    puts $fh "meas tran toggle_up when v($output)=$half $rising=1 td=[at $ramp_start]"
    puts $fh "meas tran toggle_down when v($output)=$half $falling=1 td=[at $ramp_top]"
    foreach ramp {up down} {
        puts $fh "let edge_$ramp = clock_first + floor((toggle_$ramp - clock_first)/$period)*$period"
        puts $fh "let cycle_$ramp = edge_$ramp - $period"
        puts $fh "meas tran trip_$ramp avg v(xdut.sense_$side) from=\$&cycle_$ramp to=\$&edge_$ramp"
        puts $fh "print edge_$ramp"
    }

    # both outputs after track_en falls
    puts $fh "meas tran off_high max v(tune_high) from=[at [expr {$disable + $period}]] to=[at $stop]"
    puts $fh "meas tran off_low max v(tune_low) from=[at [expr {$disable + $period}]] to=[at $stop]"
    puts $fh "rusage time"
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    return $path
}

# off: operating point with track_en low, vtune mid-window
# The transient decks end 6 cycles after track_en falls, while the taps'
# filters still draw their charge, so the current off is read here.
set path [file join $dir off.cir]
set fh [open $path w]
bench::preamble $fh "vtune monitor, off" {}
puts $fh ".param supply = {vdd}"
puts $fh "vdd   vdd   0  {supply}"
puts $fh "vdut  vdut  0  {supply}"
puts $fh "vref  ref   0  0"
puts $fh "xdiv  ref   lclk  lclkb  vdd  0  div_tspc"
puts $fh "ven   ens   0  {supply}"
puts $fh "xen   track_en  ens  vdd  0  sg13g2_inv_1"
puts $fh "vtune vtune 0  {supply/2}"
monitor $fh
puts $fh ".control"
puts $fh "op"
puts $fh "let idd_off = i(vdut)"
puts $fh "let idd_tune = i(vtune)"
puts $fh "let off_high = v(tune_high)"
puts $fh "let off_low = v(tune_low)"
puts $fh "print idd_off idd_tune off_high off_low"
puts $fh "alter ven dc=0"
puts $fh "op"
puts $fh "let idd_tune_on = i(vtune)"
puts $fh "print idd_tune_on"
puts $fh ".endc"
puts $fh ".end"
close $fh

# load: admittance into vtune and the input filter's delay
# lclk is held low, as with the logic's clock stopped, so the deck is linear.
set path [file join $dir load.cir]
set fh [open $path w]
bench::preamble $fh "vtune monitor, load on vtune" {}
puts $fh ".param supply = {vdd}"
puts $fh "vdd   vdd   0  {supply}"
puts $fh "vdut  vdut  0  {supply}"
puts $fh "vclk  lclk  0  0"
puts $fh "ven   ens   0  0"
puts $fh "xen   track_en  ens  vdd  0  sg13g2_inv_1"
puts $fh "vtune vtune 0  dc 0.6 ac 1"
monitor $fh
puts $fh ".control"
puts $fh "ac lin 1 10k 10k"
foreach side {low high} {
    puts $fh "let lag_$side = -ph(v(xdut.sense_$side))/(2*pi*10e3)"
}
puts $fh "print lag_low lag_high"
foreach {name frequency} {y_1mhz 1e6 y_3p5mhz 3.5e6 y_10mhz 10e6} {
    puts $fh "ac lin 1 $frequency $frequency"
    puts $fh "let $name = mag(vtune#branch)"
    puts $fh "let conductance = real(-vtune#branch)"
    puts $fh "print $name conductance"
}
puts $fh ".endc"
puts $fh ".end"
close $fh

set log(load) [bench::ngspice [file join $dir load.cir]]
foreach name {lag_low lag_high y_1mhz y_3p5mhz y_10mhz} {
    set value(load,$name) [bench::measure $log(load) $name]
}
set lag [expr {max($value(load,lag_low), $value(load,lag_high))}]
if {$lag <= 0} {
    error "the input filter's delay reads [format %.3e $lag] s"
}

# run the decks side by side
foreach side {low high} {
    deck $side $lag
}
set runs {}
foreach side {low high off} {
    dict set runs $side [bench::ngspice_start [file join $dir $side.cir]]
}
foreach side {low high off} {
    set log($side) [bench::ngspice_finish [dict get $runs $side]]
}

# trip points and outputs
set correct 1
set ripple  0
foreach side {low high} {
    set text $log($side)
    foreach name {off_high off_low idd_on ripple hold_out other_max toggle_up toggle_down
                  edge_up edge_down trip_up trip_down} {
        set value($side,$name) [bench::measure $text $name]
    }
    if {$value($side,toggle_up) > $ramp_top || $value($side,toggle_down) > $ramp_end} {
        error "the $side comparator did not flip on each ramp"
    }
    set trip($side)       [expr {($value($side,trip_up) + $value($side,trip_down))/2}]
    set error($side)      [expr {$trip($side) - [dict get $ratios $side]*$vdd}]
    set hysteresis($side) [expr {$value($side,trip_up) - $value($side,trip_down)}]

    # low while off, the right level while held, the other output never high
    set held_expect [expr {$side eq "low" ? 1 : 0}]
    if {$value($side,off_high) > $half || $value($side,off_low) > $half ||
        ($value($side,hold_out) > $half) != $held_expect || $value($side,other_max) > $half} {
        set correct 0
    }
    set ripple [expr {max($ripple, $value($side,ripple)/2)}]
}

# off: current and outputs
foreach name {idd_off idd_tune idd_tune_on off_high off_low} {
    set value(off,$name) [bench::measure $log(off) $name]
}
if {$value(off,off_high) > $half || $value(off,off_low) > $half} {
    set correct 0
}

# figures
set run "schematic, tran, vtune ramped at [format %.1f [expr {$step*1e3}]] mV a cycle on lf, lclk from div_tspc at 78.125 MHz"
set op  "schematic, op, vtune at vdd/2"
foreach side {low high} {
    bench::figure ${side}_trip_v          $trip($side)                    %.5f "$run, mean of the up and down trips"
    bench::figure ${side}_error_mv        [expr {$error($side)*1e3}]      %.2f "$run, mean trip against [dict get $ratios $side] vdd"
    bench::figure ${side}_hysteresis_mv   [expr {$hysteresis($side)*1e3}] %.2f "$run, up minus down trip, [format %.1f [expr {$step*1e3}]] mV resolution"
}
bench::figure ripple_uv       [expr {$ripple*1e6}]                                       %.2f "$run, half the peak-to-peak of vtune over 8 cycles with lf alone on it, worse deck"
bench::figure outputs_correct $correct                                                   %d   "$run and $op, both levels of each output on its ramp, both low while off, the other output never high"
bench::figure idd_on_ua       [expr {-min($value(low,idd_on), $value(high,idd_on))*1e6}] %.2f "$run, vdd pin, average over 8 cycles, worse deck"
bench::figure idd_off_ua      [expr {-$value(off,idd_off)*1e6}]                          %.4f "$op, track_en low, vdd pin"
bench::figure vtune_off_na    [expr {abs($value(off,idd_tune))*1e9}]                     %.4f "$op, track_en low, current drawn from vtune"
bench::figure vtune_on_na     [expr {abs($value(off,idd_tune_on))*1e9}]                  %.4f "$op, track_en high and lclk at rest, current drawn from vtune"
set ac  "schematic, ac, vtune at 0.6 V, track_en high, lclk held low"
bench::figure vtune_load_us       [expr {$value(load,y_3p5mhz)*1e6}] %.3f "$ac, admittance into vtune at 3.5 MHz"
bench::figure vtune_load_1mhz_us  [expr {$value(load,y_1mhz)*1e6}]   %.3f "$ac, admittance into vtune at 1 MHz"
bench::figure vtune_load_10mhz_us [expr {$value(load,y_10mhz)*1e6}]  %.3f "$ac, admittance into vtune at 10 MHz"
bench::figure input_delay_us      [expr {$lag*1e6}]                  %.3f "$ac, phase delay from vtune to the comparator input at 10 kHz, worse side"
bench::figure cpu_s [expr {[bench::cpu_seconds] - $cpu_start}] %.1f "CPU time of the four decks"
