# ----------------------------------------------------------------------------
# coil.tcl  coil inductance, Q and coupling at 5 GHz
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] .. lib bench.tcl]

set dir  [bench::dir]
set deck [file join $dir coil.cir]

# deck
set fh [open $deck w]
bench::preamble $fh "coil differential and common-mode impedance"
puts $fh {
* differential drive, then common-mode drive
xdiff  pd  nd  0   coil
idp    0   pd  dc 0 ac  0.5
idn    0   nd  dc 0 ac -0.5
xcomm  pc  nc  0   coil
icp    0   pc  dc 0 ac  0.5
icn    0   nc  dc 0 ac  0.5

.control
ac lin 1 5e9 5e9
let zd = v(pd)-v(nd)
let zc = 2*v(pc)
let w  = 2*pi*5e9
let ldm = imag(zd)/w
let qdm = imag(zd)/real(zd)
let lcm = imag(zc)/w
print ldm qdm lcm
echo "l_dm_nh = $&ldm"
echo "q_dm = $&qdm"
echo "l_cm_nh = $&lcm"
.endc
.end
}
close $fh

# run
set log [bench::ngspice $deck]

# figures
set ldm [expr {[bench::measure $log l_dm_nh] * 1e9}]
set lcm [expr {[bench::measure $log l_cm_nh] * 1e9}]
set qdm [bench::measure $log q_dm]
set run "ac at 5 GHz, differential and common-mode drive"
bench::figure l_dm_nh  $ldm {%.3f} $run
bench::figure l_cm_nh  $lcm {%.3f} $run
bench::figure q_dm     $qdm {%.2f} $run
bench::figure coupling [expr {($ldm - $lcm) / ($ldm + $lcm)}] {%.3f} $run

bench::cpu_figure
