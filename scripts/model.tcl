# ----------------------------------------------------------------------------
# model.tcl  loop inputs, phase-domain model and transistor loop
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib loop_decks.tcl]
source [file join [file dirname [info script]] lib group.tcl]
source [file join [file dirname [info script]] lib presets.tcl]

set mode [lindex $argv 0]
if {$mode ni {"" loop} || [llength $argv] > 1} {
    puts stderr "usage: tclsh scripts/model.tcl \[loop\]"
    exit 2
}

# The loop bench's chain of decks is the longest of the sign-off run, so its
# decks take a freed core slot first (scripts/lib/slot).
if {$mode eq "loop"} {
    set env(HULLCLOCK_SLOT_CLASS) 0
}

# The model bench and the loop bench run the same decks for the loop's inputs
# at each corner, each of which runs once in a sign-off run (scripts/lib/bench.tcl).
set bench::shared 1

set root    $bench::root
set dir     [bench::dir]
set vdd     [bench::corner vdd]
set corner  [bench::corner corner]
set temp    [bench::corner temp]
set fref    $loop::fref
set ratio   $loop::ratio
set period  [expr {1.0 / $fref}]
set carrier [expr {$ratio * $fref}]
set half    [expr {0.5 * $vdd}]
set cpu_start [bench::cpu_seconds]

# ---------------------------------------------------------------- settings

# codes and preset
# The band search runs with bank_cc at 0 and bank_ct at the logic's reset trim
# entry, so the band code and the runs use calibration pair 0 with that trim.
set bcc_code     0
set bct_code     1
set dac_code     48
set probe_code   32
set step_guess   15e6
set band_least   8
set band_most    63

# pump window and tuning curve
set window_low   0.3
set window_high  [expr {$vdd - 0.3}]
set curve_points 6

# oscillator reads
set kick         0.01
set read_span    4.2e-9
set cold_stop    20e-9
set band_stop    8e-9
set curve_stop   6.5e-9

# whole IP: start vtune by secant
set secant_stop  9.2e-9
set secant_store 0.2e-9
set secant_goal  0.2e6
set secant_decks 10

# transistor runs
# A base run drifting by the row's 10 ps then moves the agreement figure by
# at most 5 % of the step.
set phase_step   200e-12
set cycles       10
# A difference of the two runs is judged only on a base run that drifts less
# than this over its ten cycles, the limit of the base drift row.
set base_drift_limit 10e-12

# settling run
set settle_step    50e-12
set settle_error   200e-12
set settle_window  3e-12
set settle_spread  5e-12
set settle_tries   3


proc run_name {key} {
    return [dict get {
        inputs      "oscillator group, pump and filter at the corner, settled reads"
        model       "phase-domain model fed by this bench's loop inputs"
        settle      "settling run: transistor pfd, cp, lf; fitted oscillator and dividers"
        transistor  "transistor run: whole IP on transistors, started in lock"
    } $key]
}

proc value {log name} {
    return [bench::measure $log $name]
}

# ---------------------------------------------------------------- logic constants

# pump code that the logic's reset table gives a band, entry bCD[5:3]
proc pump_code {band} {
    if {$band < 8 || $band > 63} {
        error "band code $band has no pump table entry"
    }
    return [lindex [presets::pump_table $::root] [expr {($band - 8) / 7}]]
}

# ---------------------------------------------------------------- circuit ports

proc ports {subckt} {
    return [lindex [dict get [loop::read_subckts] $subckt] 0]
}

set width_icp [group::bus_width hullclock icp]
set width_dac [group::bus_width hullclock code]

# ---------------------------------------------------------------- gate supply

# The gate supply's state at a whole number of reference periods seeds the
# first oscillator decks, which start 1 ns ahead of a reference edge.
set gate_nets [concat {vboost lclk lclkb} [loop::internal_nets boost xboost] [loop::internal_nets div_tspc xlogic]]
set gate_at   [expr {1e-9 + $period * floor((0.5e-6 - 1e-9) / $period) - 1e-9}]
set lines [loop::head "loop inputs: gate supply" {}]
lappend lines {*}[loop::supplies $vdd]
lappend lines {*}[loop::gate_supply $vdd]
lappend lines [loop::level en 1]
lappend lines ".ic v(vboost)=[expr {2 * $vdd - 0.02}] v(xboost.vpump)=[expr {2 * $vdd - 0.01}]"
lappend lines {*}[loop::transient gate_supply 0.5e-6 0.3e-6 $gate_nets [list \
    "meas tran vboost_late avg v(vboost) from=0.4u to=0.5u" \
    "meas tran vboost_early avg v(vboost) from=0.3u to=0.4u"] 100p]
