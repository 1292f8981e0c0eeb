# ----------------------------------------------------------------------------
# calchain.tcl  buffer to comparator against the ladder, 10 GHz tone
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] .. lib bench.tcl]
source [file join [file dirname [info script]] .. lib presets.tcl]

set dir    [bench::dir]
set vdd    [bench::corner vdd]
set tone   10e9
set clock  12.8e-9
set dwell  30e-9
set edge   100e-12
set levels {0 0.02 0.04 0.08 0.04}
set lsb    [expr {$vdd/120.0}]

# tone envelope from a list of amplitudes, one dwell each
proc envelope {amplitudes dwell edge} {
    set points "0 [lindex $amplitudes 0]"
    set time 0
    foreach amplitude $amplitudes {
        lappend points [expr {$time + $edge}] $amplitude
        set time [expr {$time + $dwell}]
        lappend points $time $amplitude
    }
    return $points
}

# chain deck with the ladder at one code
proc chain {deck title points code} {
    global vdd tone clock edge
    set fh [open $deck w]
    bench::preamble $fh $title {}
    puts $fh ".param supply = {vdd}"
    puts $fh "vdd   vdd   0  {supply}"
    puts $fh "vctl  ctl   0  0"
    puts $fh "xinv  en    ctl  vdd  0  sg13g2_inv_1"
    foreach bit {5 4 3 2 1 0} {
        puts $fh "vbit$bit  nbit$bit  0  [expr {(($code >> $bit) & 1) ? 0 : $vdd}]"
        puts $fh "xinv$bit  code$bit  nbit$bit  vdd  0  sg13g2_inv_1"
    }
    puts $fh "vclk  clks  0  pulse(0 {supply} [expr {$clock/2}] $edge $edge [expr {$clock/2 - $edge}] $clock)"
    puts $fh "rclk  clks  clk  50"
    puts $fh ""
    puts $fh "* bias stand-ins, 20 uA from vdd with pmos compliance"
    foreach pin {ibuf iamp} {
        puts $fh "iref_$pin  pref_$pin 0  20u"
        puts $fh "xpref_$pin pref_$pin pref_$pin vdd vdd sg13_lv_pmos w=2u l=1u"
        puts $fh "xpout_$pin $pin pref_$pin vdd vdd sg13_lv_pmos w=2u l=1u"
    }
    puts $fh ""
    puts $fh "* tank stand-in, 50 ohm and 20 fF"
    puts $fh "venv  envelope 0  pwl([join $points { }])"
    puts $fh "btone src   0  v = v(envelope) * sin(2*pi*$tone*time)"
    puts $fh "rsrc  src   s1  50"
    puts $fh "csrc  s1    cm  20f"
    puts $fh ""
    puts $fh "xbuf  cm    bufout  en  ibuf  vdd  0  cal_buf"
    puts $fh "xdet  bufout det    en  vdd   0  peak_det"
    puts $fh "xamp  det   amp     en  iamp  vdd  0  cal_amp"
    puts $fh "xdac  code5 code4 code3 code2 code1 code0 dac en vdd 0 cal_dac"
    puts $fh "xcmp  amp   dac     clk decision  vdd  0  comparator"
    puts $fh "xload load  decision  vdd  0  sg13g2_inv_1"
    return $fh
}

# run 1: amplitude staircase, levels and settling
set points [envelope $levels $dwell $edge]
set stop   [expr {[llength $levels]*$dwell}]
set deck   [file join $dir calchain_levels.cir]
set wave   [file join $dir calchain_levels.txt]
set fh [chain $deck "calchain transfer and settling" $points 32]
puts $fh ""
puts $fh ".control"
puts $fh "set wr_singlescale"
puts $fh "set wr_vecnames"
puts $fh "tran 5p $stop"
set index 0
foreach level $levels {
    set to [expr {($index + 1)*$dwell}]
    puts $fh "meas tran level$index avg v(amp) from=[expr {$to - 5e-9}] to=$to"
    incr index
}
puts $fh "meas tran idd avg i(vdd) from=[expr {$stop - 10e-9}] to=$stop"
puts $fh "wrdata $wave v(amp)"
puts $fh ".endc"
puts $fh ".end"
close $fh
set log [bench::ngspice $deck]
set index 0
foreach level $levels {
    set out($index) [bench::measure $log level$index]
    incr index
}
set idd [expr {-[bench::measure $log idd]}]

proc settle {wave step end} {
    global lsb
    return [bench::parse [bench::python settle \
        $wave v(amp) --step $step --end $end --period 1e-10 --tolerance [expr {$lsb/2}]]]
}
set rise [settle $wave [expr {3*$dwell}] [expr {4*$dwell}]]
set fall [settle $wave [expr {4*$dwell}] [expr {5*$dwell}]]

# transfer, output mV per input mV at the source
set transfer_low  [expr {($out(2) - $out(1))/([lindex $levels 2] - [lindex $levels 1])}]
set transfer_high [expr {($out(3) - $out(2))/([lindex $levels 3] - [lindex $levels 2])}]
if {$transfer_high <= 0} {
    error "the chain output does not rise with the tone amplitude"
}

