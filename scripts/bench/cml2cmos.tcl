# ----------------------------------------------------------------------------
# cml2cmos.tcl  toggling, duty cycle, speed and power of the converter
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] .. lib bench.tcl]

set dir     [bench::dir]
set vdd     [bench::corner vdd]
set highest 2.85e9
set common  0.85
set small   0.2
set large   0.4
set settle  4e-9
set cycles  12
set sweep   {3.5e9 4.5e9 5.5e9}

# one output edge in every input period
# An output that stops moving is a failure, not a bench fault.
proc toggles {file after intervals} {
    if {[catch {bench::python count $file v(out) v(inp)-v(inn) --after $after} text]} {
        if {[string match "*measure count:*" $text]} { return 0 }
        error $text
    }
    set counts [bench::parse $text]
    return [expr {[dict get $counts count_min] == 1 && [dict get $counts count_max] == 1
                  && [dict get $counts intervals] >= $intervals}]
}

# one run: divider-like drive through 50 ohm, divider and multiplexer input as load
# The input bias settles through 40 kohm, so every run waits a fixed time first.
proc run {name frequency amplitude} {
    global dir vdd common settle cycles
    set period [expr {1.0/$frequency}]
    set stop   [expr {$settle + ($cycles + 1)*$period}]
    set step   [expr {$period/100.0}]
    set deck [file join $dir $name.cir]
    set fh [open $deck w]
    bench::preamble $fh "cml2cmos $name" {}
    puts $fh ".param supply = {vdd}"
    puts $fh "vdd   vdd   0  {supply}"
    puts $fh "vdut  vdut  0  {supply}"
    puts $fh "vsp   sp    0  sin($common  $amplitude $frequency)"
    puts $fh "vsn   sn    0  sin($common -$amplitude $frequency)"
    puts $fh "rsp   sp    inp  50"
    puts $fh "rsn   sn    inn  50"
    puts $fh "xdut  inp   inn  out  vdut  0  cml2cmos"
    puts $fh "xnext out   q    qb   vdd   0  div_tspc"
    puts $fh "cmux  out   0    5f"
    puts $fh ".control"
    puts $fh "set wr_singlescale"
    puts $fh "set wr_vecnames"
    puts $fh "tran $step $stop"
    set from [expr {$settle}]
    puts $fh "meas tran idd_avg avg i(vdut) from=$from to=[expr {$settle + $cycles*$period}]"
    puts $fh "wrdata [file join $dir $name.txt] v(inp) v(inn) v(out)"
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    set log [bench::ngspice $deck]
    set good [toggles [file join $dir $name.txt] $from [expr {$cycles - 1}]]
    return [list $good [expr {-[bench::measure $log idd_avg]}] $from]
}

# feedback and output rates at both swings
set toggles_ok 1
set duty_low   1.0
set duty_high  0.0
foreach {name frequency amplitude} [list nominal 2.5e9 $small high $highest $small \
        highlarge $highest $large] {
    lassign [run $name $frequency $amplitude] good current after
    set toggles_ok [expr {$toggles_ok && $good}]
    if {$good} {
        set pulses [bench::parse [bench::python pulses [file join $dir $name.txt] v(out) \
            --after $after --level [expr {$vdd/2}]]]
        set duty_low  [expr {min($duty_low,  [dict get $pulses duty])}]
        set duty_high [expr {max($duty_high, [dict get $pulses duty])}]
    }
    # The converter inverts and may take more than half a period, so delay runs
    # from the falling crossing.
    if {$name eq "nominal"} {
        set power [expr {$current*$vdd}]
        set delay [bench::parse [bench::python delay [file join $dir nominal.txt] v(inp)-v(inn) \
            v(out) --source-edge fall --target-edge rise --after $after]]
    }
}

# highest input that still toggles, by steps, at the small swing
set fmax $highest
foreach frequency $sweep {
    lassign [run sweep[expr {int($frequency/1e8)}] $frequency $small] good
    if {!$good} { break }
    set fmax $frequency
}

# figures
set run "schematic, tran, sine at $common V through 50 ohm, loaded by a div_tspc and 5 fF"
bench::figure toggles_ok  $toggles_ok                               %d   "$run, 2.5 and 2.85 GHz at $small V, 2.85 GHz at $large V peak per side, $cycles cycles each"
bench::figure duty_min    $duty_low                                 %.3f "$run, same runs, crossing of vdd/2"
bench::figure duty_max    $duty_high                                %.3f "$run, same runs, crossing of vdd/2"
bench::figure fmax_ghz    [expr {$fmax/1e9}]                        %.1f "$run, $small V peak per side, steps of 1 GHz from 2.85 GHz"
bench::figure margin_pct  [expr {($fmax/$highest - 1)*100}]         %.0f "$run, highest toggling input over 2.85 GHz"
bench::figure power_mw    [expr {$power*1e3}]                       %.3f "$run, 2.5 GHz at $small V peak per side, vdd pin of the converter"
bench::figure delay_ps    [dict get $delay delay_ps]                %.1f "$run, 2.5 GHz, falling input crossing to output rise (the converter inverts)"

bench::cpu_figure
