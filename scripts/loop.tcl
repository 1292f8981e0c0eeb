# ----------------------------------------------------------------------------
# loop.tcl  settling run and transistor run of the closed loop
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib loop_decks.tcl]

set root   [file normalize [file join [file dirname [info script]] ..]]
set dir    [bench::dir]
set vdd    [bench::corner vdd]
set fref   $loop::fref
set ratio  $loop::ratio
set period [expr {1.0 / $fref}]
set target [expr {$ratio * $fref}]
set half   [expr {0.5 * $vdd}]
set model  [file join $root benches behavioural.sp]

# preset codes
set icp_code   11
set bcc_code   6
set bct_code   3
set dac_code   48
set band_probe {16 32 48}

# pump window
set window_low  0.3
set window_high [expr {$vdd - 0.3}]
set fit_points  4

# settling run
set settle_stop  3e-6
set settle_step  50e-12
set settle_error 200e-12

# transistor run
set startup      10e-9
set phase_step   100e-12
set cycles       10
set kick         0.01

proc run_name {key} {
    return [dict get {
        settle      "settling run: transistor pfd, cp, lf; fitted oscillator and dividers"
        transistor  "transistor run: whole IP on transistors, started in lock"
    } $key]
}

proc value {log name} {
    return [bench::measure $log $name]
}

# ---------------------------------------------------------------- gate supply

set lines [loop::head "loop: gate supply" {}]
lappend lines {*}[loop::supplies $vdd]
lappend lines {*}[loop::gate_supply $vdd]
lappend lines [loop::level en 1]
lappend lines ".ic v(vboost)=[expr {2 * $vdd - 0.02}] v(xboost.vpump)=[expr {2 * $vdd - 0.01}]"
lappend lines \
    ".control" \
    "tran 100p 0.5u 0 100p" \
    "meas tran vboost_late avg v(vboost) from=0.4u to=0.5u" \
    "meas tran vboost_early avg v(vboost) from=0.3u to=0.4u" \
    "meas tran vpump_late avg v(xboost.vpump) from=0.4u to=0.5u" \
    ".endc" \
    ".end"
set log [loop::simulate gate_supply $lines]
set vboost [value $log vboost_late]
set vpump  [value $log vpump_late]
if {abs($vboost - [value $log vboost_early]) > 0.01} {
    error "the gate supply has not settled: [value $log vboost_early] V then $vboost V"
}

# ---------------------------------------------------------------- oscillator fit

# code nets of one oscillator
proc code_nets {prefix} {
    return [concat [loop::bus ${prefix}bcd 6] [loop::bus ${prefix}bcc 4] [loop::bus ${prefix}bct 3]]
}

proc code_levels {prefix band} {
    global bcc_code bct_code
    return [concat [loop::levels ${prefix}bcd 6 $band] \
                   [loop::levels ${prefix}bcc 4 $bcc_code] \
                   [loop::levels ${prefix}bct 3 $bct_code]]
}

# oscillators in parallel, one per (tag, band, vtune)
proc oscillators {name cases stop after} {
    global vdd vboost vpump kick dir
    set lines [loop::head "loop: $name" {vco}]
    lappend lines {*}[loop::supplies $vdd]
    lappend lines {*}[loop::gate_supply $vdd]
    lappend lines [loop::level en 1] [loop::level cal_en 0]
    set conditions "v(vboost)=$vboost v(xboost.vpump)=$vpump"
    set columns {}
    set bands {}
    foreach {tag band vtune} $cases {
        if {$band ni $bands} {
            lappend bands $band
            lappend lines {*}[code_levels b${band}_ $band]
        }
        lappend lines {*}[loop::tank_group $tag $vtune [code_nets b${band}_]]
        append conditions " v(tp_$tag)=[expr {$vdd + $kick}] v(tn_$tag)=[expr {$vdd - $kick}]"
        lappend columns v(tp_$tag) v(tn_$tag)
    }
    lappend lines ".ic $conditions"
    lappend lines \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran 4p [format %.4e $stop] 0 4p" \
        "wrdata $name.txt $columns" \
        ".endc" \
        ".end"
    loop::simulate $name $lines
    set result [dict create]
    foreach {tag band vtune} $cases {
        set values [bench::parse [bench::python frequency [file join $dir $name.txt] \
                        "v(tp_$tag)-v(tn_$tag)" --after $after --level 0]]
        dict set result $tag [dict get $values frequency_hz]
    }
    return $result
}

