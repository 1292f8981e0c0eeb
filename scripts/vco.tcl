# ----------------------------------------------------------------------------
# vco.tcl  oscillator tuning, bank units and common-mode resonance
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib ratings.tcl]
source [file join [file dirname [info script]] lib presets.tcl]
source [file join [file dirname [info script]] lib boost.tcl]
source [file join [file dirname [info script]] lib codes.tcl]

set dir    [bench::dir]
set vdd    [bench::corner vdd]
set root   $bench::root

# ---------------------------------------------------------------- settings

set carrier       5.0e9
set code_first    8
set code_last     63
set tune_low      0.3
set tune_high     [expr {$vdd - 0.3}]
set tune_mid      [expr {($tune_low + $tune_high) / 2.0}]
set step          4e-12
set clock_period  12.8e-9
set kick          10e-3
set kick_width    50e-12
set edge          100e-12

# settled reads
# Every read is the last 4 ns of a slot and must pass the settle check. A cold
# start disturbs the tail mirror's gate, which recovers in about 17 ns, because
# the tail node's rise under the growing swing couples into it. Every deck that
# reads therefore starts with the tail node set to an oscillating average of its
# own code: short seed decks give it for the sweeps, and the sweep gives it for
# the slope deck. The divider's latches are set apart by .ic as well, because
# from its balanced operating point the divider starts only 10 to 20 ns after
# the kick at ss and moves the carrier by about 1.5 MHz when it does. Later
# slots are seeded by the slot before, and their hold before the read is set by
# the largest change: the bank bit that toggled (Gray order, one bit a step) or
# a step of vtune.
set read_span     4e-9
set seed_slot     12e-9
set seeded_slot   12e-9
set hold_bit      {2.5e-9 3.5e-9 5.5e-9 6e-9 9e-9 11e-9}
set hold_tune     8e-9
set grid_segments 6

# Only the tank and the stressed terminals are saved. A reltol of 3e-3 moves a
# settled read by about 5 kHz and saves about 6 % of the Newton iterations.
set reltol        3e-3

# lv rating reads, vtune at both rails as during acquisition
set rail_tunes    [list 0.0 $vdd]

# ---------------------------------------------------------------- helpers

proc bits {value width} {
    set out {}
    for {set i [expr {$width - 1}]} {$i >= 0} {incr i -1} {
        lappend out [expr {($value >> $i) & 1}]
    }
    return $out
}

proc code_nets {} {
    set nets {}
    foreach i {5 4 3 2 1 0} { lappend nets bcd$i }
    foreach i {3 2 1 0}     { lappend nets bcc$i }
    foreach i {2 1 0}       { lappend nets bct$i }
    return $nets
}

# code inputs through kit inverters, each fed by its own source
proc code_drivers {fh sources} {
    foreach net [code_nets] {
        puts $fh "x$net  $net  ${net}_n  vdd  0  sg13g2_inv_1"
        puts $fh "v$net  ${net}_n  0  [dict get $sources $net]"
    }
}

# cm carries the calibration buffer's input, a 20 kohm feed and a few fF of gate
proc vco_instance {fh {suffix ""} {tune vtune} {codes ""}} {
    set s $suffix
    if {$codes eq ""} { set codes [code_nets] }
    puts $fh "xvco$s  outp$s outn$s cm$s $tune [join $codes { }] ib$s vboost vdd 0 vco"
    puts $fh "iib$s   vdd  ib$s  dc 80u"
    puts $fh "xdiv$s  outp$s outn$s divp$s divn$s ibd$s vdd 0 div_cml"
    puts $fh "iibd$s  vdd  ibd$s dc 20u"
    puts $fh "rcm$s   cm$s 0  20k"
    puts $fh "ccm$s   cm$s 0  5f"
}

proc boost_instance {fh} {
    puts $fh "xboost vdd 0 clk en vboost boost"
}

# bCT preset of a band code
proc trim_of {code} {
    return [presets::trim_of $::trim_table $code]
}

proc check_figure {values name} {
    if {![dict exists $values $name]} {
        error "figure $name missing"
    }
    return [dict get $values $name]
}

set trim_table [presets::trim_table $root]
set trim_text  [presets::trim_text $trim_table]

# ---------------------------------------------------------------- decks side by side

# Each ngspice runs under the shell's time keyword, so every deck's own CPU time
# is known even when several run at once.
# The two sweep decks run about ten minutes each from the start of the sign-off
# run, so these decks run outside the core slots (scripts/lib/slot), where they
# would hold six of the eight slots that the mismatch samples, pfd_cp and the
# model wait for. They run at the priority of the slots' other runs, below the
# loop bench's decks.
set cpu_used [dict create]

proc deck_start {deck} {
    set dir [file dirname $deck]
    set name [file rootname [file tail $deck]]
    bench::spiceinit $dir
    set here [pwd]
    cd $dir
    set script "TIMEFORMAT='%3U %3S'; { time nice -n 4 ngspice -b $name.cir > $name.log 2>&1 ; } 2> $name.cpu"
    set channel [open [list | bash -c $script] w]
    cd $here
    return [list $channel $deck [file join $dir $name.log] [file join $dir $name.cpu] $name]
}

