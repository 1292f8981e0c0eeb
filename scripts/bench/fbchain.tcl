# ----------------------------------------------------------------------------
# fbchain.tcl  feedback and output divider chains from the tank
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] .. lib bench.tcl]
source [file join [file dirname [info script]] .. lib presets.tcl]
source [file join [file dirname [info script]] .. lib boost.tcl]
source [file join [file dirname [info script]] .. lib codes.tcl]

set dir       [bench::dir]
set vdd       [bench::corner vdd]
set frequency 5e9
set settle    4e-9
set periods   3
set ratio     32
set stop      [expr {$settle + $periods*$ratio/$frequency + 0.2e-9}]

# tank reads
# The chain is driven at the tank's own settled swing at the corner, read from
# an oscillator copy at the band code nearest 5.0 GHz at mid-window. A cold probe
# deck reads two codes one bit apart, 1/f^2 being close to linear in the code,
# and each later deck is seeded with the tail node of the one before.
set tune          [expr {$vdd / 2.0}]
set probe_codes   {32 40}
set probe_first   12e-9
set probe_hold    6e-9
set read_span     4e-9
set tank_slot     12e-9
set tank_decks    3
set tank_step     4e-12
set kick          10e-3
set kick_width    50e-12
set edge          100e-12
set clock_period  12.8e-9
set trim_table    [presets::trim_table $bench::root]
set cpu_decks     [dict create]

proc deck_cpu {name script} {
    global cpu_decks
    set before [bench::cpu_seconds]
    set result [uplevel 1 $script]
    dict set cpu_decks $name [expr {[bench::cpu_seconds] - $before}]
    return $result
}

# ---------------------------------------------------------------- boost settling

set deck [file join $dir boost.cir]
boost::settle_deck $deck "fbchain bench: boost settling" $vdd $clock_period
set vboost [boost::settled [deck_cpu boost {bench::ngspice $deck}]]

# ---------------------------------------------------------------- tank decks

# one oscillator copy loaded by div_cml, band code stepping at the slot ends
# bCC is 0 and bCT the logic's preset. The bank latches and the divider's
# latches are set by .ic, and the tail node by the seed where one is given.
proc tank_deck {deck title codes ends seed} {
    global vdd vboost tune trim_table edge kick kick_width tank_step read_span
    set fh [open $deck w]
    bench::preamble $fh $title {vco}
    puts $fh "vdd    vdd    0  dc $vdd"
    puts $fh "vbst   vboost 0  dc $vboost"
    puts $fh "vtune  vtune  0  dc $tune"
    set trims [lmap code $codes {presets::trim_of $trim_table $code}]
    codes::steps $fh $codes $ends cd 6 $vdd $edge
    codes::steps $fh $trims $ends ct 3 $vdd $edge
    set latches [codes::latches xcd [lindex $codes 0] 6 $vboost]
    lappend latches {*}[codes::latches xct [lindex $trims 0] 3 $vboost]
    lappend latches {*}[codes::latches xcc 0 4 $vboost]
    set low [expr {$vdd - 0.5}]
    lappend latches "v(divp)=$vdd" "v(divn)=$low" "v(xdiv.mp)=$vdd" "v(xdiv.mn)=$low"
    if {$seed ne ""} {
        lappend latches "v(xvco.tail)=$seed"
    }
    puts $fh "xbzero bzero  bzero_n  vdd  0  sg13g2_inv_1"
    puts $fh "vbzero bzero_n  0  dc $vdd"
    puts $fh "xvco   outp outn cm vtune bcd5 bcd4 bcd3 bcd2 bcd1 bcd0 bzero bzero bzero bzero bct2 bct1 bct0 ib vboost vdd 0 vco"
    puts $fh "iib    vdd  ib   dc 80u"
    puts $fh "xdiv   outp outn divp divn ibd vdd 0 div_cml"
    puts $fh "iibd   vdd  ibd  dc 20u"
    puts $fh "rcm    cm   0    20k"
    puts $fh "ccm    cm   0    5f"
    puts $fh "ikick  outn outp pulse(0 $kick 0 $kick_width $kick_width 0 1)"
    puts $fh ".ic [join $latches { }]"
    puts $fh ".save v(outp) v(outn) v(xvco.tail)"
    puts $fh ".control"
    puts $fh "set wr_singlescale"
    puts $fh "set wr_vecnames"
    set save_from [expr {[lindex $ends 0] - $read_span - 1e-9}]
    puts $fh "tran $tank_step [format %.5e [lindex $ends end]] [format %.5e $save_from] $tank_step"
    puts $fh "wrdata [file rootname [file tail $deck]].txt v(outp) v(outn)"
    set index 0
    foreach end $ends {
        set from [format %.5e [expr {$end - $read_span}]]
        puts $fh "meas tran swing$index max v(outp) from=$from to=[format %.5e $end]"
        puts $fh "meas tran tail$index avg v(xvco.tail) from=$from to=[format %.5e $end]"
        incr index
    }
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
}

