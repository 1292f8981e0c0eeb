# ----------------------------------------------------------------------------
# vco.tcl  oscillator tuning, bank units and common-mode resonance
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] lib bench.tcl]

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
set kick_width    50e-12
set kick_run      5e-9
set kick_look     0.4e-9
set sweep_settle  0.3e-9
set sweep_cycles  2
set sweep_run     1.0e-9

# hv stress codes: every bank bit both on and off, both band ends
set hv_codes      {8 31 32 63}

# common-mode trim preset by band, bCD[5:3]
set trim_table    {1 1 1 1 1 1 1 1}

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
proc vco_instance {fh {suffix ""} {tune vtune}} {
    set s $suffix
    puts $fh "xvco$s  outp$s outn$s cm$s $tune [join [code_nets] { }] ib$s vboost vdd 0 vco"
    puts $fh "iib$s   vdd  ib$s  dc 20u"
    puts $fh "xdiv$s  outp$s outn$s divp$s divn$s ibd$s vdd 0 div_cml"
    puts $fh "iibd$s  vdd  ibd$s dc 20u"
    puts $fh "rcm$s   cm$s 0  20k"
    puts $fh "ccm$s   cm$s 0  5f"
}

proc boost_instance {fh} {
    puts $fh "xboost vdd 0 clk en vboost boost"
}

# subcircuit ports and hv devices, read from the circuit files
proc read_subckt {name} {
    set fh [open [file join $::root circuits $name.sp]]
    set text [read $fh]
    close $fh
    set text [regsub -all {\n\+} $text " "]
    set ports {}
    set devices {}
    set instances {}
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line \$] 0]]
        if {[regexp -nocase "^\\.subckt\\s+$name\\s+(.*)$" $line -> rest]} {
            set ports $rest
        } elseif {[regexp {^[xX]} $line]} {
            set tokens [regexp -all -inline {\S+} $line]
            set model ""
            set nodes {}
            foreach token [lrange $tokens 1 end] {
                if {[string first = $token] >= 0} break
                lappend nodes $token
            }
            set model [lindex $nodes end]
            set nodes [lrange $nodes 0 end-1]
            if {[string match sg13_hv_* $model]} {
                lappend devices [list [lindex $tokens 0] $nodes]
            } else {
                lappend instances [list [lindex $tokens 0] $model $nodes]
            }
        }
    }
    return [list $ports $devices $instances]
}

# flat node names of every hv device terminal below one instance
proc flat_net {net ports mapping prefix} {
    set index [lsearch -exact $ports $net]
    if {$index >= 0} { return [lindex $mapping $index] }
    return "$prefix.$net"
}

proc hv_terminals {name prefix mapping} {
    lassign [read_subckt $name] ports devices instances
    set result {}
    foreach device $devices {
        lassign $device device_name nodes
        set flat [lmap net $nodes {flat_net $net $ports $mapping $prefix}]
        lappend result [list "$prefix.$device_name" $flat]
    }
    foreach instance $instances {
        lassign $instance instance_name model nodes
        if {![file exists [file join $::root circuits $model.sp]]} continue
        set flat [lmap net $nodes {flat_net $net $ports $mapping $prefix}]
        lappend result {*}[hv_terminals $model "$prefix.$instance_name" $flat]
    }
    return $result
}

proc node {net} {
    if {$net eq "0"} { return 0 }
    return "v($net)"
}

proc check_figure {values name} {
    if {![dict exists $values $name]} {
        error "figure $name missing"
    }
    return [dict get $values $name]
}

# ---------------------------------------------------------------- boost settling

# The boost starts from zero, as at power-up. Its operating point does not
# converge at the cold corner, and the pump needs none.
set deck [file join $dir boost.cir]
set fh [open $deck w]
bench::preamble $fh "vco bench: boost settling"
puts $fh "vdd    vdd   0  dc $vdd"
puts $fh "vclk   clks  0  pulse(0 $vdd 1n 100p 100p [expr {$clock_period / 2 - 100e-12}] $clock_period)"
puts $fh "rclk   clks  clk  50"
puts $fh "ven    ens   0  dc 0"
puts $fh "xen    en    ens  vdd  0  sg13g2_inv_1"
puts $fh "xboost vdd   0  clk  en  vboost  boost"
puts $fh ".control"
puts $fh "tran 200p 1.4u uic"
puts $fh "meas tran vboost_early avg v(vboost) from=1.2u to=[expr {1.2e-6 + 4 * $clock_period}]"
puts $fh "meas tran vboost_end   avg v(vboost) from=[expr {1.4e-6 - 4 * $clock_period}] to=1.4u"
puts $fh "meas tran vpump_end    avg v(xboost.vpump) from=[expr {1.4e-6 - 4 * $clock_period}] to=1.4u"
puts $fh ".endc"
puts $fh ".end"
close $fh
set log [bench::ngspice $deck]
set vboost [bench::measure $log vboost_end]
set vpump  [bench::measure $log vpump_end]
if {abs($vboost - [bench::measure $log vboost_early]) > 0.02} {
    error "boost has not settled in 1.4 us"
}
set run_boost "boost block alone, 1.4 us transient, clock 78.125 MHz through 50 ohm"
bench::figure vboost_v $vboost {%.3f} $run_boost

