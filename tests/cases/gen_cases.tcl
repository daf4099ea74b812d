# ----------------------------------------------------------------------------------------------
# gen_cases.tcl: servo records and run folders for the tests
# ----------------------------------------------------------------------------------------------
# Usage: tclsh tests/cases/gen_cases.tcl   (the same files on every run)
# Record: a bang-bang servo, 1 mV then 0.1 mV a 2 ns cycle, clamped at +-rail.
# Decision noise: 0.02 mV rms from a fixed-seed generator.
# True offsets halfway between two 0.1 mV steps: the last 64 cycles average to them within 0.01 mV.

set here [file dirname [file normalize [info script]]]
set period 2e-9

# A 31-bit linear congruential generator and Box-Muller: deterministic on every machine.
proc seed {s} {
    set ::rng $s
}
proc uniform {} {
    set ::rng [expr {(1103515245 * $::rng + 12345) % 2147483648}]
    return [expr {($::rng + 1) / 2147483649.0}]
}
proc gauss {} {
    return [expr {sqrt(-2.0 * log([uniform])) * cos(6.283185307179586 * [uniform])}]
}

# The servo's value (V) in each cycle of a window. Kept in whole steps of 0.1 mV, as the
# integrator's packets are.
proc servo {truth_mv rail_mv coarse fine sigma_mv s} {
    seed $s
    set railn [expr {round($rail_mv * 10)}]
    set n 0
    set out {}
    for {set i 0} {$i < $coarse + $fine} {incr i} {
        lappend out [expr {$n * 1e-4}]
        set dout [expr {$n * 0.1 - $truth_mv + $sigma_mv * [gauss] > 0}]
        set step [expr {$i < $coarse ? 10 : 1}]
        set n [expr {$dout ? $n - $step : $n + $step}]
        set n [expr {min($railn, max(-$railn, $n))}]
    }
    return $out
}

proc mean_mv {vos} {
    return [expr {[::tcl::mathop::+ {*}[lrange $vos end-63 end]] / 64.0 * 1e3}]
}

# The rows of a record: $pre idle rows (servo at 0, win 0), the window, $post rows holding the
# last value (win 0). Each row is {time vos rail win}.
proc rows {vos rail_mv t0 {pre 4} {post 4}} {
    set rail [expr {$rail_mv * 1e-3}]
    set t $t0
    set out {}
    for {set i 0} {$i < $pre} {incr i} {
        lappend out [list $t 0.0 $rail 0]
        set t [expr {$t + $::period}]
    }
    foreach v $vos {
        lappend out [list $t $v $rail 1]
        set t [expr {$t + $::period}]
    }
    for {set i 0} {$i < $post} {incr i} {
        lappend out [list $t [lindex $vos end] $rail 0]
        set t [expr {$t + $::period}]
    }
    return $out
}

# wrdata's layout: a header of left-aligned names, then 11-digit numbers, two spaces apart.
proc text {rows {names {time vos rail win}}} {
    set s " [format %-16s [lindex $names 0]]"
    foreach name [lrange $names 1 end] {
        append s "  [format %-16s $name]"
    }
    append s " \n"
    foreach row $rows {
        append s "[join [lmap x $row {format "% .10e" $x}] { }] \n"
    }
    return $s
}

proc write {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    fconfigure $f -translation lf
    puts -nonewline $f $text
    close $f
}

# A clean converging record, checked against its true offset.
proc clean {truth_mv rail_mv coarse fine s {t0 0.0} {sigma_mv 0.02}} {
    set vos [servo $truth_mv $rail_mv $coarse $fine $sigma_mv $s]
    set got [mean_mv $vos]
    if {abs($got - $truth_mv) > 0.01} {
        error "seed $s: the servo averages $got mV, not $truth_mv mV; choose another seed"
    }
    return [rows $vos $rail_mv $t0]
}

set c $here

# Run folders whose records are all good: DIR mode prints each.
write $c/run_ok/servo_pos.dat [text [clean 7.35 48 24 96 11]]
write $c/run_ok/servo_neg.dat [text [clean -12.65 48 24 96 12]]
# The range bench's servo: a longer coarse phase (60 cycles) to reach a large offset.
write $c/run_ok/servo_long.dat [text [clean 41.35 48 60 96 13]]

# A run folder with one good and one clipped record.
write $c/run_mixed/servo_good.dat [text [clean 3.45 48 24 96 14]]
write $c/run_mixed/servo_clip.dat [text [rows [servo 30.0 24 24 96 0.02 15] 24 0.0]]

# A run folder with a log and no servo record.
write $c/run_none/run.log "Circuit: papcal offset bench\nNo. of Data Rows : 0\n"

