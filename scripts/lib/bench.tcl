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

# ---------------------------------------------------------------- shared decks

# The model bench and the loop bench read the oscillator group, the detector
# and the pump from the same decks at the same corner. A bench that sets
# bench::shared runs each such deck once in a sign-off run: the first bench to
# reach a deck runs it and leaves its log and output files under deck-cache in
# the run's folder (two levels above each bench's corner folder), and the other
# takes them from there, or waits for them while the first one's run goes on.
# A deck is the same when its text is, with the bench's own folder left out,
# and the header and cells it includes from that folder are. Every other file
# a deck includes is the project's or the kit's, alike for every bench of one
# run. signoff empties the run's folder first, so no deck is taken from an
# earlier run. A deck that appends to a file, or writes outside its folder, is
# never shared.
namespace eval bench {
    variable shared 0
    variable taken  [dict create]
}

# how a deck's analysis time is counted, for the figures that print it
proc bench::deck_run_text {name} {
    variable taken
    if {[dict exists $taken $name]} {
        return "analysis time of the $name deck, run by the other bench of the sign-off run and taken from it, so not in this bench's cpu_s"
    }
    return "analysis time of the $name deck"
}

# the fields of a process's stat after its name, from the state on, or an
# empty list when the process is gone
proc bench::stat_fields {process} {
    if {[catch {bench::text_of /proc/$process/stat} text]} {
        return {}
    }
    return [split [string range $text [expr {[string last ")" $text] + 2}] end] " "]
}

proc bench::deck_cache {} {
    set dir [bench::dir]
    return [file join [file dirname [file dirname [file dirname $dir]]] deck-cache]
}

proc bench::text_of {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# key of a deck and the files it writes, or an empty key when it is not shared
proc bench::deck_key {deck} {
    set dir [file dirname $deck]
    set lines {}
    set outputs {}
    foreach line [split [bench::text_of $deck] \n] {
        if {[string first >> $line] >= 0} {
            return {}
        }
        if {[regexp {^\s*\.(?:include|lib)\s+(\S+)} $line -> path] && [string match $dir/* $path]} {
            # the bench's header and cells, by their lines less comments
            set kept [lsearch -all -inline -not -regexp [split [bench::text_of $path] \n] {^\s*\*}]
            set line "[lindex $line 0] [file tail $path] [join $kept \n]"
        } elseif {[regexp {^\s*(?:wrdata|write)\s+(\S+)} $line -> path] ||
                  [regexp {^\s*(?:print|echo)\s.*>\s*(\S+)\s*$} $line -> path]} {
            if {[file pathtype $path] ne "relative"} {
                if {![string match $dir/* $path]} {
                    return {}
                }
                set path [string range $path [expr {[string length $dir] + 1}] end]
            }
            if {[string first / $path] >= 0} {
                return {}
            }
            lappend outputs $path
        }
        lappend lines [string map [list $dir <dir>] $line]
    }
    set sum [lindex [exec sha256sum << [join $lines \n]] 0]
    return [list $sum $outputs]
}

# whether the process that took a shared deck still runs
proc bench::owner_alive {entry} {
    if {[catch {bench::text_of $entry/owner} owner]} {
        return 1
    }
    lassign $owner process started
    if {$process eq ""} {
        # the owner has made the file and not yet written it
        return 1
    }
    set fields [bench::stat_fields $process]
    return [expr {[llength $fields] && [lindex $fields 19] eq $started}]
}

# copy a shared deck's log and outputs into this bench's folder
proc bench::deck_take {entry deck outputs} {
    set dir [file dirname $deck]
    foreach name [concat [list [file rootname [file tail $deck]].log] $outputs] {
        file copy -force [file join $entry $name] [file join $dir $name]
    }
}

# leave a finished deck's log and outputs for the other bench
proc bench::deck_give {entry deck outputs} {
    set dir [file dirname $deck]
    foreach name $outputs {
        if {![file exists [file join $dir $name]]} {
            close [open $entry/failed w]
            return
        }
    }
    foreach name [concat [list [file rootname [file tail $deck]].log] $outputs] {
        file copy -force [file join $dir $name] [file join $entry $name]
    }
    close [open $entry/done.[pid] w]
    file rename -force $entry/done.[pid] $entry/done
}

# start one deck in the background
# Several single-threaded runs of one bench may go on at once this way. A
# shared deck that another bench has run, or runs now, starts nothing: its
# handle names the cache entry instead of a channel.
proc bench::ngspice_start {deck} {
    variable shared
    set log [file rootname $deck].log
    if {$shared} {
        set key [bench::deck_key $deck]
        if {$key ne ""} {
            lassign $key sum outputs
            set entry [file join [bench::deck_cache] $sum]
            file mkdir $entry
            if {[file exists $entry/done]} {
                bench::deck_take $entry $deck $outputs
                return [list taken $deck $log $entry $outputs]
            }
            if {![catch {open $entry/owner {WRONLY CREAT EXCL}} fh]} {
                puts $fh "[pid] [lindex [bench::stat_fields [pid]] 19]"
                close $fh
                # A shared deck lies on the loop bench's chain, so it queues for
                # a core slot as the loop bench's own decks do, whichever bench
                # runs it.
                set class [expr {[info exists ::env(HULLCLOCK_SLOT_CLASS)] ? $::env(HULLCLOCK_SLOT_CLASS) : ""}]
                set ::env(HULLCLOCK_SLOT_CLASS) 0
                set run [bench::ngspice_run $deck]
                if {$class eq ""} {
                    unset ::env(HULLCLOCK_SLOT_CLASS)
                } else {
                    set ::env(HULLCLOCK_SLOT_CLASS) $class
                }
                return [concat $run [list $entry $outputs]]
            }
            return [list waiting $deck $log $entry $outputs]
        }
    }
    return [bench::ngspice_run $deck]
}

proc bench::ngspice_run {deck} {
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
    lassign $run channel deck log entry
    if {$channel eq "taken"} {
        return 1
    }
    if {$channel eq "waiting"} {
        return [expr {[file exists $entry/done] || [file exists $entry/failed] || ![bench::owner_alive $entry]}]
    }
    foreach process [pid $channel] {
        set fields [bench::stat_fields $process]
        if {[llength $fields] && [lindex $fields 0] ne "Z"} {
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
# ngspice exits 0 on many errors, so the log is searched as well. A shared deck
# whose first bench failed or was stopped is run here as well, so that its
# fault is this bench's too.
proc bench::ngspice_finish {run} {
    lassign $run channel deck log entry outputs
    if {$channel eq "waiting"} {
        while {![bench::ngspice_done $run]} {
            after 500
        }
        if {[file exists $entry/done]} {
            bench::deck_take $entry $deck $outputs
            set channel taken
        } else {
            set channel [lindex [bench::ngspice_run $deck] 0]
            set entry {}
        }
    }
    if {$channel eq "taken"} {
        variable taken
        dict set taken [file rootname [file tail $deck]] 1
        return [bench::ngspice_check $deck $log]
    }
    set failed [catch {close $channel} message]
    if {$failed} {
        if {$entry ne ""} {
            close [open $entry/failed w]
        }
        error "ngspice failed on $deck: $message (see $log)"
    }
    if {[catch {bench::ngspice_check $deck $log} text options]} {
        if {$entry ne ""} {
            close [open $entry/failed w]
        }
        return -options $options $text
    }
    if {$entry ne ""} {
        bench::deck_give $entry $deck $outputs
    }
    return $text
}

proc bench::ngspice_check {deck log} {
    set text [bench::text_of $log]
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
    set fields [bench::stat_fields self]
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
