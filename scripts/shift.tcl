# ----------------------------------------------------------------------------------------------
# shift.tcl: offset change between two servo records
# ----------------------------------------------------------------------------------------------
# Usage: tclsh scripts/shift.tcl NAME [DIR]     (DIR defaults to $SIGNOFF_DIR)
#        records servo_before.dat, servo_after.dat; prints before_mv, after_mv, NAME_mv
# Usage: tclsh scripts/shift.tcl NAME A B [DIR]
#        records servo_A.dat, servo_B.dat; prints NAME_before_mv, NAME_after_mv, NAME_mv
# NAME_mv = |after - before|.
# A bad or clipped record (scripts/servo.tcl's rules) fails: exit 1, no figure.
source [file join [file dirname [info script]] servo.tcl]

namespace eval ::shift {}

proc ::shift::figures {name dir {a before} {b after} {prefix ""}} {
    set o(before) [expr {[::servo::measure [file join $dir servo_$a.dat]] * 1e3}]
    set o(after) [expr {[::servo::measure [file join $dir servo_$b.dat]] * 1e3}]
    return [dict create ${prefix}before_mv $o(before) ${prefix}after_mv $o(after) \
        ${name}_mv [expr {abs($o(after) - $o(before))}]]
}

# Records named: servo_A.dat before, servo_B.dat after; figures prefixed by the name.
proc ::shift::named {name a b dir} {
    return [figures $name $dir $a $b ${name}_]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set name [lindex $::argv 0]
    set word {^[a-z][a-z0-9_]*$}
    if {![regexp $word $name]} {
        puts stderr "usage: tclsh shift.tcl NAME \[A B\] \[DIR\]"
        exit 2
    }
    if {[llength $::argv] >= 3} {
        lassign $::argv name a b
        if {![regexp $word $a] || ![regexp $word $b]} {
            puts stderr "usage: tclsh shift.tcl NAME \[A B\] \[DIR\]"
            exit 2
        }
        exit [::servo::dir_main shift [list ::shift::named $name $a $b] [lrange $::argv 3 end]]
    }
    exit [::servo::dir_main shift [list ::shift::figures $name] [lrange $::argv 1 end]]
}