# band search at the preset vtune
# One over f squared is linear in the bank capacitance, so the two probes
# around the target place the band between them.
set cases {}
foreach code $band_probe {
    lappend cases [llength $cases] $code $half
}
set probe [oscillators band_search $cases 7e-9 3.5e-9]
set pairs {}
foreach {tag code vtune} $cases {
    lappend pairs [list $code [dict get $probe $tag]]
}
set pairs [lsort -real -index 0 $pairs]
set chosen [lrange $pairs 0 1]
foreach low [lrange $pairs 0 end-1] high [lrange $pairs 1 end] {
    if {([lindex $low 1] - $target) * ([lindex $high 1] - $target) <= 0} {
        set chosen [list $low $high]
    }
}
lassign $chosen low high
lassign $low  band_a f_a
lassign $high band_b f_b
set band [expr {round($band_a + ($band_b - $band_a) * (1.0 / $target ** 2 - 1.0 / $f_a ** 2) / (1.0 / $f_b ** 2 - 1.0 / $f_a ** 2))}]
set band [expr {max(8, min(63, $band))}]
set band_step [expr {abs($f_a - $f_b) / abs($band_b - $band_a)}]

# tuning curve at the band found
proc fit {band} {
    global window_low window_high fit_points
    set cases {}
    for {set index 0} {$index < $fit_points} {incr index} {
        set vtune [expr {$window_low + ($window_high - $window_low) * $index / ($fit_points - 1)}]
        lappend cases [expr {$index + 1}] $band [format %.4f $vtune]
    }
    set result [oscillators tuning_curve $cases 9e-9 5e-9]
    set curve {}
    foreach {tag band vtune} $cases {
        lappend curve $vtune [dict get $result $tag]
    }
    return $curve
}

# frequency on the fitted curve, straight between points as in the model
proc curve_at {curve vtune} {
    set previous {}
    foreach {v f} $curve {
        if {$previous ne "" && $vtune <= $v} {
            lassign $previous v0 f0
            return [expr {$f0 + ($f - $f0) * ($vtune - $v0) / ($v - $v0)}]
        }
        set previous [list $v $f]
    }
    error "vtune $vtune lies beyond the fitted curve"
}

proc curve_solve {curve frequency} {
    set previous {}
    foreach {v f} $curve {
        if {$previous ne ""} {
            lassign $previous v0 f0
            if {($f0 - $frequency) * ($f - $frequency) <= 0 && $f != $f0} {
                return [expr {$v0 + ($v - $v0) * ($frequency - $f0) / ($f - $f0)}]
            }
        }
        set previous [list $v $f]
    }
    return ""
}

# slope of a least-squares parabola through the curve
proc curve_slope {curve vtune} {
    set sums [lrepeat 5 0.0]
    set moments [lrepeat 3 0.0]
    foreach {v f} $curve {
        set x [expr {$v - $vtune}]
        for {set k 0} {$k < 5} {incr k} {
            lset sums $k [expr {[lindex $sums $k] + $x ** $k}]
        }
        for {set k 0} {$k < 3} {incr k} {
            lset moments $k [expr {[lindex $moments $k] + $f * $x ** $k}]
        }
    }
    # normal equations, Cramer's rule
    lassign $sums s0 s1 s2 s3 s4
    lassign $moments m0 m1 m2
    set det [expr {$s0 * ($s2 * $s4 - $s3 * $s3) - $s1 * ($s1 * $s4 - $s3 * $s2) + $s2 * ($s1 * $s3 - $s2 * $s2)}]
    set det1 [expr {$s0 * ($m1 * $s4 - $s3 * $m2) - $m0 * ($s1 * $s4 - $s3 * $s2) + $s2 * ($s1 * $m2 - $m1 * $s2)}]
    return [expr {$det1 / $det}]
}

# The window after the search moves the band when the carrier is over half a
# band off; a band that cannot reach the target inside the pump window is
# moved as well.
set up_code [expr {$f_b < $f_a ? 1 : -1}]
for {set attempt 0} {$attempt < 3} {incr attempt} {
    set curve [fit $band]
    set f_mid [curve_at $curve $half]
    set vtune_lock [curve_solve $curve $target]
    if {$vtune_lock ne "" && abs($f_mid - $target) <= 0.5 * $band_step} {
        break
    }
    if {$vtune_lock ne "" && $attempt > 0} {
        break
    }
    set move [expr {max(1, round(abs($f_mid - $target) / $band_step))}]
    incr band [expr {$f_mid > $target ? $up_code * $move : -$up_code * $move}]
}
if {$vtune_lock eq ""} {
    error "band $band does not reach [expr {$target * 1e-9}] GHz inside the pump window: $curve"
}
set kvco [curve_slope $curve $vtune_lock]