proc deck_finish {run} {
    global cpu_used
    lassign $run channel deck log cpu name
    set text [bench::ngspice_finish [list $channel $deck $log]]
    set fh [open $cpu]
    set times [string trim [read $fh]]
    close $fh
    if {![regexp {^([0-9.]+) ([0-9.]+)$} $times -> user system]} {
        error "no CPU time for $deck: '$times'"
    }
    dict set cpu_used $name [expr {$user + $system}]
    return $text
}

proc deck_run {deck} {
    return [deck_finish [deck_start $deck]]
}

# ---------------------------------------------------------------- boost settling

set deck [file join $dir boost.cir]
boost::settle_deck $deck "vco bench: boost settling" $vdd $clock_period
set log    [deck_run $deck]
set vboost [boost::settled $log]
set vpump  [bench::measure $log vpump_end]
set run_boost "boost block alone, 1.4 us transient, clock 78.125 MHz through 50 ohm"
bench::figure vboost_v $vboost {%.3f} $run_boost

# ---------------------------------------------------------------- seeded decks

# divider latches of the copy, set to one state
proc divider_state {} {
    global vdd
    set low [expr {$vdd - 0.5}]
    return [list "v(divp)=$vdd" "v(divn)=$low" "v(xdiv.mp)=$vdd" "v(xdiv.mn)=$low"]
}

# code inputs of the seeded decks
# bCC stays 0 there, so one kit inverter drives its four inputs.
set seeded_codes [concat bcd5 bcd4 bcd3 bcd2 bcd1 bcd0 [lrepeat 4 bzero] bct2 bct1 bct0]

# One oscillator copy whose band code, bCT and vtune step from slot to slot, bCC
# 0. The slot ends are the read ends. The run is saved from 5 ns before the first
# read, so the kick stays out of the peak voltages. Extra lines (peak measures)
# go into the control block, and their nets are saved.
# The time points are written with 15 digits, because ngspice takes steps far
# below 0.1 fs at a code step, which 10 digits print as equal times.
proc seeded_deck {deck title codes trims tunes ends saves lines {seeds {}}} {
    global vdd vboost step kick kick_width read_span edge
    set fh [open $deck w]
    bench::preamble $fh $title {vco}
    puts $fh "vdd    vdd    0  dc $vdd"
    puts $fh "vbst   vboost 0  dc $vboost"
    codes::steps $fh $codes $ends cd 6 $vdd $edge
    codes::steps $fh $trims $ends ct 3 $vdd $edge
    puts $fh "xbzero  bzero  bzero_n  vdd  0  sg13g2_inv_1"
    puts $fh "vbzero  bzero_n  0  dc $vdd"
    set points [list 0 [lindex $tunes 0]]
    for {set k 1} {$k < [llength $tunes]} {incr k} {
        set before [lindex $tunes [expr {$k - 1}]]
        if {[lindex $tunes $k] != $before} {
            set at [lindex $ends [expr {$k - 1}]]
            lappend points [format %.5e $at] $before [format %.5e [expr {$at + $edge}]] [lindex $tunes $k]
        }
    }
    puts $fh "vtune  vtune  0  pwl([join $points { }])"
    vco_instance $fh "" vtune $::seeded_codes
    puts $fh "ikick  outn outp pulse(0 $kick 0 $kick_width $kick_width 0 1)"
    set latches [codes::latches xcd [lindex $codes 0] 6 $vboost]
    lappend latches {*}[codes::latches xcc 0 4 $vboost] {*}[codes::latches xct [lindex $trims 0] 3 $vboost] {*}[divider_state] {*}$seeds
    puts $fh ".ic [join $latches { }]"
    foreach net [lsort -unique [concat outp outn xvco.tail $saves]] {
        puts $fh ".save v($net)"
    }
    puts $fh ".option reltol=$::reltol"
    puts $fh ".control"
    puts $fh "set wr_singlescale"
    puts $fh "set wr_vecnames"
    puts $fh "set numdgt=15"
    set save_from [expr {[lindex $ends 0] - $read_span - 1e-9}]
    puts $fh "tran $step [format %.5e [lindex $ends end]] [format %.5e $save_from] $step"
    puts $fh "wrdata [file rootname [file tail $deck]].txt v(outp) v(outn)"
    set index 0
    foreach end $ends {
        set from [format %.5e [expr {$end - $read_span}]]
        puts $fh "meas tran swing$index max v(outp) from=$from to=[format %.5e $end]"
        puts $fh "meas tran tail$index avg v(xvco.tail) from=$from to=[format %.5e $end]"
        incr index
    }
    if {$lines ne ""} {
        puts $fh $lines
    }
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
}

# read ends of a slot sequence: the first slot, then a hold and a read a change
proc slot_ends {first holds} {
    global read_span
    set ends [list $first]
    foreach hold $holds {
        lappend ends [expr {[lindex $ends end] + $hold + $read_span}]
    }
    return $ends
}

