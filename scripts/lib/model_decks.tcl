# ----------------------------------------------------------------------------
# model_decks.tcl  decks that measure what the loop model needs
# ----------------------------------------------------------------------------

namespace eval model {
    variable root     [file normalize [file join [file dirname [info script]] .. ..]]

    # The five short decks need about half the start-up deck's time on three
    # slots, so a fifth and sixth slot would not end the run sooner.
    variable parallel 4
    variable fref     156.25e6

    # impulse sensitivity
    variable kicks        24
    variable kick_spacing 2
    variable kick_charge  3e-15
    variable kick_width   10e-12
    variable isf_settle   3e-9
    variable isf_step     4e-12
    variable bias_points  12

    # tail pushing and its varactor share
    variable push_move    4e-3
    variable push_source  1e3
    variable push_stop    18e-9
    variable swing_stop   10e-9
    variable swing_source 1

    # temperature, carry and supply decks
    variable range_temps  {-40 27 125}
    variable group_stop   24e-9
    variable carry_codes  {31 32}
    variable supply_step  20e-3
    variable supply_at    3e-9
    variable supply_edge  100e-12
    # The bias block's part of the supply step relaxes with about 28 ns (tt),
    # so the record runs 120 ns past the step to read it settled.
    variable supply_stop  123e-9

    # oscillator start-up
    variable startup_seed 1e-3
    variable startup_stop 42e-9
    variable startup_step 6e-12

    # timing decks
    variable preset_stop  8e-6
    variable preset_hold  5e-3
    variable boost_stop   1.2e-6
    variable bias_enable  20e-9
    variable peak_step_at 20e-9
    variable peak_stop    45e-9
    variable peak_carrier 10e9
}

# ---------------------------------------------------------------- running

# deck writing, supplies, logic levels and buses as in the loop bench's decks
foreach name {write supplies level bus levels} {
    interp alias {} model::$name {} loop::$name
}

proc model::python {args} {
    if {[catch {bench::python_module model {*}$args} result]} {
        error "python3 -m model [lindex $args 0] failed: $result"
    }
    return $result
}

# the project's commit, for the plots that a run leaves
proc model::revision {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        return "not from a git checkout"
    }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes] || $changes ne ""} {
        return "commit $commit with changes"
    }
    return "commit $commit"
}

# ---------------------------------------------------------------- netlist pieces

proc model::head {title {levels {}} {options {}}} {
    set buffer [file join [bench::dir] model_head.tmp]
    set fh [open $buffer w]
    bench::preamble $fh $title $levels
    close $fh
    set fh [open $buffer]
    set lines [split [string trimright [read $fh] \n] \n]
    close $fh
    file delete $buffer
    foreach option $options {
        lappend lines ".options $option"
    }
    return $lines
}

# a level that rises at one time, from a kit inverter
proc model::rise {net time vdd} {
    set edge [expr {$time + 100e-12}]
    return [list \
        "v_${net}_in  ${net}_in  0  pwl(0 $vdd [format %.6e $time] $vdd [format %.6e $edge] 0)" \
        "xd_$net  $net  ${net}_in  drv  0  sg13g2_inv_1"]
}

# reference through 50 ohm with 100 ps edges
proc model::clock {net start vdd} {
    variable fref
    set period [expr {1.0 / $fref}]
    set width  [expr {0.5 * $period - 100e-12}]
    return [list \
        "v${net}  ${net}_source  0  pulse(0 $vdd [format %.6e [expr {$start - 50e-12}]] 100p 100p [format %.6e $width] [format %.6e $period])" \
        "r${net}  ${net}_source  $net  50"]
}

# widths of the oscillator's code buses, from its port list
proc model::code_widths {} {
    variable root
    set fh [open [file join $root circuits vco.sp]]
    set text [read $fh]
    close $fh
    regsub -all {\n\+} $text " " text
    if {![regexp -line {^\.subckt\s+vco\s+(.*)$} $text -> ports]} {
        error "circuits/vco.sp has no .subckt vco line"
    }
    set widths [dict create bcd 0 bcc 0 bct 0]
    foreach port $ports {
        if {[regexp {^(bcd|bcc|bct)\d+$} $port -> bus]} {
            dict incr widths $bus
        }
    }
    dict for {bus width} $widths {
        if {$width == 0} {
            error "circuits/vco.sp has no $bus port"
        }
    }
    return $widths
}

proc model::code_nets {prefix} {
    set nets {}
    dict for {bus width} [code_widths] {
        lappend nets {*}[bus $prefix$bus $width]
    }
    return $nets
}

proc model::code_levels {prefix inputs} {
    set lines {}
    foreach {bus key} {bcd band_code bcc bcc_code bct bct_code} {
        set width [dict get [code_widths] $bus]
        set code [dict get $inputs $key]
        if {$code >= (1 << $width)} {
            error "$key $code does not fit the $width-bit bus $bus"
        }
        lappend lines {*}[levels $prefix$bus $width $code]
    }
    return $lines
}

# oscillator with its loads in the IP
# The converters after div_cml load the divider, not the tank, and their
# rail-to-rail edges cost a fifth of the run, so they are left out as in the
# oscillator's own bench.
proc model::oscillator {tag vtune {supply vdd}} {
    set t $tag
    set s $supply
    return [list \
        "* oscillator $tag" \
        "xvco_$t  tp_$t  tn_$t  cm_$t  vt_$t  [code_nets c_]  ibv_$t  vboost  $s  0  vco" \
        "xbias_$t  $s  0  en  ibv_$t  ibc_$t  ibl_$t  iba_$t  bias" \
        "xcml_$t  tp_$t  tn_$t  hp_$t  hn_$t  ibc_$t  $s  0  div_cml" \
        "xcalbuf_$t  cm_$t  sn_$t  cal_en  ibl_$t  $s  0  cal_buf" \
        "xpeak_$t  sn_$t  pk_$t  cal_en  $s  0  peak_det" \
        "cwtp_$t  tp_$t  0  2f" \
        "cwtn_$t  tn_$t  0  2f" \
        "cwcm_$t  cm_$t  0  1f" \
        "cwhp_$t  hp_$t  0  3f" \
        "cwhn_$t  hn_$t  0  3f"]
}