# ---------------------------------------------------------------- divider delay

# feedback chain from a tank-like drive, stage by stage back from one edge
set lines [loop::head "loop: divider delay" {}]
lappend lines {*}[loop::supplies $vdd]
lappend lines \
    "vtp  tp_source  0  sin($vdd 0.5 $target)" \
    "vtn  tn_source  0  sin($vdd -0.5 $target)" \
    "rtp  tp_source  tp  50" \
    "rtn  tn_source  tn  50" \
    "xbias  vdd  0  en  ibv  ibc  ibl  iba  bias" \
    "xcml  tp  tn  hp  hn  ibc  vdd  0  div_cml" \
    "xfbconv  hp  hn  f2  vdd  0  cml2cmos" \
    "xoutconv  hp  hn  o2  vdd  0  cml2cmos" \
    "xfb1  f2  f1  f1b  vdd  0  div_tspc" \
    "xfb2  f1  f6  f6b  vdd  0  div_tspc" \
    "xfb3  f6  f3  f3b  vdd  0  div_tspc" \
    "xfb4  f3  fb  fbb  vdd  0  div_tspc" \
    "xcount  fb  cnt  cntb  vdd  0  div_tspc" \
    "xoutdiv  o2  o1  o1b  vdd  0  div_tspc" \
    "xpfd  vdd  0  ref  fb  up  upb  dn  dnb  lk  lkfb  pfd" \
    "cwhp  hp  0  3f" \
    "cwhn  hn  0  3f" \
    "cwf2  f2  0  2f" \
    "cwo2  o2  0  2f" \
    "cwfb  fb  0  3f" \
    [loop::level en 1] [loop::level ref 0]
lappend lines \
    ".control" \
    "tran 4p 14n 0 4p" \
    "meas tran edge_fb when v(fb)=$half rise=1 from=7.5n" \
    "let from_q3 = edge_fb - 2.4n" \
    "meas tran edge_q3 when v(f3)=$half rise=1 from=\$&from_q3" \
    "let from_q2 = edge_q3 - 1.2n" \
    "meas tran edge_q2 when v(f6)=$half rise=1 from=\$&from_q2" \
    "let from_q1 = edge_q2 - 0.6n" \
    "meas tran edge_q1 when v(f1)=$half rise=1 from=\$&from_q1" \
    "let from_cmos = edge_q1 - 0.3n" \
    "meas tran edge_cmos when v(f2)=$half rise=1 from=\$&from_cmos" \
    "let cml = v(hp) - v(hn)" \
    "let from_cml = edge_cmos - 0.18n" \
    "meas tran edge_cml when cml=0 cross=1 from=\$&from_cml" \
    "let tank = v(tp) - v(tn)" \
    "let from_tank = edge_cml - 0.2n" \
    "meas tran edge_tank when tank=0 rise=1 from=\$&from_tank" \
    "let divider_delay = edge_fb - edge_tank" \
    "print divider_delay" \
    ".endc" \
    ".end"
set log [loop::simulate divider_delay $lines]
set divider_delay [value $log divider_delay]

# ---------------------------------------------------------------- settling run

# pump preset under hold
set lines [loop::head "loop: pump preset" {}]
lappend lines {*}[loop::supplies $vdd]
lappend lines \
    "xcp  vdd  0  up  upb  dn  dnb  [loop::bus icp 4]  hold  en  vtune  cp" \
    "xlf  vtune  0  lf" \
    "xvar  vdd  vdd  vtune  vdd  0  varactor" \
    [loop::level up 0] [loop::level upb 1] [loop::level dn 0] [loop::level dnb 1] \
    [loop::level hold 1] [loop::level en 1]
lappend lines {*}[loop::levels icp 4 $icp_code]
lappend lines \
    ".control" \
    "op" \
    "let vtune_preset = v(vtune)" \
    "print vtune_preset" \
    ".endc" \
    ".end"
set log [loop::simulate pump_preset $lines]
set vtune_preset [value $log vtune_preset]
set f_start [curve_at $curve $vtune_preset]