# settled frequency and swing of every read of one deck
proc settled_reads {deck log ends} {
    global vdd
    set wave [file rootname $deck].txt
    set values [bench::parse [bench::python settled $wave "v(outp)-v(outn)" --level 0 --end {*}$ends]]
    set reads {}
    set swings {}
    set tails {}
    set drift 0.0
    for {set k 0} {$k < [llength $ends]} {incr k} {
        set suffix ""
        if {[llength $ends] > 1} { set suffix ".$k" }
        if {![dict exists $values frequency_hz$suffix]} {
            error "settle check gave no frequency for read $k of $deck"
        }
        lappend reads [dict get $values frequency_hz$suffix]
        lappend swings [expr {[bench::measure $log swing$k] - $vdd}]
        lappend tails [bench::measure $log tail$k]
        set drift [expr {max($drift, abs([dict get $values drift_hz$suffix]))}]
    }
    return [list $reads $swings $drift $tails]
}

# terminal pairs of the kit MOS devices of the copy xvco and its divider
proc device_pairs {} {
    set folder [file join $::root circuits]
    set seen [dict create]
    set pairs [ratings::tree $folder vco [list outp outn cm vtune {*}$::seeded_codes ib vboost vdd 0] xvco seen]
    lappend pairs {*}[ratings::tree $folder div_cml {outp outn divp divn ibd vdd 0} xdiv seen]
    return $pairs
}

# parameter-driven code inputs of the AC decks
set drive [dict create]
foreach net [code_nets] {
    regexp {^b(c[dct])(\d)$} $net -> bank bit
    set value "floor(code_$bank / [expr {1 << $bit}]) - 2 * floor(code_$bank / [expr {2 << $bit}])"
    dict set drive $net "dc {$vdd - $vdd * ($value)}"
}

# ---------------------------------------------------------------- bank units

# The AC decks hold vboost at the boost block's settled output from the first run,
# because an AC operating point cannot carry the pump's clocked charge.
set deck [file join $dir units.cir]
set fh [open $deck w]
bench::preamble $fh "vco bench: bank units at 5 GHz"
puts $fh ".param sign=-1 code_cd=0 code_cc=0 code_ct=0"
puts $fh "vdd    vdd   0  dc $vdd"
puts $fh "vbst   vboost 0 dc $vboost"
puts $fh "vp     p     0  dc $vdd ac 1"
puts $fh "vn     n     0  dc $vdd ac {sign}"
code_drivers $fh $drive
puts $fh "vpd    p     pd  0"
puts $fh "vnd    n     nd  0"
puts $fh "xcd    pd nd bcd5 bcd4 bcd3 bcd2 bcd1 bcd0 vboost vdd 0 bank_cd"
puts $fh "vpc    p     pc  0"
puts $fh "vnc    n     nc  0"
puts $fh "xcc    pc nc bcc3 bcc2 bcc1 bcc0 vboost vdd 0 bank_cc"
puts $fh "vpt    p     pt  0"
puts $fh "vnt    n     nt  0"
puts $fh "xct    pt nt bct2 bct1 bct0 vboost vdd 0 bank_ct"
puts $fh ".control"
puts $fh "let w = 2*pi*5e9"
foreach {mode sign} {dm -1 cm 1} {
    foreach {state value} {off 0 on 63} {
        puts $fh "alterparam sign=$sign"
        puts $fh "alterparam code_cd=$value"
        puts $fh "alterparam code_cc=[expr {$value & 15}]"
        puts $fh "alterparam code_ct=[expr {$value & 7}]"
        puts $fh "reset"
        puts $fh "ac lin 1 5e9 5e9"
        foreach bank {cd cc ct} source {vpd vpc vpt} {
            puts $fh "let c = imag($source#branch)/w*1e15"
            puts $fh "let q = imag($source#branch)/real($source#branch)"
            puts $fh "echo \"unit_${bank}_${mode}_${state} \$&c \$&q\""
        }
    }
}
foreach {bank width source} {cd 6 vpd cc 4 vpc ct 3 vpt} {
    for {set bit 0} {$bit < $width} {incr bit} {
        puts $fh "alterparam sign=-1"
        puts $fh "alterparam code_$bank=[expr {1 << $bit}]"
        foreach other {cd cc ct} { if {$other ne $bank} { puts $fh "alterparam code_$other=0" } }
        puts $fh "reset"
        puts $fh "ac lin 1 5e9 5e9"
        puts $fh "let c = imag($source#branch)/w*1e15"
        puts $fh "echo \"bit_${bank}_$bit \$&c\""
    }
}
puts $fh ".endc"
puts $fh ".end"
close $fh
set log [deck_run $deck]