# frequencies of the reads of one tank deck, held to a drift tolerance
proc tank_reads {deck ends tolerance} {
    set wave [file rootname $deck].txt
    set text [bench::python settled $wave "v(outp)-v(outn)" --level 0 --tolerance $tolerance --end {*}$ends]
    set values [bench::parse $text]
    set reads {}
    for {set k 0} {$k < [llength $ends]} {incr k} {
        set suffix ""
        if {[llength $ends] > 1} { set suffix ".$k" }
        if {![dict exists $values frequency_hz$suffix]} {
            error "no frequency for read $k of $deck"
        }
        lappend reads [dict get $values frequency_hz$suffix] [dict get $values drift_hz$suffix]
    }
    return $reads
}

# band code nearest the carrier, from 1/f^2 linear in the code
proc nearest_code {code reading slope} {
    global frequency
    set offset [expr {1.0 / ($reading * $reading) - $slope * $code}]
    set guess [expr {round((1.0 / ($frequency * $frequency) - $offset) / $slope)}]
    return [expr {min(max($guess, 8), 63)}]
}

# probe: cold start at the first code, then one bit up
# Its reads only choose the next code, so they are held to 50 MHz of drift.
set probe_ends [list $probe_first [expr {$probe_first + $probe_hold + $read_span}]]
set deck [file join $dir tank_probe.cir]
tank_deck $deck "fbchain bench: tank probe, band codes [join $probe_codes { and }]" $probe_codes $probe_ends ""
set log [deck_cpu tank_probe {bench::ngspice $deck}]
lassign [tank_reads $deck $probe_ends 50e6] f_first drift_first f_second drift_second
if {!($f_second < $f_first)} {
    error "tank probe: the carrier does not fall from code [lindex $probe_codes 0] to [lindex $probe_codes 1] ([expr {$f_first * 1e-9}] and [expr {$f_second * 1e-9}] GHz)"
}
set slope [expr {(1.0 / ($f_second * $f_second) - 1.0 / ($f_first * $f_first)) / ([lindex $probe_codes 1] - [lindex $probe_codes 0])}]
set code [nearest_code [lindex $probe_codes 1] $f_second $slope]
set seed [bench::measure $log tail1]

