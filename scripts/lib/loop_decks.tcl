# ----------------------------------------------------------------------------
# loop_decks.tcl  decks and seeding of the loop and model benches
# ----------------------------------------------------------------------------

namespace eval loop {
    variable fref     156.25e6
    variable ratio    32
    variable step     4e-12
    variable cpu_used [dict create]
    variable subckts  [dict create]
}

# ---------------------------------------------------------------- running

proc loop::write {name lines} {
    set deck [file join [bench::dir] $name.cir]
    set fh [open $deck w]
    puts $fh [join $lines \n]
    close $fh
    return $deck
}

# analysis time that ngspice reports for one deck
proc loop::deck_cpu {name log} {
    variable cpu_used
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log -> seconds]} {
        error "deck $name reports no analysis time"
    }
    dict set cpu_used $name $seconds
}

proc loop::simulate {name lines} {
    set log [bench::ngspice [write $name $lines]]
    deck_cpu $name $log
    return $log
}

# decks run side by side
proc loop::launch {name lines} {
    return [list $name [bench::ngspice_start [write $name $lines]]]
}

proc loop::collect {runs} {
    set logs {}
    foreach run $runs {
        lassign $run name handle
        set log [bench::ngspice_finish $handle]
        deck_cpu $name $log
        lappend logs $log
    }
    return $logs
}

# at most three decks at once, in the order given
proc loop::batch {decks} {
    set logs {}
    for {set first 0} {$first < [llength $decks]} {incr first 6} {
        set runs {}
        foreach {name lines} [lrange $decks $first [expr {$first + 5}]] {
            lappend runs [launch $name $lines]
        }
        lappend logs {*}[collect $runs]
    }
    return $logs
}

# deck head: corner, cells, kit cells, upper levels, and the one option set
# of every deck
proc loop::head {title levels {extra {}}} {
    set buffer [file join [bench::dir] head.tmp]
    set fh [open $buffer w]
    bench::preamble $fh $title $levels
    close $fh
    set fh [open $buffer]
    set lines [split [string trimright [read $fh] \n] \n]
    close $fh
    file delete $buffer
    foreach file $extra {
        lappend lines ".include $file"
    }
    lappend lines ".options method=trap"
    return $lines
}

# transient with the settled read and the state written out
# Only the saved nets are kept, and only from start on, so wrdata of all
# vectors ahead of the measures writes just those.
proc loop::transient {name stop start saved {measures {}} {step 4p}} {
    set lines [list ".control" "set wr_singlescale" "set wr_vecnames"]
    for {set first 0} {$first < [llength $saved]} {incr first 16} {
        lappend lines "save [join [lrange $saved $first [expr {$first + 15}]]]"
    }
    lappend lines \
        "tran $step [format %.6e $stop] [format %.6e $start] $step" \
        "wrdata $name.txt all" \
        {*}$measures \
        "rusage time" \
        ".endc" \
        ".end"
    return $lines
}

# ---------------------------------------------------------------- stimulus

# supplies: vsup feeds the circuit, vdrv the bench's logic drivers
proc loop::supplies {vdd} {
    return [list \
        "vsup   vdd   0   $vdd" \
        "vdrv   drv   0   $vdd"]
}

proc loop::level {net value} {
    set input [expr {$value ? "0" : "drv"}]
    return "xd_$net  $net  $input  drv  0  sg13g2_inv_1"
}

# bus nets, most significant first
proc loop::bus {name width} {
    set nets {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend nets $name$bit
    }
    return $nets
}

proc loop::levels {name width value} {
    set lines {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend lines [level $name$bit [expr {($value >> $bit) & 1}]]
    }
    return $lines
}

# a level that falls at one time, from a kit inverter
proc loop::release {net time vdd} {
    set edge [expr {$time + 100e-12}]
    return [list \
        "v_${net}_in  ${net}_in  0  pwl(0 0 [format %.9e $time] 0 [format %.9e $edge] $vdd)" \
        "xd_$net  $net  ${net}_in  drv  0  sg13g2_inv_1"]
}

# a bus that moves from one value to another at one time
proc loop::levels_at {name width before after time vdd} {
    set lines {}
    set edge [expr {$time + 100e-12}]
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        set old [expr {($before >> $bit) & 1 ? 0 : $vdd}]
        set new [expr {($after >> $bit) & 1 ? 0 : $vdd}]
        lappend lines \
            "v_$name${bit}_in  $name${bit}_in  0  pwl(0 $old [format %.9e $time] $old [format %.9e $edge] $new)" \
            "xd_$name$bit  $name$bit  $name${bit}_in  drv  0  sg13g2_inv_1"
    }
    return $lines
}