# gate supply shared by the oscillators: logic clock from the reference, boost
proc model::gate_supply {vdd} {
    return [concat [clock ref 1e-9 $vdd] [list \
        "xlogic  ref  lclk  lclkb  vdd  0  div_tspc" \
        "xboost  vdd  0  lclk  en  vboost  boost" \
        "cwlc  lclk  0  4f" \
        "cwvb  vboost  0  3f"]]
}

# varactor channel and gate nets, read from its subcircuit
# The tuning control is the mean of (channel - gate) over the varactor devices.
proc model::varactor_controls {} {
    variable root
    set fh [open [file join $root circuits varactor.sp]]
    set text [read $fh]
    close $fh
    regsub -all {\n\+} $text " " text
    set pairs {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*x\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_lv_[np]mos\s.*rfmode\s*=\s*1} $line -> drain gate source]} {
            if {$drain ne $source} {
                error "varactor device on $line has drain and source apart"
            }
            lappend pairs $drain $gate
        }
    }
    if {![llength $pairs]} {
        error "circuits/varactor.sp has no rfmode=1 device"
    }
    return $pairs
}

# ports and text of one of the project's subcircuits
proc model::subckt {name} {
    variable root
    set fh [open [file join $root circuits $name.sp]]
    set text [read $fh]
    close $fh
    regsub -all {\n\+} $text " " text
    if {![regexp -line "^\\.subckt\\s+$name\\s+(.*)\$" $text -> ports]} {
        error "circuits/$name.sp has no .subckt $name line"
    }
    return [list [regexp -all -inline {\S+} $ports] $text]
}

# coil nodes between each end's series resistor and its inductor
# At the operating point the inductors are shorts, so the drop from each tank
# node to its tap is that half's series resistance times its current.
proc model::coil_taps {tag} {
    lassign [subckt coil] ports text
    set taps {}
    foreach end [lrange $ports 0 1] {
        set found {}
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*(r\S*)\s+(\S+)\s+(\S+)\s} $line -> name first second]} {
                if {$first eq $end} {
                    lappend found $second
                } elseif {$second eq $end} {
                    lappend found $first
                }
            }
        }
        if {[llength $found] != 1} {
            error "circuits/coil.sp has [llength $found] series resistors at its end $end, expected 1"
        }
        lappend taps xvco_$tag.xcoil.[lindex $found 0]
    }
    return $taps
}

# slow nodes of the oscillator of one tag: the tail mirror's gate and the tail
# The tail mirror's gate carries the wide tail device and relaxes over about
# 30 ns. The tail's mean under the swing is held with it, because a tail that
# starts from its level without swing kicks that gate through the tail device's
# drain capacitance.
proc model::slow_nodes {tag} {
    return [list ibv_$tag xvco_$tag.tail]
}

# nodes coupled to the tank through a cap_cmim, with the side of each (p or n)
# The varactor's gates and the divider's inputs take the tank through such a
# capacitor and sit on a resistor, so each keeps the mean voltage across it.
proc model::coupled_nodes {tag} {
    set nodes {}
    foreach {name prefix} [list varactor xvco_$tag.xvar div_cml xcml_$tag] {
        lassign [subckt $name] ports text
        set sides [dict create [lindex $ports 0] p [lindex $ports 1] n]
        set count [llength $nodes]
        foreach line [split $text \n] {
            if {![regexp -nocase {^\s*x\S+\s+(\S+)\s+(\S+)\s+cap_cmim\s} $line -> first second]} {
                continue
            }
            if {[dict exists $sides $first]} {
                lappend nodes $prefix.$second [dict get $sides $first]
            } elseif {[dict exists $sides $second]} {
                lappend nodes $prefix.$first [dict get $sides $second]
            }
        }
        if {[llength $nodes] == $count} {
            error "circuits/$name.sp has no cap_cmim to the tank"
        }
    }
    return $nodes
}

# latch outputs of the divider, the nodes loaded by an rppd from vdd
# Held at one crossing's values, so both copies start with the divider in the
# same state. Left to the operating point, each divider sits balanced and
# resolves at its own moment, which set the copies 34 fs apart at tt.
proc model::latch_nodes {tag} {
    lassign [subckt div_cml] ports text
    set nets [dict create [lindex $ports 2] hp_$tag [lindex $ports 3] hn_$tag]
    set nodes {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*x\S+\s+vdd\s+(\S+)\s+\S+\s+rppd\s} $line -> node]} {
            if {[dict exists $nets $node]} {
                lappend nodes [dict get $nets $node]
            } else {
                lappend nodes xcml_$tag.$node
            }
        }
    }
    if {[llength $nodes] != 4} {
        error "circuits/div_cml.sp has [llength $nodes] latch loads from vdd, expected 4"
    }
    return $nodes
}

# ---------------------------------------------------------------- decks

proc model::inputs {loop_json} {
    return [bench::parse [python deck-inputs $loop_json]]
}

