# ----------------------------------------------------------------------------------------------
# range.tcl: correction range from three servo records
# ----------------------------------------------------------------------------------------------
# Usage: tclsh scripts/range.tcl [DIR]     (DIR defaults to $SIGNOFF_DIR)
# Records: servo_o_rest.dat, servo_o_up.dat (W1 high, W2 low), servo_o_dn.dat (W1 low, W2 high).
# Prints each offset and range_mv = min(|o_up - o_rest|, |o_rest - o_dn|).
# A bad or clipped record (scripts/servo.tcl's rules) or a shift of the wrong sign fails: exit 1.
source [file join [file dirname [info script]] servo.tcl]

namespace eval ::range {}

# Offsets in mV -> the smaller of the two shifts. W1 high leans the slicer to DOUT = 1, so the
# offset (the input where DOUT is 1 half the time) goes down: o_up < o_rest < o_dn.
proc ::range::range_mv {o_rest o_up o_dn} {
    set s_up [expr {$o_rest - $o_up}]
    set s_dn [expr {$o_dn - $o_rest}]
    if {$s_up <= 0 || $s_dn <= 0} {
        error "range: the wells move the offset the wrong way (rest $o_rest, up $o_up, dn $o_dn mV)"
    }
    return [expr {min($s_up, $s_dn)}]
}

proc ::range::main {argv} {
    if {[llength $argv] > 1} { puts stderr "usage: tclsh range.tcl \[DIR\]"; return 2 }
    set dir [expr {[llength $argv] ? [lindex $argv 0] : [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]}]
    if {$dir eq ""} { puts stderr "range: no DIR and no SIGNOFF_DIR"; return 2 }
    if {[catch {
        foreach k {rest up dn} {
            set o($k) [expr {[::servo::measure [file join $dir servo_o_$k.dat]] * 1e3}]
        }
        set r [::range::range_mv $o(rest) $o(up) $o(dn)]
    } msg]} { puts stderr $msg; return 1 }
    foreach k {rest up dn} { puts [format "o_%s_mv = %.4f" $k $o($k)] }
    puts [format "range_mv = %.4f" $r]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::range::main $::argv]
}