# reference through 50 ohm with 100 ps edges, crossings at the given times
# A crossing closer than a period to the next one gets a pulse that ends 1 ns
# before it.
proc loop::reference_edges {net crossings vdd} {
    variable fref
    set half [expr {0.5 / $fref}]
    set points "0 0"
    foreach crossing $crossings next [lrange $crossings 1 end] {
        set rise [expr {$crossing - 50e-12}]
        set fall [expr {$crossing + $half - 50e-12}]
        if {$next ne "" && $fall > $next - 1e-9} {
            set fall [expr {$next - 1e-9}]
        }
        foreach {time value} [list $rise 0 [expr {$rise + 100e-12}] $vdd \
                                   $fall $vdd [expr {$fall + 100e-12}] 0] {
            append points " [format %.9e $time] $value"
        }
    }
    return [list \
        "vref  ${net}_source  0  pwl($points)" \
        "rref  ${net}_source  $net  50"]
}

# periodic reference through 50 ohm, first crossing at start
proc loop::reference_clock {net start vdd} {
    variable fref
    set period [expr {1.0 / $fref}]
    set delay  [expr {$start - 50e-12}]
    set width  [expr {0.5 * $period - 100e-12}]
    return [list \
        "vref  ${net}_source  0  pulse(0 $vdd [format %.6e $delay] 100p 100p [format %.6e $width] [format %.6e $period])" \
        "rref  ${net}_source  $net  50"]
}

# ---------------------------------------------------------------- oscillator group

# oscillator with the loads it has in the IP
proc loop::tank_group {tag vtune code_nets} {
    set t $tag
    set lines [list \
        "* oscillator $tag" \
        "vvt_$t  vt_$t  0  $vtune" \
        "xvco_$t  tp_$t  tn_$t  cm_$t  vt_$t  $code_nets  ibv_$t  vboost  vdd  0  vco" \
        "xbias_$t  vdd  0  en  ibv_$t  ibc_$t  ibl_$t  iba_$t  bias" \
        "xcml_$t  tp_$t  tn_$t  hp_$t  hn_$t  ibc_$t  vdd  0  div_cml" \
        "xfbconv_$t  hp_$t  hn_$t  f2_$t  vdd  0  cml2cmos" \
        "xoutconv_$t  hp_$t  hn_$t  o2_$t  vdd  0  cml2cmos" \
        "xfb1_$t  f2_$t  f1_$t  f1b_$t  vdd  0  div_tspc" \
        "xoutdiv_$t  o2_$t  o1_$t  o1b_$t  vdd  0  div_tspc" \
        "xcalbuf_$t  cm_$t  sn_$t  cal_en  ibl_$t  vdd  0  cal_buf" \
        "xpeak_$t  sn_$t  pk_$t  cal_en  vdd  0  peak_det" \
        "cwtp_$t  tp_$t  0  2f" \
        "cwtn_$t  tn_$t  0  2f" \
        "cwcm_$t  cm_$t  0  1f" \
        "cwhp_$t  hp_$t  0  3f" \
        "cwhn_$t  hn_$t  0  3f" \
        "cwf2_$t  f2_$t  0  2f" \
        "cwo2_$t  o2_$t  0  2f"]
    return $lines
}

# gate supply and logic clock of the oscillator decks
proc loop::gate_supply {vdd {first 1e-9}} {
    return [concat \
        [reference_clock ref $first $vdd] \
        [list \
            "xlogic  ref  lclk  lclkb  vdd  0  div_tspc" \
            "xboost  vdd  0  lclk  en  vboost  boost" \
            "cwlc  lclk  0  4f" \
            "cwvb  vboost  0  3f"]]
}

# ---------------------------------------------------------------- nets of the project's circuits