# pump noise into a held vtune, filter noise and the varactor's resistor noise
proc model::pump_noise_deck {inputs} {
    variable root
    set vdd   [dict get $inputs vdd_v]
    set vlock [dict get $inputs vtune_lock_v]
    set lines [head "model: pump, filter and varactor noise" {} {sparse}]
    lappend lines {*}[supplies $vdd]
    lappend lines [level en 1] [level hold 0] \
        [level up_on 1] [level upb_on 0] [level dn_on 1] [level dnb_on 0] \
        [level up_off 0] [level upb_off 1] [level dn_off 0] [level dnb_off 1]
    lappend lines {*}[levels icp 4 [dict get $inputs icp_code]]

    # pump on, both switches into a held vtune
    lappend lines \
        "xcpa  vdd  0  up_on  upb_on  dn_on  dnb_on  [bus icp 4]  hold  en  vta  cp" \
        "vhold  vta  0  dc $vlock  ac 1" \
        "hsense  sense  0  vhold  1"

    # filter and varactor, pump between pulses
    # A large inductor sets vtune's DC without a noise source of its own.
    lappend lines \
        "xcpb  vdd  0  up_off  upb_off  dn_off  dnb_off  [bus icp 4]  hold  en  vtb  cp" \
        "xlfb  vtb  0  lf" \
        "xvarb  vdd  vdd  vtb  vdd  0  varactor" \
        "lholdb  vtb  vsetb  1e6" \
        "vsetb  vsetb  0  dc $vlock  ac 1"

    # varactor alone on a held vtune
    set pairs [varactor_controls]
    set share [expr {1.0 / ([llength $pairs] / 2)}]
    lappend lines \
        "xvarc  vdd  vdd  vtc  vdd  0  varactor" \
        "vholdc  vtc  0  dc $vlock  ac 1"
    set node 0
    set previous 0
    foreach {channel gate} $pairs {
        incr node
        lappend lines "ectl$node  ctl$node  $previous  xvarc.$channel  xvarc.$gate  $share"
        set previous ctl$node
    }
    lappend lines \
        ".control" \
        "set filetype=ascii" \
        "noise v(sense) vhold dec 10 1k 100meg 1" \
        "wrdata model_pump_a.txt noise1.onoise_spectrum" \
        "setplot noise1" \
        "write model_pump_parts.raw" \
        "noise v(vtb) vsetb dec 10 1k 100meg" \
        "wrdata model_pump_b.txt noise3.onoise_spectrum" \
        "noise v($previous) vholdc dec 10 1k 100meg" \
        "wrdata model_pump_c.txt noise5.onoise_spectrum" \
        "ac lin 1 1k 1k" \
        "let feed_gain = mag(v($previous))" \
        "print feed_gain" \
        ".endc" \
        ".end"
    return $lines
}

# head of an oscillator deck: supplies, gate supply, enables and codes
proc model::group_head {title inputs options} {
    set vdd [dict get $inputs vdd_v]
    set lines [head $title {vco} $options]
    lappend lines {*}[supplies $vdd]
    lappend lines {*}[gate_supply $vdd]
    lappend lines [level en 1] [level cal_en 0]
    lappend lines {*}[code_levels c_ $inputs]
    return $lines
}

# the boost's output and pump node started near their settled levels
proc model::boost_conditions {vdd} {
    return "v(vboost)=[expr {2 * $vdd - 0.02}] v(xboost.vpump)=[expr {2 * $vdd - 0.01}]"
}

# oscillator start-up from a small seed, cold
proc model::startup_deck {inputs} {
    variable startup_seed
    variable startup_stop
    variable startup_step
    set vdd [dict get $inputs vdd_v]
    # A looser truncation tolerance halves the run, so the step sits at its
    # ceiling. Trapezoidal steps slow an oscillation by (2 pi f h)^2 / 12, and the
    # carrier read here must agree with the kicked copies within 0.5 %, so the
    # ceiling is 6 ps (0.3 % slow, the copies 0.1 %) and not 8 ps (0.6 %).
    set lines [group_head "model: oscillator start-up" $inputs {method=trap trtol=30}]
    lappend lines {*}[oscillator s [dict get $inputs vtune_lock_v]]
    lappend lines "xlf_s  vt_s  0  lf"
    lappend lines ".ic v(vt_s)=[dict get $inputs vtune_lock_v] [boost_conditions $vdd] v(tp_s)=[expr {$vdd + $startup_seed}] v(tn_s)=[expr {$vdd - $startup_seed}]"

    # seed state of the kicked copies: coil drops, slow and coupled nodes
    lassign [coil_taps s] tap_p tap_n
    set nodes {}
    foreach node [slow_nodes s] {
        lappend nodes v($node)
    }
    foreach {node side} [coupled_nodes s] {
        lappend nodes v($node)
    }
    foreach node [latch_nodes s] {
        lappend nodes v($node)
    }
    lappend lines \
        ".save v(tp_s) v(tn_s) v($tap_p) v($tap_n) [join $nodes]" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran $startup_step $startup_stop 0 $startup_step" \
        "let drop_p = v(tp_s) - v($tap_p)" \
        "let drop_n = v(tn_s) - v($tap_n)" \
        "wrdata model_startup.txt v(tp_s) v(tn_s) drop_p drop_n [join $nodes]" \
        ".endc" \
        ".end"
    return $lines
}

# start-up run reduced to its carrier, swing, timing and the copies' seed
proc model::reduce_startup {inputs} {
    set dir [bench::dir]
    set slow {}
    foreach node [slow_nodes s] {
        lappend slow v($node)
    }
    set coupled {}
    foreach {node side} [coupled_nodes s] {
        lappend coupled --coupled v($node) $side
    }
    set latched {}
    foreach node [latch_nodes s] {
        lappend latched v($node)
    }
    return [bench::parse [python reduce-startup [file join $dir model_startup.txt] \
        --seed-time 0 --vdd [dict get $inputs vdd_v] --drop drop_p drop_n \
        --hold {*}$slow {*}$coupled --latched {*}$latched --out [file join $dir model_startup.json]]]
}

