# ----------------------------------------------------------------------------
# loop.tcl  settling run and whole-IP transistor run
# ----------------------------------------------------------------------------
# Sourced by model.tcl once the loop inputs are measured.

# ---------------------------------------------------------------- whole IP

set ip_ports [ports hullclock]
set ip_nets  [concat {out lk lkfb cnt lclk dec tune_high tune_low} [loop::internal_nets hullclock xip]]
set tank     xip.tankp-xip.tankn

proc ip_instance {} {
    global ip_ports
    return "xip  [join [lmap port $ip_ports {expr {$port eq "vss" ? 0 : $port}}]]  hullclock"
}

# The pump runs at code icp from the given lines on, so a code of 0 opens
# the loop without the hold preset's divider on vtune.
proc ip_deck {name icp_lines reference stop start ic saved {measures {}}} {
    global vdd band dac_code width_dac
    set lines [loop::head "loop: $name" {vco hullclock}]
    lappend lines {*}[loop::supplies $vdd]
    lappend lines {*}$reference
    lappend lines \
        [ip_instance] \
        "cload   out         0      200f" \
        "xlk     lk_load     lk     drv  0  sg13g2_inv_1" \
        "xlkfb   lkfb_load   lkfb   drv  0  sg13g2_inv_1" \
        "xcnt    cnt_load    cnt    drv  0  sg13g2_inv_1" \
        "xlclk   lclk_load   lclk   drv  0  sg13g2_inv_1" \
        "xdec    dec_load    dec    drv  0  sg13g2_inv_1" \
        "xhigh   high_load   tune_high  drv  0  sg13g2_inv_1" \
        "xlow    low_load    tune_low   drv  0  sg13g2_inv_1" \
        [loop::level en 1] [loop::level cal_en 0] [loop::level sel 0] [loop::level hold 0] \
        [loop::level track_en 1]
    lappend lines {*}$icp_lines
    lappend lines {*}[code_levels {} $band]
    lappend lines {*}[loop::levels code $width_dac $dac_code]
    lappend lines {*}$ic
    lappend lines {*}[loop::transient $name $stop $start $saved $measures]
    return $lines
}

# group nets by their names in the IP
set group_to_ip {
    tp_a tankp  tn_a tankn  cm_a cm  ibv_a ib_vco  ibc_a ib_cml  ibl_a ib_cal  iba_a ib_amp
    hp_a half_p  hn_a half_n  f2_a feed2g5  o2_a in2g5  f1_a feed1g25  f1b_a feed1g25_b
    o1_a in1g25  o1b_a in1g25_b  sn_a sensed  pk_a peak  vboost vboost  lclkb lclk_b
}

proc ip_from_group {node} {
    global group_to_ip
    if {[string match *.dt $node]} {
        return ""
    }
    if {[dict exists $group_to_ip $node]} {
        return xip.[dict get $group_to_ip $node]
    }
    if {$node eq "lclk"} {
        return lclk
    }
    if {[regexp {^(xvco|xbias|xcml|xfbconv|xoutconv|xfb1|xoutdiv|xcalbuf|xpeak)_a\.(.+)$} $node -> element rest] ||
        [regexp {^(xboost|xlogic)\.(.+)$} $node -> element rest]} {
        return xip.$element.$rest
    }
    return ""
}

proc ip_same {node} {
    if {[string match *.dt $node]} {
        return ""
    }
    return $node
}

# vtune and the nets that sit at it
proc tune_values {vtune} {
    set values [dict create]
    foreach node {xip.vtune xip.xlf.r1a xip.xlf.r1b xip.xlf.r1c xip.xlf.zero xip.xcp.dump
                  xip.xmon.mid_low xip.xmon.mid_high xip.xmon.sense_low xip.xmon.sense_high} {
        dict set values $node $vtune
    }
    return $values
}

# First deck: the group's settled state, the rest of the IP from the rest
# deck's operating point, and the feedback stages that the group does not hold
# started at rest with their state 0, so the operating point has no floating
# dynamic node and nothing left to search for.
proc ip_seed_from_group {state vtune rest} {
    global vdd half
    set state [loop::retune $state [loop::varactor_gates xvco_a.xvar] $vtune]
    set values [dict merge $rest [tune_values $vtune]]
    set clock [expr {[dict get $state f1_a] > $half}]
    foreach {element input output inverse} {
        xfb2 feed1g25 feed625m feed625m_b
        xfb3 feed625m feed312m feed312m_b
        xfb4 feed312m feed156m feed156m_b
        xcount feed156m cnt cnt_b
    } {
        set values [dict merge $values [loop::tspc_state xip.$element $clock 0 $vdd]]
        set net [expr {$element eq "xcount" ? "cnt" : "xip.$output"}]
        dict set values $net $vdd
        dict set values xip.$inverse 0
        set clock 1
    }
    dict set values xip.xfbbuf.net1 0
    dict set values xip.fb $vdd
    global group_couplings
    return [loop::seed $state ip_from_group {{xvco_a tp_a tn_a}} $group_couplings $vdd $values]
}