# subcircuit definitions of circuits/ and of the kit's standard cells:
# name -> {ports instances}, in lower case as ngspice names them
proc loop::read_subckts {} {
    variable subckts
    if {[dict size $subckts]} {
        return $subckts
    }
    set files [glob [file join $bench::root circuits *.sp]]
    lappend files [file join $bench::kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    foreach file $files {
        set fh [open $file]
        set text [string tolower [read $fh]]
        close $fh
        set text [regsub -all {\n\+} $text " "]
        set name ""
        foreach line [split $text \n] {
            set line [string trim [lindex [split $line \$] 0]]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            set tokens [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $tokens 0]]
            if {$first eq ".subckt"} {
                set name [lindex $tokens 1]
                set ports {}
                foreach token [lrange $tokens 2 end] {
                    if {[string first = $token] >= 0} break
                    lappend ports $token
                }
                dict set subckts $name [list $ports {}]
            } elseif {$first eq ".ends"} {
                set name ""
            } elseif {$name ne "" && [string index $first 0] in {x c r l}} {
                set nodes {}
                foreach token [lrange $tokens 1 end] {
                    if {[string first = $token] >= 0} break
                    lappend nodes $token
                }
                lassign [dict get $subckts $name] ports instances
                lappend instances [list [lindex $tokens 0] $nodes]
                dict set subckts $name [list $ports $instances]
            }
        }
    }
    return $subckts
}

# every net below one instance of a project subcircuit or kit cell, named as
# ngspice names them, the instance's own port nets excluded
proc loop::internal_nets {subckt path} {
    set definitions [read_subckts]
    if {![dict exists $definitions $subckt]} {
        error "subcircuit $subckt is not among the project's circuits"
    }
    lassign [dict get $definitions $subckt] ports instances
    set nets {}
    foreach instance $instances {
        lassign $instance element nodes
        set model ""
        if {[string match -nocase x* $element]} {
            set model [lindex $nodes end]
            set nodes [lrange $nodes 0 end-1]
        } else {
            set nodes [lrange $nodes 0 1]
        }
        foreach node $nodes {
            if {$node ni $ports && $node ni {0 vss gnd}} {
                lappend nets $path.$node
            }
        }
        if {$model ne "" && [dict exists $definitions $model]} {
            lappend nets {*}[internal_nets $model $path.$element]
        }
    }
    return [lsort -unique $nets]
}

# capacitors of the project's circuits below the instance lines of a deck,
# as pairs of full net names
proc loop::couplings {lines} {
    set pairs {}
    foreach line $lines {
        set tokens [regexp -all -inline {\S+} [lindex [split $line \$] 0]]
        if {![string match -nocase x* [lindex $tokens 0]]} continue
        set nodes {}
        foreach token [lrange $tokens 1 end] {
            if {[string first = $token] >= 0} break
            lappend nodes $token
        }
        set model [lindex $nodes end]
        if {[dict exists [read_subckts] $model]} {
            set ports [lindex [dict get [read_subckts] $model] 0]
            lappend pairs {*}[couplings_below $model [lindex $tokens 0] \
                                  [concat {*}[lmap port $ports node [lrange $nodes 0 end-1] {list $port $node}]]]
        }
    }
    return $pairs
}

proc loop::couplings_below {subckt path mapping} {
    lassign [dict get [read_subckts] $subckt] ports instances
    set pairs {}
    foreach instance $instances {
        lassign $instance element nodes
        set model ""
        if {[string match -nocase x* $element]} {
            set model [lindex $nodes end]
            set nodes [lrange $nodes 0 end-1]
        }
        set full [lmap node $nodes {
            expr {[dict exists $mapping $node] ? [dict get $mapping $node] :
                  ($node in {0 gnd} ? "0" : "$path.$node")}
        }]
        if {$model eq "cap_cmim" || [string match -nocase c* $element]} {
            lappend pairs [lrange $full 0 1]
        } elseif {$model ne "" && [dict exists [read_subckts] $model]} {
            set child_ports [lindex [dict get [read_subckts] $model] 0]
            lappend pairs {*}[couplings_below $model $path.$element \
                                  [concat {*}[lmap port $child_ports node $full {list $port $node}]]]
        }
    }
    return $pairs
}

# ---------------------------------------------------------------- seeding

# node voltages at the last rising tank crossing of a written deck
proc loop::state {file reference {end ""}} {
    set options {}
    if {$end ne ""} {
        lappend options --end $end
    }
    return [bench::parse [bench::python state $file $reference {*}$options]]
}

# The state also gives the first reference crossing of a deck started from it,
# so that the reference, the logic clock and the gate supply's pump go on in
# the phase they had. A crossing too near the start moves the state to an
# earlier tank crossing, because the source's first edge needs 50 ps before it.
proc loop::state_in_phase {file reference first} {
    variable fref
    set period [expr {1.0 / $fref}]
    set state [state $file $reference]
    for {set attempt 0} {$attempt < 2} {incr attempt} {
        set instant [dict get $state instant_s]
        set next [expr {$first - $instant}]
        set next [expr {$next - $period * floor($next / $period)}]
        if {$next >= 0.3e-9} {
            dict set state reference_next $next
            return $state
        }
        set state [state $file $reference [expr {$instant - 0.35e-9 + $next}]]
    }
    error "no tank crossing of $file leaves the next reference edge 0.3 ns ahead"
}

