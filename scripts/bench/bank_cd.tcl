# ----------------------------------------------------------------------------
# bank_cd.tcl  units and switch drive of the band bank
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] .. lib bench.tcl]
source [file join [file dirname [info script]] .. lib bank.tcl]

bank::run bank_cd b 6

bench::cpu_figure