set log [loop::simulate gate_supply $lines]
set vboost [value $log vboost_late]
if {abs($vboost - [value $log vboost_early]) > 0.01} {
    error "the gate supply has not settled: [value $log vboost_early] V then $vboost V"
}
set gate_state [bench::parse [bench::python state [file join $dir gate_supply.txt] --at $gate_at]]
dict set gate_state reference_next 1e-9

# ---------------------------------------------------------------- oscillator group

# The group's decks, states and seeds come from lib/group.tcl. loop.tcl takes
# code_levels, group_end and group_couplings under these names.
group::setup [dict create title "loop inputs" vdd $vdd bcc_code $bcc_code bct_code $bct_code \
                  read_span $read_span more_stop $band_stop followers shares]
interp alias {} code_levels {} group::code_levels
interp alias {} group_end {} group::end
set group_couplings $group::couplings

# ---------------------------------------------------------------- band search

# One probe at the logic's reset band starts cold from a small kick; every
# later deck starts from the settled state of the probe or of an earlier deck.
set cold [group::cold $gate_state $kick]
group::batch [list probe_$probe_code [group::deck probe_$probe_code $probe_code $half $cold_stop $cold]]
set band_freq [dict create]
set band_deck [dict create]
dict set band_freq $probe_code [group::frequency probe_$probe_code]
dict set band_deck $probe_code probe_$probe_code

# One over f squared is close to linear in the bank capacitance, so the band
# is placed between the two reads that bracket the carrier, or beyond the
# reads nearest it. The first estimate from the probe alone takes a guessed
# step, and the reads of its neighbours then correct it.
proc band_estimate {} {
    global band_freq carrier band_least band_most step_guess
    set pairs [lsort -real -index 0 [lmap {code frequency} $band_freq {list $code $frequency}]]
    if {[llength $pairs] == 1} {
        lassign [lindex $pairs 0] code frequency
        return [expr {max($band_least, min($band_most, round($code + ($frequency - $carrier) / $step_guess)))}]
    }
    lassign [lindex $pairs 0] code_a f_a
    lassign [lindex $pairs end] code_b f_b
    foreach low [lrange $pairs 0 end-1] high [lrange $pairs 1 end] {
        if {([lindex $low 1] - $carrier) * ([lindex $high 1] - $carrier) <= 0} {
            lassign $low code_a f_a
            lassign $high code_b f_b
        }
    }
    set x [expr {(1.0 / $carrier ** 2 - 1.0 / $f_a ** 2) / (1.0 / $f_b ** 2 - 1.0 / $f_a ** 2)}]
    return [expr {max($band_least, min($band_most, round($code_a + ($code_b - $code_a) * $x)))}]
}

# nearest measured code for seeding
proc nearest_code {codes code} {
    set best [lindex $codes 0]
    foreach other $codes {
        if {abs($other - $code) < abs($best - $code)} {
            set best $other
        }
    }
    return $best
}

