# ----------------------------------------------------------------------------
# pfd_cp.tcl  static phase error, reference spur and pump match
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib loop_decks.tcl]
source [file join [file dirname [info script]] lib group.tcl]
source [file join [file dirname [info script]] lib presets.tcl]

set dir     [bench::dir]
set vdd     [bench::corner vdd]
set process [bench::corner process]
set period  6.4e-9
set fref    [expr {1.0/$period}]
set start   0.8e-9
set seed    [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? $env(SIGNOFF_SEED) : ""}]
set sample  [expr {$seed eq "" ? "nominal" : "sample $seed"}]
set middle  [expr {$vdd/2}]
set window_low  0.3
set window_high [expr {$vdd - 0.3}]
set cpu_start [bench::cpu_seconds]

# pump code of the band that the whole IP locks in at each corner
set lock_band [dict get {tt 36 ss 24 ff 43} $process]
set code      [lindex [presets::pump_table $bench::root] [expr {($lock_band - 8)/7}]]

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

# ---------------------------------------------------------------- reference and fb
# The static phase error follows the reference's edge at the pin, so every
# deck builds the two drivers with which the row is read: the 50 ohm source
# with 100 ps edges straight to ref, and the same source through 50 ohm into
# sg13g2_inv_2 and sg13g2_inv_4. The path not in use is opened to 1 Tohm by
# alter, so one session reads both drivers on one draw of mismatch,
# where a second slice would draw a pump of its own.
set ref_drivers {source inverters}
set driver_text [dict create \
    source    "ref from 50 ohm with 100 ps edges" \
    inverters "ref through sg13g2_inv_2 and sg13g2_inv_4 from 50 ohm"]

proc reference_driver {fh tag} {
    global start period
    puts $fh "vref$tag       refsource$tag 0 pulse(0 {supply} [expr {$start + 0.2e-9}] 100p 100p [expr {$period/2 - 100e-12}] $period)"
    puts $fh "rsource$tag    refsource$tag ref$tag 50"
    puts $fh "rinput$tag     refsource$tag refinput$tag 50"
    puts $fh "xrefa$tag      refa$tag refinput$tag vdd 0 sg13g2_inv_2"
    puts $fh "xrefb$tag      refb$tag refa$tag vdd 0 sg13g2_inv_4"
    puts $fh "rinverters$tag refb$tag ref$tag 1e12"
}

proc driver_lines {tag driver} {
    set inverters [expr {$driver eq "inverters"}]
    return [list "alter rsource$tag = [expr {$inverters ? "1e12" : "50"}]" \
                 "alter rinverters$tag = [expr {$inverters ? "1e-3" : "1e12"}]"]
}

# Edges of the 312.5 MHz clock source, one fb cycle for each shift. The
# source falls at the reference source's rising edge plus the shift, and the
# kit inverter turns that into the rising clock edge on which xfb4 toggles.
proc clock_edges {shifts} {
    global start period vdd
    set quarter [expr {$period/4}]
    set edges [list 0 $vdd]
    for {set cycle 0} {$cycle < [llength $shifts]} {incr cycle} {
        set fall [expr {$start + 0.2e-9 + $cycle*$period + [lindex $shifts $cycle]}]
        foreach step {0 1 2 3} from [list $vdd 0 $vdd 0] to [list 0 $vdd 0 $vdd] {
            set at [expr {$fall + $step*$quarter}]
            lappend edges [format %.5e $at] $from [format %.5e [expr {$at + 100e-12}]] $to
        }
    }
    return $edges
}

# fb from the divider's last stage as in hullclock.sp: xfb4 clocked through a
# kit inverter, and loaded by the pfd, the count divider and the wire
# estimate. A high state holds fb low until the clock's first rising edge,
# which toggles it high.
proc fb_source {fh tag shifts} {
    global vdd
    puts $fh "vclock$tag  clocksource$tag 0 pwl([join [clock_edges $shifts] { }])"
    puts $fh "rclock$tag  clocksource$tag clockinput$tag 50"
    puts $fh "xclock$tag  clock$tag clockinput$tag vdd 0 sg13g2_inv_2"
    puts $fh "xfb4$tag    clock$tag last$tag lastb$tag vdd 0 div_tspc"
    puts $fh "xcount$tag  last$tag count$tag countb$tag vdd 0 div_tspc"
    puts $fh "xfbbuf$tag  fb$tag last$tag vdd 0 sg13g2_buf_4"
    puts $fh "cwfb$tag    fb$tag 0 3f"
    puts $fh "cwfq$tag    last$tag 0 1f"
    puts $fh ".ic v(xfb4$tag.state)=$vdd v(xcount$tag.state)=$vdd"
}

