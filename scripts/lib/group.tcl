# ----------------------------------------------------------------------------
# group.tcl  oscillator group decks, states and seeds
# ----------------------------------------------------------------------------

# One oscillator a deck, with the loads it has in the IP. Each deck keeps its
# last read span, so that the settled read and the state that seeds the next
# deck come from the same run. A bench sets its own deck titles, bank codes and
# way of moving the tank's followers with group::setup.
namespace eval group {
    variable settings [dict create]
    variable parts {
        xvco_a vco  xbias_a bias  xcml_a div_cml  xfbconv_a cml2cmos  xoutconv_a cml2cmos
        xfb1_a div_tspc  xoutdiv_a div_tspc  xcalbuf_a cal_buf  xpeak_a peak_det
        xboost boost  xlogic div_tspc
    }
    variable nets {tp_a tn_a cm_a ibv_a ibc_a ibl_a iba_a hp_a hn_a f2_a o2_a f1_a f1b_a o1_a o1b_a
                   sn_a pk_a vboost lclk lclkb}
    variable widths    [dict create]
    variable couplings {}
    variable followers {}
    variable gates     {}

    # bookkeeping by deck
    variable first  [dict create]
    variable setup  [dict create]
    variable last   [dict create]
    variable fits   [dict create]
    variable reads  [dict create]
    variable states [dict create]
}

# ---------------------------------------------------------------- circuit ports

proc group::bus_width {subckt prefix} {
    set width 0
    foreach port [lindex [dict get [loop::read_subckts] $subckt] 0] {
        if {[regexp "^${prefix}(\\d+)\$" $port -> bit]} {
            set width [expr {max($width, $bit + 1)}]
        }
    }
    if {$width == 0} {
        error "$subckt has no $prefix bus"
    }
    return $width
}

proc group::code_nets {prefix} {
    variable widths
    return [concat {*}[lmap bank {bcd bcc bct} {loop::bus $prefix$bank [dict get $widths $bank]}]]
}

# bank_cd at the band, bank_cc and bank_ct at the bench's own codes
proc group::code_levels {prefix band} {
    variable widths
    variable settings
    set values [dict create bcd $band bcc [dict get $settings bcc_code] bct [dict get $settings bct_code]]
    return [concat {*}[lmap bank {bcd bcc bct} {
        loop::levels $prefix$bank [dict get $widths $bank] [dict get $values $bank]
    }]]
}

# ---------------------------------------------------------------- setup

# settings: title (deck title ahead of the deck's name), vdd, bcc_code,
# bct_code, read_span, more_stop (length of a continuation deck) and followers,
# either "couplings" (every net that a capacitor ties to the tank takes the
# tank's move) or "shares" (each follower takes its fitted share of it)
proc group::setup {values} {
    variable settings
    variable parts
    variable nets
    variable widths
    variable couplings
    variable followers
    variable gates
    foreach key {title vdd bcc_code bct_code read_span more_stop followers} {
        if {![dict exists $values $key]} {
            error "group::setup needs $key"
        }
    }
    if {[dict get $values followers] ni {couplings shares}} {
        error "group::setup: followers must be couplings or shares"
    }
    set settings $values

    foreach bank {bcd bcc bct} {
        dict set widths $bank [bus_width vco $bank]
    }
    foreach {element subckt} $parts {
        lappend nets {*}[loop::internal_nets $subckt $element]
    }
    set couplings [loop::couplings [loop::tank_group a 0 [code_nets b_]]]
    set gates [loop::varactor_gates xvco_a.xvar]

    # nets that follow a move of the tank nodes: the oscillator's own nets and
    # every net that a capacitor ties to the tank
    foreach net $nets {
        if {[string match xvco_a.* $net] && ![string match *.xcoil.* $net]} {
            lappend followers $net
        }
    }
    foreach pair $couplings {
        foreach {side other} [list {*}$pair {*}[lreverse $pair]] {
            if {$side in {tp_a tn_a} && $other ni {tp_a tn_a} && $other in $nets && $other ni $followers} {
                lappend followers $other
            }
        }
    }
}

# ---------------------------------------------------------------- decks

proc group::deck {name band vtune stop seed} {
    variable settings
    variable nets
    variable first
    variable setup
    set vdd [dict get $settings vdd]
    lassign $seed start ic
    dict set first $name $start
    dict set setup $name [list $band $vtune]
    set lines [loop::head "[dict get $settings title]: $name" {vco}]
    lappend lines {*}[loop::supplies $vdd]
    lappend lines {*}[loop::gate_supply $vdd $start]
    lappend lines [loop::level en 1] [loop::level cal_en 0]
    lappend lines {*}[code_levels b_ $band]
    lappend lines {*}[loop::tank_group a [format %.5f $vtune] [code_nets b_]]
    lappend lines {*}$ic
    set span [dict get $settings read_span]
    lappend lines {*}[loop::transient $name $stop [expr {$stop - $span}] $nets]
    return $lines
}

# settled frequency of a deck's read, or "" with the check's message where it
# has not settled
proc group::settled {name {message_name ""}} {
    if {$message_name ne ""} {
        upvar 1 $message_name message
    }
    set file [file join [bench::dir] $name.txt]
    if {![catch {bench::python settled $file tp_a-tn_a} message]} {
        return [dict get [bench::parse $message] frequency_hz]
    }
    if {![string match "*not settled*" $message]} {
        error "settled read of $name failed: $message"
    }
    return ""
}

# ---------------------------------------------------------------- states and seeds

# end state of one deck
proc group::state {name} {
    variable first
    variable setup
    set file [file join [bench::dir] $name.txt]
    set state [loop::state_in_phase $file tp_a-tn_a [dict get $first $name]]
    dict set state vtune_v [lindex [dict get $setup $name] 1]
    dict set state deck $name
    return $state
}

