# ----------------------------------------------------------------------------
# bench.tcl  shared procedures of the Tcl bench drivers
# ----------------------------------------------------------------------------

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable kit  [file join $::env(PDK_ROOT) ihp-sg13g2]
}

# one thread for every process a bench starts, as for ngspice
# NumPy's BLAS otherwise starts a thread a core in each measurement call.
foreach name {OPENBLAS_NUM_THREADS OMP_NUM_THREADS MKL_NUM_THREADS} {
    set ::env($name) 1
}

# run folder
proc bench::dir {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set: run this bench through signoff sim or make bench"
    }
    file mkdir $::env(SIGNOFF_DIR)
    return $::env(SIGNOFF_DIR)
}

# corner values from the environment
proc bench::corner {key} {
    set name SIGNOFF_[string toupper $key]
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# ngspice start-up file
# Written beside each deck, because a command bench gets no .spiceinit of its own.
# A deck started a moment before may still be reading it, so the file is
# written aside and renamed into place whole.
proc bench::spiceinit {dir} {
    variable kit
    variable root
    set path [file join $dir .spiceinit]
    set fh [open $path.[pid] w]
    puts $fh "set num_threads=1"
    puts $fh "set ng_nomodcheck"
    puts $fh "set norefvalue"
    puts $fh "set numdgt=10"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        puts $fh "osdi [file join $kit libs.tech ngspice osdi $model.osdi]"
    }
    puts $fh "setcs sourcepath = ( \$sourcepath '$root' )"
    close $fh
    file rename -force $path.[pid] $path
}

# deck preamble: corner models, cells, kit standard cells, upper levels
proc bench::preamble {fh title {levels {}}} {
    variable kit
    variable root
    puts $fh $title
    puts $fh ".include $::env(SIGNOFF_HEADER)"
    puts $fh ".include $::env(SIGNOFF_NETLIST)"
    puts $fh ".include [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
    foreach level $levels {
        puts $fh ".include [file join $root circuits $level.sp]"
    }
}

# the wrapper that holds one of the machine's core slots while a run goes on
proc bench::slot {} {
    variable root
    return [file join $root scripts lib slot]
}

# run one deck
proc bench::ngspice {deck} {
    return [bench::ngspice_finish [bench::ngspice_start $deck]]
}

# start one deck in the background
# Several single-threaded runs of one bench may go on at once this way.
proc bench::ngspice_start {deck} {
    set dir [file dirname $deck]
    set log [file rootname $deck].log
    bench::spiceinit $dir
    set here [pwd]
    cd $dir
    # The channel is opened for writing because its output goes to the log.
    set channel [open "|[bench::slot] ngspice -b [file tail $deck] > [file tail $log] 2>@1" w]
    cd $here
    return [list $channel $deck $log]
}

# whether a deck started in the background has exited
# An exited ngspice stays a zombie until its channel is closed, so the deck's
# CPU time is counted only by bench::ngspice_finish, as before.
proc bench::ngspice_done {run} {
    foreach process [pid [lindex $run 0]] {
        set stat /proc/$process/stat
        if {[catch {open $stat} fh]} continue
        set text [read $fh]
        close $fh
        if {[lindex [string range $text [expr {[string last ")" $text] + 2}] end] 0] ne "Z"} {
            return 0
        }
    }
    return 1
}

# name of the first deck of a dict of runs to exit, waiting for it
proc bench::ngspice_first {runs} {
    if {![dict size $runs]} {
        error "no deck is running"
    }
    while {1} {
        dict for {name run} $runs {
            if {[bench::ngspice_done $run]} {
                return $name
            }
        }
        after 100
    }
}

# wait for a deck started in the background
# ngspice exits 0 on many errors, so the log is searched as well.
proc bench::ngspice_finish {run} {
    lassign $run channel deck log
    set failed [catch {close $channel} message]
    set fh [open $log]
    set text [read $fh]
    close $fh
    if {$failed} {
        error "ngspice failed on $deck: $message (see $log)"
    }
    foreach pattern {
        {(?n)^Error[: ].*$}
        {(?n)^.*[Ff]atal.*$}
        {(?n)^.*doAnalyses: .*$}
        {(?n)^.*Timestep too small.*$}
        {(?n)^.*could not find a valid modelname.*$}
        {(?n)^.*measure.* failed.*$}
        {(?n)^.*Unknown subckt.*$}
    } {
        if {[regexp $pattern $text line]} {
            error "ngspice reported a fault in $deck: [string trim $line] (see $log)"
        }
    }
    return $text
}

# one measured value from an ngspice log
proc bench::measure {text name} {
    set pattern "(?in)^\\s*[string map {. \\.} $name]\\s*=\\s*(\[-+0-9.eE\]+)"
    if {![regexp $pattern $text -> value]} {
        error "measure $name not found in the ngspice log"
    }
    if {![string is double -strict $value]} {
        error "measure $name is not a number: $value"
    }
    return $value
}

# numeric work in Python
proc bench::python {args} {
    return [bench::python_module measure {*}$args]
}

# one of the project's Python modules, with the project on its path
proc bench::python_module {module args} {
    variable root
    set python python3
    if {[info exists ::env(HULLCLOCK_PYTHON)]} {
        set python $::env(HULLCLOCK_PYTHON)
    }
    set env_path [expr {[info exists ::env(PYTHONPATH)] ? $::env(PYTHONPATH) : ""}]
    set ::env(PYTHONPATH) [join [list $root $env_path] :]
    set failed [catch {exec $python -m $module {*}$args 2>@1} result options]
    set ::env(PYTHONPATH) $env_path
    return -options $options $result
}

# "name = value" lines into a dict
proc bench::parse {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "value of $name is not a number: $value"
            }
            dict set values $name $value
        }
    }
    return $values
}

# CPU seconds of the children waited for so far
# A single-threaded ngspice or a measurement runs as a child of tclsh, so this
# count at the end of a bench is the bench's CPU time. A child is counted once it
# has been waited for, so the difference of this count around one deck's wait is
# that deck's CPU time, even while another deck still runs.
proc bench::cpu_seconds {} {
    set fh [open /proc/self/stat]
    set text [read $fh]
    close $fh
    set fields [split [string range $text [expr {[string last ")" $text] + 2}] end] " "]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / 100.0}]
}

proc bench::cpu_figure {} {
    bench::figure cpu_s [bench::cpu_seconds] %.1f "CPU time of the bench's simulator and measurement runs"
}

# one figure for signoff, naming the run that made it
proc bench::figure {name value format {run ""}} {
    set line "$name = [format $format $value]"
    if {$run ne ""} {
        append line "  ($run)"
    }
    puts $line
    flush stdout
}