# .ic of one copy of the oscillator, from the start-up's settled state
proc model::seed_conditions {tag vlock startup {moved {}}} {
    set conditions "v(vt_$tag)=$vlock v(tp_$tag)=[dict get $startup seed_p] v(tn_$tag)=[dict get $startup seed_n]"
    set index 0
    foreach node [slow_nodes $tag] {
        set value [dict get $startup hold.$index]
        if {[dict exists $moved $node]} {
            set value [dict get $moved $node]
        }
        append conditions " v($node)=$value"
        incr index
    }
    set index 0
    foreach {node side} [coupled_nodes $tag] {
        append conditions " v($node)=[dict get $startup coupled.$index]"
        incr index
    }
    set index 0
    foreach node [latch_nodes $tag] {
        append conditions " v($node)=[dict get $startup latched.$index]"
        incr index
    }
    return $conditions
}

# two copies started settled, one kicked at spread phases
proc model::isf_deck {inputs startup} {
    variable kicks
    variable kick_spacing
    variable kick_charge
    variable kick_width
    variable isf_settle
    variable isf_step
    set vdd     [dict get $inputs vdd_v]
    set vlock   [dict get $inputs vtune_lock_v]
    set carrier [dict get $startup frequency_hz]
    set period  [expr {1.0 / $carrier}]

    # The kicks alternate in sign, so the swing's response to each one, which
    # reaches into the next kick's window, cancels over the run instead of
    # building up.
    set times {}
    set points "0 0"
    for {set k 0} {$k < $kicks} {incr k} {
        set peak [expr {(1 - 2 * ($k % 2)) * 2 * $kick_charge / $kick_width}]
        set centre [expr {$isf_settle + $k * ($kick_spacing + 1.0 / $kicks) * $period}]
        lappend times [format %.6e $centre]
        foreach {time value} [list [expr {$centre - 0.5 * $kick_width}] 0 $centre $peak \
                                   [expr {$centre + 0.5 * $kick_width}] 0] {
            append points " [format %.6e $time] [format %.6e $value]"
        }
    }
    set stop [expr {[lindex $times end] + ($kick_spacing + 1) * $period}]

    set lines [group_head "model: oscillator impulse sensitivity" $inputs {method=trap}]
    set conditions [boost_conditions $vdd]
    foreach tag {b k} {
        lappend lines {*}[oscillator $tag $vlock]
        lappend lines "xlf_$tag  vt_$tag  0  lf"
        append conditions " [seed_conditions $tag $vlock $startup]"
    }
    lappend lines "ikick  tn_k  tp_k  pwl($points)"
    lappend lines ".ic $conditions"
    lappend lines \
        ".save v(tp_b) v(tn_b) v(tp_k) v(tn_k) v(vboost)" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran $isf_step [format %.6e $stop] 0 $isf_step" \
        "wrdata model_isf.txt v(tp_b) v(tn_b) v(tp_k) v(tn_k) v(vboost)" \
        ".endc" \
        ".end"
    return [list $lines $times]
}

# differential noise current into the tank held at the cycle's bias points
proc model::oscillator_noise_deck {inputs points} {
    set vdd [dict get $inputs vdd_v]
    set lines [head "model: oscillator noise at its bias points" {vco} {sparse}]
    lappend lines {*}[supplies $vdd]
    lappend lines [level en 1] [level cal_en 0]
    lappend lines {*}[code_levels c_ $inputs]
    lappend lines {*}[oscillator n [dict get $inputs vtune_lock_v]]
    lassign [lindex [dict get $points tank] 0] first_p first_n
    lappend lines \
        "vvt  vt_n  0  dc [dict get $inputs vtune_lock_v]" \
        "vvb  vboost  0  dc [dict get $points vboost_v]" \
        "vhp  tp_n  0  dc $first_p  ac 1" \
        "vhn  tn_n  0  dc $first_n" \
        "hsp  sa  0  vhp  0.5" \
        "hsn  sd  sa  vhn  -0.5" \
        ".control"
    set index 0
    foreach pair [dict get $points tank] {
        lassign $pair tank_p tank_n
        lappend lines \
            "alter vhp dc = $tank_p" \
            "alter vhn dc = $tank_n" \
            "noise v(sd) vhp dec 5 1k 10g" \
            "wrdata model_oscnoise_$index.txt noise[expr {2 * $index + 1}].onoise_spectrum"
        incr index
    }
    lappend lines ".endc" ".end"
    return $lines
}

# coil inductors at the centre tap, each with the sign that gives the current
# drawn from the tap
proc model::coil_feeds {tag} {
    lassign [subckt coil] ports text
    set tap [lindex $ports 2]
    set feeds {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*(l\S*)\s+(\S+)\s+(\S+)\s} $line -> name first second]} {
            continue
        }
        if {$first eq $tap} {
            lappend feeds "l.xvco_$tag.xcoil.$name#branch" 1
        } elseif {$second eq $tap} {
            lappend feeds "l.xvco_$tag.xcoil.$name#branch" -1
        }
    }
    if {[llength $feeds] != 4} {
        error "circuits/coil.sp has [expr {[llength $feeds] / 2}] inductors at its tap, expected 2"
    }
    return $feeds
}

