# ----------------------------------------------------------------------------
# cp.tcl  pump currents, replica loop, vtune preset and Icp*R1
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] .. lib bench.tcl]

set dir    [bench::dir]
set vdd    [bench::corner vdd]
set codes  {4 11 15}
set points [list 0.3 [expr {$vdd/2}] [expr {$vdd - 0.3}]]
set names  {low mid high}

# design values of the loop
set icp_design 440e-6
set r1_design  12.1e3
set lock_code  11

# replica steps: 50 mV inside the window at each end and in the middle
set step_size  0.05
set step_lead  20e-9
set step_hold  40e-9
set step_span  5e-9
set step_bases [list 0.3 [expr {$vdd/2 - $step_size/2}] [expr {$vdd - 0.3 - $step_size}]]

# hold from 0 V, then release
set release 8e-6
set after   200e-9

# logic levels from kit inverters
proc drivers {fh} {
    puts $fh "vone one 0 {supply}"
    puts $fh "xhi hi 0   vdd 0 sg13g2_inv_1"
    puts $fh "xlo lo one vdd 0 sg13g2_inv_1"
}

proc code_pins {code} {
    set bits {}
    foreach k {3 2 1 0} {
        lappend bits [expr {($code >> $k) & 1 ? "hi" : "lo"}]
    }
    return $bits
}

# ---------------------------------------------------------------- replica steps

# Each copy holds its pump idle and steps vtune up and back down by 50 mV
# from a 50 ohm source with 100 ps edges, with the loop filter on vtune.
set up_time   $step_lead
set down_time [expr {$step_lead + $step_hold}]
set stop      [expr {$step_lead + 2*$step_hold}]
set deck [file join $dir cp_step.cir]
set fh [open $deck w]
bench::preamble $fh "cp replica steps"
puts $fh ".param supply = {vdd}"
puts $fh "vdd vdd 0 {supply}"
drivers $fh
set columns {}
foreach base $step_bases name $names {
    set top [expr {$base + $step_size}]
    set wave "pwl(0 $base $up_time $base [expr {$up_time + 100e-12}] $top $down_time $top [expr {$down_time + 100e-12}] $base)"
    puts $fh "xcp_$name vdd 0 lo hi lo hi [code_pins $lock_code] lo hi vt_$name cp"
    puts $fh "xlf_$name vt_$name 0 lf"
    puts $fh "vs_$name vs_$name 0 $wave"
    puts $fh "rs_$name vs_$name vt_$name 50"
    lappend columns v(xcp_$name.rep) v(vt_$name)
}
puts $fh ".option method=trap"
puts $fh ".control"
puts $fh "set wr_singlescale"
puts $fh "set wr_vecnames"
puts $fh "tran 20p $stop 0 20p"
puts $fh "wrdata [file join $dir cp_step.dat] $columns"
puts $fh ".endc"
puts $fh ".end"
close $fh
set cpu_start [bench::cpu_seconds]
set step_run [bench::ngspice_start $deck]

# ---------------------------------------------------------------- vtune preset

set deck [file join $dir cp_preset.cir]
set fh [open $deck w]
bench::preamble $fh "cp preset"
puts $fh ".param supply = {vdd}"
puts $fh "vdd vdd 0 {supply}"
drivers $fh
puts $fh "vhold holdin 0 pwl(0 0 $release 0 [expr {$release + 100e-12}] {supply})"
puts $fh "xhold hold holdin vdd 0 sg13g2_inv_1"
puts $fh "xpump vdd 0 lo hi lo hi [code_pins $lock_code] hold hi vtune cp"
puts $fh "xlf vtune 0 lf"
puts $fh ".ic v(vtune)=0 v(xlf.zero)=0"
puts $fh ".control"
puts $fh "tran 2n [expr {$release + $after}] uic"
puts $fh "meas tran vpreset find v(vtune) at=[expr {$release - 1e-9}]"
puts $fh "meas tran vafter find v(vtune) at=[expr {$release + $after}]"
puts $fh "meas tran tsettle when v(vtune)=[expr {0.99*$vdd/2}] rise=1"
puts $fh "print vpreset vafter tsettle > [file join $dir cp_preset.txt]"
puts $fh ".endc"
puts $fh ".end"
close $fh
file delete [file join $dir cp_preset.txt]
set preset_run [bench::ngspice_start $deck]