# Faulty records, one fault each.
set b $c/bad
# R9: the offset lies beyond the rail; the servo sits at +24 mV from cycle 24 on.
write $b/servo_clip_pos.dat [text [rows [servo 30.0 24 24 96 0.02 21] 24 0.0]]
# R9: the range bench's servo at -48 mV from cycle 48 on.
write $b/servo_clip_neg.dat [text [rows [servo -55.0 48 60 96 0.02 22] 48 0.0]]
# A servo whose dither touches a rail set just above the offset (7.35 mV, rail 7.4 mV).
write $b/servo_rail_touch.dat [text [rows [servo 7.35 7.4 24 96 0.02 23] 7.4 0.0]]
# R9's other face: 35 mV is inside the rail but beyond 24 coarse + 96 fine cycles; still slewing.
write $b/servo_slewing.dat [text [rows [servo 35.0 48 24 96 0.02 24] 48 0.0]]
# The run stopped mid-row: the last line holds two numbers and part of a third.
set full [text [clean 7.35 48 24 96 11]]
set cut [string first \n $full [expr {[string length $full] / 2}]]
write $b/servo_truncated.dat [string range $full 0 [expr {$cut + 30}]]
# The run stopped at a row's end, 80 rows into the window (fewer than 24 + 64).
set lines [split $full \n]
write $b/servo_short.dat "[join [lrange $lines 0 84] \n]\n"
# The deck wrote v(vos) without let vos = ... : the header names a different vector.
write $b/servo_header.dat [text [clean 7.35 48 24 96 11] {time v(vos) rail win}]
# A warning of ngspice's within the rows.
write $b/servo_garbage.dat "[join [linsert $lines 50 {Warning: singular matrix: check node xdut.w1}] \n]"
# A row whose vos is not a number (a failed expression in the deck).
set row [regexp -all -inline {\S+} [lindex $lines 60]]
lset row 1 nan
write $b/servo_nan.dat "[join [lreplace $lines 60 60 " [join $row {  }] "] \n]"
# Two windows: the servo's window is interrupted for three cycles.
set rs [clean 7.35 48 24 96 11]
foreach i {40 41 42} {
    lset rs $i 3 0
}
write $b/servo_two_windows.dat [text $rs]
# The window flag is linearized across an edge: 0.5 in one row.
set rs [clean 7.35 48 24 96 11]
lset rs 3 3 0.5
write $b/servo_win_half.dat [text $rs]
# No window at all.
set rs [clean 7.35 48 24 96 11]
foreach i [lsearch -all -index 3 $rs 1] {
    lset rs $i 3 0
}
write $b/servo_no_window.dat [text $rs]
# An empty file, and a header alone.
write $b/servo_empty.dat ""
write $b/servo_header_only.dat " time              vos               rail              win              \n"

# Wake run folders: times in run.log and the two servo records. PD falls at 10 ns; READY at
# 412.5 ns; the refresh's READY at 836.4 ns. Each servo window starts 2 ns after its READY and
# lasts 24 + 96 cycles.
set tw1 414e-9
set tw2 838.4e-9
proc wakelog {path lines} {
    set s "Circuit: papcal wake bench\n\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\n"
    append s "No. of Data Rows : 738\n  Measurements for Transient Analysis\n\n"
    append s "t_pd                =  1.000000e-08\n"
    append s "t_ready1            =  4.125000e-07\n"
    append s [join $lines \n] \n
    write $path $s
}
proc wakerun {dir o1 o2 s {sigma_mv 0.02}} {
    write $dir/servo_o1.dat [text [clean $o1 48 24 96 $s $::tw1 $sigma_mv]]
    write $dir/servo_o2.dat [text [clean $o2 48 24 96 [expr {$s + 2}] $::tw2 $sigma_mv]]
}
set times {{t_pd_ns = 1.000000e+01} {t_ready1_ns = 4.125000e+02} {t_ready2_ns = 8.364000e+02}}

# The first READY is within 1 mV of the final offset: wake = 412.5 - 10 = 402.5 ns.
wakerun $c/wake_o1 0.35 0.05 31
wakelog $c/wake_o1/run.log $times
# The first READY is 1.6 mV from the final offset: wake = 836.4 - 10 = 826.4 ns. The log as
# print and .meas write it: padded names, and text after the number.
wakerun $c/wake_o2 1.85 0.25 34
wakelog $c/wake_o2/run.log {
    {t_pd_ns             =   1.00000e+01}
    {  t_ready1_ns = 4.125000e+02 at=  4.125000e-07}
    {t_ready2_ns         =  8.364000e+02 targ=  8.464000e-07 trig=  1.000000e-08}
}
# Exactly 1 mV apart (1.35 and 0.35 mV): within. No noise here, so each servo dithers
# between two steps and its average is exact.
wakerun $c/wake_edge 1.35 0.35 40 0.0
wakelog $c/wake_edge/run.log $times
# t_ready2_ns never printed (the refresh's READY did not come).
wakerun $c/wake_no_ready2 0.35 0.05 31
wakelog $c/wake_no_ready2/run.log [lrange $times 0 1]
# The measure of t_ready2 failed; the deck still printed an old value.
wakerun $c/wake_failed_meas 0.35 0.05 31
wakelog $c/wake_failed_meas/run.log [list {*}[lrange $times 0 1] \
    {Error: measure  t_ready2  when(WHEN) : out of interval} \
    { .meas tran t_ready2 when v(ready)=0.6 rise=2 failed!} [lindex $times 2]]
# The final record is clipped.
wakerun $c/wake_bad_o2 0.35 0.05 31
write $c/wake_bad_o2/servo_o2.dat [text [rows [servo 30.0 24 24 96 0.02 43] 24 $tw2]]
wakelog $c/wake_bad_o2/run.log $times
# The final record is missing.
wakerun $c/wake_no_o2 0.35 0.05 31
file delete $c/wake_no_o2/servo_o2.dat
wakelog $c/wake_no_o2/run.log $times

# drift run folders: servo_before after READY (430 ns), servo_after after the 100 us stop.
proc driftrun {dir before after s} {
    write $dir/servo_before.dat [text [clean $before 48 24 96 $s 428e-9]]
    write $dir/servo_after.dat [text [clean $after 48 24 96 [expr {$s + 1}] 100.698e-6]]
}
# drift 0.90 mV, the offset falling
driftrun $c/drift_ok 0.35 -0.55 61
# the after record clipped
driftrun $c/drift_clip 0.35 -0.55 61
write $c/drift_clip/servo_after.dat [text [rows [servo -30.0 24 24 96 0.02 65] 24 100.698e-6]]
