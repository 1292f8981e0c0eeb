# ----------------------------------------------------------------------------
# logic.tcl  logic bench around the plant, and reset test
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] lib bench.tcl]

set dir  [bench::dir]
set root $bench::root

# compile and run one bench; the log must hold every named line
proc simulate {name sources names} {
    global dir root
    set image [file join $dir $name.vvp]
    set log   [file join $dir $name.log]
    set paths {}
    foreach source $sources {
        lappend paths [file join $root $source]
    }
    if {[catch {exec iverilog -g2012 -I [file join $root tb] -o $image {*}$paths 2>@1} message]} {
        error "iverilog failed on $name: $message"
    }
    if {[catch {exec vvp -n $image > $log 2>@1} message]} {
        error "vvp failed on $name: $message (see $log)"
    }
    set fh [open $log]
    set text [read $fh]
    close $fh
    foreach pattern {{(?n)^.*(ERROR|FATAL|Error|Fatal).*$} {(?n)^.*[Tt]imeout.*$}} {
        if {[regexp $pattern $text line]} {
            error "$name reported a fault: [string trim $line] (see $log)"
        }
    }
    set values {}
    foreach figure $names {
        if {![regexp -line "^$figure = (\[0-9\]+)$" $text -> value]} {
            error "$name printed no $figure line (see $log)"
        }
        dict set values $figure $value
    }
    return [list $values $text]
}

# ---------------------------------------------------------------- runs

set rtl  rtl/hullclock_ctrl.sv
set sets {tt ss ff}

set names {cases failures calfail_flagged hold_ramp_locked hold_ramp_steps hold_relock step_jump_caught}
foreach set $sets {
    lappend names ramp_losses_$set track_steps_$set track_peak_ps_$set track_carry_peak_ps_$set track_carry_steps_$set relock_$set
}

set start [bench::cpu_seconds]
lassign [simulate bench [list $rtl tb/hullclock_plant.sv tb/hullclock_tb.sv] $names] bench log
set cpu_bench [expr {[bench::cpu_seconds] - $start}]

set start [bench::cpu_seconds]
lassign [simulate reset [list $rtl tb/hullclock_reset_tb.sv] {checks unknown_outputs}] reset reset_log
set cpu_reset [expr {[bench::cpu_seconds] - $start}]

# case lines and failed checks for the log of the run
foreach line [split $log \n] {
    if {[string match "case *" $line] || [string match "ramp *" $line] || [string match "carry *" $line]
            || [string match "hold *" $line] || [string match "step_jump:*" $line] || [string match "FAIL *" $line]} {
        puts $line
    }
}
foreach line [split $reset_log \n] {
    if {[string match "unknown output bit*" $line]} {
        puts $line
    }
}

# ---------------------------------------------------------------- figures

set version [lindex [split [exec iverilog -V 2>@1] \n] 0]
set run "$version, tb/hullclock_tb.sv, [dict get $bench cases] cases around the plant at the tt, ss and ff sets"
bench::figure failures        [dict get $bench failures]        %d $run
bench::figure calfail_flagged [dict get $bench calfail_flagged] %d "$run, case calibration_fail"
bench::figure unknown_outputs [dict get $reset unknown_outputs] %d \
    "$version, tb/hullclock_reset_tb.sv, output bits unknown in [dict get $reset checks] checks from reset on"
foreach {-> name corner lock} [regexp -all -inline -line {^case (\S+)\s+corner (\S+)\s+lock\s+(\S+) us} $log] {
    bench::figure lock_${name}_us $lock %.2f "$run, case $name on the $corner set, logic sequence from reset to lock"
}

# tracking and relock, per set
set ramp "locked at -40 C, ramped to 125 C and back, then locked at 125 C, ramped to -40 C and back, 1 K/us"
foreach set $sets {
    bench::figure ramp_losses_$set   [dict get $bench ramp_losses_$set]   %d "$run, cases ramp_up_$set and ramp_down_$set, $ramp, lock losses"
    bench::figure track_steps_$set   [dict get $bench track_steps_$set]   %d "$run, cases ramp_up_$set and ramp_down_$set, $ramp, bank_cd steps"
    bench::figure track_peak_ps_$set [dict get $bench track_peak_ps_$set] %d "$run, cases ramp_up_$set and ramp_down_$set, $ramp, largest phase error in lock outside the hold-off after a step across the carry"
    bench::figure track_carry_peak_ps_$set [dict get $bench track_carry_peak_ps_$set] %d \
        "$run, ramp cases and carry case of the $set set, largest phase error in lock in the hold-off after a step between bCD 31 and 32"
    bench::figure track_carry_steps_$set [dict get $bench track_carry_steps_$set] %d \
        "$run, ramp cases and carry case of the $set set, steps between bCD 31 and 32 in lock"
    bench::figure relock_$set        [dict get $bench relock_$set]        %d "$run, case relock_$set, carrier jump of 4.5 band codes in lock, relock with the calibration codes kept"
    if {![regexp -line "^relock_time_${set}_us = (\[0-9.\]+)$" $log -> relock_time]} {
        error "bench printed no relock_time_${set}_us line"
    }
    bench::figure relock_time_${set}_us $relock_time %.2f "$run, case relock_$set, from the loss of lock to lock"
}

# hold bit in lock and a jump inside a hold-off
foreach {figure format} {hold_relock_time_us %.2f step_jump_loss_us %.2f} {
    if {![regexp -line "^$figure = (\[0-9.\]+)$" $log -> value]} {
        error "bench printed no $figure line"
    }
    dict set bench $figure $value
}
set hold "$run, case hold_lock, ss set locked at 85 C with the hold bit set"
bench::figure hold_ramp_locked    [dict get $bench hold_ramp_locked]    %d   "$hold, ramp to 125 C at 1 K/us, lock held to the end"
bench::figure hold_ramp_steps     [dict get $bench hold_ramp_steps]     %d   "$hold, ramp to 125 C at 1 K/us, bank_cd steps"
bench::figure hold_relock         [dict get $bench hold_relock]         %d   "$hold, carrier jump of 4.5 band codes after the ramp, relock with the bit still set"
bench::figure hold_relock_time_us [dict get $bench hold_relock_time_us] %.2f "$hold, from the loss of lock to lock"
set jump "$run, case step_jump, tt set, lk forced high for two cycles inside the hold-off after a tracking step, then a carrier jump of 4.5 band codes"
bench::figure step_jump_caught  [dict get $bench step_jump_caught]  %d   "$jump, forced pulse ignored and the loss flagged with a band search started"
bench::figure step_jump_loss_us [dict get $bench step_jump_loss_us] %.2f "$jump, from the jump to the loss of lock"

bench::figure cpu_bench_s     $cpu_bench %.1f "CPU time of compiling and running the plant bench"
bench::figure cpu_reset_s     $cpu_reset %.1f "CPU time of compiling and running the reset test"
bench::cpu_figure
