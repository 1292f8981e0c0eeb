# ----------------------------------------------------------------------------
# pfd_cp.tcl  static phase error, reference spur and pump match
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib cpu.tcl]

set dir     [bench::dir]
set vdd     [bench::corner vdd]
set period  6.4e-9
set fref    [expr {1.0/$period}]
set start   0.8e-9
set offsets {-20e-12 20e-12}
set code    11
set seed    [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? $env(SIGNOFF_SEED) : "none"}]

# logic levels from kit inverters
proc drivers {fh} {
    puts $fh "vone one 0 {supply}"
    puts $fh "xhi  hi  0   vdd 0 sg13g2_inv_1"
    puts $fh "xlo  lo  one vdd 0 sg13g2_inv_1"
}

proc code_pins {code width} {
    set pins {}
    for {set k [expr {$width - 1}]} {$k >= 0} {incr k -1} {
        lappend pins [expr {($code >> $k) & 1 ? "hi" : "lo"}]
    }
    return $pins
}

# ref and fb through 50 ohm, 100 ps edges
proc fb_pulse {offset} {
    global start period
    return "pulse(0 {supply} [expr {$start + 0.2e-9 + $offset}] 100p 100p [expr {$period/2 - 100e-12}] $period)"
}
proc clocks {fh tag fbsource} {
    puts $fh "vref$tag refs$tag 0 [fb_pulse 0.0]"
    puts $fh "rref$tag refs$tag ref$tag 50"
    puts $fh "vfb$tag  fbs$tag  0 $fbsource"
    puts $fh "rfb$tag  fbs$tag  fb$tag  50"
}

# detector, pump and filter; vprobe carries the pump current into the filter
proc loop_slice {fh tag} {
    global code
    puts $fh "xpfd$tag vdd 0 ref$tag fb$tag up$tag upb$tag dn$tag dnb$tag lk$tag lkfb$tag pfd"
    puts $fh "xcp$tag vdd 0 up$tag upb$tag dn$tag dnb$tag [code_pins $code 4] lo hi out$tag cp"
    puts $fh "vprobe$tag out$tag vtune$tag 0"
    puts $fh "xlf$tag vtune$tag 0 lf"
    puts $fh "xvar$tag vdd vdd vtune$tag vdd 0 varactor"
}

# Each instance draws its own mismatch, and an unchanged netlist draws the
# same values again. Both offsets therefore run on one instance in two
# cycles, and the spur deck repeats the netlist with only fb changed.
proc slice_deck {deck title fbsource tune} {
    global vdd
    set fh [open $deck w]
    bench::preamble $fh $title
    puts $fh ".param supply = {vdd}"
    puts $fh "vdd vdd 0 {supply}"
    drivers $fh
    clocks $fh s $fbsource
    loop_slice $fh s
    puts $fh ".ic v(xpfds.xffup.net5)=0 v(xpfds.xffdn.net5)=0 v(vtunes)=$tune v(xlfs.zero)=$tune"
    puts $fh ".option method=trap"
    return $fh
}

# ---------------------------------------------------------------- pump match
set points [list 0.3 [expr {$vdd/2}] [expr {$vdd - 0.3}]]
set names  {low mid high}
set deck [file join $dir match.cir]
set fh [open $deck w]
bench::preamble $fh "pump currents at the window ends"
puts $fh ".param supply = {vdd}"
puts $fh "vdd vdd 0 {supply}"
drivers $fh
# Both currents come from one pump, switched between two operating points.
puts $fh "vua ua 0 0"
puts $fh "xua up  ua vdd 0 sg13g2_inv_1"
puts $fh "xub upb up vdd 0 sg13g2_inv_1"
puts $fh "vda da 0 {supply}"
puts $fh "xda dn  da vdd 0 sg13g2_inv_1"
puts $fh "xdb dnb dn vdd 0 sg13g2_inv_1"
puts $fh "xpump vdd 0 up upb dn dnb [code_pins $code 4] lo hi vt cp"
puts $fh "vt vt 0 0.6"
puts $fh ".control"
foreach point $points name $names {
    puts $fh "alter vt dc = $point"
    puts $fh "alter vua dc = 0"
    puts $fh "alter vda dc = $vdd"
    puts $fh "op"
    puts $fh "let iup_$name = vt#branch"
    puts $fh "print iup_$name >> [file join $dir match.txt]"
    puts $fh "alter vua dc = $vdd"
    puts $fh "alter vda dc = 0"
    puts $fh "op"
    puts $fh "let idn_$name = vt#branch"
    puts $fh "print idn_$name >> [file join $dir match.txt]"
}
puts $fh ".endc"
puts $fh ".end"
close $fh