set ip_couplings [loop::couplings [list [ip_instance]]]

# a state of a whole-IP deck run at vtune_v, moved to vtune
proc ip_seed {state vtune} {
    global vdd ip_couplings
    set state [loop::retune $state [loop::varactor_gates xip.xvco.xvar] $vtune]
    return [loop::seed $state ip_same {{xip.xvco xip.tankp xip.tankn}} $ip_couplings $vdd \
                [tune_values $vtune]]
}

# ---------------------------------------------------------------- rest of the IP

# The pump, detector, output selector and calibration amplifier, DAC and
# comparator are not in the oscillator group. Their operating point is solved
# here on its own, with the group's levels held where they meet the group, and
# seeds the first whole-IP deck. Left free there, they sent its operating point
# into source stepping (about 200 s of CPU time).
set rest_parts {xpfd pfd xcp cp xoutmux outmux xcalamp cal_amp xcaldac cal_dac xcompare comparator xmon vtune_mon}

proc rest_deck {state vtune} {
    global vdd width_icp width_dac dac_code
    set lines [loop::head "loop: rest of the IP" {}]
    lappend lines {*}[loop::supplies $vdd]
    lappend lines \
        "vref     ref_source  0  0" \
        "rref     ref_source  ref  50" \
        "vfb      fb       0  $vdd" \
        "vvtune   vtune    0  [format %.5f $vtune]" \
        "vin2g5   in2g5    0  [format %.5f [dict get $state o2_a]]" \
        "vin1g25  in1g25   0  [format %.5f [dict get $state o1_a]]" \
        "vpeak    peak     0  [format %.5f [dict get $state pk_a]]" \
        "vibamp   ib_amp   0  [format %.5f [dict get $state iba_a]]" \
        "vlclk    lclk     0  [format %.5f [dict get $state lclk]]" \
        "xpfd     vdd  0  ref  fb  up  upb  dn  dnb  lk  lkfb  pfd" \
        "xcp      vdd  0  up  upb  dn  dnb  [loop::bus icp $width_icp]  hold  en  vtune  cp" \
        "xoutmux  in2g5  in1g25  sel  out  vdd  0  outmux" \
        "xcalamp  peak  amplified  cal_en  ib_amp  vdd  0  cal_amp" \
        "xcaldac  [loop::bus code $width_dac]  threshold  cal_en  vdd  0  cal_dac" \
        "xcompare amplified  threshold  lclk  dec  vdd  0  comparator" \
        "xmon     vtune  lclk  track_en  tune_high  tune_low  vdd  0  vtune_mon" \
        "cload    out  0  200f" \
        [loop::level en 1] [loop::level cal_en 0] [loop::level sel 0] [loop::level hold 0] \
        [loop::level track_en 1]
    lappend lines {*}[loop::levels icp $width_icp 0]
    lappend lines {*}[loop::levels code $width_dac $dac_code]
    lappend lines ".control" "op" "print all" "rusage time" ".endc" ".end"
    return $lines
}

# rest nodes named as in the whole-IP deck
proc rest_values {log} {
    global rest_parts vdd
    set values [dict create]
    set nets {up upb dn dnb lk lkfb out amplified threshold dec}
    dict for {node value} [bench::parse $log] {
        set element [lindex [split $node .] 0]
        if {[string first . $node] > 0 && $element in [dict keys $rest_parts]} {
            dict set values xip.$node $value
        } elseif {$node in {out lk lkfb dec tune_high tune_low}} {
            dict set values $node $value
        } elseif {$node in $nets} {
            dict set values xip.$node $value
        }
    }
    foreach net $nets {
        if {![dict exists $values xip.$net] && ![dict exists $values $net]} {
            error "the rest deck gives no value for $net"
        }
    }

    # The detector's edge nodes are held by keepers alone, so the operating
    # point may leave either side set. The state that the feedback divider
    # leaves while the reference is still, dn set and up clear, is written in.
    foreach {node level} {
        xpfd.xup.n1 1  xpfd.xup.n1x 0  xpfd.xup.n2 1  xpfd.qup 0  xpfd.upa 1  up 0  upb 1
        xpfd.xdn.n1 1  xpfd.xdn.n1x 0  xpfd.xdn.n2 0  xpfd.qdn 1  xpfd.dna 0  dn 1  dnb 0
        xpfd.any 1     xpfd.rstb 1     xpfd.rst 0
    } {
        dict set values xip.$node [expr {$level * $vdd}]
    }
    return $values
}

