# ----------------------------------------------------------------------------
# bank_cc.tcl  units and switch drive of the four-bit common-mode bank
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] .. lib bench.tcl]
source [file join [file dirname [info script]] .. lib bank.tcl]

bank::run bank_cc c 4

bench::cpu_figure
