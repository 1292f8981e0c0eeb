# ----------------------------------------------------------------------------
# presets.tcl  reset presets of the control logic
# ----------------------------------------------------------------------------

namespace eval presets {}

# text of the control logic, which holds the reset tables
proc presets::logic_text {root what} {
    set file [file join $root rtl hullclock_ctrl.sv]
    if {![file exists $file]} {
        error "$file is missing: $what"
    }
    set fh [open $file]
    set text [read $fh]
    close $fh
    return [list $file $text]
}

# pump codes of entries 0 to 7 of the logic's reset table, entry k for band codes 8 + 7k to 14 + 7k
proc presets::pump_table {root} {
    lassign [presets::logic_text $root "the pump code of each band is PUMP_TABLE_RESET of the control logic"] file text
    if {![regexp {localparam\s+logic\s*\[31:0\]\s*PUMP_TABLE_RESET\s*=\s*32'h([0-9A-Fa-f_]+)\s*;} $text -> digits]} {
        error "$file declares no PUMP_TABLE_RESET as localparam logic \[31:0\] = 32'h..."
    }
    set digits [string map {_ ""} $digits]
    if {[string length $digits] != 8} {
        error "PUMP_TABLE_RESET in $file has [string length $digits] hex digits, not 8"
    }
    set word [expr {"0x$digits"}]
    set table {}
    for {set k 0} {$k < 8} {incr k} {
        lappend table [expr {($word >> (4 * $k)) & 15}]
    }
    return $table
}

# common-mode trim entries 0 to 7 of the logic's reset table, by bCD[5:3]
proc presets::trim_table {root} {
    lassign [presets::logic_text $root "bCT is preset from TRIM_TABLE_RESET of the control logic"] file text
    if {![regexp {localparam\s+logic\s*\[23:0\]\s*TRIM_TABLE_RESET\s*=\s*([^;]+);} $text -> value]} {
        error "$file declares no TRIM_TABLE_RESET as localparam logic \[23:0\]"
    }
    set value [string map {_ "" " " ""} $value]
    set formats {d %d h %x b %b o %o}
    if {[regexp {^\{8\{3'([dhbo])([0-9a-fA-F]+)\}\}$} $value -> base digits]} {
        set entry [scan $digits [dict get $formats $base]]
        if {$entry eq "" || $entry > 7} {
            error "TRIM_TABLE_RESET in $file: entry $digits is not 3 bits"
        }
        return [lrepeat 8 $entry]
    }
    if {[regexp {^24'([dhbo])([0-9a-fA-F]+)$} $value -> base digits]} {
        set word [scan $digits [dict get $formats $base]]
        if {$word eq "" || $word >= (1 << 24)} {
            error "TRIM_TABLE_RESET in $file: $value is not a 24-bit number"
        }
        set table {}
        for {set k 0} {$k < 8} {incr k} {
            lappend table [expr {($word >> (3 * $k)) & 7}]
        }
        return $table
    }
    error "TRIM_TABLE_RESET in $file is neither {8{3'dN}} nor a 24-bit literal: $value"
}

# bCT that the logic runs with at one band code
# The logic takes the entry of the band found by the search, a few codes above
# the code that it then runs. The entry of the code's own bCD[5:3] is taken
# here, which is the same entry while the reset table holds one value.
proc presets::trim_of {table code} {
    return [lindex $table [expr {$code >> 3}]]
}

# the preset as run text
proc presets::trim_text {table} {
    if {[llength [lsort -unique $table]] == 1} {
        return "bCT [lindex $table 0] (the logic's preset in every band)"
    }
    return "bCT from the logic's reset trim table ([join $table {, }])"
}
