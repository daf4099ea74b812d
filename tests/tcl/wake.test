# ----------------------------------------------------------------------------------------------
# wake.test: scripts/wake.tcl, wake figure from a run folder
# ----------------------------------------------------------------------------------------------
# Cases: tests/cases/ (tests/cases/gen_cases.tcl); listed in tests/tcl/README.md.
set script [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts wake.tcl]
source [file join [file dirname [file normalize [info script]]] common.tcl]
configure {*}$argv
source $script

# A run log in a temporary file with the given text; returns its path.
proc log {text} {
    set f [file tempfile path run.log]
    puts -nonewline $f $text
    close $f
    lappend ::logs $path
    return $path
}
set logs {}

# --- the two outcomes ---

test wake-1.1 {the first READY is within 1 mV of the final offset: t_ready1 - t_pd} {
    lassign [run [file join $cases wake_o1]] rc out err
    set d [figures $out]
    list $rc [dict get $d wake_ns] [near [dict get $d final_mv] 0.05 0.01] \
        [near [dict get $d step_mv] 0.30 0.01] [dict size $d] $err
} {0 402.500 1 1 4 {}}
test wake-1.2 {only the first refresh is within 1 mV: t_ready2 - t_pd} {
    lassign [run [file join $cases wake_o2]] rc out err
    set d [figures $out]
    list $rc [dict get $d wake_ns] [near [dict get $d final_mv] 0.25 0.01] \
        [near [dict get $d step_mv] 1.60 0.01] $err
} {0 826.400 1 1 {}}
test wake-1.4 {exactly 1 mV from the final offset counts as within} {
    lassign [run [file join $cases wake_edge]] rc out err
    list $rc $out
} {0 {wake_ns = 402.500
final_mv = 0.3500
step_mv = 1.0000
residual_mv = 0.3500}}
test wake-1.5 {the figures in the order the bench prints them} {
    lassign [run [file join $cases wake_o2]] rc out err
    regexp -all -inline -line {^\w+} $out
} {wake_ns final_mv step_mv residual_mv}

# --- failures: status 1, no figure, the reason on stderr ---

test wake-2.1 {a missing t_ready2_ns fails} {
    lassign [run [file join $cases wake_no_ready2]] rc out err
    list $rc $out [string match {*no line "t_ready2_ns = number"*} $err]
} {1 {} 1}
test wake-2.2 {a failed measure voids the value printed under its name} {
    lassign [run [file join $cases wake_failed_meas]] rc out err
    list $rc $out [string match {*measure of t_ready2_ns failed*} $err]
} {1 {} 1}
test wake-2.3 {a clipped final record fails (R9)} {
    lassign [run [file join $cases wake_bad_o2]] rc out err
    list $rc $out [string match {*servo_o2.dat:*at its rail*} $err]
} {1 {} 1}
test wake-2.4 {a missing final record fails} {
    lassign [run [file join $cases wake_no_o2]] rc out err
    list $rc $out [string match {*servo_o2.dat: no such record*} $err]
} {1 {} 1}
test wake-2.5 {a folder with no run log fails} {
    lassign [run [file join $cases run_ok]] rc out err
    list $rc $out [string match {*run.log: no such run log*} $err]
} {1 {} 1}
test wake-2.6 {a missing folder fails} {
    lassign [run [file join $cases wake_absent]] rc out err
    list $rc $out [string match {*no such folder*} $err]
} {1 {} 1}
test wake-2.7 {no argument: usage, status 2} {
    lassign [run] rc out err
    list $rc $out [string match usage:* $err]
} {2 {} 1}
test wake-2.8 {no argument in a signoff post script: reads SIGNOFF_DIR} {
    set ::env(SIGNOFF_DIR) [file join $cases wake_o1]
    lassign [run] rc out err
    unset ::env(SIGNOFF_DIR)
    list $rc [lindex [split $out \n] 0]
} {0 {wake_ns = 402.500}}

# --- reading the run log ---

test wake-3.1 {name = number lines, with leading spaces and text after the number} {
    ::wake::times [log "junk before\n  t_pd_ns = 10\nt_ready1_ns    =  4.0e+02 at= 4e-07\n\
        t_ready2_ns = 8.364000e+02 targ= 1 trig= 2\nt_ready2_nsx = 5\n"]
} {t_pd_ns 10.0 t_ready1_ns 400.0 t_ready2_ns 836.4}
test wake-3.2 {a name printed twice with one value is read} {
    dict get [::wake::times [log "t_pd_ns = 10\nt_pd_ns = 1.0e1\nt_ready1_ns = 400\nt_ready2_ns = 800\n"]] t_pd_ns
} 10.0
test wake-3.3 {a name printed twice with two values fails} -body {
    ::wake::times [log "t_pd_ns = 10\nt_pd_ns = 12\nt_ready1_ns = 400\nt_ready2_ns = 800\n"]
} -returnCodes error -match glob -result {*t_pd_ns is printed as 10.0 and as 12.0*}
test wake-3.4 {times out of order fail} -body {
    ::wake::times [log "t_pd_ns = 10\nt_ready1_ns = 900\nt_ready2_ns = 800\n"]
} -returnCodes error -match glob -result {*times out of order*}
test wake-3.5 {a value that is not a number is no value} -body {
    ::wake::times [log "t_pd_ns = 10\nt_ready1_ns = failed\nt_ready2_ns = 800\n"]
} -returnCodes error -match glob -result {*no line "t_ready1_ns = number"*}
test wake-3.6 {a failed .meas of the name itself} -body {
    ::wake::times [log "t_pd_ns = 10\n .meas tran t_ready1_ns when v(ready)=0.6 rise=1 failed!\n\
        t_ready1_ns = 400\nt_ready2_ns = 800\n"]
} -returnCodes error -match glob -result {*measure of t_ready1_ns failed*}
test wake-3.7 {errors carry the errorcode WAKE <what>} {
    catch {::wake::times [log "t_pd_ns = 10\n"]} msg opts
    dict get $opts -errorcode
} {WAKE absent}

foreach path $logs {
    file delete $path
}
cleanupTests
