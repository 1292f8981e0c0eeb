# ----------------------------------------------------------------------------
# loop_decks.tcl  decks of the closed-loop bench
# ----------------------------------------------------------------------------

namespace eval loop {
    variable fref     156.25e6
    variable ratio    32
    variable step     4e-12
    variable cpu_used [dict create]
}

# ---------------------------------------------------------------- running

# CPU seconds of the children waited for so far
# A single-threaded ngspice spends its time as a child of tclsh, so the
# difference of this count around a run is that run's CPU time.
proc loop::child_cpu {} {
    set fh [open /proc/self/stat]
    set text [read $fh]
    close $fh
    set fields [split [string range $text [expr {[string last ")" $text] + 2}] end] " "]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / 100.0}]
}

# write one deck
proc loop::write {name lines} {
    set deck [file join [bench::dir] $name.cir]
    set fh [open $deck w]
    puts $fh [join $lines \n]
    close $fh
    return $deck
}

# write, run and time one deck
proc loop::simulate {name lines} {
    variable cpu_used
    set start [child_cpu]
    set log [bench::ngspice [write $name $lines]]
    dict set cpu_used $name [expr {[child_cpu] - $start}]
    return $log
}

# decks run side by side
# Their CPU time is counted together, under the first deck's name.
proc loop::launch {name lines} {
    return [bench::ngspice_start [write $name $lines]]
}

proc loop::collect {names runs} {
    variable cpu_used
    set start [child_cpu]
    set logs {}
    foreach run $runs {
        lappend logs [bench::ngspice_finish $run]
    }
    dict set cpu_used [join $names +] [expr {[child_cpu] - $start}]
    return $logs
}

# deck head: corner, cells, kit cells, upper levels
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

# ---------------------------------------------------------------- stimulus

# supplies: vsup feeds the circuit, vdrv the bench's logic drivers
proc loop::supplies {vdd} {
    return [list \
        "vsup   vdd   0   $vdd" \
        "vdrv   drv   0   $vdd"]
}

# a logic level from a kit inverter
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

# a bus value from kit inverters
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
proc loop::gate_supply {vdd} {
    return [concat \
        [reference_clock ref 1e-9 $vdd] \
        [list \
            "xlogic  ref  lclk  lclkb  vdd  0  div_tspc" \
            "xboost  vdd  0  lclk  en  vboost  boost" \
            "cwlc  lclk  0  4f" \
            "cwvb  vboost  0  3f"]]
}