# two copies started settled, the tail mirror's gate moved up in one and down
# in the other through a bench source
# The source sits at the gate's settled mean, so it carries no current but the
# move's, and each copy starts with its gate already moved, because the gate
# relaxes over about 30 ns from its own bias alone.
proc model::pushing_deck {inputs startup} {
    variable isf_step
    variable push_move
    variable push_source
    variable push_stop
    set vdd   [dict get $inputs vdd_v]
    set vlock [dict get $inputs vtune_lock_v]
    set gate  [dict get $startup hold.0]
    set lines [group_head "model: tail pushing" $inputs {method=trap}]
    set conditions [boost_conditions $vdd]
    set saved {}
    set currents {}
    foreach {tag sign} {u 1 d -1} {
        set moved [format %.6f [expr {$gate + $sign * $push_move}]]
        lappend lines {*}[oscillator $tag $vlock]
        lappend lines \
            "xlf_$tag  vt_$tag  0  lf" \
            "vpush_$tag  push_$tag  0  dc $moved" \
            "rpush_$tag  push_$tag  ibv_$tag  $push_source"
        append conditions " [seed_conditions $tag $vlock $startup [dict create ibv_$tag $moved]]"
        set sum {}
        foreach {branch direction} [coil_feeds $tag] {
            lappend saved $branch
            append sum [expr {$direction > 0 ? " + " : " - "}] $branch
        }
        lappend currents "let itail_$tag = [string trimleft $sum { +}]"
        lappend saved v(tp_$tag) v(tn_$tag)
    }
    lappend lines ".ic $conditions"
    lappend lines \
        ".save [join $saved]" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran $isf_step [format %.6e $push_stop] 0 $isf_step" \
        {*}$currents \
        "wrdata model_pushing.txt v(tp_u) v(tn_u) itail_u v(tp_d) v(tn_d) itail_d" \
        ".endc" \
        ".end"
    return $lines
}

# one oscillator group at a temperature or band code of its own, seeded from
# the start-up's settled state
# The deck takes the start-up deck's integration settings, so its carrier is
# slowed by the trapezoidal steps exactly as the corner's own from that deck.
# At -40 C with the typical models the operating point found no solution, with
# or without the seed, and converged once every node had 1 Tohm to ground.
proc model::group_deck {name title inputs startup {temp ""}} {
    variable group_stop
    variable startup_step
    set vdd   [dict get $inputs vdd_v]
    set vlock [dict get $inputs vtune_lock_v]
    set lines [group_head "model: $title" $inputs {method=trap trtol=30 rshunt=1e12}]
    if {$temp ne ""} {
        lappend lines ".temp $temp"
    }
    lappend lines {*}[oscillator g $vlock]
    lappend lines "xlf_g  vt_g  0  lf"
    lappend lines ".ic [boost_conditions $vdd] [seed_conditions g $vlock $startup]"
    lappend lines \
        ".save v(tp_g) v(tn_g)" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran $startup_step [format %.6e $group_stop] 0 $startup_step" \
        "wrdata $name.txt v(tp_g) v(tn_g)" \
        ".endc" \
        ".end"
    return $lines
}

# the deck must have run at the temperature that it names
proc model::check_temperature {name log temp} {
    if {![regexp {Doing analysis at TEMP = ([-+0-9.eE]+)} $log -> ran]} {
        error "$name reports no analysis temperature"
    }
    if {abs($ran - $temp) > 1e-6} {
        error "$name ran at $ran C, not at $temp C"
    }
}

# decks at the range's other temperatures and at the carry's codes
proc model::range_decks {inputs startup} {
    variable range_temps
    variable carry_codes
    set own [bench::corner temp]
    set decks {}
    foreach temp $range_temps {
        if {$temp != $own} {
            set name model_temp_[string map {- m} $temp]
            lappend decks $name [group_deck $name "oscillator group at $temp C" $inputs $startup $temp]
        }
    }
    if {[llength $decks] != 4} {
        error "the corner's temperature $own C is not one of $range_temps"
    }
    foreach code $carry_codes {
        set name model_carry_$code
        lappend decks $name [group_deck $name "oscillator group at code $code" \
                                 [dict replace $inputs band_code $code] $startup]
    }
    return $decks
}

# varactor channel nets of one oscillator copy
proc model::channels {tag} {
    set nets {}
    foreach {channel gate} [varactor_controls] {
        if {"xvco_$tag.xvar.$channel" ni $nets} {
            lappend nets xvco_$tag.xvar.$channel
        }
    }
    return $nets
}

# two copies started settled, the vdd of one stepped with a real edge
# vboost comes from the shared boost on the unstepped vdd, so it is held in
# both copies.
proc model::supply_deck {inputs startup} {
    variable supply_step
    variable supply_at
    variable supply_edge
    variable supply_stop
    variable startup_step
    set vdd   [dict get $inputs vdd_v]
    set vlock [dict get $inputs vtune_lock_v]
    set high  [expr {$vdd + $supply_step}]
    set lines [group_head "model: supply step" $inputs {method=trap trtol=30}]
    lappend lines "vsup_u  vdd_u  0  pwl(0 $vdd [format %.6e $supply_at] $vdd [format %.6e [expr {$supply_at + $supply_edge}]] $high)"
    set conditions [boost_conditions $vdd]
    set saved {}
    foreach {tag supply} {u vdd_u d vdd} {
        lappend lines {*}[oscillator $tag $vlock $supply]
        lappend lines "xlf_$tag  vt_$tag  0  lf"
        append conditions " [seed_conditions $tag $vlock $startup]"
        lappend saved v(tp_$tag) v(tn_$tag)
        foreach net [channels $tag] {
            lappend saved v($net)
        }
    }
    lappend lines ".ic $conditions"
    lappend lines \
        ".save [join $saved]" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran $startup_step [format %.6e $supply_stop] 0 $startup_step" \
        "wrdata model_supply.txt [join $saved]" \
        ".endc" \
        ".end"
    return $lines
}

