# ----------------------------------------------------------------------------------------------
# shift.tcl: offset change between two servo records
# ----------------------------------------------------------------------------------------------
# Records: servo_before.dat, servo_after.dat in the run folder.
# Usage: tclsh scripts/shift.tcl NAME [DIR]     (DIR defaults to $SIGNOFF_DIR)
# Prints before_mv, after_mv and NAME_mv = |after - before|.
# A bad or clipped record (scripts/servo.tcl's rules) fails: exit 1, no figure.
source [file join [file dirname [info script]] servo.tcl]

namespace eval ::shift {}

proc ::shift::figures {name dir} {
    foreach k {before after} {
        set o($k) [expr {[::servo::measure [file join $dir servo_$k.dat]] * 1e3}]
    }
    return [dict create before_mv $o(before) after_mv $o(after) \
        ${name}_mv [expr {abs($o(after) - $o(before))}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set name [lindex $::argv 0]
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        puts stderr "usage: tclsh shift.tcl NAME \[DIR\]"
        exit 2
    }
    exit [::servo::dir_main shift [list ::shift::figures $name] [lrange $::argv 1 end]]
}