# reference crossings; two reference edges come before the first feedback
# edge, so the detector leaves any start-up state before hold is released
# The model's output stage delays its edges by about 100 ps, taken off here.
set first_ref [expr {1e-9 + 50e-12}]
set counted   [expr {$first_ref + 2 * $period}]
set landing   [expr {$counted + $settle_error - 100e-12}]
set drift     [expr {$f_start / $ratio - $fref}]
set phase     [expr {$fref * ($landing - $divider_delay) + $drift * $landing}]
set theta     [expr {ceil($phase) - $phase}]
set gate      [expr {$landing - 1.25 * $period}]
set unhold    [expr {$first_ref + $period + 1e-9}]

if {[llength $curve] != 8} {
    error "the oscillator model takes four tuning points, the fit has [expr {[llength $curve] / 2}]"
}
set model_parameters "vdd=$vdd fref=$fref ratio=$ratio delay=[format %.4e $divider_delay]"
append model_parameters " theta=[format %.9f $theta] gate=[format %.4e $gate]"
set index 0
foreach {v f} $curve {
    incr index
    append model_parameters " v$index=$v f$index=[format %.6e $f]"
}

set lines [loop::head "loop: settling" {} [list $model]]
lappend lines {*}[loop::supplies $vdd]
lappend lines {*}[loop::reference_clock ref $first_ref $vdd]
lappend lines \
    "xpfd  vdd  0  ref  fb  up  upb  dn  dnb  lk  lkfb  pfd" \
    "xcp   vdd  0  up  upb  dn  dnb  [loop::bus icp 4]  hold  en  vtune  cp" \
    "xlf   vtune  0  lf" \
    "xvar  vdd  vdd  vtune  vdd  0  varactor" \
    "xosc  vtune  fb  vdd  0  oscillator_model  $model_parameters" \
    "xcount  fb  cnt  cntb  vdd  0  div_tspc" \
    "xlk    lk_load    lk    drv  0  sg13g2_inv_1" \
    "xlkfb  lkfb_load  lkfb  drv  0  sg13g2_inv_1" \
    [loop::level en 1]
lappend lines {*}[loop::release hold $unhold $vdd]
lappend lines {*}[loop::levels icp 4 $icp_code]
lappend lines \
    ".ic v(xosc.excess)=0" \
    ".save v(ref) v(fb) v(vtune)" \
    ".control" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "tran [format %.3e $settle_step] [format %.4e $settle_stop] 0 [format %.3e $settle_step]" \
    "meas tran vtune_final avg v(vtune) from=[format %.6e [expr {$settle_stop - $period}]] to=[format %.6e $settle_stop]" \
    "wrdata settle.txt v(ref) v(fb) v(vtune)" \
    ".endc" \
    ".end"
set settle_run [loop::launch settle $lines]

# ---------------------------------------------------------------- transistor run