proc unit_values {log key} {
    if {![regexp -line "^$key (\\S+) (\\S+)$" $log -> c q]} {
        error "missing $key in the unit run"
    }
    return [list $c $q]
}
set run_units "ac at 5 GHz, each bank alone, all units off then all on, vboost held at [format %.3f $vboost] V"
set steps [dict create]
foreach {bank units mode} {cd 63 dm cc 15 dm ct 7 dm} {
    lassign [unit_values $log unit_${bank}_${mode}_off] c_off q_off
    lassign [unit_values $log unit_${bank}_${mode}_on]  c_on  q_on
    lassign [unit_values $log unit_${bank}_cm_off] c_cm_off
    bench::figure ${bank}_unit_on_ff  [expr {$c_on / $units}]  {%.3f} $run_units
    bench::figure ${bank}_unit_off_ff [expr {$c_off / $units}] {%.3f} $run_units
    bench::figure ${bank}_unit_ratio  [expr {$c_on / $c_off}]  {%.2f} $run_units
    bench::figure ${bank}_unit_q_on   $q_on  {%.1f} $run_units
    bench::figure ${bank}_unit_q_off  $q_off {%.1f} $run_units
    dict set steps $bank [expr {($c_on - $c_off) / $units}]
}
lassign [unit_values $log unit_cd_cm_off] cd_cm_off
lassign [unit_values $log unit_cd_cm_on]  cd_cm_on
bench::figure cd_unit_cm_ff [expr {$cd_cm_on / 63.0}] {%.3f} "$run_units, common-mode drive"
set ct_step_codes [expr {[dict get $steps ct] / [dict get $steps cd]}]
bench::figure ct_step_codes $ct_step_codes {%.2f} "$run_units, one bCT step against one bCD step"
bench::figure cc_per_cd_step [expr {2 * [dict get $steps cc] / [dict get $steps cd]}] {%.3f} "$run_units, two bCC steps against one bCD step"

# ---------------------------------------------------------------- start-up margin

# The core and the rest of the tank sit on separate sources, and the margin is
# the core's negative conductance over the tank's loss where the two resonate.
set deck [file join $dir margin.cir]
set fh [open $deck w]
bench::preamble $fh "vco bench: small-signal start-up margin"
puts $fh ".param sign=-1 code_cd=8 code_cc=0 code_ct=0 tune=$tune_low"
puts $fh "vdd    vdd    0  dc $vdd"
puts $fh "vbst   vboost 0  dc $vboost"
puts $fh "vtune  vtune  0  dc {tune}"
puts $fh "vp     p      0  dc $vdd ac 1"
puts $fh "vn     n      0  dc $vdd ac {sign}"
puts $fh "iib    vdd    ib  dc 80u"
puts $fh "iibd   vdd    ibd dc 20u"
code_drivers $fh $drive
puts $fh "vpc    p  pc  0"
puts $fh "vnc    n  nc  0"
puts $fh "xcore  pc nc tail ib 0 vco_core"
puts $fh "vpr    p  pr  0"
puts $fh "vnr    n  nr  0"
puts $fh "xcoil  pr nr vdd coil"
puts $fh "xvar   pr nr vtune vdd 0 varactor"
puts $fh "xcd    pr nr bcd5 bcd4 bcd3 bcd2 bcd1 bcd0 vboost vdd 0 bank_cd"
puts $fh "xcc    pr nr bcc3 bcc2 bcc1 bcc0 vboost vdd 0 bank_cc"
puts $fh "xct    pr nr bct2 bct1 bct0 vboost vdd 0 bank_ct"
puts $fh "xdiv   pr nr divp divn ibd vdd 0 div_cml"
puts $fh "xsp    pr cm  cap_cmim  w=3.6u  l=3.6u"
puts $fh "xsn    nr cm  cap_cmim  w=3.6u  l=3.6u"
puts $fh "rcm    cm 0   20k"
puts $fh "ccm    cm 0   5f"
puts $fh "cwp    pr 0   5f"
puts $fh "cwn    nr 0   5f"
puts $fh ".control"
foreach code [list $code_first $code_last] {
    foreach {end tune} [list low $tune_low high $tune_high] {
        puts $fh "alterparam code_cd=$code"
        puts $fh "alterparam tune=$tune"
        puts $fh "reset"
        puts $fh "ac lin 251 3.5e9 6.5e9"
        puts $fh "let x = imag(vpc#branch+vpr#branch)"
        puts $fh "let gc = -real(vpc#branch)"
        puts $fh "let gr = -real(vpr#branch)"
        puts $fh "meas ac f_${code}_$end when x=0 cross=1"
        puts $fh "meas ac gc_${code}_$end find gc at=f_${code}_$end"
        puts $fh "meas ac gr_${code}_$end find gr at=f_${code}_$end"
    }
}
puts $fh ".endc"
puts $fh ".end"
close $fh
set log [deck_run $deck]
set margin_worst 1e99
set margin_where ""
foreach code [list $code_first $code_last] {
    foreach end {low high} {
        set g_core [bench::measure $log gc_${code}_$end]
        set g_tank [bench::measure $log gr_${code}_$end]
        set margin [expr {-$g_core / $g_tank}]
        if {$margin < $margin_worst} {
            set margin_worst $margin
            set margin_where "code $code, vtune $end end, core [format %.2f [expr {-$g_core * 1e3}]] mS against [format %.2f [expr {-$g_tank * 1e3}]] mS of tank loss"
        }
    }
}
bench::figure startup_margin $margin_worst {%.2f} "ac, core and tank on separate sources, codes $code_first and $code_last at both window ends, worst at $margin_where"

# ---------------------------------------------------------------- band sweep