# ---------------------------------------------------------------- settling run

# pump preset under hold
set lines [loop::head "loop: pump preset" {}]
lappend lines {*}[loop::supplies $vdd]
lappend lines \
    "xcp  vdd  0  up  upb  dn  dnb  [loop::bus icp $width_icp]  hold  en  vtune  cp" \
    "xlf  vtune  0  lf" \
    "xvar  vdd  vdd  vtune  vdd  0  varactor" \
    [loop::level up 0] [loop::level upb 1] [loop::level dn 0] [loop::level dnb 1] \
    [loop::level hold 1] [loop::level en 1]
lappend lines {*}[loop::levels icp $width_icp $icp_code]
lappend lines \
    ".control" \
    "op" \
    "let vtune_preset = v(vtune)" \
    "print vtune_preset" \
    "rusage time" \
    ".endc" \
    ".end"
set log [loop::simulate pump_preset $lines]
set vtune_preset [value $log vtune_preset]

# frequency on the curve, straight between points as in the fitted model
proc curve_at {curve vtune} {
    set previous {}
    foreach {v f} $curve {
        if {$previous ne "" && $vtune <= $v} {
            lassign $previous v0 f0
            return [expr {$f0 + ($f - $f0) * ($vtune - $v0) / ($v - $v0)}]
        }
        set previous [list $v $f]
    }
    error "vtune $vtune lies beyond the tuning curve"
}
set f_preset [curve_at $curve $vtune_preset]
if {[llength $curve] != 2 * 6} {
    error "the fitted oscillator takes six tuning points, the curve has [expr {[llength $curve] / 2}]"
}

# reference crossings; two reference edges come before the first feedback
# edge, so the detector leaves any start-up state before hold is released
set first_ref [expr {1e-9 + 50e-12}]
set counted   [expr {$first_ref + 2 * $period}]
set unhold    [expr {$first_ref + $period + 1e-9}]

# The window monitor hangs on vtune as in the IP. The logic enables it only in
# lock, so while the loop settles from its preset it is off and only its input
# network loads the filter.
proc settle_deck {stop} {
    global root vdd first_ref width_icp unhold icp_code model_parameters settle_step period
    set lines [loop::head "loop: settling" {} [list [file join $root benches behavioural.sp]]]
    lappend lines {*}[loop::supplies $vdd]
    lappend lines {*}[loop::reference_clock ref $first_ref $vdd]
    lappend lines \
        "xpfd  vdd  0  ref  fb  up  upb  dn  dnb  lk  lkfb  pfd" \
        "xcp   vdd  0  up  upb  dn  dnb  [loop::bus icp $width_icp]  hold  en  vtune  cp" \
        "xlf   vtune  0  lf" \
        "xvar  vdd  vdd  vtune  vdd  0  varactor" \
        "xmon  vtune  lclk  track_en  tune_high  tune_low  vdd  0  vtune_mon" \
        "xhigh  high_load  tune_high  drv  0  sg13g2_inv_1" \
        "xlow   low_load   tune_low   drv  0  sg13g2_inv_1" \
        "xosc  vtune  fb  vdd  0  oscillator_model  $model_parameters" \
        "xcount  fb  cnt  cntb  vdd  0  div_tspc" \
        "xlk    lk_load    lk    drv  0  sg13g2_inv_1" \
        "xlkfb  lkfb_load  lkfb  drv  0  sg13g2_inv_1" \
        [loop::level en 1] \
        [loop::level track_en 0] \
        [loop::level lclk 0]
    lappend lines {*}[loop::release hold $unhold $vdd]
    lappend lines {*}[loop::levels icp $width_icp $icp_code]
    set count_rest [loop::tspc_state xcount 0 0 $vdd]
    lappend lines ".ic v(xosc.excess)=0 [join [lmap {node level} $count_rest {format v(%s)=%s $node $level}]] v(cnt)=$vdd v(cntb)=0"
    lappend lines \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save ref fb vtune" \
        "tran [format %.3e $settle_step] [format %.4e $stop] 0 [format %.3e $settle_step]" \
        "meas tran vtune_final avg v(vtune) from=[format %.6e [expr {$stop - $period}]] to=[format %.6e $stop]" \
        "wrdata settle.txt all" \
        "rusage time" \
        ".endc" \
        ".end"
    return $lines
}