# .ic lines that start a deck from a state
# rename maps a node of the state to the new deck ("" leaves it free) and
# values sets nodes of the new deck outright. The coil's own nodes are left
# free: the operating point then shorts each coil half, and each tank node is
# placed at vdd plus the snapshot's drop across the coil's series resistor, so
# the coil starts with the snapshot's current and the tank near its settled
# swing.
# Every net that a capacitor ties to a tank node moves with it, so that the
# capacitor keeps its charge and the varactor and divider gates start at
# their settled bias.
proc loop::seed {state rename coils couplings vdd {values {}}} {
    set seeded [dict create]
    set moves [dict create]
    foreach coil $coils {
        lassign $coil prefix positive negative
        foreach node [list $positive $negative $prefix.xcoil.pa $prefix.xcoil.na] {
            if {![dict exists $state $node]} {
                error "the state holds no $node"
            }
        }
        dict set moves $positive [expr {$vdd - [dict get $state $prefix.xcoil.pa]}]
        dict set moves $negative [expr {$vdd - [dict get $state $prefix.xcoil.na]}]
    }
    set shifts [dict create]
    foreach pair $couplings {
        foreach {tank other} [list {*}$pair [lindex $pair 1] [lindex $pair 0]] {
            if {[dict exists $moves $tank] && ![dict exists $moves $other] && [dict exists $state $other]} {
                dict lappend shifts $other [dict get $moves $tank]
            }
        }
    }
    dict for {node list} $shifts {
        dict set state $node [expr {[dict get $state $node] + [tcl::mathop::+ {*}$list] / [llength $list]}]
    }
    dict for {node move} $moves {
        dict set state $node [expr {[dict get $state $node] + $move}]
    }
    dict for {node value} $state {
        if {$node in {instant_s reference_next vtune_v} || [string match *.xcoil.* $node]} continue
        set target [{*}$rename $node]
        if {$target ne ""} {
            dict set seeded $target $value
        }
    }
    dict for {node value} $values {
        dict set seeded $node $value
    }
    set lines {}
    set line ".ic"
    dict for {node value} $seeded {
        append line " v($node)=[format %.6g $value]"
        if {[string length $line] > 200} {
            lappend lines $line
            set line ".ic"
        }
    }
    if {$line ne ".ic"} {
        lappend lines $line
    }
    return $lines
}

# A state taken at one vtune moved to another: the varactor's gates follow vtune
# through their feed resistors (about 2.5 ns), so they are moved with it. Left
# behind, they pulled the carrier by 13 MHz over the first 8 ns of a deck after
# a step of 0.12 V.
proc loop::retune {state gates vtune} {
    if {![dict exists $state vtune_v]} {
        error "the state holds no vtune_v"
    }
    set shift [expr {$vtune - [dict get $state vtune_v]}]
    foreach gate $gates {
        if {![dict exists $state $gate]} {
            error "the state holds no $gate"
        }
        dict set state $gate [expr {[dict get $state $gate] + $shift}]
    }
    dict set state vtune_v $vtune
    return $state
}

# varactor gates below an instance path: the nets that its coupling capacitors
# tie to the tank ports
proc loop::varactor_gates {path} {
    lassign [dict get [read_subckts] varactor] ports instances
    set tank [lrange $ports 0 1]
    set gates {}
    foreach instance $instances {
        lassign $instance element nodes
        if {[lindex $nodes end] ne "cap_cmim"} continue
        lassign $nodes first second
        if {$first in $tank && $second ni $tank} {
            lappend gates $path.$second
        } elseif {$second in $tank && $first ni $tank} {
            lappend gates $path.$first
        }
    }
    if {[llength $gates] != 2} {
        error "the varactor has [llength $gates] gates behind cap_cmim to its tank ports, expected 2"
    }
    return $gates
}

# node values of a TSPC divide-by-two with its clock at rest
# With the clock low the first stage holds the inverse of the state and the
# second is precharged; with the clock high the first stage is discharged and
# the second holds the inverse of the state.
proc loop::tspc_state {path clock state vdd} {
    set high [expr {$state ? $vdd : 0}]
    set low  [expr {$state ? 0 : $vdd}]
    if {$clock} {
        set s1 0
        set s2 $low
    } else {
        set s1 $low
        set s2 $vdd
    }
    return [dict create $path.s1 $s1 $path.s2 $s2 $path.state $high]
}