# ---------------------------------------------------------------- static error
# Net charge over the first two reference cycles, with fb at one offset in
# each. The flip-flops start cleared, as a held dn from the operating point
# would rail the dump node for tens of ns.
lassign $offsets xa xb
set edges {}
foreach offset [list $xa $xb] cycle {0 1} {
    set rise [expr {$start + 0.2e-9 + $cycle*$period + $offset}]
    set fall [expr {$rise + $period/2}]
    lappend edges $rise 0 [expr {$rise + 100e-12}] $vdd $fall $vdd [expr {$fall + 100e-12}] 0
}
set windows [lmap cycle {0 1 2} {expr {$start + 0.2e-9 + $cycle*$period - 1e-9}}]

proc static_deck {name tune} {
    global dir edges windows
    set deck [file join $dir $name.cir]
    set fh [slice_deck $deck "net pump charge against ref-to-fb offset" "pwl(0 0 [join $edges { }])" $tune]
    puts $fh ".control"
    puts $fh "tran 20p [expr {[lindex $windows 2] + 50e-12}]"
    puts $fh "meas tran charge_a integ i(vprobes) from=[lindex $windows 0] to=[lindex $windows 1]"
    puts $fh "meas tran charge_b integ i(vprobes) from=[lindex $windows 1] to=[lindex $windows 2]"
    puts $fh "print charge_a charge_b > [file join $dir $name.txt]"
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    file delete [file join $dir $name.txt]
    return [bench::ngspice_start $deck]
}

# offset where the net charge crosses zero, interpolated between the two
proc static_error {name} {
    global dir xa xb
    set text [results [file join $dir $name.txt]]
    set qa [bench::measure $text charge_a]
    set qb [bench::measure $text charge_b]
    if {$qb == $qa} {
        error "net charge does not move with the offset ($name)"
    }
    return [list [expr {$xa - $qa*($xb - $xa)/($qb - $qa)}] [expr {($qb - $qa)/($xb - $xa)}]]
}