# The run lasts as long as the model needs to bring the phase error within
# settle_window from the preset's frequency and the landing's lag, plus the
# 32 cycles that are judged. It counts as settled only when the error moves
# by less than settle_spread over those 32 cycles; otherwise it is run again,
# half as long again, so a loop slower than the model is followed rather than
# cut off.
# The run starts with the feedback lagging when the preset runs fast and
# leading when it runs slow, so that the phase error and the frequency offset
# both carry the loop past its final value, and the overshoot can be compared
# with the model's. From the other side the error first grows and then settles
# without an overshoot at tt and ss.
set settle_start [expr {$f_preset > $carrier ? $settle_error : -$settle_error}]
set predicted [bench::parse [model::python settle $inputs --offset-hz=[format %.6e [expr {$f_preset - $carrier}]] \
                   --phase-ps [expr {$settle_start * 1e12}] \
                   --window-ps [expr {$settle_window * 1e12}]]]
set settle_cycles [expr {int([dict get $predicted settle_cycles]) + 40}]
set settle_stop   [expr {$counted + $settle_cycles * $period}]

# The fitted oscillator's phase is set so that its first feedback edge lands
# settle_start from the reference edge at counted, so it needs no divider
# delay, and the run starts at once, beside the start decks and the
# transistor runs. The model's output stage delays its edges by about 100 ps,
# taken off here. A lagging start gates the feedback on after the first
# reference edge and a leading one before it, so that under hold the detector
# pairs every feedback edge with its own reference edge and is at rest when
# hold is released.
set landing [expr {$counted + $settle_start - 100e-12}]
set phase   [expr {$fref * $landing + ($f_preset / $ratio - $fref) * $landing}]
set model_parameters "vdd=$vdd fref=$fref ratio=$ratio theta=[format %.9f [expr {ceil($phase) - $phase}]]"
set gate_cycles [expr {$settle_start > 0 ? 1.25 : 2.25}]
append model_parameters " gate=[format %.4e [expr {$landing - $gate_cycles * $period}]]"
set index 0
foreach {v f} $curve {
    incr index
    append model_parameters " v$index=[format %.5f $v] f$index=[format %.6e $f]"
}
set settle_run [loop::launch settle_1 [settle_deck $settle_stop]]

# ---------------------------------------------------------------- start vtune

# Each deck runs open (pump code 0, hold off), starts from the settled state
# of the deck before with vtune moved, and reads the whole IP settled. The
# divider delay is traced stage by stage back from one feedback edge.
set divider_measures [list \
    "meas tran edge_fb when v(xip.fb)=$half rise=1 from=2.8n" \
    "let from_q3 = edge_fb - 2.4n" \
    "meas tran edge_q3 when v(xip.feed312m)=$half rise=1 from=\$&from_q3" \
    "let from_q2 = edge_q3 - 1.2n" \
    "meas tran edge_q2 when v(xip.feed625m)=$half rise=1 from=\$&from_q2" \
    "let from_q1 = edge_q2 - 0.6n" \
    "meas tran edge_q1 when v(xip.feed1g25)=$half rise=1 from=\$&from_q1" \
    "let from_cmos = edge_q1 - 0.3n" \
    "meas tran edge_cmos when v(xip.feed2g5)=$half rise=1 from=\$&from_cmos" \
    "let cml = v(xip.half_p) - v(xip.half_n)" \
    "let from_cml = edge_cmos - 0.18n" \
    "meas tran edge_cml when cml=0 cross=1 from=\$&from_cml" \
    "let tank = v(xip.tankp) - v(xip.tankn)" \
    "let from_tank = edge_cml - 0.2n" \
    "meas tran edge_tank when tank=0 rise=1 from=\$&from_tank" \
    "let divider_delay = edge_fb - edge_tank" \
    "print divider_delay" \
    "meas tran tail_bias avg v(xip.ib_vco) from=[format %.6e [expr {$secant_stop - 1e-9}]] to=[format %.6e $secant_stop]"]

# The start decks run open with the reference held low and the pump at code
# 0 (hold off, so the preset's divider does not pull vtune). The detector then
# holds dn high from the first feedback edge, so the pump's switches rest. With
# the reference running and the pump at code 0, every pulse pair left about
# 13 mV of switch charge on C2 that no pump current balanced.
set pump_open      [loop::levels icp $width_icp 0]
set reference_open [list "vref  ref_source  0  0" "rref  ref_source  ref  50"]