proc clock_line {tag shifts} {
    return "alter @vclock$tag\[pwl\] = \[ [join [clock_edges $shifts] { }] \]"
}

# ref and fb edge times at the pfd's pins, one pair of lines a cycle
proc offset_lines {read cycles} {
    global middle
    set lines {}
    foreach cycle $cycles {
        set rise [expr {$cycle + 1}]
        lappend lines "meas tran ref_${cycle}_$read when v(refs)=$middle rise=$rise" \
                      "meas tran fb_${cycle}_$read when v(fbs)=$middle rise=$rise" \
                      "let offset_${cycle}_$read = fb_${cycle}_$read - ref_${cycle}_$read"
    }
    return $lines
}

# A first offset more than 100 ps from where it was placed means that the
# divider started in the wrong phase or that fb has an earlier edge.
proc placed {offset target what} {
    if {abs($offset - $target) > 100e-12} {
        error "fb's first rising edge is [format %.1f [expr {$offset*1e12}]] ps from ref, placed at [format %.1f [expr {$target*1e12}]] ps ($what)"
    }
}

# one read of a point for each reference driver
proc point_reads {point} {
    global ref_drivers
    return [lmap driver $ref_drivers {string cat ${point}_ $driver}]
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
# same values again. Every static point and the spur deck therefore repeat one
# netlist with only vtune's start and the sources' edges changed.
# The pump's charge moves by several fC between a 20 ps and a 10 ps step, so
# the step is held at 50 ps and the truncation error bound tightened tenfold,
# which agrees with a 5 ps step within 0.1 ps of static error. The bound goes
# with the product of reltol and trtol, so reltol 1e-3 with trtol 0.7 takes
# the same steps as reltol 1e-4 with the default trtol while Newton stops
# earlier at each step.
# With tune "held", C1's node is driven by the source vzero in place of an
# initial condition, so one session can move vtune between transients.
# The operating point always falls back to gmin stepping, so the plain Newton
# attempt ahead of it is skipped (noopiter); the charges agree to every digit
# printed and each point saves about 2 CPU-s. A gmin step that has not
# converged in 15 iterations is retried with a smaller gmin change (itl2=15
# in place of 50), which about halves the iterations of the operating point.
proc slice_deck {deck title shifts tune} {
    global vdd
    set fh [open $deck w]
    bench::preamble $fh $title
    puts $fh ".param supply = {vdd}"
    puts $fh "vdd vdd 0 {supply}"
    drivers $fh
    reference_driver $fh s
    fb_source $fh s $shifts
    loop_slice $fh s
    if {$tune eq "held"} {
        puts $fh "vzero xlfs.zero 0 0"
        puts $fh ".ic v(xpfds.xup.n2)=$vdd v(xpfds.xdn.n2)=$vdd"
    } else {
        puts $fh ".ic v(xpfds.xup.n2)=$vdd v(xpfds.xdn.n2)=$vdd v(vtunes)=$tune v(xlfs.zero)=$tune"
    }
    puts $fh ".option method=trap reltol=1e-3 trtol=0.7 noopiter itl2=15"
    return $fh
}

# Net pump charge over a window, trapezoidal like the integrator itself.
# After each pump pulse the current into vtune rings from step to step (the
# trapezoidal rule's own ringing), and meas integ takes Simpson's rule
# wherever neighbouring steps are equal in width, so its charge moved by up
# to 1 fC with the largest step. The running integral from integ() is taken
# once a transient and read at both ends of each window.
proc charge_lines {windows} {
    set lines [list "let running = integ(i(vprobes))"]
    foreach {name from to} $windows {
        lappend lines "meas tran ${name}_from find running at=$from" \
                      "meas tran ${name}_to find running at=$to" \
                      "let $name = ${name}_to - ${name}_from"
    }
    return $lines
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

# ---------------------------------------------------------------- static error
# fb comes from the divider's last stage, not from a source, because the
# flip-flop's clock-to-output delay follows the slope of its clock edge.
# Net charge over the first two reference cycles, with fb at the lower offset
# of a pair in the first and at the upper one in the second, the clock
# source's edges moved between the two. Both offsets are measured at the
# pfd's pins. The flip-flops start cleared, as a held dn from the operating
# point would rail the dump node for tens of ns.
set windows [lmap cycle {0 1 2} {expr {$start + 0.2e-9 + $cycle*$period - 1e-9}}]

# clock source edge to fb at the pfd, and the two inverters' added delay of
# ref, as read on the nominal decks
set divider_delay  [dict get {tt 278e-12 ss 356e-12 ff 227e-12} $process]
set inverter_delay [dict get {tt 66e-12 ss 84e-12 ff 55e-12} $process]

# offset at the pfd less the clock source's shift, estimated; ref crosses
# vdd/2 halfway through its source's 100 ps edge
proc driver_lag {driver} {
    global divider_delay inverter_delay
    return [expr {$divider_delay - 50e-12 - ($driver eq "inverters" ? $inverter_delay : 0.0)}]
}

# at most four ngspice runs at once, the oldest waited for first; the CPU
# time of each run is counted as it is waited for
namespace eval pool {
    variable limit   4
    variable running [dict create]
    variable logs    [dict create]
    variable cpu     [dict create]
}
proc pool::start {key deck} {
    variable limit
    variable running
    variable logs
    while {[dict size $running] >= $limit} {
        wait [lindex [dict keys $running] 0]
    }
    dict unset logs $key
    dict set running $key [bench::ngspice_start $deck]
}
proc pool::wait {key} {
    variable running
    variable logs
    variable cpu
    if {![dict exists $logs $key]} {
        set run [dict get $running $key]
        dict unset running $key
        set before [bench::cpu_seconds]
        dict set logs $key [bench::ngspice_finish $run]
        dict set cpu $key [expr {[bench::cpu_seconds] - $before}]
    }
    return [dict get $logs $key]
}

# Several reads go in one session, one transient each after vzero, the
# reference's driver and the clock source are altered. C1 barely moves in two
# cycles (20 fC on 44 pF), and the reads agree with one deck a point started
# from an initial condition within 0.01 ps, while the netlist is expanded
# once. Only the pump current and the pfd's two inputs are kept. Each read
# is {name tune driver low high}, with low and high the clock source's shifts
# in the two cycles.
proc static_deck {name reads} {
    global dir windows
    set deck [file join $dir $name.cir]
    set fh [slice_deck $deck "net pump charge against ref-to-fb offset" [lrange [lindex $reads 0] 3 4] held]
    puts $fh ".control"
    puts $fh "save i(vprobes) v(refs) v(fbs)"
    foreach read $reads {
        lassign $read read tune driver low high
        puts $fh "alter vzero dc = [format %.4f $tune]"
        puts $fh [join [driver_lines s $driver] \n]
        puts $fh [clock_line s [list $low $high]]
        puts $fh "tran 20p [expr {[lindex $windows 2] + 50e-12}] 0 50p"
        puts $fh [join [charge_lines [list charge_a_$read {*}[lrange $windows 0 1] \
                                           charge_b_$read {*}[lrange $windows 1 2]]] \n]
        puts $fh [join [offset_lines $read {0 1}] \n]
        puts $fh "print charge_a_$read charge_b_$read offset_0_$read offset_1_$read >> [file join $dir $name.txt]"
    }
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    file delete [file join $dir $name.txt]
    pool::start $name $deck
}

# Every point is read with both drivers, a read for each. The first pair of
# offsets is placed around the corner's expected crossing. A crossing outside
# a pair would be an extrapolation, and the pump's memory of the first
# cycle's charge bends the line, so a further pair of the same span is placed
# around that crossing, in a session of its own with the same netlist and so
# the same mismatch, until a pair holds its own crossing. A further pair is
# placed from the clock shifts and offsets of the pair before. A read whose
# last pair still misses its crossing is printed with a negative margin,
# which fails its row.
set half_span  20e-12
set more_pairs 2

# crossing that the first pair is placed around, from the nominal reads
set pair_centre [dict get {
    tt {source   5e-12 inverters  -5e-12}
    ss {source   5e-12 inverters  -5e-12}
    ff {source   5e-12 inverters  -5e-12}
} $process]
set static_reads [dict create]
set static_tunes [dict create]
set static_pairs [dict create]
set static_done  [dict create]

proc static_start {name tunes} {
    global static_reads static_tunes static_pairs half_span pair_centre ref_drivers
    set reads {}
    dict for {point tune} $tunes {
        dict set static_tunes $point $tune
        foreach driver $ref_drivers read [point_reads $point] {
            set low  [expr {[dict get $pair_centre $driver] - $half_span}]
            set high [expr {[dict get $pair_centre $driver] + $half_span}]
            set lag  [driver_lag $driver]
            dict set static_reads $read [list $point $driver]
            dict set static_pairs $read [list [list $name [expr {$low - $lag}] [expr {$high - $lag}] $low]]
            lappend reads [list $read $tune $driver [expr {$low - $lag}] [expr {$high - $lag}]]
        }
    }
    static_deck $name $reads
}

# offset where the net charge of one pair crosses zero, interpolated between
# the pair's measured offsets, the net charge per unit offset and both offsets
proc pair_crossing {name read placed} {
    global dir
    pool::wait $name
    set text [results [file join $dir $name.txt]]
    set qa [bench::measure $text charge_a_$read]
    set qb [bench::measure $text charge_b_$read]
    set low  [bench::measure $text offset_0_$read]
    set high [bench::measure $text offset_1_$read]
    placed $low $placed "$name, $read"
    if {$high <= $low} {
        error "the second offset is not the larger ($name, $read: [format %.1f [expr {$low*1e12}]] ps then [format %.1f [expr {$high*1e12}]] ps)"
    }
    if {$qb <= $qa} {
        error "net charge does not rise with the offset ($name, $read: [format %.3e $qa] C then [format %.3e $qb] C)"
    }
    return [list [expr {$low - $qa*($high - $low)/($qb - $qa)}] [expr {($qb - $qa)/($high - $low)}] $low $high]
}

# read the last pair of one read: 1 once its figure is known, 0 where a
# further pair has been started
proc static_step {read} {
    global static_reads static_tunes static_pairs static_done half_span more_pairs
    set pairs [dict get $static_pairs $read]
    lassign [lindex $pairs end] name shift_low shift_high placed
    lassign [pair_crossing $name $read $placed] error slope low high
    set lags [list [expr {$low - $shift_low}] [expr {$high - $shift_high}]]
    if {($error >= $low && $error <= $high) || [llength $pairs] > $more_pairs} {
        dict set static_done $read [list $error $slope $low $high [llength $pairs] $lags]
        return 1
    }
    set centre [expr {round($error*1e12)*1e-12}]
    set shift_low  [expr {$centre - $half_span - [lindex $lags 0]}]
    set shift_high [expr {$centre + $half_span - [lindex $lags 1]}]
    set name static_${read}_[llength $pairs]
    dict lappend static_pairs $read [list $name $shift_low $shift_high [expr {$centre - $half_span}]]
    lassign [dict get $static_reads $read] point driver
    static_deck $name [list [list $read [dict get $static_tunes $point] $driver $shift_low $shift_high]]
    return 0
}

# static error, slope, measured pair, pair count and lags of each read, the
# further pairs of several reads run side by side
proc static_results {reads} {
    global static_done
    set open [lmap read $reads {
        if {[dict exists $static_done $read]} continue
        set read
    }]
    while {[llength $open]} {
        set open [lmap read $open {
            if {[static_step $read]} continue
            set read
        }]
    }
    return [lmap read $reads {dict get $static_done $read}]
}

# The nominal run reads the window's ends and middle, and the band-tracking
# monitor's trip points at 0.32 and 0.68 vdd, where lock sits just before a
# tracking step. A sample reads the window's ends alone, which keeps its
# session to four transients; the nominal run shows how far the other points
# lie from them.
if {$seed eq ""} {
    static_start static_window [dict create low $window_low trip_low [expr {0.32*$vdd}] mid $middle \
                                            trip_high [expr {0.68*$vdd}] high $window_high]
} else {
    static_start static_window [dict create low $window_low high $window_high]
}

proc static_figures {} {
    global static_reads static_tunes static_pairs code sample driver_text
    set run "transistor pfd, pump, filter and varactor, fb from div_tspc and its buffer as in the IP, code $code, $sample"
    set reads  [dict keys $static_reads]
    set worst  0.0
    set where  ""
    set margin ""
    foreach read $reads result [static_results $reads] {
        lassign $result error slope low high count
        lassign [dict get $static_reads $read] point driver
        set tune [format %.4f [dict get $static_tunes $point]]
        set pair "fb measured at [format %+.1f [expr {$low*1e12}]] and [format %+.1f [expr {$high*1e12}]] ps in two cycles, interpolated"
        if {$count > 1} {
            append pair ", pair $count of $count, each further pair placed around the crossing of the one before"
        }
        set text "$run, [dict get $driver_text $driver], vtune $tune V, $pair"
        bench::figure static_error_${read}_ps [expr {$error*1e12}] %.2f $text
        bench::figure charge_slope_${read}_ua [expr {$slope*1e6}] %.1f "$text, net charge per unit offset"
        set inside [expr {min($error - $low, $high - $error)}]
        if {$margin eq "" || $inside < $margin} {
            set margin $inside
        }
        if {abs($error) >= abs($worst)} {
            set worst $error
            set where "$point with $driver, $tune V"
        }
    }
    bench::figure static_error_ps [expr {$worst*1e12}] %.2f "$run, largest magnitude over [join [dict keys $static_tunes] {, }] with both reference drivers (at $where)"
    bench::figure static_margin_ps [expr {$margin*1e12}] %.2f "$run, least distance of a static error inside its pair of measured offsets, negative where outside"
    set all  0.0
    set more 0.0
    set decks {}
    dict for {read pairs} $static_pairs {
        foreach pair [lrange $pairs 1 end] {
            set more [expr {$more + [dict get $pool::cpu [lindex $pair 0]]}]
            lappend decks [lindex $pair 0]
        }
    }
    foreach name [lsort -unique [lmap {read pairs} $static_pairs {lindex $pairs 0 0}]] {
        set all [expr {$all + [dict get $pool::cpu $name]}]
    }
    bench::figure cpu_static_s [expr {$all + $more}] %.1f "$sample, every static session"
    bench::figure cpu_static_more_s $more %.1f "$sample, further pairs of offsets: [expr {[llength $decks] ? [join $decks {, }] : {none}}]"
}

# A sample run holds the pump's own spread. The oscillator and the spur are
# judged on the nominal run alone.
if {$seed ne ""} {
    static_figures
    bench::figure cpu_s [expr {[bench::cpu_seconds] - $cpu_start}] %.1f "one ngspice session for the five points with both drivers, and a session for each further pair, $sample"
    exit 0
}

# ---------------------------------------------------------------- pump match
set points [list 0.3 $middle $window_high]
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
# Each op here also ends in gmin stepping, so it gets the slice decks' options.
puts $fh ".option noopiter itl2=15"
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
file delete [file join $dir match.txt]
pool::start match $deck

# ---------------------------------------------------------------- oscillator
# The oscillator runs as in the IP: its bias and loads (loop::tank_group) and
# the boost clocked from the reference through a div_tspc. Every read is
# settled. One cold deck at the corner's guessed band starts from a small
# kick; every other deck starts from the settled state of an earlier one
# (loop::seed), taken at a tank zero crossing with the reference in phase.
set target       5.0e9
set guess        [dict get {tt 26 ss 13 ff 33} [bench::corner process]]
set code_slope   2.2e-22
set lowest       8
set highest      63
set band_moves   4
set bcc_code     6
set bct_code     3
set curve_points 5
set kick         0.01
set read_span    4.2e-9
set cold_stop    15e-9
set seeded_stop  8e-9
set cold_extra   5

group::setup [dict create title "pfd_cp oscillator" vdd $vdd bcc_code $bcc_code bct_code $bct_code \
                  read_span $read_span more_stop $seeded_stop followers couplings]

# gate supply alone, its whole state kept at a whole number of reference
# periods; the first oscillator deck starts 1 ns ahead of a reference edge
set gate_nets [concat {vboost lclk lclkb} [loop::internal_nets boost xboost] [loop::internal_nets div_tspc xlogic]]
set gate_stop 0.5e-6
set gate_at   [expr {$period * floor(($gate_stop - 1e-9) / $period)}]
set lines [loop::head "pfd_cp: gate supply" {}]
lappend lines {*}[loop::supplies $vdd]
lappend lines {*}[loop::gate_supply $vdd]
lappend lines [loop::level en 1]
lappend lines ".ic v(vboost)=[expr {2*$vdd - 0.02}] v(xboost.vpump)=[expr {2*$vdd - 0.01}]"
lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "save [join $gate_nets]" \
    "tran 100p [format %.4e $gate_stop] 0.3u 100p" \
    "wrdata gate_supply.txt all" \
    "meas tran vboost_late avg v(vboost) from=0.4u to=0.5u" \
    "meas tran vboost_early avg v(vboost) from=0.3u to=0.4u" \
    ".endc" ".end"
pool::start gate_supply [loop::write gate_supply $lines]
set log [pool::wait gate_supply]
set vboost [bench::measure $log vboost_late]
if {abs($vboost - [bench::measure $log vboost_early]) > 0.01} {
    error "the gate supply has not settled: [bench::measure $log vboost_early] V then $vboost V"
}
set gate_state [bench::parse [bench::python state [file join $dir gate_supply.txt] --at $gate_at]]
dict set gate_state reference_next 1e-9

# one oscillator a deck (scripts/lib/group.tcl)
proc group_deck {name band vtune stop seed} {
    pool::start $name [loop::write $name [group::deck $name $band $vtune $stop $seed]]
}

# settled frequency of one group deck, and its end state where a later deck
# is seeded from it
proc group_read {name {seeds 1}} {
    pool::wait $name
    set frequency [group::settled $name message]
    if {$frequency eq ""} {
        error "the oscillator deck $name is not settled: $message"
    }
    return [list $frequency [expr {$seeds ? [group::state $name] : {}}]]
}

# The cold deck's swing overshoots and relaxes with a time constant of about
# 10 ns at ff, so a cold read that fails the settle check is carried on from
# its own end state, deck by deck, and the last deck is read.
proc cold_read {name band} {
    global middle seeded_stop cold_extra
    set last $name
    for {set extra 0} {1} {incr extra} {
        pool::wait $last
        set frequency [group::settled $last message]
        if {$frequency ne ""} {
            return [list $frequency [group::state $last]]
        }
        if {$extra == $cold_extra} {
            error "the cold oscillator deck $name is not settled after $cold_extra more decks: $message"
        }
        set state [group::state $last]
        set last ${name}_on$extra
        group_deck $last $band $middle $seeded_stop [group::seed $state $middle 1]
    }
}

# ---------------------------------------------------------------- run: band
# 1/f^2 is close to linear in the band code, so each move is a secant step,
# on the slope between the two reads nearest the target once there are two.
set cold [group::cold $gate_state $kick]
set band [expr {min($highest, max($lowest, $guess))}]
group_deck band_$band $band $middle $cold_stop $cold
set band_reads [dict create $band [cold_read band_$band $band]]

proc nearest_reads {} {
    global band_reads target
    return [lsort -real -index 1 [lmap {key value} $band_reads {
        list $key [expr {abs([lindex $value 0] - $target)}]
    }]]
}

for {set move 0} {$move < $band_moves} {incr move} {
    set order [nearest_reads]
    set best [lindex $order 0 0]
    set f_best [lindex [dict get $band_reads $best] 0]
    set slope $code_slope
    if {[llength $order] > 1} {
        set other [lindex $order 1 0]
        set f_other [lindex [dict get $band_reads $other] 0]
        set slope [expr {($f_other**-2 - $f_best**-2)/($other - $best)}]
    }
    if {$slope <= 0} {
        error "the carrier does not fall with the band code: [dict map {key value} $band_reads {lindex $value 0}]"
    }
    set next [expr {min($highest, max($lowest, $best + round(($target**-2 - $f_best**-2)/$slope)))}]
    if {[dict exists $band_reads $next]} {
        break
    }
    group_deck band_$next $next $middle $seeded_stop [group::seed [lindex [dict get $band_reads $best] 1] $middle 0]
    dict set band_reads $next [group_read band_$next]
}
set band [lindex [nearest_reads] 0 0]
lassign [dict get $band_reads $band] f_band band_state

# ---------------------------------------------------------------- run: tuning curve
# Points are read outward from the band's own read at vdd/2, each seeded from
# its inner neighbour, because a long step of vtune leaves the steep end of
# the curve still moving after the deck's start. A point starts as soon as
# its neighbour has been read, and the outermost points keep no end state.
set tunes {}
for {set k 0} {$k < $curve_points} {incr k} {
    lappend tunes [expr {$window_low + ($window_high - $window_low)*$k/($curve_points - 1)}]
}
set centre [expr {($curve_points - 1)/2}]
set curve_reads [dict create $centre [list $f_band $band_state]]

proc curve_deck {k} {
    global centre tunes band seeded_stop curve_reads
    set source [expr {$k < $centre ? $k + 1 : $k - 1}]
    set tune [lindex $tunes $k]
    group_deck curve_$k $band $tune $seeded_stop \
        [group::seed [lindex [dict get $curve_reads $source] 1] $tune 1]
}

proc curve_between {low high} {
    global tunes curve_reads
    set curve {}
    for {set k $low} {$k <= $high} {incr k} {
        lappend curve [lindex $tunes $k] [lindex [dict get $curve_reads $k] 0]
    }
    return $curve
}

# first segment that crosses 5.0 GHz, and the lock point on its straight line
proc crossing {curve} {
    global target
    set index 0
    foreach {v0 f0} [lrange $curve 0 end-2] {v1 f1} [lrange $curve 2 end] {
        if {($f0 - $target)*($f1 - $target) <= 0 && $f1 != $f0} {
            return [list $index [expr {$v0 + ($v1 - $v0)*($target - $f0)/($f1 - $f0)}]]
        }
        incr index
    }
    return ""
}

# fb at the lock point's static error of each driver, both drivers in one
# session, the clock source placed from the offsets of that read's last pair
set after 0.1e-9
proc spur_deck {vtune} {
    global dir period windows after ref_drivers
    set stop [expr {$after + 2*$period + 0.1e-9}]
    set shifts [dict create]
    foreach driver $ref_drivers result [static_results [point_reads lock]] {
        lassign $result error slope low high count lags
        dict set shifts $driver [lmap lag $lags {expr {$error - $lag}}]
    }
    set deck [file join $dir spur.cir]
    set fh [slice_deck $deck "pump ripple at the static-error offset" [dict get $shifts [lindex $ref_drivers 0]] [format %.4f $vtune]]
    puts $fh ".control"
    puts $fh "set wr_singlescale"
    puts $fh "set wr_vecnames"
    puts $fh "save v(vtunes) i(vprobes) v(refs) v(fbs)"
    foreach driver $ref_drivers {
        puts $fh [join [driver_lines s $driver] \n]
        puts $fh [clock_line s [dict get $shifts $driver]]
        puts $fh "tran 20p $stop"
        puts $fh [join [charge_lines [list charge_s_$driver {*}[lrange $windows 1 2]]] \n]
        puts $fh [join [offset_lines $driver {0 1}] \n]
        puts $fh "print charge_s_$driver offset_0_$driver offset_1_$driver >> [file join $dir spur.txt]"
        puts $fh "wrdata [file join $dir spur_$driver.dat] v(vtunes)"
    }
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    file delete [file join $dir spur.txt]
    pool::start spur $deck
}

# The lock point's static-error deck needs the lock point alone, and the spur
# deck needs that static error as its fb offset. Both therefore run beside the
# outermost curve points as soon as the points read so far fix the lock point,
# which they do once they hold a crossing and their lowest point is below
# 5.0 GHz, since a curve that does not rise over the whole window stops the
# bench. The outermost points are read last, so the spur deck starts just
# ahead of their reads.
set lock_early ""
set spur_started 0
set pending {}
foreach k [list [expr {$centre - 1}] [expr {$centre + 1}]] {
    curve_deck $k
    lappend pending $k
}
while {[llength $pending]} {
    set pending [lassign $pending k]
    set inner [expr {$k > 0 && $k < $curve_points - 1}]
    if {!$inner && $lock_early ne "" && !$spur_started} {
        spur_deck $lock_early
        set spur_started 1
    }
    dict set curve_reads $k [group_read curve_$k $inner]
    if {$inner} {
        set next [expr {$k < $centre ? $k - 1 : $k + 1}]
        curve_deck $next
        lappend pending $next
    }
    if {$lock_early eq ""} {
        set known [lsort -integer [dict keys $curve_reads]]
        set low   [lindex $known 0]
        set part  [curve_between $low [lindex $known end]]
        set found [crossing $part]
        if {$found ne "" && ($low == 0 || [lindex $part 1] < $target)} {
            set lock_early [lindex $found 1]
            static_start static_lock [dict create lock $lock_early]
        }
    }
}
set curve [curve_between 0 [expr {$curve_points - 1}]]

# slopes between neighbouring points; slope at the lock point from the
# parabola through the three points around it
set slopes {}
foreach {v0 f0} [lrange $curve 0 end-2] {v1 f1} [lrange $curve 2 end] {
    lappend slopes [expr {($f1 - $f0)/($v1 - $v0)}]
}
if {[tcl::mathfunc::min {*}$slopes] <= 0} {
    error "the tuning curve at band $band does not rise over the window: $curve"
}
set found [crossing $curve]
if {$found eq ""} {
    error "band $band does not reach [expr {$target*1e-9}] GHz inside the pump window: $curve"
}
lassign $found segment vtune_lock
set kvco_least    [tcl::mathfunc::min {*}$slopes]
set kvco_greatest [tcl::mathfunc::max {*}$slopes]
set first [expr {max(0, min($curve_points - 3, $segment))}]
lassign [lrange $curve [expr {2*$first}] [expr {2*$first + 5}]] x0 y0 x1 y1 x2 y2
set kvco_lock [expr {$y0*(2*$vtune_lock - $x1 - $x2)/(($x0 - $x1)*($x0 - $x2)) +
                     $y1*(2*$vtune_lock - $x0 - $x2)/(($x1 - $x0)*($x1 - $x2)) +
                     $y2*(2*$vtune_lock - $x0 - $x1)/(($x2 - $x0)*($x2 - $x1))}]

# ---------------------------------------------------------------- run: static error and spur at the lock point
if {$lock_early eq ""} {
    static_start static_lock [dict create lock $vtune_lock]
} elseif {$lock_early != $vtune_lock} {
    error "the lock point of the whole curve ($vtune_lock V) is not the one read early ($lock_early V)"
}
if {!$spur_started} {
    spur_deck $vtune_lock
}
pool::wait spur
pool::wait match
set spur_text [results [file join $dir spur.txt]]
set spur_reads [dict create]
foreach driver $ref_drivers result [static_results [point_reads lock]] {
    set error [lindex $result 0]
    set offset [bench::measure $spur_text offset_1_$driver]
    placed [bench::measure $spur_text offset_0_$driver] $error "spur, $driver"
    set spur [bench::parse [bench::python spur [file join $dir spur_$driver.dat] v(vtunes) --fref $fref --kvco $kvco_greatest --after $after]]
    dict set spur residual [bench::measure $spur_text charge_s_$driver]
    dict set spur offset $offset
    dict set spur_reads $driver $spur
}

# ---------------------------------------------------------------- figures
set log [results [file join $dir match.txt]]
set run "transistor pump, code $code, vtune held, $sample"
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

set run "oscillator with bias, div_cml, cml2cmos, div_tspc, cal_buf and peak_det loads, boost clocked from the reference through div_tspc, settled reads, decks seeded from the bench's own settled states, $sample"
bench::figure vboost_v $vboost %.3f "gate supply alone, 0.5 us from near 2 vdd, $sample"
dict for {tried value} $band_reads {
    bench::figure f_mid_code${tried}_ghz [expr {[lindex $value 0]*1e-9}] %.4f "$run, vtune [format %.3f $middle] V"
}
bench::figure band_code $band %d "$run, nearest 5.0 GHz at vtune [format %.3f $middle] V of the [dict size $band_reads] codes read"
foreach {tune frequency} $curve {
    bench::figure f_curve_[format %.0f [expr {$tune*1e3}]]mv_ghz [expr {$frequency*1e-9}] %.4f "$run, band $band, vtune [format %.4f $tune] V"
}
bench::figure vtune_lock_v $vtune_lock %.4f "$run, band $band, where the curve crosses 5.0 GHz"
bench::figure kvco_lock_mhz_per_v [expr {$kvco_lock*1e-6}] %.1f "$run, band $band, parabola through the three points around the lock point"
bench::figure kvco_least_mhz_per_v [expr {$kvco_least*1e-6}] %.1f "$run, band $band, flattest segment of the window"
bench::figure kvco_greatest_mhz_per_v [expr {$kvco_greatest*1e-6}] %.1f "$run, band $band, steepest segment of the window"

static_figures

set run "transistor pfd, pump, filter and varactor at the lock point and its static-error offset, fb from div_tspc with its loads, Kvco the steepest segment of the window, $sample"
set worst [lindex $ref_drivers 0]
dict for {driver spur} $spur_reads {
    set text "$run, [dict get $driver_text $driver]"
    bench::figure spur_offset_${driver}_ps [expr {[dict get $spur offset]*1e12}] %.2f "$text, fb measured in the second cycle"
    bench::figure residual_charge_${driver}_fc [expr {[dict get $spur residual]*1e15}] %.3f $text
    bench::figure ripple_${driver}_mv [dict get $spur ripple_mv] %.3f $text
    bench::figure spur_${driver}_dbc [dict get $spur spur_dbc] %.2f $text
    if {[dict get $spur spur_dbc] > [dict get $spur_reads $worst spur_dbc]} {
        set worst $driver
    }
}
set spur [dict get $spur_reads $worst]
set text "$run, [dict get $driver_text $worst], the higher spur of the two drivers"
bench::figure residual_charge_fc [expr {[dict get $spur residual]*1e15}] %.3f $text
bench::figure ripple_mv [dict get $spur ripple_mv] %.3f $text
bench::figure spur_dbc [dict get $spur spur_dbc] %.2f $text
bench::figure cpu_s [expr {[bench::cpu_seconds] - $cpu_start}] %.1f "every deck of the bench, at most four side by side, $sample"
