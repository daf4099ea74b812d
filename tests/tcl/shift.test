# ----------------------------------------------------------------------------------------------
# shift.test: scripts/shift.tcl, offset change between two records
# ----------------------------------------------------------------------------------------------
# Cases: tests/cases/drift_*/ (tests/cases/gen_cases.tcl); listed in tests/tcl/README.md.
set script [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts shift.tcl]
source [file join [file dirname [file normalize [info script]]] common.tcl]
configure {*}$argv
source $script

test shift-1.1 {known answer: 0.35 mV before, -0.55 mV after, drift 0.90 mV} {
    lassign [run drift [file join $cases drift_ok]] rc out err
    set d [figures $out]
    list $rc [near [dict get $d before_mv] 0.35 0.01] [near [dict get $d after_mv] -0.55 0.01] \
        [near [dict get $d drift_mv] 0.90 0.02] $err
} {0 1 1 1 {}}
test shift-1.2 {the figures in the order printed} {
    lassign [run drift [file join $cases drift_ok]] rc out err
    regexp -all -inline -line {^\w+} $out
} {before_mv after_mv drift_mv}
test shift-1.3 {drift is a magnitude: records swapped give the same figure} -setup {
    set dir [file join [temporaryDirectory] drift_swapped]
    file mkdir $dir
    file copy -force [file join $cases drift_ok servo_after.dat] [file join $dir servo_before.dat]
    file copy -force [file join $cases drift_ok servo_before.dat] [file join $dir servo_after.dat]
} -body {
    set a [dict get [::shift::figures drift [file join $cases drift_ok]] drift_mv]
    set b [dict get [::shift::figures drift $dir] drift_mv]
    expr {abs($a - $b) < 1e-12 && $a > 0}
} -cleanup {
    file delete -force $dir
} -result 1
test shift-2.1 {a clipped record fails (R9)} {
    lassign [run drift [file join $cases drift_clip]] rc out err
    list $rc $out [string match {*servo_after.dat:*at its rail*} $err]
} {1 {} 1}
test shift-2.2 {a folder without the records fails} {
    lassign [run drift [file join $cases run_ok]] rc out err
    list $rc $out [string match {*servo_before.dat: no such record*} $err]
} {1 {} 1}
test shift-2.3 {a name and no folder or SIGNOFF_DIR: usage, status 2} {
    lassign [run drift] rc out err
    list $rc $out [string match usage:* $err]
} {2 {} 1}
test shift-2.4 {no name: usage, status 2} {
    lassign [run [file join $cases drift_ok]] rc out err
    list $rc $out [string match usage:* $err]
} {2 {} 1}
test shift-3.1 {the name sets the figure: pins} {
    lassign [run pins [file join $cases drift_ok]] rc out err
    regexp -all -inline -line {^\w+} $out
} {before_mv after_mv pins_mv}
test shift-3.2 {in a signoff post script: reads SIGNOFF_DIR} {
    set ::env(SIGNOFF_DIR) [file join $cases drift_ok]
    lassign [run drift] rc out err
    unset ::env(SIGNOFF_DIR)
    list $rc [llength [split $out \n]]
} {0 3}

test shift-4.1 {named records: the figures carry the name} {
    lassign [run pins before after [file join $cases drift_ok]] rc out err
    set d [figures $out]
    list $rc [lsort [dict keys $d]] [near [dict get $d pins_mv] 0.90 0.02] $err
} {0 {pins_after_mv pins_before_mv pins_mv} 1 {}}
test shift-4.2 {named records: the same figure as the default names} {
    set a [dict get [::shift::named pins before after [file join $cases drift_ok]] pins_mv]
    set b [dict get [::shift::figures pins [file join $cases drift_ok]] pins_mv]
    expr {abs($a - $b) < 1e-12}
} 1
test shift-4.3 {a named record that is missing fails} {
    lassign [run pins before quiet [file join $cases drift_ok]] rc out err
    list $rc $out [string match {*servo_quiet.dat: no such record*} $err]
} {1 {} 1}
test shift-4.4 {a record name that is not a word: usage, status 2} {
    lassign [run pins ../x after [file join $cases drift_ok]] rc out err
    list $rc $out [string match usage:* $err]
} {2 {} 1}

cleanupTests
