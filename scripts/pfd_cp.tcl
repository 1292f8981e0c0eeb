# ----------------------------------------------------------------------------
# pfd_cp.tcl  static phase error, reference spur and pump match
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] lib bench.tcl]

set dir     [bench::dir]
set vdd     [bench::corner vdd]
set period  6.4e-9
set fref    [expr {1.0/$period}]
set start   0.8e-9
set offsets {-20e-12 20e-12}
set code    11
set seed    [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? $env(SIGNOFF_SEED) : "none"}]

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

# ref and fb through 50 ohm, 100 ps edges
proc fb_pulse {offset} {
    global start period
    return "pulse(0 {supply} [expr {$start + 0.2e-9 + $offset}] 100p 100p [expr {$period/2 - 100e-12}] $period)"
}
proc clocks {fh tag fbsource} {
    puts $fh "vref$tag refs$tag 0 [fb_pulse 0.0]"
    puts $fh "rref$tag refs$tag ref$tag 50"
    puts $fh "vfb$tag  fbs$tag  0 $fbsource"
    puts $fh "rfb$tag  fbs$tag  fb$tag  50"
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
# same values again. Both offsets therefore run on one instance in two
# cycles, and the spur deck repeats the netlist with only fb changed.
proc slice_deck {deck title fbsource} {
    global vdd
    set fh [open $deck w]
    bench::preamble $fh $title
    puts $fh ".param supply = {vdd}"
    puts $fh "vdd vdd 0 {supply}"
    drivers $fh
    clocks $fh s $fbsource
    loop_slice $fh s
    puts $fh ".ic v(xpfds.xffup.net5)=0 v(xpfds.xffdn.net5)=0 v(vtunes)=[expr {$vdd/2}] v(xlfs.zero)=[expr {$vdd/2}]"
    puts $fh ".option method=trap"
    return $fh
}

# ---------------------------------------------------------------- pump match
set points [list 0.3 [expr {$vdd/2}] [expr {$vdd - 0.3}]]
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
puts $fh ".control"
foreach point $points name $names {
    puts $fh "alter vt dc = $point"
    puts $fh "alter vua dc = 0"
    puts $fh "alter vda dc = $vdd"
    puts $fh "op"
    puts $fh "let iup_$name = vt#branch"
    puts $fh "print iup_$name"
    puts $fh "alter vua dc = $vdd"
    puts $fh "alter vda dc = 0"
    puts $fh "op"
    puts $fh "let idn_$name = vt#branch"
    puts $fh "print idn_$name"
}
puts $fh ".endc"
puts $fh ".end"
close $fh
set log [bench::ngspice $deck]
set run "transistor pump, code $code, vtune held, sample $seed"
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

# ---------------------------------------------------------------- static error
# Net charge over the first two reference cycles, with fb at one offset in
# each. The flip-flops start cleared, as a held dn from the operating point
# would rail the dump node for tens of ns.
lassign $offsets xa xb
set edges {}
foreach offset [list $xa $xb] cycle {0 1} {
    set rise [expr {$start + 0.2e-9 + $cycle*$period + $offset}]
    set fall [expr {$rise + $period/2}]
    lappend edges $rise 0 [expr {$rise + 100e-12}] $vdd $fall $vdd [expr {$fall + 100e-12}] 0
}
set windows [lmap cycle {0 1 2} {expr {$start + 0.2e-9 + $cycle*$period - 1e-9}}]
set fh [slice_deck [file join $dir static.cir] "net pump charge against ref-to-fb offset" "pwl(0 0 [join $edges { }])"]
puts $fh ".control"
puts $fh "tran 20p [expr {[lindex $windows 2] + 50e-12}]"
puts $fh "meas tran charge_a integ i(vprobes) from=[lindex $windows 0] to=[lindex $windows 1]"
puts $fh "meas tran charge_b integ i(vprobes) from=[lindex $windows 1] to=[lindex $windows 2]"
puts $fh ".endc"
puts $fh ".end"
close $fh
set log [bench::ngspice [file join $dir static.cir]]
set qa [bench::measure $log charge_a]
set qb [bench::measure $log charge_b]
if {$qb == $qa} {
    error "net charge does not move with the offset"
}
set static [expr {$xa - $qa*($xb - $xa)/($qb - $qa)}]
set run "transistor pfd, pump, filter and varactor at vtune vdd/2, code $code, offsets [expr {$xa*1e12}] and [expr {$xb*1e12}] ps in two cycles interpolated, sample $seed"
bench::figure static_error_ps [expr {$static*1e12}] %.2f $run
bench::figure charge_slope_ua [expr {1e6*($qb - $qa)/($xb - $xa)}] %.1f "$run, net charge per unit offset"

# ---------------------------------------------------------------- oscillator gain
# The band code nearest 5 GHz at mid-window is found by a secant search on
# short transients, and Kvco from one more run higher in the window.
# A kick sized near the corner's settled swing saves most of the start-up.
set target   5.0e9
set middle   [expr {$vdd/2}]
set spread   0.2
set kick     [dict get {tt 25m ss 12m ff 30m} [bench::corner process]]
set first    [dict get {tt 37 ss 26 ff 38} [bench::corner process]]
set per_code -15e6
set lowest   8
set highest  63
set tries    5
set settle   0.6e-9
set span     1.8e-9

proc oscillator_run {band tune name} {
    global dir vdd kick settle span
    set deck [file join $dir $name.cir]
    set fh [open $deck w]
    bench::preamble $fh "oscillator frequency at band $band" {vco}
    puts $fh ".param supply = {vdd}"
    puts $fh "vdd vdd 0 {supply}"
    drivers $fh
    puts $fh "vt vt 0 $tune"
    puts $fh "xvco op on cm vt [code_pins $band 6] lo lo lo lo lo lo lo ib vboost vdd 0 vco"
    puts $fh "iib vdd ib dc 20u"
    puts $fh "xdiv op on dp dn ibd vdd 0 div_cml"
    puts $fh "iibd vdd ibd dc 20u"
    puts $fh "xboost vdd 0 lo hi vboost boost"
    puts $fh "ikick 0 op pulse(0 $kick 20p 20p 20p 20p 1)"
    puts $fh ".ic v(vboost)=[expr {2*$vdd - 0.2}] v(xboost.vpump)=[expr {2*$vdd - 0.15}]"
    # The bank level shifters leave nodes that the operating point can't
    # solve under some mismatch samples without a shunt.
    puts $fh ".option rshunt=1e12"
    puts $fh ".control"
    puts $fh "set wr_singlescale"
    puts $fh "set wr_vecnames"
    puts $fh "tran 4p $span 0 4p"
    puts $fh "let wave = v(op)-v(on)"
    puts $fh "meas tran early pp wave from=0.2n to=$settle"
    puts $fh "meas tran late pp wave from=[expr {$span - 0.4e-9}] to=$span"
    puts $fh "wrdata [file join $dir $name.dat] wave"
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    set log [bench::ngspice $deck]

    # A dead tank rings down from the kick within a nanosecond.
    set early [bench::measure $log early]
    set late  [bench::measure $log late]
    if {$late < 0.3 || $late < 0.5*$early} {
        error "oscillator does not oscillate at band $band: swing [format %.3f $early] V falls to [format %.3f $late] V"
    }
    set values [bench::parse [bench::python frequency [file join $dir $name.dat] wave --after $settle --level 0]]
    if {[dict get $values cycles] < 4} {
        error "oscillator gives [dict get $values cycles] cycles at band $band"
    }
    return [dict get $values frequency_hz]
}

# band search, mid-window
# The bank adds capacitance in equal steps, so 1/f^2 is close to linear in
# the code and the secant lands within a code in two or three runs.
set band $first
set found [dict create]
for {set try 0} {$try < $tries} {incr try} {
    set frequency [oscillator_run $band $middle band$band]
    dict set found $band $frequency
    set slope [expr {-2.0*$per_code/$frequency**3}]
    if {[dict size $found] > 1} {
        set slope [expr {($frequency**-2 - [dict get $found $previous]**-2)/($band - $previous)}]
        if {$slope <= 0} {
            error "frequency does not fall with the band code ($previous and $band)"
        }
    }
    set next [expr {$band + round(($target**-2 - $frequency**-2)/$slope)}]
    set next [expr {min($highest, max($lowest, $next))}]
    if {[dict exists $found $next]} {
        break
    }
    set previous $band
    set band $next
}
set band [lindex [lsort -real -index 1 [lmap {key value} $found {list $key [expr {abs($value - $target)}]}]] 0 0]

# gain over the upper half-window
set tune [expr {$middle + $spread}]
set upper [oscillator_run $band $tune kvco]
set kvco [expr {($upper - [dict get $found $band])/$spread}]
set run "oscillator blocks, band $band after [dict size $found] search runs, vtune [format %.2f $middle] and [format %.2f $tune] V, [expr {$span*1e9}] ns transients after a $kick kick, sample $seed"
bench::figure band_code [expr {$band}] %d $run
bench::figure f_band_ghz [expr {[dict get $found $band]/1e9}] %.4f "$run, vtune [format %.2f $middle] V"
bench::figure kvco_mhz_per_v [expr {$kvco/1e6}] %.1f $run
if {$kvco <= 0} {
    error "oscillator gain is not positive: $kvco"
}

# ---------------------------------------------------------------- spur
set after 0.1e-9
set stop  [expr {$after + 2*$period + 0.1e-9}]
set deck [file join $dir spur.cir]
set fh [slice_deck $deck "pump ripple at the static-error offset" [fb_pulse $static]]
puts $fh ".control"
puts $fh "set wr_singlescale"
puts $fh "set wr_vecnames"
puts $fh "tran 20p $stop"
puts $fh "meas tran charge_s integ i(vprobes) from=[lindex $windows 1] to=[lindex $windows 2]"
puts $fh "wrdata [file join $dir spur.dat] v(vtunes)"
puts $fh ".endc"
puts $fh ".end"
close $fh
set log [bench::ngspice $deck]
set residual [bench::measure $log charge_s]
set spur [bench::parse [bench::python spur [file join $dir spur.dat] v(vtunes) --fref $fref --kvco $kvco --after $after]]
set run "transistor pfd, pump, filter and varactor at the static-error offset, Kvco from the oscillator blocks, sample $seed"
bench::figure residual_charge_fc [expr {$residual*1e15}] %.3f $run
bench::figure ripple_mv [dict get $spur ripple_mv] %.3f $run
bench::figure spur_dbc [dict get $spur spur_dbc] %.2f $run
