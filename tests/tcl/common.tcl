# ----------------------------------------------------------------------------------------------
# common.tcl: helpers shared by the test files
# ----------------------------------------------------------------------------------------------
# Before sourcing: ::script, the script under test.
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]
unset -nocomplain ::env(SIGNOFF_DIR)

# the script as a command: {exit-status stdout stderr}
proc run {args} {
    close [file tempfile out run.stdout]
    close [file tempfile err run.stderr]
    set rc [catch {exec [info nameofexecutable] $::script {*}$args > $out 2> $err} msg opts]
    if {$rc} {
        set code [dict get $opts -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set texts {}
    foreach path [list $out $err] {
        set f [open $path]
        lappend texts [string trim [read $f]]
        close $f
        file delete $path
    }
    return [list $rc {*}$texts]
}

# "name = value" lines as a dict
proc figures {out} {
    set d {}
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set d $name $value
        }
    }
    return $d
}

proc near {a b tol} {
    return [expr {abs($a - $b) <= $tol}]
}
