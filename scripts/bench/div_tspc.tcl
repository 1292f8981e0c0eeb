# ----------------------------------------------------------------------------
# div_tspc.tcl  division, speed and power of the TSPC divider
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] .. lib bench.tcl]

set dir      [bench::dir]
set vdd      [bench::corner vdd]
set fastest  2.85e9
set settle   3
set cycles   16
set slow     8
set sweep    {4.5e9 6e9 7.5e9 9e9 10.5e9}

# two input edges in every output period
# An output that stops moving is a division failure, not a bench fault.
proc divides {file input output after intervals} {
    if {[catch {bench::python count $file $input $output --after $after} text]} {
        if {[string match "*measure count:*" $text]} { return 0 }
        error $text
    }
    set counts [bench::parse $text]
    return [expr {[dict get $counts count_min] == 2 && [dict get $counts count_max] == 2
                  && [dict get $counts intervals] >= $intervals}]
}

# one run: clock through 50 ohm, next stage as load, state preset
proc run {name frequency edge state cycles {points 100}} {
    global dir vdd settle
    set period [expr {1.0/$frequency}]
    set stop   [expr {($settle + $cycles + 0.5)*$period}]
    set step   [expr {min(max($period/$points, 1e-12), $edge/5.0)}]
    set deck [file join $dir $name.cir]
    set fh [open $deck w]
    bench::preamble $fh "div_tspc $name" {}
    puts $fh ".param supply = {vdd}"
    puts $fh "vdd   vdd   0  {supply}"
    puts $fh "vdut  vdut  0  {supply}"
    puts $fh "vclk  clks  0  pulse(0 {supply} [expr {$period/4}] $edge $edge [expr {$period/2 - $edge}] $period)"
    puts $fh "rclk  clks  clk  50"
    puts $fh "xdut  clk   q     qb    vdut  0  div_tspc"
    puts $fh "xnext q     q2    qb2   vdd   0  div_tspc"
    puts $fh "cwire q     0     2f"
    puts $fh ".ic v(xdut.state)=[expr {$state*$vdd}] v(xdut.s1)=[expr {(1 - $state)*$vdd}]"
    puts $fh ".control"
    puts $fh "set wr_singlescale"
    puts $fh "set wr_vecnames"
    puts $fh "tran $step $stop uic"
    puts $fh "meas tran idd_avg avg i(vdut) from=[expr {$settle*$period + $period/4}] to=[expr {($settle + $cycles)*$period + $period/4}]"
    puts $fh "wrdata [file join $dir $name.txt] v(clk) v(q)"
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    set log [bench::ngspice $deck]
    set after [expr {$settle*$period}]
    set good [divides [file join $dir $name.txt] v(clk) v(q) $after [expr {$cycles/2 - 2}]]
    return [list $good [expr {-[bench::measure $log idd_avg]}] $after]
}

# fastest use, from both states
set ratio_ok 1
foreach state {0 1} {
    lassign [run fast$state $fastest 40e-12 $state $cycles] good current
    set ratio_ok [expr {$ratio_ok && $good}]
}

# reference divider, slow edges
lassign [run reference 156.25e6 100e-12 0 $slow] good current
set ratio_ok [expr {$ratio_ok && $good}]

# feedback rate: power and delay
lassign [run nominal 2.5e9 40e-12 0 $cycles 200] good current after
set ratio_ok [expr {$ratio_ok && $good}]
set delay [bench::parse [bench::python delay [file join $dir nominal.txt] v(clk) v(q) \
    --source-edge rise --target-edge rise --after $after]]

# highest clock that still divides, by steps
set fmax 0
foreach frequency $sweep {
    lassign [run sweep[expr {int($frequency/1e8)}] $frequency 30e-12 0 $cycles] good current
    if {!$good} { break }
    set fmax $frequency
}

# figures
set run "schematic, tran, clock through 50 ohm, loaded by a second div_tspc and 2 fF"
bench::figure ratio_ok    $ratio_ok                                 %d   "$run, 2.85 GHz from both states, 2.5 GHz, $cycles cycles each, 156.25 MHz with 100 ps edges, $slow cycles"
bench::figure fmax_ghz    [expr {$fmax/1e9}]                        %.1f "$run, 30 ps edges, steps of 1.5 GHz from 4.5 GHz, $cycles cycles each"
bench::figure margin_pct  [expr {($fmax/$fastest - 1)*100}]         %.0f "$run, highest divided clock over 2.85 GHz"
bench::figure power_uw    [expr {$current*$vdd*1e6}]                %.1f "$run, 2.5 GHz, vdd pin of the divider"
bench::figure delay_ps    [dict get $delay delay_ps]                %.1f "$run, 2.5 GHz, clock rise to q rise"

bench::cpu_figure