# The codes next to the best one are read as well, which gives the step of one
# code there and shows whether a neighbour lies nearer the carrier.
set band [band_estimate]
for {set round 0} {$round < 5} {incr round} {
    set wanted {}
    foreach code [list [expr {$band - 1}] $band [expr {$band + 1}]] {
        if {$code >= $band_least && $code <= $band_most && ![dict exists $band_freq $code]} {
            lappend wanted $code
        }
    }
    if {![llength $wanted]} {
        break
    }
    set decks {}
    foreach code $wanted {
        set source [nearest_code [dict keys $band_deck] $code]
        lappend decks band_$code [group::deck band_$code $code $half $band_stop \
                                      [group::seed [group::end [dict get $band_deck $source]] $half 0]]
    }
    group::batch $decks
    foreach code $wanted {
        dict set band_freq $code [group::frequency band_$code]
        dict set band_deck $code band_$code
    }
    set best $band
    foreach code [dict keys $band_freq] {
        if {abs([dict get $band_freq $code] - $carrier) < abs([dict get $band_freq $best] - $carrier)} {
            set best $code
        }
    }
    set estimate [band_estimate]
    set band [expr {abs($estimate - $best) > 1 ? $estimate : $best}]
}
if {![dict exists $band_freq $band]} {
    error "the band search ended at code $band without reading it (codes read: [lsort -integer [dict keys $band_freq]])"
}
# The step is taken across both neighbours, or to the one neighbour at the end
# of the range. Whether the carrier is reached is judged on the tuning curve.
set neighbours {}
foreach code [list [expr {$band - 1}] [expr {$band + 1}]] {
    if {[dict exists $band_freq $code]} {
        lappend neighbours $code
    }
}
if {![llength $neighbours]} {
    error "band search ended at code $band without a neighbour read"
}
set f_band [dict get $band_freq $band]
set code_high [lindex [lsort -integer [concat $neighbours $band]] end]
set code_low  [lindex [lsort -integer [concat $neighbours $band]] 0]
set band_step [expr {abs([dict get $band_freq $code_low] - [dict get $band_freq $code_high]) / ($code_high - $code_low)}]

# ---------------------------------------------------------------- tuning curve

# Every point is seeded from the band's own read at the preset vtune, retuned
# to its vtune with the varactor gates moved along, so that all six decks run
# at once.
set tunes {}
set decks {}
for {set index 0} {$index < $curve_points} {incr index} {
    set vtune [expr {$window_low + ($window_high - $window_low) * $index / ($curve_points - 1)}]
    lappend tunes $vtune
    lappend decks curve_$index [group::deck curve_$index $band $vtune $curve_stop \
                                    [group::seed [group::end [dict get $band_deck $band]] $vtune 1]]
}
group::batch $decks
set curve_freq [dict create]
for {set index 0} {$index < $curve_points} {incr index} {
    dict set curve_freq $index [group::frequency curve_$index]
}
set curve {}
for {set index 0} {$index < $curve_points} {incr index} {
    lappend curve [lindex $tunes $index] [dict get $curve_freq $index]
}

# slopes between neighbouring points
set slopes {}
foreach {v0 f0} [lrange $curve 0 end-2] {v1 f1} [lrange $curve 2 end] {
    lappend slopes [expr {($f1 - $f0) / ($v1 - $v0)}]
}
foreach slope $slopes {
    if {$slope <= 0} {
        error "the tuning curve at band $band is not monotonic: [lmap {v f} $curve {format %.4f/%.5e $v $f}]"
    }
}
set kvco_least    [tcl::mathfunc::min {*}$slopes]
set kvco_greatest [tcl::mathfunc::max {*}$slopes]

# lock point: straight between points, slope from the parabola through the
# three points around it
proc curve_solve {curve frequency} {
    set index 0
    foreach {v0 f0} [lrange $curve 0 end-2] {v1 f1} [lrange $curve 2 end] {
        if {($f0 - $frequency) * ($f1 - $frequency) <= 0} {
            return [list $index [expr {$v0 + ($v1 - $v0) * ($frequency - $f0) / ($f1 - $f0)}]]
        }
        incr index
    }
    return ""
}

