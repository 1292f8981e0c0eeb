# ----------------------------------------------------------------------------
# bank_ct.tcl  units and switch drive of the trim bank
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] .. lib bench.tcl]
source [file join [file dirname [info script]] .. lib bank.tcl]

bank::run bank_ct t 3

bench::cpu_figure