# Two decks, one at each window end, step the band code through codes 8 to 63 in
# Gray order, so each step toggles one bit and each code starts from the settled
# state of its neighbour. bCT is the logic's preset for each code, as in
# operation. vboost is held at the boost block's settled output, because the
# boost has no operating point at the cold corner.
set sweep_codes {}
for {set i $code_first} {$i <= $code_last} {incr i} {
    lappend sweep_codes [expr {$i ^ ($i >> 1)}]
}
set sweep_trims [lmap code $sweep_codes {trim_of $code}]
set sweep_holds {}
foreach before [lrange $sweep_codes 0 end-1] after [lrange $sweep_codes 1 end] \
        trim_before [lrange $sweep_trims 0 end-1] trim_after [lrange $sweep_trims 1 end] {
    set bit [expr {int(log($before ^ $after) / log(2) + 0.5)}]
    if {$trim_before != $trim_after} { set bit end }
    lappend sweep_holds [lindex $hold_bit $bit]
}
set sweep_ends [slot_ends $seeded_slot $sweep_holds]

set all_pairs [device_pairs]
set hv_pairs  [ratings::only $all_pairs hv]
set lv_pairs  [ratings::only $all_pairs lv]
set var_pairs {}
foreach pair $lv_pairs {
    if {[string match xvco.xvar.* [lindex $pair 1]]} { lappend var_pairs $pair }
}
if {[llength $hv_pairs] == 0 || [llength $var_pairs] == 0} {
    error "no hv device or no varactor device found below the oscillator"
}
set sweep_saves [ratings::nets [concat $hv_pairs $var_pairs]]
set sweep_lines [join [list [ratings::measures $hv_pairs hv] [ratings::measures $var_pairs var]] \n]

# tail node seeds
# One cold start leaves the tail node's average 18 mV short of its settled value
# after 12 ns at ff, so the seed takes two short decks at the first code: one at
# mid-window started cold, then one at each window end started from its average.
set deck [file join $dir seed_mid.cir]
seeded_deck $deck "vco bench: cold start at mid-window" [lrange $sweep_codes 0 0] \
    [lrange $sweep_trims 0 0] [list $tune_mid] [list $seed_slot] {} {}
set seed_mid [bench::measure [deck_run $deck] tail0]

set seed_runs {}
foreach end {low high} tune [list $tune_low $tune_high] {
    set deck [file join $dir seed_$end.cir]
    seeded_deck $deck "vco bench: seeded start at vtune $end end" [lrange $sweep_codes 0 0] \
        [lrange $sweep_trims 0 0] [list $tune] [list $seed_slot] {} {} [list "v(xvco.tail)=$seed_mid"]
    lappend seed_runs [deck_start $deck]
}
set sweep_seeds {}
foreach run $seed_runs {
    lappend sweep_seeds [bench::measure [deck_finish $run] tail0]
}

set sweep_runs {}
foreach end {low high} tune [list $tune_low $tune_high] seed $sweep_seeds {
    set deck [file join $dir sweep_$end.cir]
    seeded_deck $deck "vco bench: band sweep at vtune $end end" $sweep_codes $sweep_trims \
        [lrepeat [llength $sweep_codes] $tune] $sweep_ends $sweep_saves $sweep_lines \
        [list "v(xvco.tail)=$seed"]
    lappend sweep_runs [deck_start $deck]
}

# ---------------------------------------------------------------- band sweep figures

set results  [dict create]
set swings   [dict create]
set tails    [dict create]
set drift    0.0
set hv_peak  0.0
set var_peak 0.0
foreach end {low high} tune [list $tune_low $tune_high] run $sweep_runs {
    set deck [lindex $run 1]
    set log [deck_finish $run]
    lassign [settled_reads $deck $log $sweep_ends] reads deck_swings deck_drift deck_tails
    foreach code $sweep_codes frequency $reads swing $deck_swings tail $deck_tails {
        dict set results $code $tune $frequency
        dict set swings $code $tune $swing
        dict set tails $code $tune $tail
    }
    set drift [expr {max($drift, $deck_drift)}]
    lassign [dict get [ratings::worst $log $hv_pairs hv] hv] peak where
    if {$peak > $hv_peak} {
        set hv_peak $peak
        set hv_where "$where, vtune $end end"
    }
    lassign [dict get [ratings::worst $log $var_pairs var] lv] peak where
    if {$peak > $var_peak} {
        set var_peak $peak
        set var_where "$where, vtune $end end"
    }
}

set table [file join $dir tuning.csv]
set fh [open $table w]
puts $fh "code,f_min_hz,f_max_hz,swing_min_v,swing_max_v"
set swing 0.0
foreach code [lsort -integer [dict keys $results]] {
    set low  [dict get $results $code $tune_low]
    set high [dict get $results $code $tune_high]
    if {$high <= $low} {
        error "code $code: frequency does not rise with vtune ([expr {$low * 1e-9}] to [expr {$high * 1e-9}] GHz)"
    }
    set swing_low  [dict get $swings $code $tune_low]
    set swing_high [dict get $swings $code $tune_high]
    set swing [expr {max($swing, $swing_low, $swing_high)}]
    puts $fh "$code,$low,$high,[format %.4f $swing_low],[format %.4f $swing_high]"
}
close $fh
set tuning [bench::parse [bench::python tuning $table]]