# settled read at the code nearest 5.0 GHz
# A deck whose read is not settled, or whose settled carrier points to another
# code, is followed by one more deck seeded from its own tail average.
set tank_read ""
for {set attempt 1} {$attempt <= $tank_decks} {incr attempt} {
    set deck [file join $dir tank_$attempt.cir]
    tank_deck $deck "fbchain bench: tank at band code $code, vtune [format %.2f $tune] V" [list $code] [list $tank_slot] $seed
    set log [deck_cpu tank_$attempt {bench::ngspice $deck}]
    set seed [bench::measure $log tail0]
    if {[catch {tank_reads $deck [list $tank_slot] 1e6} reads]} {
        puts "tank deck $attempt at code $code not settled: $reads"
        continue
    }
    lassign $reads reading drift
    set next [nearest_code $code $reading $slope]
    if {$next == $code} {
        set tank_read [list $code $reading $drift [expr {[bench::measure $log swing0] - $vdd}] $attempt]
        break
    }
    set code $next
}
if {$tank_read eq ""} {
    error "no settled tank read at the band code nearest 5.0 GHz in $tank_decks decks"
}
lassign $tank_read code reading drift amplitude attempts
set run_tank "seeded transient of the oscillator at band code $code, [presets::trim_text $trim_table], vtune [format %.2f $tune] V, vboost held at [format %.3f $vboost] V, loaded by div_cml, [format %.4f [expr {$reading * 1e-9}]] GHz read over the last [format %.0f [expr {$read_span * 1e9}]] ns of a [format %.0f [expr {$tank_slot * 1e9}]] ns slot and settled (drift [format %.3f [expr {$drift * 1e-6}]] MHz), after a probe deck and $attempts tank decks"
bench::figure tank_swing_v $amplitude %.3f "$run_tank, drain peak above vdd"
bench::figure tank_code    $code      %d   $run_tank

# supplies, one per group
set groups {
    cml      "div_cml"
    fbconv   "feedback cml2cmos"
    fbdiv    "four feedback div_tspc"
    count    "count-clock div_tspc"
    outconv  "output cml2cmos"
    outdiv   "output div_tspc"
    mux      "outmux into 200 fF"
}

# deck
set deck [file join $dir fbchain.cir]
set fh [open $deck w]
bench::preamble $fh "feedback and output divider chains" {}
puts $fh ".param supply = {vdd}"
puts $fh "vdd    vdd     0  {supply}"
foreach {group words} $groups {
    puts $fh "v$group  vdd$group  0  {supply}"
}
puts $fh "ibias  vddcml  ib  20u"
puts $fh "vtp    tankp   vdd  sin(0  $amplitude $frequency)"
puts $fh "vtn    tankn   vdd  sin(0 -$amplitude $frequency)"
puts $fh "rtp    tankp   inp  50"
puts $fh "rtn    tankn   inn  50"
puts $fh ""
puts $fh "* feedback"
puts $fh "xcml   inp  inn  outp  outn  ib  vddcml  0  div_cml"
puts $fh "xfbc   outp outn clk2g5  vddfbconv  0  cml2cmos"
puts $fh "xdiv1  clk2g5  div1  div1b  vddfbdiv  0  div_tspc"
puts $fh "xdiv2  div1    div2  div2b  vddfbdiv  0  div_tspc"
puts $fh "xdiv3  div2    div3  div3b  vddfbdiv  0  div_tspc"
puts $fh "xdiv4  div3    fb    fbb    vddfbdiv  0  div_tspc"
puts $fh "xcount fb      cnt   cntb   vddcount  0  div_tspc"
puts $fh "cpfd   fb      0  5f"
puts $fh "cwire  fb      0  5f"
puts $fh ""
puts $fh "* output at 2.5 GHz"
puts $fh "xoutc  outp outn in2g5  vddoutconv  0  cml2cmos"
puts $fh "xoutd  in2g5  in1g25  in1g25b  vddoutdiv  0  div_tspc"
puts $fh "xsel   sel    vdd  vdd  0  sg13g2_inv_1"
puts $fh "xmux   in2g5  in1g25  sel  out  vddmux  0  outmux"
puts $fh "cload  out    0  200f"
puts $fh ".ic v(xcml.mp)=[expr {$vdd - 0.3}] v(xcml.mn)=$vdd"
puts $fh ".control"
puts $fh "set wr_singlescale"
puts $fh "set wr_vecnames"
puts $fh "tran 4p $stop"
foreach {group words} $groups {
    puts $fh "meas tran i$group avg i(v$group) from=$settle to=[expr {$settle + $periods*$ratio/$frequency}]"
}
puts $fh "meas tran input_peak max v(inp) from=$settle to=[expr {$settle + $periods*$ratio/$frequency}]"
puts $fh "wrdata [file join $dir fbchain.txt] v(inp) v(inn) v(outp) v(outn) v(clk2g5) v(div1) v(div2) v(div3) v(fb) v(cnt) v(in2g5) v(out)"
puts $fh ".endc"
puts $fh ".end"
close $fh

