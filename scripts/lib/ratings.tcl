# ----------------------------------------------------------------------------
# ratings.tcl  largest terminal-pair voltage of each device class
# ----------------------------------------------------------------------------

namespace eval ratings {}

# unique terminal pairs of the kit MOS devices in one subcircuit
# Returns a list of {class device net net}, class lv or hv, with nets as the
# deck names them (ports mapped to the instance's nets, inner nets prefixed).
proc ratings::pairs {file subckt nets instance} {
    lassign [ratings::parse [file dirname $file] $subckt [file tail $file]] ports devices
    if {[llength $devices] == 0} {
        error "ratings: no kit MOS device found in $subckt"
    }
    set seen [dict create]
    return [ratings::device_pairs $devices [ratings::port_map $subckt $ports $nets] $instance "" seen]
}

# ports of a subcircuit mapped to the nets that an instance gives them
proc ratings::port_map {subckt ports nets} {
    if {[llength $ports] != [llength $nets]} {
        error "ratings: $subckt has [llength $ports] ports, [llength $nets] nets given"
    }
    set map [dict create]
    foreach port $ports net $nets {
        dict set map $port $net
    }
    return $map
}

# the pairs of each device not yet in seen, devices named with the prefix
proc ratings::device_pairs {devices map instance prefix seen_name} {
    upvar 1 $seen_name seen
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
            lappend pairs [list $class $prefix$name {*}$pair]
        }
    }
    return $pairs
}

# kit MOS devices and project instances of one subcircuit
# Returns {ports devices instances}: devices as {class name terminals} with the
# four terminals drain, gate, source, body, instances as {name model nets} for
# every instance whose model has its own file in the circuits folder.
proc ratings::parse {folder subckt {name ""}} {
    set file [file join $folder [expr {$name eq "" ? "$subckt.sp" : $name}]]
    if {![file exists $file]} {
        error "ratings: $file is missing"
    }
    set fh [open $file]
    set text [read $fh]
    close $fh
    regsub -all {\n\+} $text " " text

    set inside 0
    set ports {}
    set devices {}
    set instances {}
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
        if {!$inside || ![regexp {^x} [lindex $words 0]]} {
            continue
        }
        if {[regexp {^sg13_(lv|hv)_[np]mos$} [lindex $words 5] -> class]} {
            lappend devices [list $class [lindex $words 0] [lrange $words 1 4]]
            continue
        }
        set nets {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} break
            lappend nets $word
        }
        set model [lindex $nets end]
        if {$model ne "" && [file exists [file join $folder $model.sp]]} {
            lappend instances [list [lindex $words 0] $model [lrange $nets 0 end-1]]
        }
    }
    if {!$inside} {
        error "ratings: no subcircuit $subckt in $file"
    }
    return [list $ports $devices $instances]
}

# unique terminal pairs of the kit MOS devices below one instance, every level
# Devices are named by their whole path (xvco.xvar.xv3p), and nets as the deck
# names them. Pairs already in seen (a dict of class,pair keys) are left out, so
# several instances can share one dict.
proc ratings::tree {folder subckt nets instance {seen_name ""}} {
    if {$seen_name ne ""} {
        upvar 1 $seen_name seen
    }
    if {![info exists seen]} {
        set seen [dict create]
    }
    lassign [ratings::parse $folder $subckt] ports devices instances
    set map [ratings::port_map $subckt $ports $nets]
    set pairs [ratings::device_pairs $devices $map $instance $instance. seen]
    foreach child $instances {
        lassign $child name model child_nets
        set mapped {}
        foreach net $child_nets {
            if {[dict exists $map $net]} {
                lappend mapped [dict get $map $net]
            } else {
                lappend mapped $instance.$net
            }
        }
        lappend pairs {*}[ratings::tree $folder $model $mapped $instance.$name seen]
    }
    return $pairs
}

# pairs of one class
proc ratings::only {pairs class} {
    set kept {}
    foreach pair $pairs {
        if {[lindex $pair 0] eq $class} {
            lappend kept $pair
        }
    }
    return $kept
}

# node voltage as a control expression, ground as 0
proc ratings::voltage {net} {
    if {$net eq "0"} {
        return 0
    }
    return "v($net)"
}

# control lines measuring the peak of every pair, optionally over a window
proc ratings::measures {pairs {prefix peak} {from ""} {to ""}} {
    set window ""
    if {$from ne ""} {
        set window " from=$from to=$to"
    }
    set lines {}
    set index 0
    foreach pair $pairs {
        lassign $pair class name a b
        lappend lines "let ${prefix}pair$index = abs([ratings::voltage $a]-[ratings::voltage $b])"
        lappend lines "meas tran $prefix$index max ${prefix}pair$index$window"
        incr index
    }
    return [join $lines \n]
}

# nets that the measures read, for .save
proc ratings::nets {pairs} {
    set nets [dict create]
    foreach pair $pairs {
        foreach net [lrange $pair 2 3] {
            if {$net ne "0"} {
                dict set nets $net 1
            }
        }
    }
    return [dict keys $nets]
}

# largest peak of each class, with the device and pair that set it
proc ratings::worst {log pairs {prefix peak}} {
    if {[llength $pairs] == 0} {
        error "ratings: no terminal pair to judge"
    }
    set worst [dict create]
    set index 0
    foreach pair $pairs {
        lassign $pair class name a b
        set peak [bench::measure $log $prefix$index]
        if {![dict exists $worst $class] || $peak > [lindex [dict get $worst $class] 0]} {
            regsub {^[^.]*\.} $a "" a
            regsub {^[^.]*\.} $b "" b
            dict set worst $class [list $peak "$name $a-$b"]
        }
        incr index
    }
    return $worst
}