# the varactor alone, driven at each pushing copy's settled swing
# Each copy is driven differentially by a sine at the carrier through 1 ohm a
# side, about its tank's mean, with vtune at the lock point.
proc model::swing_deck {inputs pushing} {
    variable isf_step
    variable swing_stop
    variable swing_source
    set vlock [dict get $inputs vtune_lock_v]
    set carrier [format %.6e [dict get $pushing frequency_hz]]
    set lines [head "model: varactor against swing" {} {method=trap}]
    lappend lines {*}[supplies [dict get $inputs vdd_v]]
    lappend lines "vvt  vt  0  dc $vlock"
    foreach tag {u d} {
        set mean [format %.6f [dict get $pushing mean_$tag]]
        set swing [format %.6f [dict get $pushing swing_$tag]]
        lappend lines \
            "vdp_$tag  dp_$tag  0  dc $mean  sin($mean $swing $carrier)" \
            "vdn_$tag  dn_$tag  0  dc $mean  sin($mean -$swing $carrier)" \
            "rdp_$tag  dp_$tag  tp_$tag  $swing_source" \
            "rdn_$tag  dn_$tag  tn_$tag  $swing_source" \
            "xvar_$tag  tp_$tag  tn_$tag  vt  vdd  0  varactor"
    }
    lappend lines \
        ".save v(tp_u) v(tn_u) i(vdp_u) v(tp_d) v(tn_d) i(vdp_d)" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran $isf_step [format %.6e $swing_stop] 0 $isf_step" \
        "wrdata model_swing.txt v(tp_u) v(tn_u) i(vdp_u) v(tp_d) v(tn_d) i(vdp_d)" \
        ".endc" \
        ".end"
    return $lines
}

# tail current noise at its bias point: bias block, mirror and tail
# The pair's drains, gates and sources all sit on the tail node, so it carries
# no current and the held tail node takes the tail device's current alone.
proc model::tail_noise_deck {inputs startup} {
    set vdd [dict get $inputs vdd_v]
    set lines [head "model: tail current noise" {} {sparse}]
    lappend lines {*}[supplies $vdd]
    lappend lines [level en 1]
    lappend lines \
        "xbias  vdd  0  en  ibv  ibc  ibl  iba  bias" \
        "xcore  tail  tail  tail  ibv  0  vco_core" \
        "xcml  vdd  vdd  hp  hn  ibc  vdd  0  div_cml" \
        "cwbv  ibv  0  3f" \
        "vtail  tail  0  dc [format %.6f [dict get $startup hold.1]]  ac 1" \
        "hsense  sense  0  vtail  1" \
        ".control" \
        "set filetype=ascii" \
        "noise v(sense) vtail dec 10 1k 100meg 1" \
        "setplot noise1" \
        "write model_tail_noise.raw" \
        ".endc" \
        ".end"
    return $lines
}

# slow timing: bias start-up and vtune preset under hold, from cold
proc model::timing_slow_deck {inputs} {
    variable bias_enable
    variable preset_stop
    set vdd [dict get $inputs vdd_v]
    set lines [head "model: bias start-up and vtune preset" {} {method=trap}]
    lappend lines {*}[supplies $vdd]

    # bias block enabled at bias_enable, loaded by the tail mirror and the divider
    lappend lines {*}[rise bias_en $bias_enable $vdd]
    lappend lines \
        "xbias  vdd  0  bias_en  ibv  ibc  ibl  iba  bias" \
        "xcore  vdd  vdd  tail  ibv  0  vco_core" \
        "xcml  vdd  vdd  hp  hn  ibc  vdd  0  div_cml" \
        "cwbv  ibv  0  3f" \
        "cwbc  ibc  0  3f"

    # pump on hold from power-up, vtune discharged
    lappend lines [level en 1] [level hold 1] \
        [level up 0] [level upb 1] [level dn 0] [level dnb 1]
    lappend lines {*}[levels icp 4 [dict get $inputs icp_code]]
    lappend lines \
        "xcp  vdd  0  up  upb  dn  dnb  [bus icp 4]  hold  en  vtune  cp" \
        "xlf  vtune  0  lf" \
        "xvar  vdd  vdd  vtune  vdd  0  varactor" \
        ".ic v(vtune)=0"
    lappend lines \
        ".save v(ibv) v(vtune)" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran 2n [format %.4e $preset_stop] 0 10n" \
        "wrdata model_timing_slow.txt v(ibv) v(vtune)" \
        ".endc" \
        ".end"
    return $lines
}

# boost from power-up, clocked by the logic clock
proc model::timing_boost_deck {inputs} {
    variable boost_stop
    set vdd [dict get $inputs vdd_v]
    set lines [head "model: boost from power-up" {} {method=trap}]
    lappend lines {*}[supplies $vdd]
    lappend lines {*}[gate_supply $vdd]
    lappend lines [level en 1]
    lappend lines \
        ".save v(vboost)" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran 100p [format %.4e $boost_stop] 0 200p uic" \
        "wrdata model_timing_boost.txt v(vboost)" \
        ".endc" \
        ".end"
    return $lines
}

