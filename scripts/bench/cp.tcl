# ----------------------------------------------------------------------------
# cp.tcl  pump currents, up/down match and vtune preset
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] .. lib bench.tcl]

set dir [bench::dir]
set vdd [bench::corner vdd]
set codes  {4 11 15}
set points [list 0.3 [expr {$vdd/2}] [expr {$vdd - 0.3}]]
set names  {low mid high}

# logic levels from kit inverters
proc drivers {fh} {
    puts $fh "vone one 0 {supply}"
    puts $fh "xhi hi 0   vdd 0 sg13g2_inv_1"
    puts $fh "xlo lo one vdd 0 sg13g2_inv_1"
}

# pump currents: one pump pumping up and one pumping down for each code
set deck [file join $dir cp_dc.cir]
set fh [open $deck w]
bench::preamble $fh "cp currents"
puts $fh ".param supply = {vdd}"
puts $fh "vdd vdd 0 {supply}"
drivers $fh
foreach code $codes {
    set bits {}
    foreach k {3 2 1 0} {
        lappend bits [expr {($code >> $k) & 1 ? "hi" : "lo"}]
    }
    foreach dir_name {up dn} {
        if {$dir_name eq "up"} {
            set pins "hi lo lo hi"
        } else {
            set pins "lo hi hi lo"
        }
        puts $fh "x${dir_name}$code vdd 0 $pins $bits lo hi vt_${dir_name}$code cp"
        puts $fh "v${dir_name}$code vt_${dir_name}$code 0 0.6"
    }
}
puts $fh ".control"
foreach point $points name $names {
    foreach code $codes {
        puts $fh "alter vup$code dc = $point"
        puts $fh "alter vdn$code dc = $point"
    }
    puts $fh "op"
    foreach code $codes {
        puts $fh "let iup${code}_$name = -vup$code#branch"
        puts $fh "let idn${code}_$name = vdn$code#branch"
        puts $fh "print iup${code}_$name idn${code}_$name"
    }
}
puts $fh ".endc"
puts $fh ".end"
close $fh
set log [bench::ngspice $deck]

# vtune preset: hold from 0 V into the filter, then release
set release 8e-6
set deck [file join $dir cp_preset.cir]
set fh [open $deck w]
bench::preamble $fh "cp preset"
puts $fh ".param supply = {vdd}"
puts $fh "vdd vdd 0 {supply}"
drivers $fh
puts $fh "vhold holdin 0 pwl(0 0 $release 0 [expr {$release + 100e-12}] {supply})"
puts $fh "xhold hold holdin vdd 0 sg13g2_inv_1"
puts $fh "xpump vdd 0 lo hi lo hi lo hi hi lo hold hi vtune cp"
puts $fh "xlf vtune 0 lf"
puts $fh ".ic v(vtune)=0 v(xlf.zero)=0"
puts $fh ".control"
puts $fh "tran 2n [expr {$release + 200e-9}] uic"
puts $fh "meas tran vpreset find v(vtune) at=[expr {$release - 1e-9}]"
puts $fh "meas tran vafter find v(vtune) at=[expr {$release + 200e-9}]"
puts $fh "meas tran tsettle when v(vtune)=[expr {0.99*$vdd/2}] rise=1"
puts $fh ".endc"
puts $fh ".end"
close $fh
set preset [bench::ngspice $deck]

# figures
set run "transistor pump, vtune held by a voltage source"
foreach code $codes {
    foreach point $points name $names {
        set up [expr {abs([bench::measure $log iup${code}_$name])}]
        set dn [expr {abs([bench::measure $log idn${code}_$name])}]
        set mean [expr {($up + $dn)/2}]
        bench::figure iup_code${code}_${name}_ua [expr {$up*1e6}] %.1f "$run, vtune [format %.2f $point] V"
        bench::figure idn_code${code}_${name}_ua [expr {$dn*1e6}] %.1f "$run, vtune [format %.2f $point] V"
        bench::figure match_code${code}_${name}_pct [expr {100*($up - $dn)/$mean}] %.2f "$run, vtune [format %.2f $point] V, up minus down"
    }
}
set run "transistor pump with hold, filter from 0 V"
set vpreset [bench::measure $preset vpreset]
bench::figure preset_v        $vpreset %.4f "$run, vtune at release"
bench::figure preset_error_mv [expr {1e3*($vpreset - $vdd/2)}] %.2f "$run, against vdd/2"
bench::figure preset_settle_us [expr {1e6*[bench::measure $preset tsettle]}] %.2f "$run, to 99 % of vdd/2"
bench::figure release_step_mv [expr {1e3*([bench::measure $preset vafter] - $vpreset)}] %.2f "$run, 200 ns after release, no pump pulses"