# run 2: ladder code nearest the 60 mV output, amplitudes for half a step either side
proc amplitude_for {target} {
    global out levels
    # linear between the 40 and 80 mV levels of run 1
    set a1 [lindex $levels 2]
    set a2 [lindex $levels 3]
    return [expr {$a1 + ($target - $out(2))*($a2 - $a1)/($out(3) - $out(2))}]
}
set middle [expr {($out(2) + $out(3))/2}]
set code   [expr {int(round($middle/$lsb))}]
if {$code < 1 || $code > 62} {
    error "the chain output at 60 mV ($middle V) lies outside the ladder"
}
set below [amplitude_for [expr {$code*$lsb - $lsb/2}]]
set above [amplitude_for [expr {$code*$lsb + $lsb/2}]]
set points [envelope [list $below $below $below $above $above $above] $dwell $edge]
set stop   [expr {6*$dwell}]
set change [expr {3*$dwell}]
set deck   [file join $dir calchain_flip.cir]
set fh [chain $deck "calchain flip between two amplitudes" $points $code]
puts $fh ""
puts $fh ".control"
puts $fh "tran 5p $stop"
puts $fh "meas tran ladder avg v(dac) from=[expr {$change - 20e-9}] to=$change"
puts $fh "meas tran amp_below avg v(amp) from=[expr {$change - 10e-9}] to=$change"
puts $fh "meas tran amp_above avg v(amp) from=[expr {$stop - 10e-9}] to=$stop"
# decisions of the last three clocks in each half, 50 ns or more after the change
set samples {}
for {set k 1} {[expr {$k*$clock + $clock - 0.5e-9}] < $stop} {incr k} {
    set at [expr {$k*$clock + $clock - 0.5e-9}]
    if {($at > $change - 3*$clock && $at < $change) || ($at > $stop - 3*$clock && $at < $stop)} {
        puts $fh "meas tran decision$k find v(decision) at=$at"
        lappend samples $k $at
    }
}
puts $fh ".endc"
puts $fh ".end"
close $fh
set log [bench::ngspice $deck]
set ladder    [bench::measure $log ladder]
set amp_below [bench::measure $log amp_below]
set amp_above [bench::measure $log amp_above]
set wrong 0
set count 0
foreach {k at} $samples {
    set expect [expr {$at > $change ? 1 : 0}]
    set got    [expr {[bench::measure $log decision$k] > $vdd/2 ? 1 : 0}]
    if {$got != $expect} { incr wrong }
    incr count
}
if {$count < 4} {
    error "too few comparator decisions sampled"
}

# time the logic's dwell leaves the chain
proc logic_constant {text file name} {
    if {![regexp -line "^\\s*localparam\\s+int\\s+unsigned\\s+$name\\s*=\\s*(\\d+)\\s*;" $text -> value]} {
        error "$file declares no localparam int unsigned $name"
    }
    return $value
}
lassign [presets::logic_text $bench::root "the calibration dwell is CAL_DWELL of the control logic"] file text
set cal_dwell [logic_constant $text $file CAL_DWELL]
set cmp_sync  [logic_constant $text $file CMP_SYNC]
if {$cmp_sync < 1 || $cmp_sync >= $cal_dwell} {
    error "CMP_SYNC $cmp_sync does not fit inside CAL_DWELL $cal_dwell: a decision must come before the next dwell ends"
}

# The codes move at a dwell's first edge and the synchroniser's first flop
# takes the comparator at its last edge, where the latch still shows its
# decision of the clock before. The decision itself comes CMP_SYNC cycles
# later, during the next dwell, so it costs the path no time.
set dwell_ns  [expr {($cal_dwell - 1) * $clock * 1e9}]
set slowest   [expr {max([dict get $rise settle_ns], [dict get $fall settle_ns])}]

# figures
set run "schematic, tran, 10 GHz through 50 ohm and 20 fF, full chain"
bench::figure out_zero_v        $out(0)                              %.4f "$run, no tone"
bench::figure out_40mv_v        $out(2)                              %.4f "$run, 40 mV at the source"
bench::figure out_80mv_v        $out(3)                              %.4f "$run, 80 mV at the source"
bench::figure transfer_20_40    $transfer_low                        %.3f "$run, mV out per mV at the source, 20 to 40 mV"
bench::figure transfer_40_80    $transfer_high                       %.3f "$run, mV out per mV at the source, 40 to 80 mV"
bench::figure settle_rise_ns    [dict get $rise settle_ns]           %.1f "$run, 40 to 80 mV, within half a ladder step"
bench::figure settle_fall_ns    [dict get $fall settle_ns]           %.1f "$run, 80 to 40 mV, within half a ladder step"
bench::figure ladder_code       $code                                %d   "$run, flip run"
bench::figure ladder_v          $ladder                              %.4f "$run, flip run"
bench::figure below_mv          [expr {$below*1e3}]                  %.2f "$run, flip run, source amplitude half a step below"
bench::figure above_mv          [expr {$above*1e3}]                  %.2f "$run, flip run, source amplitude half a step above"
bench::figure amp_gap_mv        [expr {($amp_above - $amp_below)*1e3}] %.2f "$run, flip run, amplifier outputs of the two amplitudes"
bench::figure wrong_decisions   $wrong                               %d   "$run, flip run, of $count decisions"
bench::figure dwell_settle_ns   $dwell_ns                            %.1f "CAL_DWELL $cal_dwell less one logic cycle, from $file"
bench::figure settle_margin_ns  [expr {$dwell_ns - $slowest}]        %.1f "$run, dwell_settle_ns less the slower of settle_rise_ns and settle_fall_ns"
bench::figure idd_ua            [expr {$idd*1e6}]                    %.1f "$run, whole vdd including bench drivers"

bench::cpu_figure