set run_sweep "seeded transient a window end, tail node set from two seed decks of [format %.0f [expr {$seed_slot * 1e9}]] ns, codes $code_first to $code_last in Gray order, each read over the last [format %.0f [expr {$read_span * 1e9}]] ns of its slot and settled (largest drift [format %.3f [expr {$drift * 1e-6}]] MHz), vtune $tune_low and [format %.2f $tune_high], bCC 0, $trim_text, vboost held at [format %.3f $vboost] V, loaded by div_cml"
bench::figure f_low_ghz  [check_figure $tuning f_low_ghz]  {%.4f} $run_sweep
bench::figure f_high_ghz [check_figure $tuning f_high_ghz] {%.4f} $run_sweep
bench::figure overlap    [check_figure $tuning overlap]    {%.3f} "$run_sweep, worst at code [expr {int([dict get $tuning worst_code])}]"
bench::figure hv_peak_v  $hv_peak  {%.3f} "$run_sweep, every code after the first read, at $hv_where"
bench::figure varactor_peak_v $var_peak {%.3f} "$run_sweep, largest over the varactor's lv terminal pairs, at $var_where"
bench::figure swing_v    $swing    {%.3f} "$run_sweep, largest settled drain swing above vdd"
bench::figure settle_drift_mhz [expr {$drift * 1e-6}] {%.3f} "$run_sweep, largest frequency move between the halves of a read"

# band code of the carrier and the varactor range there
set band ""
set best 1e99
dict for {code ends} $results {
    set middle [expr {([dict get $ends $tune_low] + [dict get $ends $tune_high]) / 2.0}]
    if {abs($middle - $carrier) < $best} {
        set best [expr {abs($middle - $carrier)}]
        set band $code
    }
}
set band_low  [dict get $results $band $tune_low]
set band_high [dict get $results $band $tune_high]
bench::figure band_code  $band {%d} $run_sweep
bench::figure kvco_mhz_per_v [expr {($band_high - $band_low) / ($tune_high - $tune_low) * 1e-6}] {%.1f} "$run_sweep, mean over the window at band code $band"
set above [expr {min($band + 1, $code_last)}]
set below [expr {max($band - 1, $code_first)}]
set lsb [expr {([dict get $results $below $tune_low] - [dict get $results $above $tune_low]) / ($above - $below)}]
bench::figure code_step_mhz [expr {$lsb * 1e-6}] {%.2f} "$run_sweep, at band code $band"
bench::figure swing_band_v [expr {min([dict get $swings $band $tune_low], [dict get $swings $band $tune_high])}] {%.3f} "$run_sweep, least settled drain swing above vdd at band code $band"

# ---------------------------------------------------------------- tuning slope

# One deck at the band code steps vtune up the window in equal segments, so the
# slope of every segment is read settled in one run.
set grid_tunes {}
for {set k 0} {$k <= $grid_segments} {incr k} {
    lappend grid_tunes [expr {$tune_low + ($tune_high - $tune_low) * $k / $grid_segments}]
}
set grid_ends [slot_ends $seeded_slot [lrepeat $grid_segments $hold_tune]]
set grid_deck [file join $dir slope.cir]
seeded_deck $grid_deck "vco bench: tuning slope at band code $band" \
    [lrepeat [llength $grid_tunes] $band] [lrepeat [llength $grid_tunes] [trim_of $band]] \
    $grid_tunes $grid_ends {} {} \
    [list "v(xvco.tail)=[dict get $tails $band $tune_low]"]
set grid_run [deck_start $grid_deck]

# ---------------------------------------------------------------- lv rating

# vtune reaches both rails during acquisition. A section's gate-to-channel DC
# voltage is linear in vtune and largest at a rail, so the rails are read.
# Each rail is read at the code of the largest settled swing at the nearer
# window end, seeded with that code's tail average, and the peaks are taken over
# the settled read alone. The two decks run one after the other beside the slope
# deck, so the bench still runs at most two decks at once.
set lv_from  [format %.5e [expr {$seed_slot - $read_span}]]
set lv_to    [format %.5e $seed_slot]
set lv_saves [ratings::nets $lv_pairs]
set lv_lines [ratings::measures $lv_pairs lv $lv_from $lv_to]
set lv_logs  {}
set lv_codes {}
foreach rail {low high} tune $rail_tunes end [list $tune_low $tune_high] {
    set code ""
    set largest 0.0
    foreach candidate [lsort -integer [dict keys $swings]] {
        if {[dict get $swings $candidate $end] > $largest} {
            set largest [dict get $swings $candidate $end]
            set code $candidate
        }
    }
    set deck [file join $dir rail_$rail.cir]
    seeded_deck $deck "vco bench: lv terminal pairs at vtune [format %.2f $tune]" \
        [list $code] [list [trim_of $code]] [list $tune] [list $seed_slot] $lv_saves $lv_lines \
        [list "v(xvco.tail)=[dict get $tails $code $end]"]
    lappend lv_logs [list $deck [deck_run $deck]]
    lappend lv_codes $code
}

# ---------------------------------------------------------------- common-mode resonance

