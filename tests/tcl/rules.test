# ----------------------------------------------------------------------------------------------
# rules.test: layout/rules.py on drawn cases
# ----------------------------------------------------------------------------------------------
# Cases: tests/cases/gen_rules.py draws them into build/rules_cases, each with its figure.
set script [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] layout rules.py]
source [file join [file dirname [file normalize [info script]]] common.tcl]
configure {*}$argv

set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set drawn [file join $root build rules_cases]
exec $python [file join $cases gen_rules.py] $drawn

# the measure on one case: {exit-status figures stderr}
proc measure {args} {
    set rc [catch {exec $::python $::script {*}$args 2> [set err [file join [temporaryDirectory] rules.stderr]]} out opts]
    if {$rc} {
        set code [dict get $opts -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        set out [regsub {\nchild process exited abnormally$} $out ""]
    }
    set f [open $err]
    set text [string trim [read $f]]
    close $f
    file delete $err
    return [list $rc [figures $out] $text]
}

proc case {name} {
    return [measure [file join $::drawn $name.gds]]
}

# {exit-status figure violations} of one rule
proc rule {name key} {
    lassign [case $name] rc d
    return [list $rc [format %.3f [dict get $d ${key}_far_um]] [dict get $d ${key}_violations]]
}
proc wide {name key} {
    lassign [case $name] rc d
    return [list $rc [format %.3f [dict get $d ${key}_space_um]] [dict get $d ${key}_violations]]
}

test rules-1.1 {LU.b: N+ 5 um from a tie} {rule lu_near lu_b} {0 5.000 0}
test rules-1.2 {LU.b: far edge 19.9 um from the tie} {rule lu_edge_in lu_b} {0 19.900 0}
test rules-1.3 {LU.b: between two ties, the nearer counts} {rule lu_two_ties lu_b} {0 14.500 0}
test rules-1.4 {LU.b: N+ inside an n-well is a well tie, not counted} {rule lu_in_well lu_b} {0 0.000 0}
test rules-2.1 {LU.b: N+ 24 um away fails} {rule lu_far lu_b} {1 24.000 1}
test rules-2.2 {LU.b: any portion counts: far edge 20.1 um fails (the kit's deck passes it)} {
    rule lu_edge_out lu_b
} {1 20.100 1}
test rules-2.3 {LU.b: distance is Euclidean: 20.5 um on the diagonal fails (the kit's deck passes it)} {
    rule lu_diagonal lu_b
} {1 20.506 1}
test rules-2.4 {LU.b: P+ inside an n-well is no substrate tie} {
    lassign [case lu_tie_in_well] rc d err
    list $rc [dict get $d lu_b_far_um] [dict get $d lu_b_violations] [string match {LU.b: N+ at (5.500, 0.500)*} $err]
} {1 inf 1 1}

test rules-3.1 {M1.e: 0.22 beside a 0.5 line passes} {wide m1e_pass m1e} {0 0.220 0}
test rules-3.2 {M1.e: 0.20 beside a 0.5 line over 3 um fails} {wide m1e_fail m1e} {1 0.200 1}
test rules-3.3 {M1.e: a run of exactly 1 um is not above 1 um} {wide m1e_run_1um m1e} {0 2.000 0}
test rules-3.4 {M1.e: a run of 1.1 um fails} {wide m1e_run_over m1e} {1 0.200 1}
test rules-3.5 {M1.e: a 0.30 line is not wider than 0.30} {wide m1e_narrow m1e} {0 2.000 0}
test rules-3.6 {M1.e: a notch between two wide arms of one shape fails (the kit's deck passes it)} {
    wide m1e_notch m1e
} {1 0.200 1}
test rules-4.1 {M2.e: 0.24 beside a 0.4 line passes} {wide m2e_pass m2e} {0 0.240 0}
test rules-4.2 {M2.e: 0.22 beside a 0.4 line fails} {wide m2e_fail m2e} {1 0.220 1}
test rules-4.3 {M2.e: a 0.39 line is not wider than 0.39} {wide m2e_narrow m2e} {0 2.000 0}
test rules-4.4 {M2.e cases leave M1.e alone, and the reverse} {
    list [lindex [wide m2e_fail m1e] 2] [lindex [wide m1e_fail m2e] 2]
} {0 0}

test rules-5.1 {figures in the order printed} {
    lassign [case lu_near] rc d
    dict keys $d
} {lu_b_far_um lu_b_violations m1e_space_um m1e_violations m2e_space_um m2e_violations}
test rules-5.2 {the place of a wide-line violation on stderr} {
    lassign [case m1e_fail] rc d err
    set err
} {M1.e: under 0.22 um beside a wide line at (1.500, 0.600)}
test rules-5.3 {no file: status 2} {
    lindex [measure [file join $drawn no_such.gds]] 0
} 2
test rules-5.4 {no argument: usage, status 2} {
    lassign [measure] rc d err
    list $rc [string match usage:* $err]
} {2 1}
test rules-5.5 {a cell that is not there: status 2} {
    lassign [measure [file join $drawn lu_near.gds] nothing] rc d err
    list $rc [string match {*has no cell nothing} $err]
} {2 1}

cleanupTests
