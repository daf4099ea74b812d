# ----------------------------------------------------------------------------------------------
# servo.test: scripts/servo.tcl, offset of a servo record
# ----------------------------------------------------------------------------------------------
# Cases: tests/cases/ (tests/cases/gen_cases.tcl); listed in tests/tcl/README.md.
set script [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts servo.tcl]
source [file join [file dirname [file normalize [info script]]] common.tcl]
configure {*}$argv
source $script

# The offset of a record in mV.
proc mv {path} {
    return [expr {[::servo::measure [file join $::cases $path]] * 1e3}]
}

# A record in memory: the given window values (V), a rail, win = 1 throughout.
proc rec {vos {rail 0.048}} {
    set r {path mem time {} vos {} rail {} win {}}
    set i 0
    foreach v $vos {
        dict lappend r time [expr {$i * 2e-9}]
        dict lappend r vos $v
        dict lappend r rail $rail
        dict lappend r win 1
        incr i
    }
    return $r
}

# Window values from steps (in 0.1 mV) after a start value (V).
proc walk {start steps} {
    set v $start
    set out [list $v]
    foreach s $steps {
        set v [expr {$v + $s * 1e-4}]
        lappend out $v
    }
    return $out
}

# Steps: 24 coarse cycles held at 0, then n rising steps, then m steps of alternating sign.
proc steps {n m} {
    set s [lrepeat 24 0]
    lappend s {*}[lrepeat $n 1]
    for {set i 0} {$i < $m} {incr i} {
        lappend s [expr {$i % 2 ? 1 : -1}]
    }
    return $s
}

# --- clean records: the offset against the true offset that the record was built with ---

test servo-1.1 {a clean record converges to its offset, within 0.01 mV} {
    near [mv run_ok/servo_pos.dat] 7.35 0.01
} 1
test servo-1.2 {a negative offset} {
    near [mv run_ok/servo_neg.dat] -12.65 0.01
} 1
test servo-1.3 {a coarse phase longer than 24 cycles (the range bench)} {
    near [mv run_ok/servo_long.dat] 41.35 0.01
} 1
test servo-1.4 {the record's columns, one row a cycle} {
    set r [::servo::read [file join $cases run_ok/servo_pos.dat]]
    list [llength [dict get $r time]] [::servo::window $r] [lindex [dict get $r rail] 0]
} {128 {4 123} 0.048}

# --- the command line ---

test servo-2.1 {DIR: every record, sorted, with 4 decimals in mV} {
    lassign [run [file join $cases run_ok]] rc out err
    set ok 1
    foreach line [split $out \n] {
        if {![regexp {^\w+ = -?[0-9]+\.[0-9]{4}$} $line]} {set ok 0}
    }
    list $rc $ok [regexp -all -inline -line {^\w+} $out] $err
} {0 1 {long neg pos} {}}
test servo-2.2 {DIR: the printed offsets} {
    lassign [run [file join $cases run_ok]] rc out err
    set d [string map {= { }} $out]
    list [near [dict get $d pos] 7.35 0.01] [near [dict get $d neg] -12.65 0.01] \
        [near [dict get $d long] 41.35 0.01]
} {1 1 1}
test servo-2.3 {FILE ...: the named records only} {
    lassign [run [file join $cases run_ok/servo_pos.dat] [file join $cases run_ok/servo_neg.dat]] \
        rc out err
    list $rc [regexp -all -inline -line {^\w+} $out] $err
} {0 {pos neg} {}}
test servo-2.4 {DIR with a clipped record: the good one printed, the clipped one not, status 1} {
    lassign [run [file join $cases run_mixed]] rc out err
    list $rc [regexp {^good = 3\.4[0-9]{3}$} $out] [string match *servo_clip.dat:*rail*R9* $err]
} {1 1 1}
test servo-2.5 {DIR with no servo records fails} {
    lassign [run [file join $cases run_none]] rc out err
    list $rc $out [string match {*no servo_*.dat*} $err]
} {1 {} 1}
test servo-2.6 {a missing file fails} {
    lassign [run [file join $cases bad/servo_absent.dat]] rc out err
    list $rc $out [string match {*no such record*} $err]
} {1 {} 1}
test servo-2.7 {no argument: usage, status 2} {
    lassign [run] rc out err
    list $rc $out [string match usage:* $err]
} {2 {} 1}
test servo-2.8 {no argument in a signoff post script: reads SIGNOFF_DIR} {
    set ::env(SIGNOFF_DIR) [file join $cases run_ok]
    lassign [run] rc out err
    unset ::env(SIGNOFF_DIR)
    list $rc [llength [split $out \n]]
} {0 3}
test servo-2.9 {one bad record among good ones: the good ones still printed} {
    lassign [run [file join $cases run_ok/servo_pos.dat] [file join $cases bad/servo_slewing.dat] \
        [file join $cases run_ok/servo_neg.dat]] rc out err
    list $rc [regexp -all -inline -line {^\w+} $out] [string match *servo_slewing.dat:* $err]
} {1 {pos neg} 1}

test servo-2.10 {-coarse and -navg: a record of 80 rows passes with 16 + 32} {
    lassign [run -coarse 16 -navg 32 [file join $cases bad/servo_short.dat]] rc out err
    list $rc [regexp {^short = -?[0-9]+\.[0-9]{4}$} $out] $err
} {0 1 {}}
test servo-2.11 {the same record without them is short} {
    lassign [run [file join $cases bad/servo_short.dat]] rc out err
    list $rc [string match {*fewer than 24 + 64*} $err]
} {1 1}
test servo-2.12 {an option without a count: usage, status 2} {
    lassign [run -navg x [file join $cases run_ok]] rc out err
    list $rc $out [string match {*-navg x: not a count of cycles*usage:*} $err]
} {2 {} 1}
test servo-2.13 {an unknown option: usage, status 2} {
    lassign [run -fine 3 [file join $cases run_ok]] rc out err
    list $rc $out [string match {*unknown option*-fine*} $err]
} {2 {} 1}

