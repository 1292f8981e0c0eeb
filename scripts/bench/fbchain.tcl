# ----------------------------------------------------------------------------
# fbchain.tcl  feedback and output divider chains from the tank
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] .. lib bench.tcl]

set dir       [bench::dir]
set vdd       [bench::corner vdd]
set frequency 5e9
set amplitude 0.5
set settle    4e-9
set periods   3
set ratio     32
set stop      [expr {$settle + $periods*$ratio/$frequency + 0.2e-9}]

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
puts $fh "wrdata [file join $dir fbchain.txt] v(inp) v(inn) v(outp) v(outn) v(clk2g5) v(div1) v(div2) v(div3) v(fb) v(cnt) v(in2g5) v(out)"
puts $fh ".endc"
puts $fh ".end"
close $fh

# run
set log  [bench::ngspice $deck]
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
set run "schematic, tran, 5 GHz sine at vdd through 50 ohm, $amplitude V peak per side, fb loaded by a div_tspc and 10 fF"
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

bench::cpu_figure