set trim [trim_of $band]
set deck [file join $dir common.cir]
set fh [open $deck w]
bench::preamble $fh "vco bench: common-mode resonance of calibration pairs" {vco}
puts $fh ".param code_cd=$band code_cc=0 code_ct=$trim tune=$tune_low"
puts $fh "vdd    vdd   0  dc $vdd"
puts $fh "vbst   vboost 0 dc $vboost"
puts $fh "vtune  vtune 0  dc {tune}"
code_drivers $fh $drive
vco_instance $fh
puts $fh "icmp   0  outp  dc 0 ac 1"
puts $fh "icmn   0  outn  dc 0 ac 1"
puts $fh ".nodeset v(outp)=$vdd v(outn)=$vdd"
puts $fh ".control"
set scans {}
foreach pair {0 7} {
    foreach {end tune} [list low $tune_low high $tune_high] {
        lappend scans [list pair${pair}_$end [expr {$band - $pair}] [expr {2 * $pair}] $trim $tune]
    }
}
for {set t 0} {$t < 8} {incr t} {
    lappend scans [list trim$t $band 0 $t $tune_mid]
}
foreach scan $scans {
    lassign $scan name cd cc ct tune
    puts $fh "alterparam code_cd=$cd"
    puts $fh "alterparam code_cc=$cc"
    puts $fh "alterparam code_ct=$ct"
    puts $fh "alterparam tune=$tune"
    puts $fh "reset"
    puts $fh "ac lin 401 6e9 16e9"
    puts $fh "let x = imag(v(outp))"
    puts $fh "meas ac f_$name when x=0 fall=1"
    puts $fh "echo \"cm_$name \$&f_$name\""
}
puts $fh ".endc"
puts $fh ".end"
close $fh
set common_log [deck_run $deck]

proc resonance {log name} {
    if {![regexp -line "^cm_$name (\\S+)$" $log -> value] || ![string is double -strict $value]} {
        error "no common-mode resonance found for $name"
    }
    return $value
}
set run_cm "ac, common-mode current into both drains, band code $band, bCT $trim from the trim table, vboost held at [format %.3f $vboost] V"
set bracket 1
foreach end {low high} tune [list $tune_low $tune_high] {
    set f0 [resonance $common_log pair0_$end]
    set f7 [resonance $common_log pair7_$end]
    bench::figure f_cm_pair0_${end}_ghz [expr {$f0 * 1e-9}] {%.3f} "$run_cm, vtune [format %.2f $tune]"
    bench::figure f_cm_pair7_${end}_ghz [expr {$f7 * 1e-9}] {%.3f} "$run_cm, vtune [format %.2f $tune]"
    if {!($f0 > 2 * $carrier && $f7 < 2 * $carrier)} { set bracket 0 }
}
bench::figure cm_bracket $bracket {%d} "$run_cm, pairs 0 and 7 against twice the 5.0 GHz carrier at both window ends"


# ---------------------------------------------------------------- tank budget

# Each block sits on its own pair of series sources at the band code of the
# carrier, so the current of each source gives that block's share per side.
set deck [file join $dir budget.cir]
set fh [open $deck w]
bench::preamble $fh "vco bench: tank capacitance by block"
puts $fh ".param sign=-1 code_cd=$band code_cc=0 code_ct=$trim"
puts $fh "vdd    vdd    0  dc $vdd"
puts $fh "vbst   vboost 0  dc $vboost"
puts $fh "vtune  vtune  0  dc $tune_mid"
puts $fh "vp     p      0  dc $vdd ac 1"
puts $fh "vn     n      0  dc $vdd ac {sign}"
puts $fh "iib    vdd    ib  dc 80u"
puts $fh "iibd   vdd    ibd dc 20u"
code_drivers $fh $drive
set blocks {
    core     "tail ib 0 vco_core"
    varactor "vtune vdd 0 varactor"
    bank_cd  "bcd5 bcd4 bcd3 bcd2 bcd1 bcd0 vboost vdd 0 bank_cd"
    bank_cc  "bcc3 bcc2 bcc1 bcc0 vboost vdd 0 bank_cc"
    bank_ct  "bct2 bct1 bct0 vboost vdd 0 bank_ct"
    div_cml  "divp divn ibd vdd 0 div_cml"
}
foreach {block rest_ports} $blocks {
    puts $fh "vp_$block p p_$block 0"
    puts $fh "vn_$block n n_$block 0"
    puts $fh "x_$block p_$block n_$block $rest_ports"
}
puts $fh ".control"
puts $fh "let w = 2*pi*5e9"
foreach {mode sign} {dm -1 cm 1} {
    puts $fh "alterparam sign=$sign"
    puts $fh "reset"
    puts $fh "ac lin 1 5e9 5e9"
    foreach {block rest_ports} $blocks {
        puts $fh "let c = imag(vp_$block#branch)/w*1e15"
        puts $fh "echo \"budget_${block}_$mode = \$&c\""
    }
}
puts $fh ".endc"
puts $fh ".end"
close $fh
set log [deck_run $deck]
set run_budget "ac at 5 GHz, each block on its own sources, band code $band, bCT $trim, bCC 0, vtune [format %.2f $tune_mid]"
foreach {block rest_ports} $blocks {
    set dm [bench::measure $log budget_${block}_dm]
    set cm [bench::measure $log budget_${block}_cm]
    bench::figure budget_${block}_cc_ff $cm {%.1f} "$run_budget, common-mode share per side"
    bench::figure budget_${block}_cd_ff [expr {$dm - $cm}] {%.1f} "$run_budget, differential share per side"
}

