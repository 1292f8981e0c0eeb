# ----------------------------------------------------------------------------
# outmux.tcl  glitch-free switching and drive of the output selector
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] .. lib bench.tcl]

set dir     [bench::dir]
set vdd     [bench::corner vdd]
set period  400e-12
set edge    40e-12
set start   3e-9
set spacing 4e-9
set skew    53e-12
set toggles 16
set load    200e-15

# sel toggles at a new phase each time: 53 ps steps cover both clocks, in both directions
set points [list 0 $vdd]
set level  $vdd
for {set k 0} {$k < $toggles} {incr k} {
    set at [expr {$start + $k*$spacing + $k*$skew}]
    lappend points $at $level
    set level [expr {$vdd - $level}]
    lappend points [expr {$at + 100e-12}] $level
}
set stop [expr {$start + $toggles*($spacing + $skew)}]

# deck
set deck [file join $dir outmux.cir]
set fh [open $deck w]
bench::preamble $fh "outmux switching and drive" {}
puts $fh ".param supply = {vdd}"
puts $fh "vdd   vdd    0  {supply}"
puts $fh "vdut  vdut   0  {supply}"
puts $fh "vfast fasts  0  pulse(0 {supply} 0 $edge $edge [expr {$period/2 - $edge}] $period)"
puts $fh "rfast fasts  in2g5  50"
puts $fh "xdiv  in2g5  in1g25  in1g25b  vdd  0  div_tspc"
puts $fh "vlog  logic  0  pwl([join $points { }])"
puts $fh "xsel  sel    logic   vdd  0  sg13g2_inv_1"
puts $fh "xdut  in2g5  in1g25  sel  out  vdut  0  outmux"
puts $fh "cload out    0  [expr {$load*1e15}]f"
puts $fh ".control"
puts $fh "set wr_singlescale"
puts $fh "set wr_vecnames"
puts $fh "tran 5p $stop"
puts $fh "meas tran idd_avg avg i(vdut) from=[expr {$start - 10*$period}] to=[expr {$start - 2*$period}]"
set low  [expr {0.1*$vdd}]
set high [expr {0.9*$vdd}]
set td   [expr {$start - 5*$period}]
puts $fh "meas tran rise_start when v(out)=$low rise=1 td=$td"
puts $fh "meas tran rise_end when v(out)=$high rise=1 td=\$&rise_start"
puts $fh "meas tran fall_start when v(out)=$high fall=1 td=$td"
puts $fh "meas tran fall_end when v(out)=$low fall=1 td=\$&fall_start"
for {set k 0} {$k < $toggles} {incr k} {
    set td [expr {$start + $k*($spacing + $skew) + 2.2e-9}]
    puts $fh "meas tran period$k trig v(out) val=[expr {$vdd/2}] rise=1 td=$td targ v(out) val=[expr {$vdd/2}] rise=2 td=$td"
}
puts $fh "wrdata [file join $dir outmux.txt] v(in2g5) v(in1g25) v(sel) v(out)"
puts $fh ".endc"
puts $fh ".end"
close $fh

# run
set log [bench::ngspice $deck]

# each toggle must land on the selected clock
set switched 0
for {set k 0} {$k < $toggles} {incr k} {
    set expect [expr {$k % 2 == 0 ? 2*$period : $period}]
    if {abs([bench::measure $log period$k] - $expect) < 0.05*$expect} { incr switched }
}
set pulses [bench::parse [bench::python pulses [file join $dir outmux.txt] v(out) \
    --after [expr {$start - 5*$period}] --level [expr {$vdd/2}]]]

# figures
set run "schematic, tran, in2g5 through 50 ohm with 40 ps edges, in1g25 from div_tspc, sel from a kit inverter, 200 fF"
bench::figure switched     $switched                               %d   "$run, toggles that reached the selected clock, of $toggles"
bench::figure min_high_ps  [dict get $pulses min_high_ps]         %.1f "$run, $toggles sel toggles at 53 ps phase steps, both directions"
bench::figure min_low_ps   [dict get $pulses min_low_ps]          %.1f "$run, $toggles sel toggles at 53 ps phase steps, both directions"
bench::figure margin_ps    [expr {min([dict get $pulses min_high_ps], [dict get $pulses min_low_ps]) - 0.4*$period*1e12}] %.1f "$run, shortest pulse less 160 ps (40 % of the 2.5 GHz period)"
bench::figure rise_ps      [expr {([bench::measure $log rise_end] - [bench::measure $log rise_start])*1e12}] %.1f "$run, 2.5 GHz, 10 to 90 %"
bench::figure fall_ps      [expr {([bench::measure $log fall_end] - [bench::measure $log fall_start])*1e12}] %.1f "$run, 2.5 GHz, 90 to 10 %"
bench::figure power_mw     [expr {-[bench::measure $log idd_avg]*$vdd*1e3}] %.3f "$run, 2.5 GHz, vdd pin of the selector and driver"

bench::cpu_figure