# peak detector after a downward step of the second harmonic
# The detector discharges through its bleed, so a falling step is the slower one.
proc model::timing_peak_deck {inputs} {
    variable peak_step_at
    variable peak_stop
    variable peak_carrier
    set vdd [dict get $inputs vdd_v]
    set carrier [format %.4e $peak_carrier]
    set lines [head "model: peak detector settling" {} {method=trap}]
    lappend lines {*}[supplies $vdd]
    lappend lines [level en 1] [level cal_en 1]
    lappend lines \
        "xbias  vdd  0  en  ibv  ibc  ibl  iba  bias" \
        "vsec1  s1  0  sin($vdd 0.25 $carrier)" \
        "vsec2  s2  s1  sin(0 -0.05 $carrier [format %.4e $peak_step_at])" \
        "rsec  s2  drive  50" \
        "xsp  drive  cm  cap_cmim  w=3.6u  l=3.6u" \
        "xsn  drive  cm  cap_cmim  w=3.6u  l=3.6u" \
        "xcalbuf  cm  sensed  cal_en  ibl  vdd  0  cal_buf" \
        "xpeak  sensed  peak  cal_en  vdd  0  peak_det" \
        "xcalamp  peak  amplified  cal_en  iba  vdd  0  cal_amp" \
        "xcmp  amplified  threshold  lclk  dec  vdd  0  comparator" \
        "xtop  vdd  threshold  0  rppd  w=0.5u  l=20u" \
        "xbot  threshold  0  0  rppd  w=0.5u  l=20u" \
        "cwcm  cm  0  1f" \
        "cwam  amplified  0  1f"
    lappend lines [level lclk 0]
    lappend lines \
        ".save v(amplified)" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran 2p [format %.4e $peak_stop] 0 5p" \
        "wrdata model_timing_peak.txt v(amplified)" \
        ".endc" \
        ".end"
    return $lines
}

# pump on-time in lock, reference and feedback aligned
proc model::timing_pfd_deck {inputs} {
    set vdd [dict get $inputs vdd_v]
    set lines [head "model: pump on-time in lock" {} {method=trap}]
    lappend lines {*}[supplies $vdd]
    lappend lines [level en 1] [level hold 0]
    lappend lines {*}[clock ref 1e-9 $vdd]
    lappend lines {*}[clock fb 1e-9 $vdd]
    lappend lines {*}[levels icp 4 [dict get $inputs icp_code]]
    lappend lines \
        "xpfd  vdd  0  ref  fb  up  upb  dn  dnb  lk  lkfb  pfd" \
        "xcp  vdd  0  up  upb  dn  dnb  [bus icp 4]  hold  en  vtune  cp" \
        "xlf  vtune  0  lf" \
        "xvar  vdd  vdd  vtune  vdd  0  varactor" \
        "xlk  lk_load  lk  drv  0  sg13g2_inv_1" \
        "xlkfb  lkfb_load  lkfb  drv  0  sg13g2_inv_1" \
        ".ic v(vtune)=[dict get $inputs vtune_lock_v]"
    lappend lines \
        ".save v(up) v(dn)" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran 2p 21n 0 20p" \
        "wrdata model_timing_pfd.txt v(up) v(dn)" \
        ".endc" \
        ".end"
    return $lines
}

# ---------------------------------------------------------------- interface

# Decks run in a pool of model::parallel slots, each started as soon as a slot
# is free. The start-up deck goes first, because the impulse-sensitivity deck
# waits for its reduced run, and those two are the longest decks.
proc model::start {loop_json} {
    if {![file isfile $loop_json]} {
        error "loop inputs $loop_json do not exist"
    }
    set inputs [inputs $loop_json]
    set handle [dict create json $loop_json inputs $inputs cpu {} logs {} running {} queue [list \
        model_startup      [startup_deck $inputs] \
        model_pump_noise   [pump_noise_deck $inputs] \
        model_timing_slow  [timing_slow_deck $inputs] \
        model_timing_boost [timing_boost_deck $inputs] \
        model_timing_peak  [timing_peak_deck $inputs] \
        model_timing_pfd   [timing_pfd_deck $inputs]]]
    return [fill $handle]
}

# start queued decks while a slot is free
proc model::fill {handle} {
    variable parallel
    while {[dict size [dict get $handle running]] < $parallel && [llength [dict get $handle queue]]} {
        set queue [dict get $handle queue]
        set name [lindex $queue 0]
        dict set handle queue [lrange $queue 2 end]
        dict set handle running $name [bench::ngspice_start [write $name [lindex $queue 1]]]
    }
    return $handle
}

# wait for the first running deck to exit, and collect it
proc model::next {handle} {
    set name [bench::ngspice_first [dict get $handle running]]
    set start [bench::cpu_seconds]
    set log [bench::ngspice_finish [dict get $handle running $name]]
    dict set handle cpu $name [expr {[bench::cpu_seconds] - $start}]
    dict set handle logs $name $log
    dict unset handle running $name
    return [list $handle $name]
}

