# ----------------------------------------------------------------------------
# boost.tcl  settled level, ripple, start-up and ratings of boost
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] .. lib bench.tcl]
source [file join [file dirname [info script]] .. lib ratings.tcl]

set dir [bench::dir]
set vdd [bench::corner vdd]

# timeline
set period   12.8e-9
set enable   20e-9
set settled  1.6e-6
set periods  31
set step     2.0e-6
set disable  2.6e-6
set stop     3.4e-6

# deck
set deck [file join $dir boost.cir]
set fh [open $deck w]
bench::preamble $fh "boost settled level, ripple and start-up" {}
puts $fh ".param supply = {vdd}"
puts $fh "vdut   vdd    0      {supply}"
puts $fh "vdrv   drive  0      {supply}"
puts $fh "vgnd   vss    0      0"

puts $fh "* logic clock through a kit inverter"
puts $fh "vclk   clks   0      pulse(0 {supply} 1n 100p 100p [expr {$period/2 - 100e-12}] $period)"
puts $fh "rclk   clks   clkin  50"
puts $fh "xclk   clk    clkin  drive  vss  sg13g2_inv_1"

puts $fh "* enable"
puts $fh "venin  enin   0      pwl(0 {supply} $enable {supply} [expr {$enable + 100e-12}] 0\
        [expr {$disable}] 0 [expr {$disable + 100e-12}] {supply})"
puts $fh "xen    en     enin   drive  vss  sg13g2_inv_1"

puts $fh "xdut   vdd    vss    clk    en   vboost  boost"

# The bank gates load vboost with 2 pF and leak about 10 Mohm. One gate of
# 1 pF is switched on through an hv level shifter to draw a code-change step.
puts $fh "* bank gate load"
puts $fh "xcload vboost vss    cap_cmim  w=36.5u  l=36.5u"
puts $fh "xrleak vboost vss    vss  rppd  w=0.5u  l=19.2u  b=1000"
puts $fh "vcode  codes  0      pwl(0 0 $step 0 [expr {$step + 100e-12}] {supply})"
puts $fh "xcode  codeb  codes  drive  vss  sg13g2_inv_1"
puts $fh "xcodi  code   codeb  drive  vss  sg13g2_inv_1"
puts $fh "xlsp1  lsa    lsb    vboost vboost sg13_hv_pmos  w=0.6u  l=0.4u   ng=1"
puts $fh "xlsp2  lsb    lsa    vboost vboost sg13_hv_pmos  w=0.6u  l=0.4u   ng=1"
puts $fh "xlsn1  lsa    code   vss    vss    sg13_hv_nmos  w=2u    l=0.45u  ng=2"
puts $fh "xlsn2  lsb    codeb  vss    vss    sg13_hv_nmos  w=2u    l=0.45u  ng=2"
puts $fh "xlsbp  gate   lsa    vboost vboost sg13_hv_pmos  w=8u    l=0.4u   ng=4"
puts $fh "xlsbn  gate   lsa    vss    vss    sg13_hv_nmos  w=4u    l=0.45u  ng=2"
puts $fh "xgate  gate   vss    cap_cmim  w=25.8u  l=25.8u"

# ratings of every device in the block
set pairs [ratings::pairs [file join $bench::root circuits boost.sp] boost \
        {vdd vss clk en vboost} xdut]

set window [expr {$settled + $periods*$period}]
puts $fh ".control"
puts $fh "set wr_singlescale"
puts $fh "set wr_vecnames"
puts $fh "tran 200p $stop"
puts $fh "meas tran vfinal avg v(vboost) from=$settled to=$window"
puts $fh "meas tran isupply avg i(vdut) from=$settled to=$window"
puts $fh "let level90 = 0.9*vfinal"
puts $fh "meas tran tstart when v(vboost)=\$&level90 rise=1"
puts $fh "let level99 = 0.99*vfinal"
puts $fh "meas tran vdroop min v(vboost) from=$step to=$disable"
puts $fh "meas tran trecover when v(vboost)=\$&level99 rise=1 td=$step"
puts $fh "meas tran voff find v(vboost) at=$stop"
puts $fh "meas tran ioff avg i(vdut) from=[expr {$stop - 0.2e-6}] to=$stop"
puts $fh [ratings::measures $pairs]
puts $fh "wrdata boost.txt v(vboost)"
puts $fh ".endc"
puts $fh ".end"
close $fh

# run
set log [bench::ngspice $deck]
foreach name {vfinal isupply tstart vdroop trecover voff ioff} {
    set value($name) [bench::measure $log $name]
}
set ripple [bench::parse [bench::python ripple \
        [file join $dir boost.txt] v(vboost) --frequency [expr {1/$period}] \
        --start $settled --periods $periods]]
set worst [ratings::worst $log $pairs]

# figures
set run "transistor boost, kit-inverter clock, 2 pF and 10 Mohm load"
bench::figure vboost_v      $value(vfinal)                                    %.3f  $run
bench::figure ripple_mv     [dict get $ripple ripple_mv]                      %.4f  "$run, 78.125 MHz fundamental"
bench::figure ripple_pp_mv  [dict get $ripple ripple_pp_mv]                   %.3f  "$run, drift removed"
bench::figure startup_us    [expr {($value(tstart) - $enable)*1e6}]           %.3f  "$run, en to 90 %"
bench::figure supply_ua     [expr {-$value(isupply)*1e6}]                     %.2f  "$run, settled"
bench::figure droop_mv      [expr {($value(vfinal) - $value(vdroop))*1e3}]    %.1f  "$run, 1 pF gate switched on"
bench::figure recover_ns    [expr {($value(trecover) - $step)*1e9}]           %.1f  "$run, back within 1 %"
bench::figure off_v         $value(voff)                                      %.3f  "$run, [format %.1f [expr {($stop - $disable)*1e6}]] us after en falls"
bench::figure off_supply_ua [expr {-$value(ioff)*1e6}]                        %.3f  "$run, en low"
foreach class {lv hv} {
    lassign [dict get $worst $class] peak device
    bench::figure ${class}_peak_v $peak %.3f "$run, largest terminal pair ($device)"
}

bench::cpu_figure
