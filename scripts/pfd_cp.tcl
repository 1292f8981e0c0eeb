# ----------------------------------------------------------------------------
# pfd_cp.tcl  static phase error, reference spur and pump match
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] lib bench.tcl]

set dir     [bench::dir]
set vdd     [bench::corner vdd]
set period  6.4e-9
set fref    [expr {1.0/$period}]
set start   0.5e-9
set offsets {-20e-12 20e-12}
set code    11
set band    52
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
proc clocks {fh tag offset} {
    global start period
    puts $fh "vref$tag refs$tag 0 [fb_pulse 0.0]"
    puts $fh "rref$tag refs$tag ref$tag 50"
    puts $fh "vfb$tag  fbs$tag  0 [fb_pulse $offset]"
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
# same values again. The offsets therefore run on one instance, and the spur
# deck repeats the netlist with only the fb delay changed.
proc slice_deck {deck title offset} {
    global vdd
    set fh [open $deck w]
    bench::preamble $fh $title
    puts $fh ".param supply = {vdd}"
    puts $fh "vdd vdd 0 {supply}"
    drivers $fh
    clocks $fh s $offset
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
# Net charge over the second reference cycle, at two offsets around zero.
# The flip-flops start cleared, as a held dn from the operating point would
# rail the dump node for tens of ns.
set from [expr {$start + 0.2e-9 + $period - 1e-9}]
set to   [expr {$from + $period}]
lassign $offsets xa xb
set fh [slice_deck [file join $dir static.cir] "net pump charge against ref-to-fb offset" $xa]
puts $fh ".control"
puts $fh "tran 20p [expr {$to + 50e-12}]"
puts $fh "meas tran charge_a integ i(vprobes) from=$from to=$to"
puts $fh "alter @vfbs\[pulse\] = \[ 0 $vdd [expr {$start + 0.2e-9 + $xb}] 100p 100p [expr {$period/2 - 100e-12}] $period \]"
puts $fh "tran 20p [expr {$to + 50e-12}]"
puts $fh "meas tran charge_b integ i(vprobes) from=$from to=$to"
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
set run "transistor pfd, pump, filter and varactor at vtune vdd/2, code $code, offsets [expr {$xa*1e12}] and [expr {$xb*1e12}] ps interpolated, sample $seed"
bench::figure static_error_ps [expr {$static*1e12}] %.2f $run
bench::figure charge_slope_ua [expr {1e6*($qb - $qa)/($xb - $xa)}] %.1f "$run, net charge per unit offset"

# ---------------------------------------------------------------- oscillator gain
set tunes [list 0.3 [expr {$vdd - 0.3}]]
set deck [file join $dir kvco.cir]
set fh [open $deck w]
bench::preamble $fh "oscillator gain at band $band" {vco}
puts $fh ".param supply = {vdd}"
puts $fh "vdd vdd 0 {supply}"
drivers $fh
set bands [code_pins $band 6]
set ics {}
set waves {}
foreach tune $tunes tag {a b} {
    puts $fh "vt$tag vt$tag 0 $tune"
    puts $fh "xvco$tag op$tag on$tag cm$tag vt$tag $bands lo lo lo lo lo lo lo ib$tag vboost$tag vdd 0 vco"
    puts $fh "iib$tag vdd ib$tag dc 20u"
    puts $fh "xdiv$tag op$tag on$tag dp$tag dn$tag ibd$tag vdd 0 div_cml"
    puts $fh "iibd$tag vdd ibd$tag dc 20u"
    puts $fh "xboost$tag vdd 0 lo hi vboost$tag boost"
    puts $fh "ikick$tag 0 op$tag pulse(0 2m 20p 20p 20p 200p 1)"
    lappend ics "v(vboost$tag)=[expr {2*$vdd - 0.2}]" "v(xboost$tag.vpump)=[expr {2*$vdd - 0.15}]"
    lappend waves "v(op$tag)-v(on$tag)"
}
puts $fh ".ic [join $ics { }]"
# The bank level shifters leave nodes that the operating point can't solve
# under some mismatch samples without a shunt.
puts $fh ".option rshunt=1e12"
puts $fh ".control"
puts $fh "set wr_singlescale"
puts $fh "set wr_vecnames"
puts $fh "tran 4p 6n 0 4p"
puts $fh "let wa = v(opa)-v(ona)"
puts $fh "let wb = v(opb)-v(onb)"
puts $fh "wrdata [file join $dir kvco.dat] wa wb"
puts $fh ".endc"
puts $fh ".end"
close $fh
bench::ngspice $deck
set fa [dict get [bench::parse [bench::python frequency [file join $dir kvco.dat] wa --after 3e-9 --level 0]] frequency_hz]
set fb [dict get [bench::parse [bench::python frequency [file join $dir kvco.dat] wb --after 3e-9 --level 0]] frequency_hz]
set kvco [expr {($fb - $fa)/([lindex $tunes 1] - [lindex $tunes 0])}]
set run "oscillator blocks, band $band, vtune [join [lmap t $tunes {format %.2f $t}] { and }] V, 6 ns transients, vboost preset to 2 vdd - 0.2 V"
bench::figure f_vco_ghz [expr {($fa + $fb)/2e9}] %.4f $run
bench::figure kvco_mhz_per_v [expr {$kvco/1e6}] %.1f $run
if {$kvco <= 0} {
    error "oscillator gain is not positive: $kvco"
}

# ---------------------------------------------------------------- spur
set after [expr {$start + $period + 0.3e-9}]
set stop  [expr {$after + 2*$period + 0.1e-9}]
set deck [file join $dir spur.cir]
set fh [slice_deck $deck "net pump charge against ref-to-fb offset" $static]
puts $fh ".control"
puts $fh "set wr_singlescale"
puts $fh "set wr_vecnames"
puts $fh "tran 20p $stop"
puts $fh "meas tran charge_s integ i(vprobes) from=$from to=$to"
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