# --- faulty records: status 1, no figure, the reason on stderr ---

foreach {n file reason} {
    1  servo_clip_pos.dat     {*at its rail (24.0000 mV of 24.0000 mV)*R9*}
    2  servo_clip_neg.dat     {*at its rail (-48.0000 mV of 48.0000 mV)*R9*}
    3  servo_rail_touch.dat   {*at its rail*}
    4  servo_slewing.dat      {*0 reversals*still slewing*}
    5  servo_truncated.dat    {*2 fields, not 4*}
    6  servo_short.dat        {*window has 80 rows, fewer than 24 + 64*}
    7  servo_header.dat       {*header is "time v(vos) rail win"*}
    8  servo_garbage.dat      {*line 51:*fields, not 4*}
    9  servo_nan.dat          {*vos "nan" is not a number*}
    10 servo_two_windows.dat  {*second block of 1s*}
    11 servo_win_half.dat     {*win is 0.5*not 0 or 1*}
    12 servo_no_window.dat    {*win is never 1*}
    13 servo_empty.dat        {*empty record*}
    14 servo_header_only.dat  {*a header and no rows*}
} {
    test servo-3.$n "$file fails with no figure" {
        lassign [run [file join $cases bad $file]] rc out err
        list $rc $out [string match $reason $err] [llength [split $err \n]]
    } {1 {} 1 1}
}

# --- the checks one by one, on records in memory ---

test servo-4.1 {reversals: a dither reverses at every step} {
    ::servo::reversals {0 1 0 1 0}
} 3
test servo-4.2 {reversals: a ramp has none} {
    ::servo::reversals {0 1 2 3 4}
} 0
test servo-4.3 {reversals: a step of zero (a clamped servo) is not a step} {
    ::servo::reversals {0 1 1 1 0 0 1}
} 2
test servo-4.4 {exactly 24 + 64 rows pass} {
    llength [::servo::check [rec [walk 0.001 [steps 0 63]]]]
} 64
test servo-4.5 {24 + 63 rows fail} -body {
    ::servo::check [rec [walk 0.001 [steps 0 62]]]
} -returnCodes error -match glob -result {*window has 87 rows*}
test servo-4.6 {exactly 8 reversals in the last 64 pass} {
    set v [walk 0.001 [steps 55 8]]
    list [::servo::reversals [lrange $v end-63 end]] [llength [::servo::check [rec $v]]]
} {8 64}
test servo-4.7 {7 reversals fail} -body {
    ::servo::check [rec [walk 0.001 [steps 56 7]]]
} -returnCodes error -match glob -result {*7 reversals*}
test servo-4.8 {2 uV inside the rail is not at the rail} {
    set v [walk [expr {0.0048 - 2e-6}] [steps 0 63]]
    llength [::servo::check [rec $v 0.0048]]
} 64
test servo-4.9 {0.5 uV inside the rail is at the rail} -body {
    set v [walk [expr {0.0048 - 0.5e-6}] [steps 0 63]]
    ::servo::check [rec $v 0.0048]
} -returnCodes error -match glob -result {*at its rail*}
test servo-4.10 {at the negative rail} -body {
    set v [walk -0.0048 [lrepeat 87 0]]
    ::servo::check [rec $v 0.0048]
} -returnCodes error -match glob -result {*at its rail (-4.8000 mV*}
test servo-4.11 {a rail that is not positive} -body {
    ::servo::check [rec [walk 0.001 [steps 0 63]] 0.0]
} -returnCodes error -match glob -result {*rail is 0.0 V*not positive*}
test servo-4.12 {time must increase} -body {
    set r [rec [walk 0.001 [steps 0 63]]]
    dict set r time [lreplace [dict get $r time] 10 10 0.0]
    ::servo::check $r
} -returnCodes error -match glob -result {*time does not increase at data row 11*}
test servo-4.13 {the offset is the average of the last 64 cycles only} {
    # 24 cycles at 10 mV, then 64 dithering between 2.0 and 2.1 mV.
    set v [lrepeat 24 0.010]
    for {set i 0} {$i < 64} {incr i} {
        lappend v [expr {$i % 2 ? 0.0021 : 0.0020}]
    }
    format %.6f [expr {[::servo::offset [rec $v]] * 1e3}]
} 2.050000
test servo-4.14 {errors carry the errorcode SERVO <what>} {
    catch {::servo::measure [file join $cases bad/servo_clip_pos.dat]} msg opts
    dict get $opts -errorcode
} {SERVO rail}
test servo-4.15 {the figure is the name between servo_ and .dat} {
    list [::servo::figure /a/b/servo_offset_mv.dat] [catch {::servo::figure /a/b/offset.dat}]
} {offset_mv 1}

test servo-4.16 {16 + 32 rows pass with coarse 16 and navg 32; the average is of the last 32} {
    set v [lrepeat 16 0.010]
    for {set i 0} {$i < 32} {incr i} {
        lappend v [expr {$i % 2 ? 0.0021 : 0.0020}]
    }
    format %.6f [expr {[::servo::offset [rec $v] 16 32] * 1e3}]
} 2.050000
test servo-4.17 {16 + 31 rows fail with coarse 16 and navg 32} -body {
    ::servo::check [rec [walk 0.001 [lrepeat 46 0]]] 16 32
} -returnCodes error -match glob -result {*window has 47 rows, fewer than 16 + 32*}

cleanupTests