# ---------------------------------------------------------------- band sweep

# Each code runs its own transient from a fresh operating point, so the bank
# drivers and midpoints start settled and only the tank amplitude moves. The deck
# is reset for every code, because an operating point started from the previous
# code leaves a level shifter latch in its old state. Two copies sit at the two
# window ends, because a step of vtune takes 4 ns to leave the varactor gates.
# vboost is held at the boost block's settled output, because the boost has no
# operating point at the cold corner.
set copies [list _low $tune_low _high $tune_high]
set drive [dict create]
foreach net [code_nets] {
    regexp {^b(c[dct])(\d)$} $net -> bank bit
    set value "floor(code_$bank / [expr {1 << $bit}]) - 2 * floor(code_$bank / [expr {2 << $bit}])"
    dict set drive $net "dc {$vdd - $vdd * ($value)}"
}

proc sweep_deck {deck title code} {
    global vdd vboost copies drive
    set fh [open $deck w]
    bench::preamble $fh $title {vco}
    puts $fh ".param code_cd=$code code_cc=0 code_ct=0 kick=2m"
    puts $fh "vdd    vdd    0  dc $vdd"
    puts $fh "vbst   vboost 0  dc $vboost"
    code_drivers $fh $drive
    foreach {suffix tune} $copies {
        puts $fh "vtune$suffix vtune$suffix 0 dc $tune"
        vco_instance $fh $suffix vtune$suffix
        puts $fh "ikick$suffix outn$suffix outp$suffix pulse(0 {kick} 0 $::kick_width $::kick_width 0 1)"
    }
    return $fh
}

# kick: a 5 ns run at mid band sets the charge that starts the tank at its
# settled swing
set kick_trial 2e-3
set deck [file join $dir kick.cir]
set fh [sweep_deck $deck "vco bench: start-up kick" 36]
puts $fh ".control"
puts $fh "alterparam kick=$kick_trial"
puts $fh "reset"
puts $fh "tran $step $kick_run 0 $step"
puts $fh "meas tran swing_start max v(outp_low) from=0 to=$kick_look"
puts $fh "meas tran swing_end   max v(outp_low) from=[expr {$kick_run - 1e-9}] to=$kick_run"
puts $fh ".endc"
puts $fh ".end"
close $fh
set log [bench::ngspice $deck]
set swing_start [expr {[bench::measure $log swing_start] - $vdd}]
set swing_end   [expr {[bench::measure $log swing_end] - $vdd}]
if {$swing_end < 0.05} {
    error "no oscillation at mid band ([format %.3f $swing_end] V)"
}
set kick [expr {$kick_trial * $swing_end / $swing_start}]

# hv terminals of both copies
set hv_devices {}
foreach {suffix tune} $copies {
    set ports [list outp$suffix outn$suffix cm$suffix vtune$suffix {*}[code_nets] ib$suffix vboost vdd 0]
    lappend hv_devices {*}[hv_terminals vco xvco$suffix $ports]
}
set hv_pairs {}
foreach device $hv_devices {
    lassign $device name nets
    for {set a 0} {$a < 4} {incr a} {
        for {set b [expr {$a + 1}]} {$b < 4} {incr b} {
            set na [lindex $nets $a]
            set nb [lindex $nets $b]
            if {$na eq $nb || ($na eq "0" && $nb eq "0")} continue
            lappend hv_pairs [list "$name $a$b" [node $na] [node $nb]]
        }
    }
}

# codes
set deck [file join $dir sweep.cir]
set fh [sweep_deck $deck "vco bench: band sweep at both window ends" $code_first]
puts $fh ".control"
puts $fh "alterparam kick=$kick"
puts $fh "reset"
set index 0
foreach {pair} $hv_pairs {
    puts $fh "let hv$index = 0"
    incr index
}
for {set code $code_first} {$code <= $code_last} {incr code} {
    puts $fh "alterparam code_cd=$code"
    puts $fh "reset"
    puts $fh "tran $step $sweep_run 0 $step"
    foreach {suffix tune} $copies {
        set x "v(outp$suffix)=v(outn$suffix)"
        puts $fh "meas tran first$suffix  when $x rise=1 td=$sweep_settle"
        puts $fh "meas tran last$suffix   when $x rise=[expr {$sweep_cycles + 1}] td=$sweep_settle"
        puts $fh "meas tran peak$suffix   max v(outp$suffix) from=$sweep_settle to=$sweep_run"
        puts $fh "let frequency = $sweep_cycles/(last$suffix-first$suffix)"
        puts $fh "let swing = peak$suffix-$vdd"
        puts $fh "echo \"code $code$suffix \$&frequency \$&swing\""
    }
    if {$code in $hv_codes} {
        set index 0
        foreach pair $hv_pairs {
            lassign $pair name na nb
            puts $fh "let hv$index = max(hv$index, vecmax(abs($na-$nb)))"
            incr index
        }
    }
}
set index 0
foreach pair $hv_pairs {
    puts $fh "echo \"hv_pair [lindex $pair 0] \$&hv$index\""
    incr index
}
puts $fh ".endc"
puts $fh ".end"
close $fh
set log [bench::ngspice $deck]