# ---------------------------------------------------------------- lv rating figures

set lv_peak 0.0
foreach rail {low high} tune $rail_tunes code $lv_codes run $lv_logs {
    lassign $run deck log
    lassign [settled_reads $deck $log [list $seed_slot]] reads rail_swings rail_drift
    lassign [dict get [ratings::worst $log $lv_pairs lv] lv] peak where
    set run_rail "seeded transient at band code $code, $trim_text, vtune [format %.2f $tune] V, one slot of [format %.0f [expr {$seed_slot * 1e9}]] ns read over its last [format %.0f [expr {$read_span * 1e9}]] ns and settled (drift [format %.3f [expr {$rail_drift * 1e-6}]] MHz, [format %.4f [expr {[lindex $reads 0] * 1e-9}]] GHz, swing [format %.3f [lindex $rail_swings 0]] V above vdd), largest over [llength $lv_pairs] lv terminal pairs of the oscillator and its div_cml load, at $where"
    bench::figure lv_peak_${rail}_v $peak {%.3f} $run_rail
    if {$peak > $lv_peak} {
        set lv_peak $peak
        set lv_where "$where, vtune [format %.2f $tune] V, band code $code"
    }
}
bench::figure lv_peak_v $lv_peak {%.3f} "settled seeded reads with vtune at 0 V and at vdd, largest over every lv terminal pair of the oscillator and its div_cml load, at $lv_where"

# ---------------------------------------------------------------- tuning slope figures

set log [deck_finish $grid_run]
lassign [settled_reads $grid_deck $log $grid_ends] grid_reads grid_swings grid_drift
set curve [file join $dir slope.csv]
set fh [open $curve w]
puts $fh "vtune_v,frequency_hz,swing_v"
foreach tune $grid_tunes frequency $grid_reads swing $grid_swings {
    puts $fh "[format %.4f $tune],$frequency,[format %.4f $swing]"
}
close $fh
set slopes {}
foreach a [lrange $grid_tunes 0 end-1] b [lrange $grid_tunes 1 end] fa [lrange $grid_reads 0 end-1] fb [lrange $grid_reads 1 end] {
    lappend slopes [expr {($fb - $fa) / ($b - $a)}]
}
set least    [tcl::mathfunc::min {*}$slopes]
set greatest [tcl::mathfunc::max {*}$slopes]
if {$least <= 0} {
    error "frequency does not rise with vtune over the whole window at band code $band"
}
set middle [expr {([lindex $grid_reads [expr {$grid_segments / 2 + 1}]] - [lindex $grid_reads [expr {$grid_segments / 2 - 1}]]) / ([lindex $grid_tunes [expr {$grid_segments / 2 + 1}]] - [lindex $grid_tunes [expr {$grid_segments / 2 - 1}]])}]
set run_grid "seeded transient at band code $band, vtune $tune_low to [format %.2f $tune_high] V in $grid_segments equal segments, each read over the last [format %.0f [expr {$read_span * 1e9}]] ns of its slot and settled (largest drift [format %.3f [expr {$grid_drift * 1e-6}]] MHz), bCC 0, bCT [trim_of $band]"
bench::figure kvco_mid_mhz_per_v      [expr {$middle * 1e-6}]   {%.1f} "$run_grid, over the two middle segments"
bench::figure kvco_least_mhz_per_v    [expr {$least * 1e-6}]    {%.1f} "$run_grid, least segment"
bench::figure kvco_greatest_mhz_per_v [expr {$greatest * 1e-6}] {%.1f} "$run_grid, greatest segment"
bench::figure slope_spread            [expr {$greatest / $least}] {%.3f} "$run_grid, greatest over least segment slope"

# best trim at this corner: pairs 0 and 7 centred on twice the carrier, with
# the span from pair 0 to pair 7 taken at the table's trim
set span [expr {[resonance $common_log pair0_low] / [resonance $common_log pair7_low]}]
set trim_best -1
set best 1e99
for {set t 0} {$t < 8} {incr t} {
    set f0 [resonance $common_log trim$t]
    set centre [expr {$f0 / sqrt($span)}]
    if {abs(log($centre / (2 * $carrier))) < $best} {
        set best [expr {abs(log($centre / (2 * $carrier)))}]
        set trim_best $t
    }
}
bench::figure ct_best $trim_best {%d} "ac at vtune [format %.2f $tune_mid], bCT 0 to 7 at pair 0 of band code $band, span to pair 7 from the table's trim"

# ---------------------------------------------------------------- CPU time

set cpu_total 0.0
dict for {name seconds} $cpu_used {
    bench::figure cpu_${name}_s $seconds {%.1f} "CPU time of the $name deck"
    set cpu_total [expr {$cpu_total + $seconds}]
}
bench::figure cpu_s $cpu_total {%.1f} "CPU time of every deck of the bench"
