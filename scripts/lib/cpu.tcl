# ----------------------------------------------------------------------------
# cpu.tcl  CPU time of the decks a bench has run
# ----------------------------------------------------------------------------

namespace eval cpu {}

# CPU seconds of the children waited for so far
# Each ngspice runs as a child of tclsh, so this count rises by a deck's CPU
# time once the deck has been waited for.
proc cpu::children {} {
    set fh [open /proc/self/stat]
    set text [read $fh]
    close $fh
    set fields [split [string range $text [expr {[string last ")" $text] + 2}] end] " "]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / 100.0}]
}