# The bench holds vtune at each deck's value through a 100 ohm switch of its
# own, on through the start decks and opened at the runs' cycle 0. Floating,
# the filter fed the varactor gates, which every seed starts about 15 mV below
# their mean: C2 fell by 6 mV in the first 5 ns (tt) and came back through R1
# with a time constant near 30 ns, so the start decks read the carrier below
# their own vtune and the runs went on from a filter short of that charge.
proc vtune_hold {vtune {release ""}} {
    global vdd
    if {$release eq ""} {
        set control "dc $vdd"
    } else {
        set control "pwl(0 $vdd [format %.9e $release] $vdd [format %.9e [expr {$release + 100e-12}]] 0)"
    }
    return [list \
        "vhold       hold_source  0  [format %.5f $vtune]" \
        "vhold_gate  hold_gate    0  $control" \
        "shold       hold_source  xip.vtune  hold_gate  0  hold_switch" \
        ".model hold_switch sw vt=[expr {0.5 * $vdd}] vh=0.1 ron=100 roff=1e12"]
}
set nearest 0
for {set index 1} {$index < $curve_points} {incr index} {
    if {abs([lindex $tunes $index] - $vtune_curve) < abs([lindex $tunes $nearest] - $vtune_curve)} {
        set nearest $index
    }
}
set vtune_run  $vtune_curve
set group_state [group_end curve_$nearest]
set log [loop::simulate rest [rest_deck $group_state $vtune_run]]
set seed_lines [ip_seed_from_group $group_state $vtune_run [rest_values $log]]

# The secant stops at the first deck after the first that reads within
# secant_goal of the carrier. Its read, a few ns into the deck, need not hold:
# the deck is then run on over the runs' length (start_held below), and the
# runs start from that.
set history {}
set reads   {}
for {set deck 1} {$deck <= $secant_decks} {incr deck} {
    set name start_$deck
    set log [loop::simulate $name [ip_deck $name [concat $pump_open [vtune_hold $vtune_run]] $reference_open \
                                       $secant_stop $secant_store $seed_lines $ip_nets $divider_measures]]
    set file [file join $dir $name.txt]
    set state [loop::state $file $tank]
    dict set state vtune_v $vtune_run

    # The tail mirror's gate moves under the swing and relaxes with a time
    # constant near 20 ns, so it is seeded at its mean over the deck's last
    # ns rather than at the tank crossing. Seeded at the crossing, 2.0 mV
    # above that mean at ff, it pulled the carrier up by 3.7 MHz over the
    # next 40 ns with vtune held (0.7 MHz at tt).
    if {![dict exists $state xip.ib_vco]} {
        error "the state of $name holds no xip.ib_vco"
    }
    dict set state xip.ib_vco [value $log tail_bias]

    # a read that has not settled goes on from its own state at the same vtune
    if {[catch {bench::python settled $file $tank} read]} {
        if {![string match "*not settled*" $read]} {
            error $read
        }
        lappend reads $name unsettled
        set seed_lines [ip_seed $state $vtune_run]
        set seed_state $state
        continue
    }
    set read [bench::parse $read]
    set f_run [dict get $read frequency_hz]
    set drift [dict get $read drift_hz]
    lappend reads $name [format "%.6f GHz at %.4f V, drift %.3f MHz" [expr {$f_run * 1e-9}] $vtune_run [expr {$drift * 1e-6}]]
    lappend history $vtune_run $f_run
    set error [expr {$f_run - $carrier}]
    set slope $kvco_lock
    if {[llength $history] >= 4} {
        lassign [lrange $history end-3 end] v_a f_a v_b f_b
        if {$v_b != $v_a && ($f_b - $f_a) / ($v_b - $v_a) > 0.2 * $kvco_least} {
            set slope [expr {($f_b - $f_a) / ($v_b - $v_a)}]
        }
    }
    if {$deck > 1 && abs($error) <= $secant_goal} {
        set final [list $name $seed_lines $seed_state $vtune_run $f_run $log $drift $slope]
        break
    }
    set vtune_next [expr {$vtune_run - $error / $slope}]
    if {$vtune_next < $window_low || $vtune_next > $window_high} {
        error "the whole IP reads [format %.5f [expr {$f_run * 1e-9}]] GHz at [format %.4f $vtune_run] V and would need [format %.4f $vtune_next] V, outside the pump window"
    }
    set seed_lines [ip_seed $state $vtune_next]
    set seed_state $state
    set vtune_run $vtune_next
}
if {![info exists final]} {
    error "no start deck of the whole IP came within [expr {$secant_goal * 1e-6}] MHz of the carrier: [join $reads {; }]"
}
lassign $final start_name start_seed start_state vtune_start f_start_ip start_log start_drift start_slope
set divider_delay [value $start_log divider_delay]