# Values go to files of their own, because ngspice's notes on stderr can
# split a line of the log.
proc results {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

bench::ngspice_finish $step_run
bench::ngspice_finish $preset_run
set preset [results [file join $dir cp_preset.txt]]

# ---------------------------------------------------------------- currents and R1

# one pump pumping up and one pumping down for each code
set deck [file join $dir cp_dc.cir]
set fh [open $deck w]
bench::preamble $fh "cp currents and filter R1"
puts $fh ".param supply = {vdd}"
puts $fh "vdd vdd 0 {supply}"
drivers $fh
foreach code $codes {
    foreach dir_name {up dn} {
        if {$dir_name eq "up"} {
            set pins "hi lo lo hi"
        } else {
            set pins "lo hi hi lo"
        }
        puts $fh "x${dir_name}$code vdd 0 $pins [code_pins $code] lo hi vt_${dir_name}$code cp"
        puts $fh "v${dir_name}$code vt_${dir_name}$code 0 0.6"
    }
}
# R1 between vtune and the filter's zero node, C1 and C2 open at DC
puts $fh "xlf rv 0 lf"
puts $fh "vr1 rv 0 1"
puts $fh "vzero xlf.zero 0 0"
puts $fh ".control"
foreach point $points name $names {
    foreach code $codes {
        puts $fh "alter vup$code dc = $point"
        puts $fh "alter vdn$code dc = $point"
    }
    puts $fh "op"
    foreach code $codes {
        puts $fh "let iup${code}_$name = -vup$code#branch"
        puts $fh "let idn${code}_$name = vdn$code#branch"
        puts $fh "print iup${code}_$name idn${code}_$name >> [file join $dir cp_dc.txt]"
    }
}
puts $fh "let r1_ohm = 1/abs(vr1#branch)"
puts $fh "print r1_ohm >> [file join $dir cp_dc.txt]"
puts $fh ".endc"
puts $fh ".end"
close $fh
file delete [file join $dir cp_dc.txt]
bench::ngspice $deck
set log [results [file join $dir cp_dc.txt]]
set cpu_used [expr {[bench::cpu_seconds] - $cpu_start}]

# ---------------------------------------------------------------- figures

set run "transistor pump, vtune held by a voltage source"
foreach code $codes {
    foreach point $points name $names {
        set up [expr {abs([bench::measure $log iup${code}_$name])}]
        set dn [expr {abs([bench::measure $log idn${code}_$name])}]
        set mean [expr {($up + $dn)/2}]
        set current($code,$name) $mean
        bench::figure iup_code${code}_${name}_ua [expr {$up*1e6}] %.1f "$run, vtune [format %.2f $point] V"
        bench::figure idn_code${code}_${name}_ua [expr {$dn*1e6}] %.1f "$run, vtune [format %.2f $point] V"
        bench::figure match_code${code}_${name}_pct [expr {100*($up - $dn)/$mean}] %.2f "$run, vtune [format %.2f $point] V, up minus down"
    }
}

# Icp*R1 against the design value at code 11 and vdd/2
set r1 [bench::measure $log r1_ohm]
set product [expr {$current($lock_code,mid) * $r1}]
set design [expr {$icp_design * $r1_design}]
set run "transistor pump at code $lock_code and vtune [format %.2f [expr {$vdd/2}]] V (mean of up and down), R1 of the lf block at DC"
bench::figure r1_kohm [expr {$r1*1e-3}] %.4f "lf block, vtune to the zero node at DC"
bench::figure icp_r1_v $product %.4f $run
bench::figure icp_r1_error_pct [expr {100*($product/$design - 1)}] %.2f "$run, against 440 uA x 12.1 kOhm"

# replica steps
set pairs [list $up_time $down_time $down_time $stop]
set run "transistor pump idle at code $lock_code, vtune stepped 50 mV up and back from a 50 ohm source with 100 ps edges, lf on vtune"
set worst_overshoot 0
set worst_settle 0
foreach base $step_bases name $names {
    set source [bench::parse [bench::python step [file join $dir cp_step.dat] v(vt_$name) {*}$pairs \
                                  --span $step_span --least [expr {0.8*$step_size}]]]
    set replica [bench::parse [bench::python step [file join $dir cp_step.dat] v(xcp_$name.rep) {*}$pairs \
                                   --span $step_span --least [expr {0.5*$step_size}]]]
    foreach index {0 1} direction {up down} {
        set where "$run, vtune [format %.3f $base] to [format %.3f [expr {$base + $step_size}]] V, $direction"
        bench::figure replica_${name}_${direction}_step_mv [dict get $replica step_mv.$index] %.2f $where
        bench::figure replica_${name}_${direction}_overshoot_pct [dict get $replica overshoot_pct.$index] %.2f $where
        bench::figure replica_${name}_${direction}_settle_ns [dict get $replica settle_ns.$index] %.2f "$where, to within 5 % of the step"
    }
    set worst_overshoot [expr {max($worst_overshoot, [dict get $replica overshoot_pct])}]
    set worst_settle [expr {max($worst_settle, [dict get $replica settle_ns])}]
}
bench::figure replica_overshoot_pct $worst_overshoot %.2f "$run, worst of six steps over the window"
bench::figure replica_settle_ns $worst_settle %.2f "$run, worst of six steps over the window, to within 5 % of the step"

# preset and release
set run "transistor pump with hold, filter from 0 V"
set vpreset [bench::measure $preset vpreset]
bench::figure preset_v        $vpreset %.4f "$run, vtune at release"
bench::figure preset_error_mv [expr {1e3*($vpreset - $vdd/2)}] %.2f "$run, against vdd/2"
bench::figure preset_settle_us [expr {1e6*[bench::measure $preset tsettle]}] %.2f "$run, from 0 V to 99 % of vdd/2"
bench::figure release_step_mv [expr {1e3*([bench::measure $preset vafter] - $vpreset)}] %.3f "$run, [expr {$after*1e9}] ns after release, no pump pulses"

bench::figure cpu_s $cpu_used %.1f "three decks, two side by side"