# run
set log  [deck_cpu chain {bench::ngspice $deck}]
set wave [file join $dir fbchain.txt]
set counts [bench::parse [bench::python count $wave v(inp)-v(inn) v(fb) --after $settle --expect $ratio]]
if {[dict get $counts intervals] < $periods - 1} {
    error "only [dict get $counts intervals] feedback periods after $settle s"
}
set countclock [bench::parse [bench::python pulses $wave v(cnt) --level [expr {$vdd/2}]]]
set fbperiod   [expr {$ratio/$frequency*1e12}]
set halves     0
foreach name {min_high_ps min_low_ps} {
    if {abs([dict get $countclock $name] - $fbperiod) < 0.02*$fbperiod} { incr halves }
}

# oscillator to feedback delay, stage by stage
# Each stage answers within the spacing of its input edges, so the latest earlier
# edge is its cause. The converter inverts, so it runs from a falling crossing.
set half  [expr {$vdd/2}]
set stages [list \
    v(inp)-v(inn)  v(outp)-v(outn)  rise  fall  {}                   {} \
    v(outp)-v(outn) v(clk2g5)       fall  rise  {}                   $half \
    v(clk2g5)      v(div1)          rise  rise  $half                $half \
    v(div1)        v(div2)          rise  rise  $half                $half \
    v(div2)        v(div3)          rise  rise  $half                $half \
    v(div3)        v(fb)            rise  rise  $half                $half]
set delay 0.0
foreach {source target from to level_source level_target} $stages {
    set options [list --source-edge $from --target-edge $to --after $settle]
    if {$level_source ne ""} { lappend options --level-source $level_source }
    if {$level_target ne ""} { lappend options --level-target $level_target }
    set result [bench::parse [bench::python delay $wave $source $target {*}$options]]
    set delay [expr {$delay + [dict get $result delay_ps]}]
}
# The converter's input bias is still settling for the first few nanoseconds.
set pulses [bench::parse [bench::python pulses $wave v(out) --after [expr {2*$settle}] --level $half]]

# figures
set run "schematic, tran, 5 GHz sine at vdd through 50 ohm, [format %.3f $amplitude] V peak per side (the tank's settled swing at the corner), fb loaded by a div_tspc and 10 fF"
bench::figure input_swing_v [expr {[bench::measure $log input_peak] - $vdd}] %.3f "$run, peak above vdd at div_cml's input"
bench::figure count         [dict get $counts count_worst]          %d   "$run, oscillator cycles per fb cycle, worst of [dict get $counts intervals]"
bench::figure count_clock   [expr {$halves == 2}]                  %d   "$run, count-clock high and low each last one fb period"
bench::figure delay_ps      $delay                                  %.1f "$run, oscillator rising crossing to fb rise, sum of six stages"
bench::figure min_high_ps   [dict get $pulses min_high_ps]          %.1f "$run, output at 2.5 GHz into 200 fF, after [expr {2*$settle*1e9}] ns"
bench::figure min_low_ps    [dict get $pulses min_low_ps]           %.1f "$run, output at 2.5 GHz into 200 fF, after [expr {2*$settle*1e9}] ns"
set total 0.0
foreach {group words} $groups {
    set power [expr {-[bench::measure $log i$group]*$vdd*1e3}]
    set total [expr {$total + $power}]
    bench::figure power_${group}_mw $power                          %.3f "$run, $words"
}
bench::figure power_mw      $total                                  %.3f "$run, both chains and the output driver"

dict for {name seconds} $cpu_decks {
    bench::figure cpu_${name}_s $seconds %.1f "CPU time of the $name deck"
}
bench::cpu_figure