# run the decks, each oscillator deck that depends on the start-up as soon as
# its input is reduced, and reduce every output to JSON
# Each reduction runs as soon as its decks are done, beside the decks still
# running.
proc model::finish {handle} {
    variable kick_charge
    variable bias_points
    set dir [bench::dir]
    set inputs [dict get $handle inputs]
    set outputs [list \
        [file join $dir model_oscillator_noise.json] \
        [file join $dir model_pump_noise.json] \
        [file join $dir model_timing.json] \
        [file join $dir model_upconversion.json]]
    set timing_decks {model_timing_slow model_timing_boost model_timing_peak model_timing_pfd}
    set done {}
    set timing {}
    set pump_reduced 0
    set upconversion_reduced 0

    while {[dict size [dict get $handle running]] || [llength [dict get $handle queue]]} {
        lassign [next $handle] handle name
        lappend done $name
        switch -- $name {
            model_startup {
                # settled carrier and swing, seed of the kicked copies
                set startup [reduce_startup $inputs]
                lassign [isf_deck $inputs $startup] isf_lines kick_times
                dict set handle queue [concat [list model_isf $isf_lines \
                    model_supply [supply_deck $inputs $startup] \
                    model_pushing [pushing_deck $inputs $startup] \
                    model_tail_noise [tail_noise_deck $inputs $startup]] \
                    [range_decks $inputs $startup] [dict get $handle queue]]
            }
            model_pushing {
                set pushing [bench::parse [python reduce-pushing [file join $dir model_pushing.txt] \
                                 --out [file join $dir model_pushing.json]]]
                dict set handle queue [concat [list model_swing [swing_deck $inputs $pushing]] \
                    [dict get $handle queue]]
            }
            model_isf {
                set isf_json [file join $dir model_isf.json]
                set points [bench::parse [python reduce-isf [file join $dir model_isf.txt] \
                                --kicks {*}$kick_times --charge $kick_charge --points $bias_points \
                                --carrier [dict get $startup frequency_hz] \
                                --out $isf_json]]
                set tank {}
                for {set index 0} {$index < $bias_points} {incr index} {
                    lappend tank [list [dict get $points tank_p.$index] [dict get $points tank_n.$index]]
                }
                dict set handle queue [concat [list model_oscillator_noise \
                    [oscillator_noise_deck $inputs [dict create tank $tank vboost_v [dict get $points vboost_v]]]] \
                    [dict get $handle queue]]
            }
        }
        set handle [fill $handle]

        # timing and pump reductions
        set timing_ready [expr {![dict size $timing] && "model_startup" in $done}]
        foreach deck $timing_decks {
            if {$deck ni $done} {
                set timing_ready 0
            }
        }
        if {$timing_ready} {
            set timing [bench::parse [python reduce-timing \
                --slow [file join $dir model_timing_slow.txt] \
                --boost [file join $dir model_timing_boost.txt] \
                --peak [file join $dir model_timing_peak.txt] \
                --pfd [file join $dir model_timing_pfd.txt] \
                --startup [file join $dir model_startup.json] \
                --vdd [dict get $inputs vdd_v] --bias-enable $model::bias_enable \
                --peak-step $model::peak_step_at --peak-carrier $model::peak_carrier \
                --fref $model::fref --preset-tolerance $model::preset_hold \
                --out [lindex $outputs 2]]]
        }
        if {!$pump_reduced && [dict size $timing] && "model_pump_noise" in $done} {
            python reduce-pump \
                --pump [file join $dir model_pump_a.txt] \
                --filter [file join $dir model_pump_b.txt] \
                --feed [file join $dir model_pump_c.txt] \
                --parts [file join $dir model_pump_parts.raw] \
                --feed-gain [bench::measure [dict get $handle logs model_pump_noise] feed_gain] \
                --on-time [dict get $timing on_time_s] \
                --out [lindex $outputs 1]
            set pump_reduced 1
        }
        if {!$upconversion_reduced && "model_swing" in $done && "model_tail_noise" in $done} {
            bench::parse [python reduce-upconversion \
                --pushing [file join $dir model_pushing.json] \
                --swing [file join $dir model_swing.txt] \
                --tail [file join $dir model_tail_noise.raw] \
                --coil [file join $model::root circuits coil.sp] \
                --out [lindex $outputs 3]]
            set upconversion_reduced 1
        }
    }
    if {!$pump_reduced || !$upconversion_reduced || "model_oscillator_noise" ni $done} {
        error "the model's decks ended without the timing, pump, upconversion or oscillator noise runs"
    }

    # temperature slope, carry and supply step
    set loop_json [dict get $handle json]
    set runs {}
    foreach temp $model::range_temps {
        set name model_temp_[string map {- m} $temp]
        if {[dict exists $handle logs $name]} {
            check_temperature $name [dict get $handle logs $name] $temp
            lappend runs --read $temp [file join $dir $name.txt]
        }
    }
    lassign $model::carry_codes low high
    python reduce-temperature $loop_json --startup [file join $dir model_startup.json] {*}$runs \
        --out [file join $dir model_temperature.json]
    python reduce-carry $loop_json --low [file join $dir model_carry_$low.txt] \
        --high [file join $dir model_carry_$high.txt] --out [file join $dir model_carry.json]
    python reduce-supply [file join $dir model_supply.txt] \
        --step-time [expr {$model::supply_at + 0.5 * $model::supply_edge}] --step-v $model::supply_step \
        --channels-u {*}[channels u] --channels-d {*}[channels d] --out [file join $dir model_supply.json]
    lappend outputs [file join $dir model_temperature.json] [file join $dir model_carry.json] \
        [file join $dir model_supply.json]

    # oscillator noise at its bias points
    set noise_files {}
    for {set index 0} {$index < $bias_points} {incr index} {
        lappend noise_files [file join $dir model_oscnoise_$index.txt]
    }
    python reduce-oscillator $isf_json {*}$noise_files --out [lindex $outputs 0]

    # phase noise by source, for the datasheet
    python plot [dict get $handle json] {*}$outputs --out [file join $dir phase_noise.png] \
        --source "model bench at [bench::corner corner], [revision]"

    # CPU of each deck
    set total 0.0
    set range_total 0.0
    dict for {name seconds} [dict get $handle cpu] {
        bench::figure cpu_${name}_s $seconds %.1f "CPU time of the model's $name deck"
        set total [expr {$total + $seconds}]
        if {[regexp {^model_(temp|carry|supply)} $name]} {
            set range_total [expr {$range_total + $seconds}]
        }
    }
    bench::figure cpu_model_decks_s $total %.1f "CPU time of the model's decks together"
    bench::figure cpu_model_range_decks_s $range_total %.1f \
        "CPU time of the model's temperature, carry and supply decks together"
    return $outputs
}
