# ----------------------------------------------------------------------------
# ratings.tcl  largest terminal-pair voltage of each device class
# ----------------------------------------------------------------------------

namespace eval ratings {}

# unique terminal pairs of the kit MOS devices in one subcircuit
# Returns a list of {class device net net}, class lv or hv, with nets as the
# deck names them (ports mapped to the instance's nets, inner nets prefixed).
proc ratings::pairs {file subckt nets instance} {
    set fh [open $file]
    set text [read $fh]
    close $fh
    regsub -all {\n\+} $text " " text

    set inside 0
    set ports {}
    set devices {}
    foreach line [split $text \n] {
        regsub {\$.*$} $line "" line
        set words [string tolower [string trim $line]]
        if {[llength $words] == 0} {
            continue
        }
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $subckt} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {$inside && [lindex $words 0] eq ".ends"} {
            break
        }
        if {$inside && [regexp {^x} [lindex $words 0]]
                && [regexp {^sg13_(lv|hv)_[np]mos$} [lindex $words 5] -> class]} {
            lappend devices [list $class [lindex $words 0] [lrange $words 1 4]]
        }
    }
    if {[llength $ports] != [llength $nets]} {
        error "ratings: $subckt has [llength $ports] ports, [llength $nets] nets given"
    }
    if {[llength $devices] == 0} {
        error "ratings: no kit MOS device found in $subckt"
    }

    set map [dict create]
    foreach port $ports net $nets {
        dict set map $port $net
    }
    set seen [dict create]
    set pairs {}
    foreach device $devices {
        lassign $device class name terminals
        set named {}
        foreach terminal $terminals {
            if {[dict exists $map $terminal]} {
                lappend named [dict get $map $terminal]
            } else {
                lappend named $instance.$terminal
            }
        }
        foreach {i j} {0 1  0 2  0 3  1 2  1 3  2 3} {
            set pair [lsort [list [lindex $named $i] [lindex $named $j]]]
            if {[lindex $pair 0] eq [lindex $pair 1] || [dict exists $seen $class,$pair]} {
                continue
            }
            dict set seen $class,$pair 1
            lappend pairs [list $class $name {*}$pair]
        }
    }
    return $pairs
}

# control lines measuring the peak of every pair
proc ratings::measures {pairs} {
    set lines {}
    set index 0
    foreach pair $pairs {
        lassign $pair class name a b
        lappend lines "let pair$index = abs(v($a)-v($b))"
        lappend lines "meas tran peak$index max pair$index"
        incr index
    }
    return [join $lines \n]
}

# largest peak of each class, with the device and pair that set it
proc ratings::worst {log pairs} {
    set worst [dict create]
    set index 0
    foreach pair $pairs {
        lassign $pair class name a b
        set peak [bench::measure $log peak$index]
        if {![dict exists $worst $class] || $peak > [lindex [dict get $worst $class] 0]} {
            regsub {^[^.]*\.} $a "" a
            regsub {^[^.]*\.} $b "" b
            dict set worst $class [list $peak "$name $a-$b"]
        }
        incr index
    }
    return $worst
}