# A failed transistor run still lets the settling run report, and the bench
# then exits with the failure.
set vtune_fit $vtune_lock
set transistor_failed [catch {
    # whole IP; the reference edges are given, or held low for the pre-run
    proc whole_ip {name crossings unhold stop start columns measures} {
        global vdd vtune_lock vboost vpump kick band icp_code bcc_code bct_code dac_code
        set lines [loop::head "loop: $name" {vco hullclock}]
        lappend lines {*}[loop::supplies $vdd]

        # At the cold corner the operating point fails unless every node has a
        # small leak (the TSPC stages' dynamic nodes float). The leak stops source
        # stepping from converging at the other corners, so it is added cold only.
        if {[bench::corner temp] < 0} {
            lappend lines ".options gmin=1e-10 rshunt=1e9"
        }
        if {[llength $crossings]} {
            lappend lines {*}[loop::reference_edges ref $crossings $vdd]
        } else {
            lappend lines "vref  ref_source  0  0" "rref  ref_source  ref  50"
        }
        lappend lines \
            "xip  ref  out  vdd  0  en  hold  [loop::bus icp 4]  [code_nets {}]  cal_en  [loop::bus code 6]  sel  lk  lkfb  cnt  lclk  dec  hullclock" \
            "cload  out  0  200f" \
            "xlk     lk_load     lk     drv  0  sg13g2_inv_1" \
            "xlkfb   lkfb_load   lkfb   drv  0  sg13g2_inv_1" \
            "xcnt    cnt_load    cnt    drv  0  sg13g2_inv_1" \
            "xlclk   lclk_load   lclk   drv  0  sg13g2_inv_1" \
            "xdec    dec_load    dec    drv  0  sg13g2_inv_1" \
            [loop::level en 1] [loop::level cal_en 0] [loop::level sel 0]
        lappend lines {*}[loop::release hold $unhold $vdd]
        lappend lines {*}[loop::levels icp 4 $icp_code]
        lappend lines {*}[code_levels {} $band]
        lappend lines {*}[loop::levels code 6 $dac_code]
        lappend lines ".ic v(xip.vtune)=[format %.5f $vtune_lock] v(xip.xlf.zero)=[format %.5f $vtune_lock] v(xip.xlf.r1a)=[format %.5f $vtune_lock] v(xip.xlf.r1b)=[format %.5f $vtune_lock] v(xip.xlf.r1c)=[format %.5f $vtune_lock] v(xip.vboost)=$vboost v(xip.xboost.vpump)=$vpump v(xip.tankp)=[expr {$vdd + $kick}] v(xip.tankn)=[expr {$vdd - $kick}]"
        lappend lines \
            ".save v(ref) v(xip.fb) v(xip.tankp) v(xip.tankn) v(xip.vtune) i(vsup)" \
            ".control" \
            "set wr_singlescale" \
            "set wr_vecnames" \
            "tran 4p [format %.6e $stop] [format %.6e $start] 4p" \
            {*}$measures \
            "wrdata $name.txt $columns" \
            ".endc" \
            ".end"
        return $lines
    }

    # pre-run: feedback edges with the reference held low and the pump on hold
    # The loop closes on the first feedback edge after start-up that has an
    # earlier edge half a period before the extra reference edge; a slow start
    # moves it one reference period on.
    set pre_stop [expr {$startup + 2 * $period + 0.6e-9}]
    set pre_from [expr {$startup - 4e-9}]

    # The whole IP runs a few MHz off the curve fitted to the oscillator's own
    # bench, so a first pre-run measures that offset and moves the start vtune;
    # the second gives the feedback edges that the main runs are aligned to.
    foreach pass {offset edges} {
        set log [loop::simulate transistor_prerun [whole_ip transistor_prerun {} [expr {2 * $pre_stop}] $pre_stop 0 {v(xip.tankp) v(xip.tankn) v(xip.fb)} [list \
            "meas tran vtune_pre avg v(xip.vtune) from=[format %.4e $pre_from] to=[format %.4e $pre_stop]" \
            "meas tran edge_first when v(xip.fb)=$half rise=1" \
            "meas tran edge_next when v(xip.fb)=$half rise=1 from=[format %.4e $startup]" \
            "meas tran edge_later when v(xip.fb)=$half rise=2 from=[format %.4e $startup]"]]]
        set f_prerun [dict get [bench::parse [bench::python frequency [file join $dir transistor_prerun.txt] \
                          "v(xip.tankp)-v(xip.tankn)" --after $pre_from --level 0]] frequency_hz]
        set vtune_pre [value $log vtune_pre]
        if {$pass eq "offset"} {
            set ip_offset [expr {$f_prerun - [curve_at $curve $vtune_pre]}]
            set needed [curve_solve $curve [expr {$target - $ip_offset}]]
            if {$needed eq ""} {
                error "the whole IP runs [format %.1f [expr {$ip_offset * 1e-6}]] MHz off the fitted curve, beyond the pump window"
            }
            set vtune_lock [expr {$vtune_lock + $needed - $vtune_pre}]
        }
    }
    set edge_first [value $log edge_first]
    set edge_lock  [value $log edge_next]
    if {$edge_first > $edge_lock - 0.5 * $period - 0.3e-9} {
        set edge_lock [value $log edge_later]
    }
    set edge_extra [expr {$edge_lock - 0.5 * $period}]
    if {$edge_first > $edge_extra - 0.3e-9} {
        error "the feedback has no edge before [format %.3e $edge_extra] s, so the detector state is not known"
    }

    # base and step runs
    # One early reference edge clears whatever state the detector holds from
    # start-up, and hold is released 1 ns later, so both runs close the loop in lock.
    set unhold   [expr {$edge_extra + 1e-9}]
    set run_stop [expr {$edge_lock + $cycles * $period + 0.6e-9}]
    set window_start [expr {$edge_lock - 0.5e-9}]
    set runs {}
    foreach {name shift} [list transistor_base 0 transistor_step $phase_step] {
        set crossings [list $edge_extra]
        for {set k 0} {$k <= $cycles} {incr k} {
            lappend crossings [expr {$edge_lock + $k * $period + $shift}]
        }
        lappend runs [loop::launch $name [whole_ip $name $crossings $unhold $run_stop [expr {$edge_lock - 1e-9}] \
            {v(ref) v(xip.fb) v(xip.tankp) v(xip.tankn) v(xip.vtune)} [list \
            "meas tran supply avg i(vsup) from=[format %.6e $edge_lock] to=[format %.6e [expr {$edge_lock + $cycles * $period}]]" \
            "let tank = v(xip.tankp) - v(xip.tankn)" \
            "meas tran tank_edge when tank=0 rise=1 from=[format %.6e $edge_lock]"]]]
    }
    set log [lindex [loop::collect {transistor_base transistor_step} $runs] 0]
    set power [expr {-[value $log supply] * $vdd}]
    set tank_offset [expr {[value $log tank_edge] - $edge_lock}]
    set base [file join $dir transistor_base.txt]
    set step [file join $dir transistor_step.txt]

    # count on the tank crossing that lies nearer half a cycle from the first
    # reference edge, so that the drift of a start slightly off lock moves no
    # crossing across a window boundary
    set oscillator "v(xip.tankp)-v(xip.tankn)"
    if {abs($tank_offset * $target - 0.5) > 0.25} {
        set oscillator "v(xip.tankn)-v(xip.tankp)"
    }
    set counts [bench::parse [bench::python count $base $oscillator v(ref) \
                   --after $window_start --expect $ratio]]
    set correction [bench::parse [bench::python correction $step $base v(ref) v(xip.fb) \
                       --first-edge $window_start --cycles $cycles]]
    set locked [bench::parse [bench::python phase $base v(ref) v(xip.fb) --after $window_start]]
    set f_base [dict get [bench::parse [bench::python frequency $base \
                    "v(xip.tankp)-v(xip.tankn)" --after $window_start --level 0]] frequency_hz]

    bench::figure frequency_ghz  [expr {$f_base * 1e-9}]                   %.4f [run_name transistor]
    bench::figure prerun_frequency_ghz [expr {$f_prerun * 1e-9}]           %.4f [run_name transistor]
    bench::figure ip_offset_mhz  [expr {$ip_offset * 1e-6}]                %.2f [run_name transistor]
    bench::figure vtune_start_v  $vtune_lock                               %.4f [run_name transistor]
    bench::figure count_min      [dict get $counts count_min]              %d   [run_name transistor]
    bench::figure count_max      [dict get $counts count_max]              %d   [run_name transistor]
    bench::figure count          [dict get $counts count_worst]            %d   [run_name transistor]
    bench::figure lock_error_ps  [dict get $locked error_worst_ps]         %.1f [run_name transistor]
    bench::figure step_ps        [dict get $correction step_ps]            %.1f [run_name transistor]
    bench::figure residual_ps    [dict get $correction residual_ps]        %.1f [run_name transistor]
    bench::figure correction_pct [dict get $correction correction_pct]     %.1f [run_name transistor]
    bench::figure power_mw       [expr {$power * 1e3}]                     %.2f [run_name transistor]
} transistor_problem transistor_options]

