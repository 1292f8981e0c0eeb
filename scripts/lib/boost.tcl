# ----------------------------------------------------------------------------
# boost.tcl  boost settling deck shared by the oscillator benches
# ----------------------------------------------------------------------------

namespace eval boost {}

# The boost starts from zero, as at power-up. Its operating point does not
# converge at the cold corner, and the pump needs none.
proc boost::settle_deck {deck title vdd clock_period} {
    set fh [open $deck w]
    bench::preamble $fh $title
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
}

# settled gate supply from a settling deck's log
proc boost::settled {log} {
    set vboost [bench::measure $log vboost_end]
    if {abs($vboost - [bench::measure $log vboost_early]) > 0.02} {
        error "boost has not settled in 1.4 us"
    }
    return $vboost
}