# The runs repeat the last start deck from its seed. Every seed leaves slow
# nodes some way from their mean, which go on moving through the runs, so the
# carrier over the runs' ten cycles differs from the start deck's read a few
# ns into it. The same deck is therefore run on, still held, over the runs'
# whole length, beside the settling run, and the runs start at the vtune that
# puts the carrier at 5 GHz on average over their ten cycles.
set start_file [file join $dir $start_name.txt]
set edges      [bench::parse [bench::python edges $start_file xip.fb --after 1e-9]]
set edge_first -1
for {set index 0} {$index < [dict get $edges edges]} {incr index} {
    set edge [dict get $edges edge_$index]
    set rest [bench::parse [bench::python state $start_file --at [expr {$edge - 0.1e-9}]]]
    if {[dict get $rest xip.dn] > $half && [dict get $rest xip.up] < $half} {
        set edge_first $edge
        break
    }
}
if {$edge_first < 0} {
    error "the detector of $start_name holds no dn alone before any feedback edge after 1 ns"
}
# The held deck also runs the reference and switches the pump on as the runs
# do, with the reference edges 20 ps early and late in turn, and the hold's
# charge over each cycle against that cycle's phase error gives the whole
# IP's static error, where the pump leaves no net charge. The settling run's
# static error, with its fitted oscillator and dividers, was 21.6 ps at tt,
# and the base run's error left it toward the pump bench's 1.6 ps.
set close       [expr {$edge_first + 2.5e-9}]
set pump_close  [loop::levels_at icp $width_icp 0 $icp_code $close $vdd]
set held_period [expr {$ratio / $f_start_ip}]
set crossings   [list $edge_first]
for {set k 1} {$k <= $cycles + 3} {incr k} {
    set offset [expr {$k < 2 ? 0 : ($k % 2 ? 20e-12 : -20e-12)}]
    lappend crossings [expr {$edge_first + $k * $held_period - $offset}]
}
set held_measures {}
for {set k 2} {$k < $cycles + 2} {incr k} {
    lappend held_measures "meas tran charge_$k integ i(vhold) from=[format %.6e [expr {[lindex $crossings $k] - 1e-9}]] to=[format %.6e [expr {[lindex $crossings [expr {$k + 1}]] - 1e-9}]]"
}
set hold_stop [expr {[lindex $crossings end] + 0.5e-9}]
set hold_run  [loop::launch start_held [ip_deck start_held [concat $pump_close [vtune_hold $vtune_start]] \
                   [loop::reference_edges ref $crossings $vdd] $hold_stop [expr {$edge_first + $period}] \
                   $start_seed {ref xip.fb xip.tankp xip.tankn i(vhold)} $held_measures]]

# ---------------------------------------------------------------- settled loop

set settle_file [file join $dir settle.txt]
for {set try 1} {1} {incr try} {
    lassign [loop::collect [list $settle_run]] settle_log
    set settled [bench::parse [bench::python phase $settle_file ref fb \
                     --after [expr {$counted - 1e-9}] --last 32]]
    if {[dict get $settled error_spread_ps] < $settle_spread * 1e12} {
        break
    }
    if {$try == $settle_tries} {
        error "the settling run has not settled after [format %.2f [expr {$settle_stop * 1e6}]] us: its phase error moves by [dict get $settled error_spread_ps] ps over the last 32 reference cycles"
    }
    set settle_cycles [expr {int(1.5 * $settle_cycles)}]
    set settle_stop   [expr {$counted + $settle_cycles * $period}]
    set settle_run    [loop::launch settle_[expr {$try + 1}] [settle_deck $settle_stop]]
}
set settle_tried $try

# The settling run's static phase error, where its loop holds it
set static_error [expr {[dict get $settled error_mean_ps] * 1e-12}]

# ---------------------------------------------------------------- transistor runs

# Both runs repeat the last start deck up to its first feedback edge after
# 1 ns, where the first reference edge meets it and clears the detector's
# held dn. The pump is switched on 2.5 ns after that edge, once the detector
# has reset and the switch drivers have followed it (about 1.3 ns at ss):
# switched on 0.8 ns after the edge, the sinks met a dn switch still half on
# and pulled C2 down by 90 mV at ss. One cycle in lock then lets the dump node
# recover from the sinks' switch-on, and the runs part at the reference edge
# after it, cycle 0, which the step run moves by the step. Every later
# reference edge comes the static error ahead of the feedback edge due at the
# carrier. The bench's hold on vtune opens 0.5 ns ahead of cycle 0, so the
# pump's switch-on and the cycle before cycle 0 leave the filter's charge as
# the start deck had it.
lassign [loop::collect [list $hold_run]] held_log
set held_file [file join $dir start_held.txt]
set held_csv  [file join $dir held_error.csv]
bench::python phase $held_file ref xip.fb --after [expr {[lindex $crossings 2] - 1e-9}] --out $held_csv
set held_charges {}
for {set k 2} {$k < $cycles + 2} {incr k} {
    lappend held_charges --charge=[value $held_log charge_$k]
}
set held_static [bench::parse [bench::python charge-zero $held_csv {*}$held_charges]]
set ip_static_error [expr {[dict get $held_static static_error_ps] * 1e-12}]

