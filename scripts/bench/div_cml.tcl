# ----------------------------------------------------------------------------
# div_cml.tcl  division, speed, swing and power of the CML divider
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] .. lib bench.tcl]

set dir     [bench::dir]
set vdd     [bench::corner vdd]
set highest 5.7e9
set settle  6
set cycles  12
set small   0.25
set large   0.5
set sweep   {6.5e9 8e9 9.5e9 11e9}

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

# one run: tank drive at vdd through 50 ohm, both converters as load
proc run {name frequency amplitude} {
    global dir vdd settle cycles
    set period [expr {1.0/$frequency}]
    set stop   [expr {($settle + 2*$cycles + 1)*$period}]
    set step   [expr {$period/64.0}]
    set deck [file join $dir $name.cir]
    set fh [open $deck w]
    bench::preamble $fh "div_cml $name" {}
    puts $fh ".param supply = {vdd}"
    puts $fh "vdd   vdd   0  {supply}"
    puts $fh "vdut  vdut  0  {supply}"
    puts $fh "ibias vdut  ib  20u"
    puts $fh "vtp   tankp vdd  sin(0  $amplitude $frequency)"
    puts $fh "vtn   tankn vdd  sin(0 -$amplitude $frequency)"
    puts $fh "rtp   tankp inp  50"
    puts $fh "rtn   tankn inn  50"
    puts $fh "xdut  inp   inn   outp  outn  ib    vdut  0  div_cml"
    puts $fh "xfb   outp  outn  clkfb   vdd  0  cml2cmos"
    puts $fh "xout  outp  outn  clkout  vdd  0  cml2cmos"
    puts $fh "xdfb  clkfb   qfb   qbfb   vdd  0  div_tspc"
    puts $fh "xdout clkout  qout  qbout  vdd  0  div_tspc"
    puts $fh ".ic v(xdut.mp)=[expr {$vdd - 0.3}] v(xdut.mn)=$vdd"
    puts $fh ".control"
    puts $fh "set wr_singlescale"
    puts $fh "set wr_vecnames"
    puts $fh "tran $step $stop"
    set from [expr {$settle*$period}]
    set to   [expr {($settle + 2*$cycles)*$period}]
    puts $fh "meas tran idd_avg avg i(vdut) from=$from to=$to"
    foreach {pair plus minus} {1 gp 0 2 gn 0 3 gp sm 4 gn hm 5 gn ss 6 gp hs} {
        set expression "v(xdut.$plus)"
        if {$minus ne "0"} { append expression "-v(xdut.$minus)" }
        puts $fh "let pair$pair = abs($expression)"
        puts $fh "meas tran peak$pair max pair$pair from=$from to=$to"
    }
    puts $fh "wrdata [file join $dir $name.txt] v(inp) v(inn) v(outp) v(outn)"
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    set log [bench::ngspice $deck]
    set good [divides [file join $dir $name.txt] v(inp)-v(inn) v(outp)-v(outn) $from [expr {$cycles - 1}]]
    set peak 0
    foreach pair {1 2 3 4 5 6} {
        set peak [expr {max($peak, [bench::measure $log peak$pair])}]
    }
    return [list $good [expr {-[bench::measure $log idd_avg]}] $peak $from]
}

# band search range at both swings
set ratio_ok 1
set lv_peak  0
foreach {name frequency amplitude} [list low 4.5e9 $small high $highest $small \
        lowlarge 4.5e9 $large highlarge $highest $large] {
    lassign [run $name $frequency $amplitude] good current peak
    set ratio_ok [expr {$ratio_ok && $good}]
    set lv_peak  [expr {max($lv_peak, $peak)}]
}

# carrier: power and delay
lassign [run nominal 5e9 $large] good current peak after
set ratio_ok [expr {$ratio_ok && $good}]
set lv_peak  [expr {max($lv_peak, $peak)}]
set delay [bench::parse [bench::python delay [file join $dir nominal.txt] v(inp)-v(inn) \
    v(outp)-v(outn) --source-edge both --target-edge rise --after $after]]

# highest input that still divides, by steps, at the small swing
set fmax $highest
foreach frequency $sweep {
    lassign [run sweep[expr {int($frequency/1e8)}] $frequency $small] good
    if {!$good} { break }
    set fmax $frequency
}

# figures
set run "schematic, tran, sine at vdd through 50 ohm, two cml2cmos loads each driving a div_tspc"
bench::figure ratio_ok    $ratio_ok                                 %d   "$run, 4.5 and 5.7 GHz at $small and $large V peak per side, 5 GHz at $large V, $cycles output cycles each"
bench::figure fmax_ghz    [expr {$fmax/1e9}]                        %.1f "$run, $small V peak per side, steps of 1.5 GHz from 5.7 GHz"
bench::figure margin_pct  [expr {($fmax/$highest - 1)*100}]         %.0f "$run, highest divided input over 5.7 GHz"
bench::figure power_mw    [expr {$current*$vdd*1e3}]                %.3f "$run, 5 GHz at $large V peak per side, vdd pin of the divider"
bench::figure delay_ps    [dict get $delay delay_ps]                %.1f "$run, 5 GHz, input crossing to output crossing"
bench::figure lv_peak_v   $lv_peak                                  %.3f "$run, largest voltage across a terminal pair of the clock devices"

bench::cpu_figure