# hv peak over the whole sweep
set hv_peak 0.0
set hv_where ""
foreach {-> name pair value} [regexp -all -inline -line {^hv_pair (\S+) (\d+) (\S+)$} $log] {
    if {$value > $hv_peak} {
        set hv_peak $value
        set hv_where "$name $pair"
    }
}
if {$hv_where eq ""} {
    error "no hv terminal pair was measured"
}

# frequency of each copy at each code
set results [dict create]
set swing 0.0
for {set code $code_first} {$code <= $code_last} {incr code} {
    foreach {suffix tune} $copies {
        if {![regexp -line "^code $code$suffix (\\S+) (\\S+)$" $log -> frequency peak]
            || ![string is double -strict $frequency]} {
            error "no frequency for code $code at vtune $tune"
        }
        dict set results $code $tune $frequency
        set swing [expr {max($swing, $peak)}]
    }
}

set table [file join $dir tuning.csv]
set fh [open $table w]
puts $fh "code,f_min_hz,f_max_hz"
foreach code [lsort -integer [dict keys $results]] {
    set low  [dict get $results $code $tune_low]
    set high [dict get $results $code $tune_high]
    if {$high <= $low} {
        error "code $code: frequency does not rise with vtune ([expr {$low * 1e-9}] to [expr {$high * 1e-9}] GHz)"
    }
    puts $fh "$code,$low,$high"
}
close $fh
set tuning [bench::parse [bench::python tuning $table]]

set run_sweep "transient per code from its operating point, kick [format %.2f [expr {$kick * 1e3}]] mA peak, 0.1 ns triangle, $sweep_cycles cycles after [format %.1f [expr {$sweep_settle * 1e9}]] ns, two copies at vtune $tune_low and [format %.2f $tune_high], bCC 0, bCT 0, vboost held at [format %.3f $vboost] V, each copy loaded by its div_cml"
bench::figure kick_ma    [expr {$kick * 1e3}] {%.2f} "[format %.0f [expr {$kick_run * 1e9}]] ns run at code 36, start-up kick for the settled swing"
bench::figure f_low_ghz  [check_figure $tuning f_low_ghz]  {%.4f} $run_sweep
bench::figure f_high_ghz [check_figure $tuning f_high_ghz] {%.4f} $run_sweep
bench::figure overlap    [check_figure $tuning overlap]    {%.3f} "$run_sweep, worst at code [expr {int([dict get $tuning worst_code])}]"
bench::figure hv_peak_v  $hv_peak {%.3f} "$run_sweep, largest at codes [join $hv_codes {, }], at $hv_where"
bench::figure swing_v    $swing   {%.3f} "$run_sweep, largest drain swing above vdd in the measured cycles"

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
bench::figure kvco_mhz_per_v [expr {($band_high - $band_low) / ($tune_high - $tune_low) * 1e-6}] {%.1f} "$run_sweep, at band code $band"
set above [expr {min($band + 1, $code_last)}]
set below [expr {max($band - 1, $code_first)}]
set lsb [expr {([dict get $results $below $tune_low] - [dict get $results $above $tune_low]) / ($above - $below)}]
bench::figure code_step_mhz [expr {$lsb * 1e-6}] {%.2f} "$run_sweep, at band code $band"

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
set log [bench::ngspice $deck]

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

# ---------------------------------------------------------------- common-mode resonance

set trim [lindex $trim_table [expr {$band >> 3}]]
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
set common_log [bench::ngspice $deck]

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
puts $fh "iib    vdd    ib  dc 20u"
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
set log [bench::ngspice $deck]
set run_budget "ac at 5 GHz, each block on its own sources, band code $band, bCT $trim, bCC 0, vtune [format %.2f $tune_mid]"
foreach {block rest_ports} $blocks {
    set dm [bench::measure $log budget_${block}_dm]
    set cm [bench::measure $log budget_${block}_cm]
    bench::figure budget_${block}_cc_ff $cm {%.1f} "$run_budget, common-mode share per side"
    bench::figure budget_${block}_cd_ff [expr {$dm - $cm}] {%.1f} "$run_budget, differential share per side"
}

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
puts $fh "iib    vdd    ib  dc 20u"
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
set log [bench::ngspice $deck]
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