# The runs' reference comes the whole IP's static error ahead of the feedback.
set edge_lock  [expr {$edge_first + 2 * $period - $ip_static_error}]

# carrier of the held deck over the runs' ten cycles, and the runs' vtune
set f_held [dict get [bench::parse [bench::python frequency $held_file $tank \
                                        --after $edge_lock --level 0]] frequency_hz]
set vtune_runs [expr {$vtune_start - ($f_held - $carrier) / $start_slope}]
set start_seed [ip_seed $start_state $vtune_runs]
set run_stop   [expr {$edge_lock + $cycles * $period + 0.8e-9}]
set window     [expr {$edge_lock - 0.5e-9}]
set run_nets   {ref xip.fb xip.tankp xip.tankn xip.vtune i(vsup)}

set decks {}
foreach {name shift} [list transistor_base 0 transistor_step $phase_step] {
    set run_crossings [list $edge_first [expr {$edge_first + $period - $ip_static_error}]]
    for {set k 2} {$k <= $cycles + 3} {incr k} {
        lappend run_crossings [expr {$edge_first + $k * $period - $ip_static_error + $shift}]
    }
    lappend decks $name [ip_deck $name [concat $pump_close [vtune_hold $vtune_runs $window]] \
        [loop::reference_edges ref $run_crossings $vdd] \
        $run_stop [expr {$edge_first - 0.5e-9}] $start_seed $run_nets [list \
        "meas tran supply avg i(vsup) from=[format %.6e $edge_lock] to=[format %.6e [expr {$edge_lock + $cycles * $period}]]" \
        "let tank = v(xip.tankp) - v(xip.tankn)" \
        "meas tran tank_edge when tank=0 rise=1 from=[format %.6e $edge_lock]"]]
}
lassign [loop::batch $decks] base_log step_log

# ---------------------------------------------------------------- transistor figures

set base [file join $dir transistor_base.txt]
set step [file join $dir transistor_step.txt]
set power [expr {-[value $base_log supply] * $vdd}]

# Tank cycles are counted on the tank polarity whose crossings lie nearer
# half a cycle from the reference edge, so that a small drift moves no
# crossing across a window boundary.
set tank_offset [expr {[value $base_log tank_edge] - $edge_lock}]
set oscillator $tank
if {abs(fmod($tank_offset * $f_start_ip, 1.0) - 0.5) > 0.25} {
    set oscillator xip.tankn-xip.tankp
}
set by_reference [bench::parse [bench::python count $base $oscillator ref --after $window --expect $ratio]]
set by_feedback  [bench::parse [bench::python count $base $oscillator xip.fb --after $window --expect $ratio]]
foreach counts [list $by_reference $by_feedback] {
    if {[dict get $counts intervals] != $cycles} {
        error "the base run gives [dict get $counts intervals] counting windows, not $cycles"
    }
}
set count [dict get $by_reference count_worst]
if {abs([dict get $by_feedback count_worst] - $ratio) > abs($count - $ratio)} {
    set count [dict get $by_feedback count_worst]
}
set response_csv [file join $dir step_error.csv]
set response [bench::parse [bench::python response $step $base ref xip.fb \
                  --first-edge $window --cycles $cycles --out $response_csv]]
set locked [bench::parse [bench::python phase $base ref xip.fb --after $window]]
set f_base [dict get [bench::parse [bench::python frequency $base $tank --after $window --level 0]] frequency_hz]

# ---------------------------------------------------------------- settling figures

set settle_csv [file join $dir settle_error.csv]
set opening [bench::parse [bench::python phase [file join $dir settle.txt] ref fb \
                 --after [expr {$counted - 1e-9}] --out $settle_csv]]

# The settling run's overshoot past its final value, the mean of the last
# 32 cycles as for the static error, against the model's from the same
# distance above its own final value and the same offset.
# A run that cannot be judged prints its reason and no figure, so its row
# fails and the other figures still print.
if {[catch {model_lines [model::python overshoot $inputs --measured $settle_csv \
                 --offset-hz=[format %.6e [expr {$f_preset - $carrier}]] --final-cycles 32]} overshoot]} {
    puts stderr "the settling run's overshoot is not judged: $overshoot"
    set overshoot {}
}

# ---------------------------------------------------------------- model agreement

# The step response is the step run minus the base run, so it means something
# only when the base run is shown in lock: its drift over the ten cycles within
# the base drift row's limit. Otherwise the correction and the model's
# agreement are printed under names that no row reads, and their rows fail for
# want of a figure.
set base_locked [expr {abs([dict get $response base_drift_ps]) <= $base_drift_limit * 1e12}]
set agreement [model_lines [model::python agreement $inputs \
                   --measured $response_csv --step-ps [expr {$phase_step * 1e12}]]]