# ---------------------------------------------------------------- settling run figures

set log [lindex [loop::collect settle [list $settle_run]] 0]
set vtune_final [value $log vtune_final]
set settled [bench::parse [bench::python phase [file join $dir settle.txt] v(ref) v(fb) \
                 --after [expr {$counted - 1e-9}] --last 32]]
set opening [bench::parse [bench::python phase [file join $dir settle.txt] v(ref) v(fb) \
                 --after [expr {$counted - 1e-9}]]]

bench::figure band_code      $band                          %d    [run_name settle]
bench::figure f0_ghz         [expr {$f_start * 1e-9}]       %.4f  [run_name settle]
bench::figure kvco_mhz_per_v [expr {$kvco * 1e-6}]          %.1f  [run_name settle]
bench::figure vtune_lock_v   $vtune_fit                     %.4f  [run_name settle]
bench::figure divider_delay_ps [expr {$divider_delay * 1e12}] %.1f [run_name settle]
bench::figure vtune_preset_v $vtune_preset                  %.4f  [run_name settle]
bench::figure vtune_final_v  $vtune_final                   %.4f  [run_name settle]
bench::figure peak_error_ps  [dict get $opening error_worst_ps] %.1f [run_name settle]
bench::figure settle_error_ps [expr {abs([dict get $settled error_worst_ps])}] %.2f [run_name settle]


# ---------------------------------------------------------------- CPU time

dict for {name seconds} $loop::cpu_used {
    bench::figure cpu_${name}_s $seconds %.1f "CPU time of the $name deck"
}

if {$transistor_failed} {
    puts stderr [dict get $transistor_options -errorinfo]
    exit 1
}