# Values go to files of their own, because ngspice's notes on stderr can
# split a line of the log.
proc results {path} {
    if {![file exists $path]} {
        error "no results in $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# ---------------------------------------------------------------- oscillator
# The oscillator runs with its loads and gate supply as in the IP: bias block,
# div_cml and cal_buf on the tank, and the boost clocked by the logic clock,
# the reference divided by a div_tspc. Every read is settled. Each group starts
# from a 20 ps current kick sized near the corner's settled swing and a boost
# seeded from its own settled run, and later points of a group step vtune from
# the settled state before.
set target     5.0e9
set middle     [expr {$vdd/2}]
set window_low  0.3
set window_high [expr {$vdd - 0.3}]
set kick       [dict get {tt 19m ss 9m ff 23m} [bench::corner process]]
set guess      [dict get {tt 18 ss 10 ff 22} [bench::corner process]]
set code_slope 2.2e-22
set attempts   4
set lowest     8
set highest    63
set first_run  24e-9
set next_run   6e-9
set low_run    12e-9
set read_span  4e-9
set step       4e-12
set cc_code    6

# vco ports, read from the circuit so that a wider bank keeps working
proc vco_ports {} {
    set fh [open [file join $::bench::root circuits vco.sp]]
    set text [regsub -all {\n\+} [read $fh] " "]
    close $fh
    if {![regexp -line {^\.subckt\s+vco\s+(.*)$} $text -> ports]} {
        error "no .subckt vco in circuits/vco.sp"
    }
    return [regexp -all -inline {\S+} $ports]
}
set ports [vco_ports]
set banks [dict create bcd 0 bcc 0 bct 0]
foreach port $ports {
    if {[regexp {^(bc[dct])(\d+)$} $port -> bank bit]} {
        dict set banks $bank [expr {max([dict get $banks $bank], $bit + 1)}]
    }
}
set ct_code [expr {(1 << [dict get $banks bct]) / 2 - 1}]

# a level that steps at the given times, with 100 ps edges
proc steps {levels times} {
    set points [list 0 [lindex $levels 0]]
    foreach previous [lrange $levels 0 end-1] level [lrange $levels 1 end] moment [lrange $times 1 end] {
        lappend points [format %.4e $moment] $previous [format %.4e [expr {$moment + 100e-12}]] $level
    }
    lappend points 1 [lindex $levels end]
    return "pwl([join $points { }])"
}

# one oscillator group, its codes and vtune stepping at the given times
proc group {fh tag codes times tunes} {
    global ports vdd
    set map [dict create outp tp_$tag outn tn_$tag cm cm_$tag vtune vt_$tag ib ibv_$tag \
                 vboost vboost vdd vdd vss 0]
    set nets {}
    foreach port $ports {
        if {[regexp {^(bc[dct])(\d+)$} $port -> bank bit]} {
            lappend nets ${bank}${bit}_$tag
            # each bit from a kit inverter whose input follows the code
            set levels [lmap code [dict get $codes $bank] {expr {(($code >> $bit) & 1) ? 0 : $vdd}}]
            puts $fh "v${bank}${bit}_$tag ${bank}${bit}_${tag}_in 0 [steps $levels $times]"
            puts $fh "x${bank}${bit}_$tag ${bank}${bit}_$tag ${bank}${bit}_${tag}_in vdd 0 sg13g2_inv_1"
        } elseif {[dict exists $map $port]} {
            lappend nets [dict get $map $port]
        } else {
            error "vco port $port has no connection in the bench"
        }
    }
    puts $fh "vvt_$tag vt_$tag 0 [steps $tunes $times]"
    puts $fh "xvco_$tag [join $nets { }] vco"
    puts $fh "xbias_$tag vdd 0 hi ibv_$tag ibc_$tag ibl_$tag iba_$tag bias"
    puts $fh "xcml_$tag tp_$tag tn_$tag hp_$tag hn_$tag ibc_$tag vdd 0 div_cml"
    puts $fh "xcal_$tag cm_$tag sn_$tag lo ibl_$tag vdd 0 cal_buf"
    foreach net [list hp_$tag hn_$tag] {
        puts $fh "cw$net $net 0 3f"
    }
    puts $fh "cwsn_$tag sn_$tag 0 2f"
    puts $fh "cwia_$tag iba_$tag 0 3f"
}

# gate supply: reference through 50 ohm and 100 ps edges, div_tspc, boost
proc gate_supply {fh} {
    global period
    puts $fh "vrefg refgs 0 pulse(0 {supply} 1n 100p 100p [expr {$period/2 - 100e-12}] $period)"
    puts $fh "rrefg refgs refg 50"
    puts $fh "xlogic refg lclk lclkb vdd 0 div_tspc"
    puts $fh "xboost vdd 0 lclk hi vboost boost"
    puts $fh "cwlc lclk 0 4f"
    puts $fh "cwvb vboost 0 3f"
}

proc oscillator_deck {name groups stop} {
    global dir vdd kick step boost_seed
    set deck [file join $dir $name.cir]
    set fh [open $deck w]
    bench::preamble $fh "oscillator reads: $name" {vco}
    puts $fh ".param supply = {vdd}"
    puts $fh "vdd vdd 0 {supply}"
    drivers $fh
    gate_supply $fh
    set conditions $boost_seed
    set columns {}
    foreach {tag codes times tunes} $groups {
        group $fh $tag $codes $times $tunes
        puts $fh "ikick_$tag 0 tp_$tag pulse(0 $kick 20p 20p 20p 20p 1)"
        lappend columns v(tp_$tag) v(tn_$tag)
    }
    puts $fh ".ic $conditions"
    # The bank level shifters leave nodes that the operating point can't
    # solve under some mismatch samples without a shunt.
    puts $fh ".option rshunt=1e12 method=trap"
    puts $fh ".control"
    puts $fh "set wr_singlescale"
    puts $fh "set wr_vecnames"
    puts $fh "tran $step [format %.4e $stop] 0 $step"
    puts $fh "wrdata [file join $dir $name.dat] $columns"
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    return [bench::ngspice_start $deck]
}

# settled frequency at the end of one segment
proc settled_read {name tag end} {
    global dir read_span
    set values [bench::parse [bench::python settled [file join $dir $name.dat] "v(tp_$tag)-v(tn_$tag)" \
                                  --end $end --span $read_span --level 0]]
    if {![dict exists $values frequency_hz]} {
        error "no settled frequency for $tag at [format %.3g $end] s"
    }
    return [dict get $values frequency_hz]
}

# ---------------------------------------------------------------- run: boost and static error at vdd/2
set cpu_start [cpu::children]
set deck [file join $dir boost.cir]
set fh [open $deck w]
bench::preamble $fh "gate supply settling"
puts $fh ".param supply = {vdd}"
puts $fh "vdd vdd 0 {supply}"
drivers $fh
gate_supply $fh
puts $fh ".ic v(vboost)=[expr {2*$vdd - 0.02}] v(xboost.vpump)=[expr {2*$vdd - 0.01}]"
puts $fh ".option method=trap"
puts $fh ".control"
puts $fh "tran 100p 0.5u 0 100p"
puts $fh "meas tran vboost_late avg v(vboost) from=0.4u to=0.5u"
puts $fh "meas tran vboost_early avg v(vboost) from=0.3u to=0.4u"
puts $fh "meas tran vpump_late avg v(xboost.vpump) from=0.4u to=0.5u"
puts $fh "print vboost_late vboost_early vpump_late > [file join $dir boost.txt]"
puts $fh ".endc"
puts $fh ".end"
close $fh
file delete [file join $dir boost.txt]
set boost_run [bench::ngspice_start $deck]
set mid_run [static_deck static_mid $middle]
bench::ngspice_finish $boost_run
set text [results [file join $dir boost.txt]]
set vboost [bench::measure $text vboost_late]
set vpump  [bench::measure $text vpump_late]
if {abs($vboost - [bench::measure $text vboost_early]) > 0.01} {
    error "the gate supply has not settled: [bench::measure $text vboost_early] V then $vboost V"
}
set boost_seed "v(vboost)=$vboost v(xboost.vpump)=$vpump"
file delete [file join $dir match.txt]
set match_run [bench::ngspice_start [file join $dir match.cir]]
bench::ngspice_finish $mid_run
bench::ngspice_finish $match_run

# ---------------------------------------------------------------- run: band and tuning curve
# Two groups at one band code walk the window outward from the middle: one
# from just below vdd/2 to the bottom, one from just above to the top. The
# middle of the window, interpolated, tells whether the code is nearest
# 5.0 GHz; 1/f^2 is close to linear in the code, so a wrong guess is moved in
# one step and the pair is run again.
set curve_points 4
set tunes {}
for {set k 0} {$k < $curve_points} {incr k} {
    lappend tunes [expr {$window_low + ($window_high - $window_low)*$k/($curve_points - 1)}]
}
set low_tunes  [list [lindex $tunes 1] [lindex $tunes 0]]
set high_tunes [list [lindex $tunes 2] [lindex $tunes 3]]
set low_ends   [list $first_run [expr {$first_run + $low_run}]]
set high_ends  [list $first_run [expr {$first_run + $next_run}]]

proc curve_at {band} {
    global cc_code ct_code low_tunes high_tunes low_ends high_ends first_run
    set codes [dict create bcd [list $band $band] bcc [list $cc_code $cc_code] bct [list $ct_code $ct_code]]
    set times [list 0 $first_run]
    set run_low  [oscillator_deck curve_low_$band  [list lo $codes $times $low_tunes]  [lindex $low_ends end]]
    set run_high [oscillator_deck curve_high_$band [list hi $codes $times $high_tunes] [lindex $high_ends end]]
    bench::ngspice_finish $run_low
    bench::ngspice_finish $run_high
    set curve {}
    foreach tune $low_tunes end $low_ends {
        lappend curve $tune [settled_read curve_low_$band lo $end]
    }
    foreach tune $high_tunes end $high_ends {
        lappend curve $tune [settled_read curve_high_$band hi $end]
    }
    return [concat {*}[lsort -real -index 0 [lmap {v f} $curve {list $v $f}]]]
}

proc middle_of {curve} {
    global middle
    foreach {v0 f0} [lrange $curve 0 end-2] {v1 f1} [lrange $curve 2 end] {
        if {$v0 <= $middle && $middle <= $v1} {
            return [expr {$f0 + ($f1 - $f0)*($middle - $v0)/($v1 - $v0)}]
        }
    }
    error "vdd/2 lies outside the curve: $curve"
}

# 5.0 GHz inside the window of a code's curve
proc reaches {curve} {
    global target
    return [expr {[lindex $curve 1] <= $target && $target <= [lindex $curve end]}]
}

set band [expr {min($highest, max($lowest, $guess))}]
set curves [dict create]
for {set attempt 0} {$attempt < $attempts} {incr attempt} {
    set curve [curve_at $band]
    dict set curves $band $curve
    set f_mid [middle_of $curve]
    set next [expr {$band + round(($target**-2 - $f_mid**-2)/$code_slope)}]
    # a code that misses the target inside the window moves by at least one
    if {$next == $band && ![reaches $curve]} {
        set next [expr {$f_mid > $target ? $band + 1 : $band - 1}]
    }
    set next [expr {min($highest, max($lowest, $next))}]
    if {$next == $band || [dict exists $curves $next]} {
        break
    }
    set band $next
}
# the code nearest 5.0 GHz at vdd/2 among those that reach it inside the window
set reaching [dict filter $curves script {key value} {reaches $value}]
if {[dict size $reaching] == 0} {
    error "no band code run reaches [expr {$target*1e-9}] GHz inside the pump window: $curves"
}
set band [lindex [lsort -real -index 1 [lmap {key value} $reaching {list $key [expr {abs([middle_of $value] - $target)}]}]] 0 0]
set curve [dict get $curves $band]

# slope between neighbouring points, lock point by interpolation
set kvco_greatest 0
set kvco_least Inf
set vtune_lock ""
foreach {v0 f0} [lrange $curve 0 end-2] {v1 f1} [lrange $curve 2 end] {
    set slope_here [expr {($f1 - $f0)/($v1 - $v0)}]
    set kvco_greatest [expr {max($kvco_greatest, $slope_here)}]
    set kvco_least [expr {min($kvco_least, $slope_here)}]
    if {$vtune_lock eq "" && ($f0 - $target)*($f1 - $target) <= 0 && $f1 != $f0} {
        set vtune_lock [expr {$v0 + ($v1 - $v0)*($target - $f0)/($f1 - $f0)}]
        set kvco_lock $slope_here
    }
}
if {$kvco_least <= 0} {
    error "the tuning curve does not rise over the window: $curve"
}
if {$vtune_lock eq ""} {
    error "band $band does not reach [expr {$target*1e-9}] GHz inside the pump window: $curve"
}

# ---------------------------------------------------------------- run: static error at the lock point
set lock_run [static_deck static_lock [format %.4f $vtune_lock]]
bench::ngspice_finish $lock_run
lassign [static_error static_mid]  static_mid  slope_mid
lassign [static_error static_lock] static_lock slope_lock
set static [expr {abs($static_lock) >= abs($static_mid) ? $static_lock : $static_mid}]

# ---------------------------------------------------------------- run: spur at the lock point
set after 0.1e-9
set stop  [expr {$after + 2*$period + 0.1e-9}]
set deck [file join $dir spur.cir]
set fh [slice_deck $deck "pump ripple at the static-error offset" [fb_pulse $static_lock] [format %.4f $vtune_lock]]
puts $fh ".control"
puts $fh "set wr_singlescale"
puts $fh "set wr_vecnames"
puts $fh "tran 20p $stop"
puts $fh "meas tran charge_s integ i(vprobes) from=[lindex $windows 1] to=[lindex $windows 2]"
puts $fh "print charge_s > [file join $dir spur.txt]"
puts $fh "wrdata [file join $dir spur.dat] v(vtunes)"
puts $fh ".endc"
puts $fh ".end"
close $fh
file delete [file join $dir spur.txt]
bench::ngspice $deck
set residual [bench::measure [results [file join $dir spur.txt]] charge_s]
set spur [bench::parse [bench::python spur [file join $dir spur.dat] v(vtunes) --fref $fref --kvco $kvco_greatest --after $after]]
set cpu_used [expr {[cpu::children] - $cpu_start}]

# ---------------------------------------------------------------- figures
set log [results [file join $dir match.txt]]
set run "transistor pump, code $code, vtune held, sample $seed"
foreach point $points name $names {
    set up [expr {abs([bench::measure $log iup_$name])}]
    set dn [expr {abs([bench::measure $log idn_$name])}]
    set match($name) [expr {200.0*($up - $dn)/($up + $dn)}]
    if {$name eq "mid"} {
        bench::figure iup_ua [expr {$up*1e6}] %.2f "$run, vtune [format %.2f $point] V"
        bench::figure idn_ua [expr {$dn*1e6}] %.2f "$run, vtune [format %.2f $point] V"
    }
    bench::figure match_${name}_pct $match($name) %.3f "$run, vtune [format %.2f $point] V, up minus down"
}

set run "oscillator blocks with bias, div_cml and cal_buf loads, boost clocked from the reference through div_tspc, settled reads, sample $seed"
bench::figure vboost_v $vboost %.3f "gate supply alone, 0.5 us seeded near 2 vdd, sample $seed"
foreach {tried other} $curves {
    bench::figure f_mid_code${tried}_ghz [expr {[middle_of $other]*1e-9}] %.4f "$run, vtune [format %.2f $middle] V between two settled reads"
}
bench::figure band_code $band %d "$run, nearest 5.0 GHz at vtune [format %.2f $middle] V of the [dict size $curves] codes run"
foreach {tune frequency} $curve {
    bench::figure f_curve_[format %.0f [expr {$tune*1e3}]]mv_ghz [expr {$frequency*1e-9}] %.4f "$run, band $band, vtune [format %.3f $tune] V"
}
bench::figure vtune_lock_v $vtune_lock %.4f "$run, band $band, where the curve crosses 5.0 GHz"
bench::figure kvco_lock_mhz_per_v [expr {$kvco_lock*1e-6}] %.1f "$run, band $band, segment holding the lock point"
bench::figure kvco_least_mhz_per_v [expr {$kvco_least*1e-6}] %.1f "$run, band $band, flattest segment of the window"
bench::figure kvco_greatest_mhz_per_v [expr {$kvco_greatest*1e-6}] %.1f "$run, band $band, steepest segment of the window"

set run "transistor pfd, pump, filter and varactor, code $code, offsets [expr {$xa*1e12}] and [expr {$xb*1e12}] ps in two cycles interpolated, sample $seed"
bench::figure static_error_mid_ps [expr {$static_mid*1e12}] %.2f "$run, vtune [format %.3f $middle] V"
bench::figure static_error_lock_ps [expr {$static_lock*1e12}] %.2f "$run, vtune [format %.4f $vtune_lock] V (lock point)"
bench::figure static_error_ps [expr {$static*1e12}] %.2f "$run, the larger of the lock point and vdd/2"
bench::figure charge_slope_ua [expr {1e6*$slope_lock}] %.1f "$run, vtune at the lock point, net charge per unit offset"

set run "transistor pfd, pump, filter and varactor at the lock point and its static-error offset, Kvco the steepest segment of the window, sample $seed"
bench::figure residual_charge_fc [expr {$residual*1e15}] %.3f $run
bench::figure ripple_mv [dict get $spur ripple_mv] %.3f $run
bench::figure spur_dbc [dict get $spur spur_dbc] %.2f $run
bench::figure cpu_s $cpu_used %.1f "every deck of the bench, at most two side by side, sample $seed"
