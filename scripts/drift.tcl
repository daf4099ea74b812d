# drift.tcl: the drift figure from the drift bench's servo records.
#   tclsh scripts/drift.tcl [DIR]     (DIR defaults to $SIGNOFF_DIR)
# Reads DIR/servo_d1_before.dat, servo_d1_after.dat (slicer with the bench offset) and
# servo_d0_before.dat, servo_d0_after.dat (no bench offset); prints each slicer's change and
#   drift_mv = max(|d1_after - d1_before|, |d0_after - d0_before|)
# Any bad or clipped record (scripts/servo.tcl's rules) fails: exit 1, no figure.
source [file join [file dirname [info script]] servo.tcl]

proc drift_main {argv} {
    if {[llength $argv] > 1} { puts stderr "usage: tclsh drift.tcl \[DIR\]"; return 2 }
    set dir [expr {[llength $argv] ? [lindex $argv 0] : [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]}]
    if {$dir eq ""} { puts stderr "drift: no DIR and no SIGNOFF_DIR"; return 2 }
    if {[catch {
        foreach run {d1 d0} {
            foreach when {before after} {
                set o($run,$when) [expr {[::servo::measure [file join $dir servo_${run}_$when.dat]] * 1e3}]
            }
            set d($run) [expr {abs($o($run,after) - $o($run,before))}]
        }
    } msg]} { puts stderr "drift: $msg"; return 1 }
    puts [format "drift_offset_mv = %.4f" $d(d1)]
    puts [format "drift_zero_mv = %.4f" $d(d0)]
    puts [format "drift_mv = %.4f" [expr {max($d(d1), $d(d0))}]]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [drift_main $::argv]
}
