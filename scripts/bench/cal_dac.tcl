# ----------------------------------------------------------------------------
# cal_dac.tcl  every code of the threshold ladder
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] .. lib bench.tcl]

set dir [bench::dir]
set vdd [bench::corner vdd]

# deck
set deck [file join $dir cal_dac.cir]
set fh [open $deck w]
bench::preamble $fh "cal_dac output at every code" {}
puts $fh ".param supply = {vdd}"
puts $fh "vdd   vdd   0  {supply}"
puts $fh "vdut  vdut  0  {supply}"
puts $fh ""
puts $fh "* code and enable drivers, inverted at the source"
foreach bit {5 4 3 2 1 0} {
    puts $fh "vbit$bit  nbit$bit  0  $vdd"
    puts $fh "xinv$bit  code$bit  nbit$bit  vdd  0  sg13g2_inv_1"
}
puts $fh "vctl  ctl   0  0"
puts $fh "xinv  en    ctl  vdd  0  sg13g2_inv_1"
puts $fh "xdut  code5 code4 code3 code2 code1 code0 out en vdut 0 cal_dac"
puts $fh "vclk  clk   0  0"
puts $fh "vamp  amp   0  0.3"
puts $fh "xcmp  amp   out  clk  decision  vdd  0  comparator"
puts $fh ""
puts $fh ".control"
for {set code 0} {$code < 64} {incr code} {
    foreach bit {5 4 3 2 1 0} {
        set drive [expr {(($code >> $bit) & 1) ? 0 : $vdd}]
        puts $fh "alter vbit$bit dc=$drive"
    }
    puts $fh "op"
    puts $fh "let level$code = v(out)"
    puts $fh "let idd$code = -i(vdut)"
    puts $fh "print level$code idd$code"
}
puts $fh "alter vctl dc=$vdd"
puts $fh "op"
puts $fh "let idd_off = -i(vdut)"
puts $fh "let level_off = v(out)"
puts $fh "print idd_off level_off"
puts $fh ".endc"
puts $fh ".end"
close $fh

# run
set log [bench::ngspice $deck]
for {set code 0} {$code < 64} {incr code} {
    set level($code) [bench::measure $log level$code]
    set idd($code)   [bench::measure $log idd$code]
}
set idd_off [bench::measure $log idd_off]

# steps
set step_min 1e9
set step_max -1e9
set idd_max 0
for {set code 1} {$code < 64} {incr code} {
    set step [expr {$level($code) - $level([expr {$code - 1}])}]
    set step_min [expr {min($step_min, $step)}]
    set step_max [expr {max($step_max, $step)}]
}
for {set code 0} {$code < 64} {incr code} {
    set idd_max [expr {max($idd_max, $idd($code))}]
}
set average [expr {($level(63) - $level(0))/63.0}]

# figures
set run "schematic, op at each code, comparator load"
bench::figure zero_v        $level(0)                                 %.4f "$run, code 0"
bench::figure full_v        $level(63)                                %.4f "$run, code 63"
bench::figure step_mv       [expr {$average*1e3}]                     %.3f "$run, mean step"
bench::figure step_min_mv   [expr {$step_min*1e3}]                    %.3f "$run, smallest step"
bench::figure step_max_mv   [expr {$step_max*1e3}]                    %.3f "$run, largest step"
bench::figure dnl_lsb       [expr {max($step_max/$average - 1, 1 - $step_min/$average)}] %.3f "$run, worst step against the mean"
bench::figure monotonic     [expr {$step_min > 0 ? 1 : 0}]            %d   "$run, every step positive"
bench::figure idd_ua        [expr {$idd_max*1e6}]                     %.2f "$run, vdd pin, worst code"
bench::figure idd_off_ua    [expr {$idd_off*1e6}]                     %.3f "schematic, op, en low, code 63"

bench::cpu_figure