if {[lsearch -index 0 $agreement step_error_pct] < 0} {
    error "the model's agreement printed no step_error_pct"
}

# ---------------------------------------------------------------- figures

set run [run_name transistor]
bench::figure start_decks          [expr {[llength $history] / 2}]          %d   $run
bench::figure vtune_start_v        $vtune_start                             %.4f $run
bench::figure ip_offset_mhz        [expr {([curve_at $curve $vtune_start] - $f_start_ip) * 1e-6}] %.2f $run
bench::figure start_frequency_ghz  [expr {$f_start_ip * 1e-9}]              %.6f $run
bench::figure start_drift_mhz      [expr {$start_drift * 1e-6}]             %.3f "$run, $start_name, second half of the read minus the first"
bench::figure held_frequency_ghz   [expr {$f_held * 1e-9}]                  %.6f "$run, start_held: $start_name run on with vtune held, mean over the runs' ten cycles"
bench::figure ip_static_error_ps   [expr {$ip_static_error * 1e12}]         %.2f "$run, start_held: hold's charge against phase error over $cycles cycles at about -20 and +20 ps, zero of the fitted line"
bench::figure ip_static_fit_fc     [dict get $held_static residual_fc]      %.3f "$run, start_held: largest charge off the fitted line"
bench::figure vtune_runs_v         $vtune_runs                              %.4f "$run, start vtune moved by the held deck's offset at [format %.1f [expr {$start_slope * 1e-6}]] MHz/V"
bench::figure start_decks_run      [expr {[llength $reads] / 2}]            %d   "$run, [join $reads {; }]"
bench::figure frequency_ghz        [expr {$f_base * 1e-9}]                  %.6f $run
bench::figure divider_delay_ps     [expr {$divider_delay * 1e12}]           %.1f "$run, $start_name"
bench::figure count_ref_min        [dict get $by_reference count_min]       %d   $run
bench::figure count_ref_max        [dict get $by_reference count_max]       %d   $run
bench::figure count_fb_min         [dict get $by_feedback count_min]        %d   $run
bench::figure count_fb_max         [dict get $by_feedback count_max]        %d   $run
bench::figure count                $count                                   %d   $run
bench::figure lock_error_ps        [dict get $locked error_worst_ps]        %.1f $run
bench::figure base_drift_ps        [dict get $response base_drift_ps]       %.2f $run
bench::figure step_ps              [dict get $response step_ps]             %.1f $run
bench::figure residual_ps          [dict get $response residual_ps]         %.1f $run
set unlocked [expr {$base_locked ? "" : "_base_unlocked"}]
set because  [expr {$base_locked ? "" : ", not judged: the base run drifts [format %.2f [dict get $response base_drift_ps]] ps, beyond [format %g [expr {$base_drift_limit * 1e12}]] ps"}]
bench::figure correction${unlocked}_pct [dict get $response correction_pct] %.1f "$run$because"
foreach figure $agreement {
    lassign $figure name number text
    if {$name eq "step_error_pct"} {
        set name step_error${unlocked}_pct
    }
    bench::figure $name $number %s "$run, against the $text$because"
}
bench::figure power_mw             [expr {$power * 1e3}]                    %.2f $run

set run [run_name settle]
bench::figure f_preset_ghz         [expr {$f_preset * 1e-9}]                %.4f $run
bench::figure vtune_preset_v       $vtune_preset                            %.4f $run
bench::figure vtune_final_v        [value $settle_log vtune_final]          %.4f $run
bench::figure settle_start_ps      [expr {$settle_start * 1e12}]            %.1f "$run, feedback minus reference edge at the first counted cycle, by construction"
bench::figure peak_error_ps        [dict get $opening error_worst_ps]       %.1f $run
bench::figure settle_error_ps      [expr {abs([dict get $settled error_worst_ps])}] %.2f $run
bench::figure settle_spread_ps     [dict get $settled error_spread_ps]      %.2f $run
bench::figure static_error_ps      [expr {$static_error * 1e12}]            %.2f "$run, mean over the last 32 reference cycles"
foreach figure $overshoot {
    lassign $figure name number text
    bench::figure $name $number %s "$run, against the $text"
}
bench::figure settle_us            [expr {$settle_stop * 1e6}]              %.3f "$run, run $settle_tried, [dict get $predicted settle_cycles] cycles from the model plus 40"

dict for {name seconds} $loop::cpu_used {
    bench::figure cpu_${name}_s $seconds %.1f [bench::deck_run_text $name]
}
bench::figure cpu_s [expr {[bench::cpu_seconds] - $cpu_start}] %.1f "CPU time of the bench, every deck and measurement"