# each follower's shares of the tank swing over one deck's read, fitted once
# and only for a deck whose state seeds another
proc group::shares {name} {
    variable followers
    variable fits
    if {![dict exists $fits $name]} {
        set file [file join [bench::dir] $name.txt]
        dict set fits $name [bench::parse [bench::python shares $file tp_a tn_a {*}$followers]]
    }
    return [dict get $fits $name]
}

# nodes of a state that a deck may take
# The bench's own sources and code drivers are left out, and the banks are left
# to the operating point when the code changes.
proc group::rename {same_code node} {
    if {$node in {vdd drv ref ref_source en cal_en vt_a deck} || [string match b_* $node] ||
        [string match xd_* $node] || [string match *.dt $node]} {
        return ""
    }
    if {!$same_code && [regexp {^xvco_a\.xc[dct]\.} $node]} {
        return ""
    }
    return $node
}

# cold start from the gate supply's state, the tank kicked apart
proc group::cold {gate_state kick} {
    variable settings
    set vdd [dict get $settings vdd]
    return [list 1e-9 [loop::seed $gate_state [list group::rename 1] {} {} $vdd \
                           [dict create tp_a [expr {$vdd + $kick}] tn_a [expr {$vdd - $kick}]]]]
}

# reference phase and .ic lines of a deck started from a state
# The varactor's gates follow vtune through their feed resistors, so a seed at
# another vtune moves them by the step (loop::retune). The seed moves each tank
# node by the drop across its coil half (see loop::seed), and the nets tied to
# the tank follow it in one of two ways. With followers "couplings" each net
# that a capacitor ties to the tank takes the mean of its tank nodes' moves and
# the gates keep their retuned values. With "shares" each follower is moved by
# its own shares of the two moves, fitted on the last read, because the tank
# returns within a cycle and takes the followers back only by those shares. A
# full move of the coupled nets left the varactor gates and bank nodes 10 to
# 30 mV low and kicked vboost up by about 4 mV through the bank switches'
# gates, and every continuation at ff then dipped by 5 MHz and crept back over
# its read.
proc group::seed {state vtune same_code} {
    variable settings
    variable couplings
    variable gates
    set vdd [dict get $settings vdd]
    set state [loop::retune $state $gates $vtune]
    set rename [list group::rename $same_code]
    set coils {{xvco_a tp_a tn_a}}
    if {[dict get $settings followers] eq "couplings"} {
        set values [dict create]
        foreach gate $gates {
            dict set values $gate [dict get $state $gate]
        }
        return [list [dict get $state reference_next] [loop::seed $state $rename $coils $couplings $vdd $values]]
    }
    set moves [dict create \
        p [expr {$vdd - [dict get $state xvco_a.xcoil.pa]}] \
        n [expr {$vdd - [dict get $state xvco_a.xcoil.na]}]]
    dict for {key share} [shares [dict get $state deck]] {
        if {![regexp {^([pn])\.(.+)$} $key -> side net] || ![dict exists $state $net]} {
            error "the state's share $key names no net of the state"
        }
        dict set state $net [expr {[dict get $state $net] + $share * [dict get $moves $side]}]
    }
    return [list [dict get $state reference_next] [loop::seed $state $rename $coils {} $vdd]]
}

# ---------------------------------------------------------------- batches

# settled frequency of a deck, from the last deck of its chain
proc group::frequency {name} {
    variable last
    variable reads
    return [dict get $reads [dict get $last $name]]
}

# end state of a deck, from the last deck of its chain, read once and only for
# a deck that seeds another
proc group::end {name} {
    variable last
    variable states
    set final [dict get $last $name]
    if {![dict exists $states $final]} {
        dict set states $final [state $final]
    }
    return [dict get $states $final]
}

# start queued decks while a slot is free
proc group::fill {queue_name running_name} {
    upvar 1 $queue_name queue $running_name running
    while {[dict size $running] < 3 && [llength $queue]} {
        lassign [lindex $queue 0] chain deck lines round
        set queue [lrange $queue 1 end]
        dict set running $deck [list $chain $round [lindex [loop::launch $deck $lines] 1]]
    }
}

# run decks side by side, three at a time, each started as soon as a slot is
# free; a deck whose read has not settled goes on in a deck of its own from its
# last state, at most twelve times
# Each settle check runs while the other decks go on. A continuation leaves
# the tail mirror's gate (ibv_a) to the operating point. With the tail node set
# from the state, that point lies within 0.2 mV of the gate's mean under the
# swing (ff). The cold probe starts that gate about 15 mV high, and taken over
# from state to state it relaxed with a time constant of about 15 ns, which
# took four continuations at ff.
proc group::batch {decks} {
    variable settings
    variable last
    variable setup
    variable reads
    set queue {}
    foreach {name lines} $decks {
        dict set last $name $name
        lappend queue [list $name $name $lines 0]
    }
    set running {}
    while {[llength $queue] || [dict size $running]} {
        fill queue running
        set deck [bench::ngspice_first [dict map {name entry} $running {lindex $entry 2}]]
        lassign [dict get $running $deck] chain round handle
        dict unset running $deck
        loop::collect [list [list $deck $handle]]
        fill queue running

        set frequency [settled $deck message]
        if {$frequency ne ""} {
            dict set reads $deck $frequency
            continue
        }
        incr round
        if {$round > 12} {
            error "group deck $chain has not settled after twelve continuations: $message"
        }
        lassign [dict get $setup $deck] band vtune
        set state [dict remove [state $deck] ibv_a]
        set next ${chain}_more$round
        lappend queue [list $chain $next [deck $next $band $vtune [dict get $settings more_stop] \
                                              [seed $state $vtune 1]] $round]
        dict set last $chain $next
    }
}
