# ----------------------------------------------------------------------------
# bias.tcl  output currents, start-up and supply current of bias
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] .. lib bench.tcl]

set dir     [bench::dir]
set vdd     [bench::corner vdd]
set outputs {ib_vco ib_cml ib_cal ib_amp}

# timeline
# The oscillator's output settles with its gate filter, within 1 % about 5 us
# after en at ss and 6 us after the ramp, so the outputs are read at 10 us.
set enable  20e-9
set ramp    2e-6
set stop    10e-6

# Each output feeds the NMOS diode of its block over about 200 um of route, and
# ib_vco the tail mirror's hv diode of vco_core.
proc loads {fh suffix outputs} {
    foreach pin $outputs {
        set diode [expr {$pin eq "ib_vco" ? "sg13_hv_nmos  w=48u  l=0.45u  ng=4" : "sg13_lv_nmos  w=2u  l=1u"}]
        puts $fh "vm_$pin$suffix $pin$suffix ${pin}_load$suffix 0"
        puts $fh "xd_$pin$suffix ${pin}_load$suffix ${pin}_load$suffix vss vss $diode"
        puts $fh "cw_$pin$suffix $pin$suffix vss 20f"
    }
}

# deck
set deck [file join $dir bias.cir]
set fh [open $deck w]
bench::preamble $fh "bias output currents and start-up" {}
puts $fh ".param supply = {vdd}"
puts $fh "vdut   vdd    0      {supply}"
puts $fh "vdrv   drive  0      {supply}"
puts $fh "vgnd   vss    0      0"

puts $fh "* enabled from the zero-current state"
puts $fh "venin  enin   0      pwl(0 {supply} $enable {supply} [expr {$enable + 100e-12}] 0)"
puts $fh "xen    en     enin   drive  vss  sg13g2_inv_1"
puts $fh "xdut   vdd    vss    en     [join $outputs]  bias"
loads $fh "" $outputs

# The second copy has en tied high and sees its supply rise slowly, the case
# where a beta multiplier most often stays at zero current.
puts $fh "* supply ramp with en high"
puts $fh "vramp  vddr   0      pwl(0 0 $ramp {supply})"
puts $fh "xenr   enr    vss    vddr   vss  sg13g2_inv_1"
puts $fh "xramp  vddr   vss    enr    [join [lmap pin $outputs {set pin ${pin}_r}]]  bias"
loads $fh "_r" $outputs

puts $fh ".control"
puts $fh "tran 1n [expr {$stop + 1e-9}]"
puts $fh "meas tran ioff avg i(vdut) from=1e-9 to=[expr {$enable - 1e-9}]"
puts $fh "meas tran ion avg i(vdut) from=[expr {$stop - 0.2e-6}] to=$stop"
foreach pin $outputs {
    puts $fh "meas tran $pin find i(vm_$pin) at=$stop"
    puts $fh "meas tran ${pin}_r find i(vm_${pin}_r) at=$stop"
    puts $fh "meas tran ${pin}_off find i(vm_$pin) at=[expr {$enable - 1e-9}]"
}
puts $fh "let level90 = 0.9*ib_vco"
puts $fh "meas tran ton when i(vm_ib_vco)=\$&level90 rise=1"
puts $fh "meas tran vstart find v(xdut.st) at=$stop"
puts $fh "meas tran vstart_r find v(xramp.st) at=$stop"

# supply sensitivity of the ramped copy
set low  [format %.4f [expr {0.95*$vdd}]]
set high [format %.4f [expr {1.05*$vdd}]]
puts $fh "dc vramp $low [expr {$high + 0.001}] [expr {$high - $low}]"
puts $fh "meas dc ib_low find i(vm_ib_vco_r) at=$low"
puts $fh "meas dc ib_high find i(vm_ib_vco_r) at=$high"
puts $fh ".endc"
puts $fh ".end"
close $fh

# run
set log [bench::ngspice $deck]
foreach name {ioff ion ton vstart vstart_r ib_low ib_high} {
    set value($name) [bench::measure $log $name]
}
foreach pin $outputs {
    foreach suffix {"" _r _off} {
        set value($pin$suffix) [bench::measure $log $pin$suffix]
    }
}
set ramped   [lmap pin $outputs {set value(${pin}_r)}]
set leaks    [lmap pin $outputs {expr {abs($value(${pin}_off))}}]

# figures
set run "transistor bias, NMOS diode loads"
foreach pin $outputs {
    bench::figure ${pin}_ua [expr {$value($pin)*1e6}] %.2f "$run, en from low"
}
bench::figure ib_supply_pct  [expr {2*($value(ib_high) - $value(ib_low))/($value(ib_high) + $value(ib_low))*100}] %.2f "$run, dc, vdd +-5 %, ib_vco"
bench::figure ib_ramp_ua     [expr {[tcl::mathfunc::min {*}$ramped]*1e6}] %.2f "$run, en high, supply ramped over [expr {$ramp*1e6}] us, smallest output"
bench::figure startup_ns     [expr {($value(ton) - $enable)*1e9}] %.1f "$run, en to 90 % of ib_vco"
bench::figure startup_off    [expr {$value(vstart) < $vdd/2 && $value(vstart_r) < $vdd/2}] %d "$run, start-up released in both cases"
bench::figure supply_ua      [expr {-$value(ion)*1e6}] %.2f "$run, four outputs on"
bench::figure off_supply_na  [expr {-$value(ioff)*1e9}] %.2f "$run, en low"
bench::figure off_output_na  [expr {[tcl::mathfunc::max {*}$leaks]*1e9}] %.3f "$run, en low, largest output"

bench::cpu_figure