proc curve_slope {curve segment vtune} {
    set count [expr {[llength $curve] / 2}]
    set first [expr {max(0, min($count - 3, $segment))}]
    lassign [lrange $curve [expr {2 * $first}] [expr {2 * $first + 5}]] x0 y0 x1 y1 x2 y2
    # derivative of the Lagrange parabola
    return [expr {$y0 * (2 * $vtune - $x1 - $x2) / (($x0 - $x1) * ($x0 - $x2)) +
                  $y1 * (2 * $vtune - $x0 - $x2) / (($x1 - $x0) * ($x1 - $x2)) +
                  $y2 * (2 * $vtune - $x0 - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
}

set solved [curve_solve $curve $carrier]
if {$solved eq ""} {
    error "band $band does not reach [expr {$carrier * 1e-9}] GHz inside the pump window: [lmap {v f} $curve {format %.3f/%.5e $v $f}]"
}
lassign $solved segment vtune_curve
set kvco_lock [curve_slope $curve $segment $vtune_curve]
if {$kvco_lock <= 0} {
    error "the tuning curve's slope at [format %.4f $vtune_curve] V is not positive"
}

# ---------------------------------------------------------------- pump and filter

set icp_code [pump_code $band]
set icp_pins [loop::levels icp $width_icp $icp_code]

# one pump pushing up and one pulling down, vtune held at the lock point of the curve
set lines [loop::head "loop inputs: pump current" {}]
lappend lines {*}[loop::supplies $vdd]
lappend lines \
    "xcpu  vdd  0  hi  lo  lo  hi  [loop::bus icp $width_icp]  lo  hi  vtu  cp" \
    "xcpd  vdd  0  lo  hi  hi  lo  [loop::bus icp $width_icp]  lo  hi  vtd  cp" \
    "vtu   vtu  0  [format %.5f $vtune_curve]" \
    "vtd   vtd  0  [format %.5f $vtune_curve]" \
    "xd_hi  hi  0    drv  0  sg13g2_inv_1" \
    "xd_lo  lo  drv  drv  0  sg13g2_inv_1"
lappend lines {*}$icp_pins
lappend lines \
    ".control" \
    "op" \
    "let pump_up = vtu#branch" \
    "let pump_down = -vtd#branch" \
    "print pump_up pump_down" \
    "rusage time" \
    ".endc" \
    ".end"
set decks [list pump_current $lines]

# impedance at vtune: lf, the idle pump, the varactor and the monitor together, then each alone
# Every load of the IP's vtune belongs to the filter, so the model's R1, C1 and
# C2 are fitted on all of them at once. The varactor's tank nodes sit at their
# DC level, vdd. The monitor is enabled with its clock held low, as between
# two decisions. The sweep stops at 30 MHz, about ten times the crossover,
# because above 10 MHz the varactor's share falls away behind its 6 kOhm gate
# feed, where the loop gain is already below -20 dB.
set loads [dict create \
    all       [list "xlf_all  t_all  0  lf" \
                    "xcp_all  vdd  0  lo  hi  lo  hi  [loop::bus icp $width_icp]  lo  hi  t_all  cp" \
                    "xvar_all  vdd  vdd  t_all  vdd  0  varactor" \
                    "xmon_all  t_all  lo  hi  mon_high_all  mon_low_all  vdd  0  vtune_mon" \
                    "cw_all  t_all  0  2f"] \
    lf        [list "xlf_lf  t_lf  0  lf"] \
    pump      [list "xcp_pump  vdd  0  lo  hi  lo  hi  [loop::bus icp $width_icp]  lo  hi  t_pump  cp"] \
    varactor  [list "xvar_varactor  vdd  vdd  t_varactor  vdd  0  varactor"] \
    monitor   [list "xmon_monitor  t_monitor  lo  hi  mon_high_monitor  mon_low_monitor  vdd  0  vtune_mon"]]
set lines [loop::head "loop inputs: impedance at vtune" {}]
lappend lines {*}[loop::supplies $vdd]
lappend lines \
    "xd_hi  hi  0    drv  0  sg13g2_inv_1" \
    "xd_lo  lo  drv  drv  0  sg13g2_inv_1"
lappend lines {*}$icp_pins
dict for {name load} $loads {
    lappend lines "vt_$name  t_$name  0  dc [format %.5f $vtune_curve] ac 1" {*}$load
}
lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "ac dec 20 10k 30meg"
dict for {name load} $loads {
    lappend lines \
        "let z_$name = -1 / vt_$name#branch" \
        "let zre = real(z_$name)" \
        "let zim = imag(z_$name)" \
        "wrdata vtune_$name.txt zre zim"
}
lappend lines "rusage time" ".endc" ".end"
lappend decks vtune_loads $lines

# charge against offset of the detector and pump, one offset a reference cycle
# Reference and feedback come through 50 ohm with 100 ps edges, and vtune is
# held at the lock point. The first cycle only brings the pump to its state
# in lock. Offsets rise in size, so each pulse follows a smaller one.
# The step is held at 5 ps. With the 50 ps step and tight truncation bound of
# the pfd_cp bench's charge decks the slope within 10 ps read 10 % high at tt,
# and with a 10 ps step 1.6 % high, against runs with 2.5 and 5 ps steps
# forced around every edge.
# The sampled-data step takes each pulse's charge from this curve, so it
# reaches past the loop bench's 200 ps step.
set offsets     {0 0 5e-12 -5e-12 10e-12 -10e-12 20e-12 -20e-12 50e-12 -50e-12 100e-12 -100e-12
                 200e-12 -200e-12 300e-12 -300e-12}
set first_edge  1e-9
proc edge_source {name net crossings} {
    global vdd period
    set points "0 0"
    foreach crossing $crossings {
        set rise [expr {$crossing - 50e-12}]
        set fall [expr {$rise + 0.5 * $period}]
        foreach {time value} [list $rise 0 [expr {$rise + 100e-12}] $vdd $fall $vdd [expr {$fall + 100e-12}] 0] {
            append points " [format %.9e $time] $value"
        }
    }
    return [list "v$name  ${net}_source  0  pwl($points)" "r$name  ${net}_source  $net  50"]
}
set ref_edges {}
set fb_edges  {}
set windows   {}
for {set cycle 0} {$cycle < [llength $offsets]} {incr cycle} {
    set edge [expr {$first_edge + $cycle * $period}]
    lappend ref_edges $edge
    lappend fb_edges  [expr {$edge + [lindex $offsets $cycle]}]
    lappend windows   [expr {$edge - 0.5e-9}] [expr {$edge + $period - 0.5e-9}]
}
set lines [loop::head "loop inputs: detector and pump charge against offset" {}]
lappend lines {*}[loop::supplies $vdd]
lappend lines {*}[edge_source ref ref $ref_edges]
lappend lines {*}[edge_source fb fb $fb_edges]
lappend lines \
    "xpfd    vdd  0  ref  fb  up  upb  dn  dnb  lk  lkfb  pfd" \
    "xcp     vdd  0  up  upb  dn  dnb  [loop::bus icp $width_icp]  lo  hi  out  cp" \
    "vprobe  out  vtune  0" \
    "vhold   vtune  0  [format %.5f $vtune_curve]" \
    "xd_hi  hi  0    drv  0  sg13g2_inv_1" \
    "xd_lo  lo  drv  drv  0  sg13g2_inv_1" \
    ".ic v(xpfd.xup.n2)=$vdd v(xpfd.xdn.n2)=$vdd"
lappend lines {*}$icp_pins
lappend lines \
    ".control" \
    "save i(vprobe)" \
    "tran 1p [format %.6e [expr {[lindex $windows end] + 50e-12}]] 0 5p" \
    "let running = integ(i(vprobe))"
set names {}
foreach {from to} $windows {
    set name charge_[llength $names]
    lappend names $name
    lappend lines \
        "meas tran ${name}_from find running at=[format %.9e $from]" \
        "meas tran ${name}_to find running at=[format %.9e $to]" \
        "let $name = ${name}_to - ${name}_from"
}
lappend lines "print [join $names { }] > [file join $dir detector_charges.txt]" "rusage time" ".endc" ".end"
file delete [file join $dir detector_charges.txt]
lappend decks detector $lines

set log [lindex [loop::batch $decks] 0]
set pump_up   [value $log pump_up]
set pump_down [value $log pump_down]
if {$pump_up <= 0 || $pump_down <= 0} {
    error "the pump at code $icp_code gives up [format %.3e $pump_up] A and down [format %.3e $pump_down] A"
}
set icp_a [expr {0.5 * ($pump_up + $pump_down)}]

# filter fitted on every load, each load's own capacitance at 1 MHz
set filter [bench::parse [bench::python filter [file join $dir vtune_all.txt]]]
set r1 [dict get $filter r1_ohm]
set c1 [dict get $filter c1_f]
set c2 [dict get $filter c2_f]
set c2_lf [dict get [bench::parse [bench::python filter [file join $dir vtune_lf.txt]]] c2_f]
foreach name {pump varactor monitor} {
    set c_$name [dict get [bench::parse [bench::python capacitance [file join $dir vtune_$name.txt] --at 1e6]] capacitance_f]
}

# small-signal slope of the net charge against the feedback's lag
set path [file join $dir detector_charges.txt]
if {![file exists $path]} {
    error "the detector deck wrote no charges ($path)"
}
set fh [open $path]
set text [read $fh]
close $fh
set charges {}
foreach name $names {
    lappend charges [bench::measure $text $name]
}
set kpd_curve {}
set fh [open [file join $dir detector.txt] w]
puts $fh "offset charge"
foreach offset [lrange $offsets 1 end] charge [lrange $charges 1 end] {
    puts $fh "[format %.6e $offset] [format %.6e $charge]"
    lappend kpd_curve $offset $charge
}
close $fh
set detector [bench::parse [bench::python detector [file join $dir detector.txt]]]
set kpd_a [dict get $detector kpd_a]
set charge_zero [dict get $detector charge_zero_c]

# ---------------------------------------------------------------- loop inputs

proc json_list {values} {
    return "\[[join $values {, }]\]"
}

set runs [dict create \
    band_code    "settled oscillator group at vtune [format %.3f $half] V, codes [join [lsort -integer [dict keys $band_freq]] {, }]" \
    band_step_hz "settled oscillator group, codes $code_low and $code_high at vtune [format %.3f $half] V" \
    icp_a        "operating point of two pumps at code $icp_code, vtune held at [format %.4f $vtune_curve] V" \
    r1_ohm       "AC run at vtune [format %.4f $vtune_curve] V of lf, the idle pump at code $icp_code, the varactor and the enabled monitor, 10 kHz to 30 MHz, least-squares fit" \
    kpd_a        "transient of pfd and pump at code $icp_code, vtune held at [format %.4f $vtune_curve] V, net charge over one reference cycle at each offset, slope within +-10 ps" \
    curve        "settled oscillator group at band $band, $curve_points points over the window" \
    vtune_lock_v "tuning curve of the oscillator group, 5.0 GHz crossing" \
    kvco_lock_hz_per_v "parabola through the three curve points around the lock point" \
    kvco_least_hz_per_v "slopes between neighbouring curve points"]

proc write_inputs {vtune_lock vtune_run} {
    global dir corner vdd temp fref ratio band band_step bcc_code bct_code icp_code icp_a
    global r1 c1 c2 window_low window_high kvco_lock kvco_least kvco_greatest curve runs kpd_a kpd_curve
    set pairs [lmap {v f} $curve {json_list [list [format %.5f $v] [format %.6e $f]]}]
    set charge_pairs [lmap {x q} $kpd_curve {json_list [list [format %.3e $x] [format %.6e $q]]}]
    set run_items [lmap {key text} $runs {format {"%s": "%s"} $key $text}]
    set fields [list \
        "\"corner\": \"$corner\"" \
        "\"vdd_v\": $vdd" \
        "\"temp_c\": $temp" \
        "\"fref_hz\": [format %.6e $fref]" \
        "\"ratio\": $ratio" \
        "\"band_code\": $band" \
        "\"band_step_hz\": [format %.6e $band_step]" \
        "\"bcc_code\": $bcc_code" \
        "\"bct_code\": $bct_code" \
        "\"icp_code\": $icp_code" \
        "\"icp_a\": [format %.6e $icp_a]" \
        "\"kpd_a\": [format %.6e $kpd_a]" \
        "\"kpd_curve\": [json_list $charge_pairs]" \
        "\"r1_ohm\": [format %.6e $r1]" \
        "\"c1_f\": [format %.6e $c1]" \
        "\"c2_f\": [format %.6e $c2]" \
        "\"vtune_lock_v\": [format %.5f $vtune_lock]" \
        "\"window_v\": [json_list [list $window_low [format %.4f $window_high]]]" \
        "\"kvco_lock_hz_per_v\": [format %.6e $kvco_lock]" \
        "\"kvco_least_hz_per_v\": [format %.6e $kvco_least]" \
        "\"kvco_greatest_hz_per_v\": [format %.6e $kvco_greatest]" \
        "\"curve\": [json_list $pairs]" \
        "\"runs\": {[join $run_items {, }]}"]
    set fh [open [file join $dir loop_inputs.json] w]
    puts $fh "{\n  [join $fields ",\n  "]\n}"
    close $fh
    return [file join $dir loop_inputs.json]
}

set inputs [write_inputs $vtune_curve $vtune_curve]

bench::figure band_code             $band                              %d    [run_name inputs]
bench::figure band_frequency_ghz    [expr {$f_band * 1e-9}]            %.4f  [run_name inputs]
bench::figure band_step_mhz         [expr {$band_step * 1e-6}]         %.2f  [run_name inputs]
bench::figure vtune_lock_v          $vtune_curve                       %.4f  [run_name inputs]
bench::figure kvco_lock_mhz_per_v   [expr {$kvco_lock * 1e-6}]         %.1f  [run_name inputs]
bench::figure kvco_least_mhz_per_v  [expr {$kvco_least * 1e-6}]        %.1f  [run_name inputs]
bench::figure kvco_greatest_mhz_per_v [expr {$kvco_greatest * 1e-6}]   %.1f  [run_name inputs]
bench::figure icp_code              $icp_code                          %d    [run_name inputs]
bench::figure icp_ua                [expr {$icp_a * 1e6}]              %.1f  [run_name inputs]
bench::figure pump_mismatch_pct     [expr {100.0 * ($pump_up - $pump_down) / $icp_a}] %.2f [run_name inputs]
bench::figure kpd_ua                [expr {$kpd_a * 1e6}]              %.1f  [run_name inputs]
bench::figure kpd_over_icp          [expr {$kpd_a / $icp_a}]           %.4f  [run_name inputs]
bench::figure charge_zero_fc        [expr {$charge_zero * 1e15}]       %.3f  [run_name inputs]
foreach {offset charge} $kpd_curve {
    if {$offset == 0} {
        set name charge_aligned_fc
    } else {
        set name charge_[expr {$offset < 0 ? "lead" : "lag"}]_[expr {round(abs($offset) * 1e12)}]ps_fc
    }
    bench::figure $name [expr {$charge * 1e15}] %.3f [run_name inputs]
}
bench::figure r1_kohm               [expr {$r1 * 1e-3}]                %.3f  [run_name inputs]
bench::figure c1_pf                 [expr {$c1 * 1e12}]                %.3f  [run_name inputs]
bench::figure c2_pf                 [expr {$c2 * 1e12}]                %.4f  [run_name inputs]
bench::figure c2_lf_pf              [expr {$c2_lf * 1e12}]             %.4f  [run_name inputs]
bench::figure c_pump_pf             [expr {$c_pump * 1e12}]            %.4f  [run_name inputs]
bench::figure c_varactor_pf         [expr {$c_varactor * 1e12}]        %.4f  [run_name inputs]
bench::figure c_monitor_pf          [expr {$c_monitor * 1e12}]         %.4f  [run_name inputs]

# ---------------------------------------------------------------- model

set model_library [file join $root scripts lib model_decks.tcl]
if {![file exists $model_library]} {
    error "$model_library is missing: the model's decks and figures come with the phase-domain model"
}
source $model_library

# figures of the model, each with the run that the model names for it
proc model_lines {text} {
    set figures {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*(?:\((.*)\))?\s*$} $line -> name number run] ||
            ![string is double -strict $number]} {
            error "the model printed a line that is not a figure: $line"
        }
        if {$run eq ""} {
            set run [run_name model]
        }
        lappend figures [list $name $number $run]
    }
    return $figures
}

proc model_figures {jsons {verb figures}} {
    foreach figure [model_lines [model::python $verb {*}$jsons]] {
        bench::figure {*}[lrange $figure 0 1] %s [lindex $figure 2]
    }
}

# The loop bench compares the transistors with the model's step response,
# which takes the loop inputs alone, so only the model bench runs the noise
# and timing decks.
if {$mode eq ""} {
    set model_jsons [model::finish [model::start $inputs]]
    model_figures [concat [list $inputs] $model_jsons]
    model_figures [concat [list $inputs] $model_jsons] tracking
    model_figures [concat [list $inputs] $model_jsons] supply
    dict for {name seconds} $loop::cpu_used {
        bench::figure cpu_${name}_s $seconds %.1f [bench::deck_run_text $name]
    }
    bench::figure cpu_s [expr {[bench::cpu_seconds] - $cpu_start}] %.1f "CPU time of the bench, every deck and measurement"
    exit 0
}

source [file join $root scripts loop.tcl]
