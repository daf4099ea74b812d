# ----------------------------------------------------------------------------------------------
# model.test: scripts/model.tcl, the model's parameters
# ----------------------------------------------------------------------------------------------
# Cases: tests/cases/model/ (tests/cases/gen_model.tcl); listed in tests/tcl/README.md.
set script [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts model.tcl]
source [file join [file dirname [file normalize [info script]]] common.tcl]
configure {*}$argv
source $script

proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# a preamp whose output is linear in the input: vod = A(dw) v + c(dw)
proc linear_preamp {dws} {
    set p {}; set m {}
    foreach d $dws {
        set a [expr {2.0 + 0.5*$d}]
        set c [expr {-0.1*$d}]
        lappend p [expr {$a*1e-3 + $c}]
        lappend m [expr {-$a*1e-3 + $c}]
    }
    return [list $p $m]
}

# wells at the pump bench's segment edges for the given steps (mV): start, middle, end of
# each of the four segments (the start of one segment is 5 mV from the end of the last)
proc edges {dn1 up2 up1 dn2} {
    set w1 {}; set w2 {}; set a 1.0; set b 1.0
    foreach s {0 1 2 3} {
        lappend w1 $a; lappend w2 $b
        set a [expr {$a - 4*[lindex $dn1 $s]*1e-3}]; lappend w1 $a
        set b [expr {$b + 4*[lindex $up2 $s]*1e-3}]; lappend w2 $b
        set a [expr {$a + 4*[lindex $up1 $s]*1e-3}]; lappend w1 $a
        set b [expr {$b - 4*[lindex $dn2 $s]*1e-3}]; lappend w2 $b
        set a [expr {$a + 5e-3}]; set b [expr {$b - 5e-3}]
    }
    return [list $w1 $w2]
}

test model-1.1 {sensitivity: known answer of a linear preamp, 2 mV raw offset} {
    set dws {-0.4 -0.2 0 0.2 0.4}
    lassign [linear_preamp $dws] p m
    set tab [::model::sens $dws $p $m 2e-3]
    set want {}
    foreach d $dws {
        lappend want $d [expr {((4e-3 + 0.1*$d)/(2.0 + 0.5*$d) - 2e-3)*1e3}]
    }
    set ok 1
    foreach {d s} $tab {dw w} $want { if {$d != $dw || ![near $s $w 1e-9]} { set ok 0 } }
    list $ok [near [lindex $tab 9] 18.0 1e-9] [near [lindex $tab 1] -22.0 1e-9] [lindex $tab 5]
} {1 1 1 0.0}
test model-1.2 {sensitivity: no point at W1 = W2 fails} -body {
    lassign [linear_preamp {-0.3 -0.1 0.1 0.3}] p m
    ::model::sens {-0.3 -0.1 0.1 0.3} $p $m 0
} -returnCodes error -result {no point at W1 = W2}
test model-1.3 {sensitivity: points out of order fail} -body {
    lassign [linear_preamp {0 -0.2 0.2}] p m
    ::model::sens {0 -0.2 0.2} $p $m 0
} -returnCodes error -match glob -result {W1 - W2 does not rise*}
test model-1.4 {sensitivity: an inverted gain fails} -body {
    lassign [linear_preamp {-0.2 0 0.2}] p m
    ::model::sens {-0.2 0 0.2} $m $p 0
} -returnCodes error -match glob -result {gain * is not positive}
test model-1.5 {sensitivity: a short record fails} -body {
    ::model::sens {-0.2 0 0.2} {1 2 3} {1 2} 0
} -returnCodes error -match glob -result {sensitivity record:*}

test model-2.1 {pump steps: known answer, each well, gear and length} {
    lassign [edges {3.0 1.9 0.4 0.24} {2.1 3.2 0.26 0.41} {2.0 3.1 0.25 0.4} {3.1 2.0 0.39 0.25}] w1 w2
    set s [::model::steps $w1 $w2]
    set got {}
    foreach k {c_dn1_l c_up2_s c_up1_s c_dn2_l c_dn1_s c_up2_l c_up1_l c_dn2_s f_dn1_l f_up2_s f_up1_s f_dn2_l f_dn1_s f_up2_l f_up1_l f_dn2_s} {
        lappend got [format %.3f [dict get $s $k]]
    }
    set got
} {3.000 2.100 2.000 3.100 1.900 3.200 3.100 2.000 0.400 0.260 0.250 0.390 0.240 0.410 0.400 0.250}
test model-2.2 {pump steps: a well moved the wrong way fails} -body {
    lassign [edges {3.0 1.9 0.4 0.24} {2.1 3.2 0.26 0.41} {2.0 3.1 -0.25 0.4} {3.1 2.0 0.39 0.25}] w1 w2
    ::model::steps $w1 $w2
} -returnCodes error -match glob -result {step f_up1_s is -0.2500 mV*}
test model-2.3 {pump steps: no packet at all fails} -body {
    ::model::steps [lrepeat 12 1.0] [lrepeat 12 1.0]
} -returnCodes error -match glob -result {step * is 0.0000 mV*}
test model-2.4 {pump steps: eleven edges fail} -body {
    ::model::steps [lrepeat 11 1.0] [lrepeat 11 1.0]
} -returnCodes error -match glob -result {pump record: 11, 11 edges*}

# a well's distance from VREST every 0.5 ns: exp(-(t - 2 ns)/13 ns) from 0.2 V, or overshooting
proc approach {kind} {
    set t {}; set d {}
    for {set i 0} {$i <= 40} {incr i} {
        set x [expr {$i*0.5e-9}]
        lappend t $x
        switch $kind {
            exp   { lappend d [expr {0.2*exp(-max($x - 2e-9, 0)/13e-9)}] }
            over  { lappend d [expr {0.2*cos(($x)/2e-9)}] }
            slow  { lappend d [expr {0.2*exp(-$x/40e-9)}] }
            away  { lappend d [expr {-0.05 - 0.001*$i}] }
        }
    }
    return [list $t $d]
}
test model-3.1 {PRESET time constant: known answer, 13 ns} {
    lassign [approach exp] t d
    format %.1f [::model::tau $t $d 3e-9 18e-9]
} 13.0
test model-3.2 {PRESET time constant: an overshooting well crosses early, and counts} {
    lassign [approach over] t d
    expr {[::model::tau $t $d 3e-9 18e-9] < 2.0}
} 1
test model-3.3 {PRESET time constant: a well still far at the end fails} -body {
    lassign [approach slow] t d
    ::model::tau $t $d 3e-9 18e-9
} -returnCodes error -match glob -result {PRESET's approach: the well is still over exp(-1/2)*}
test model-3.4 {PRESET time constant: a well under VREST at the start fails} -body {
    lassign [approach away] t d
    ::model::tau $t $d 3e-9 18e-9
} -returnCodes error -match glob -result {PRESET's approach: the well starts*}
test model-4.1 {interpolation: known answer, and the ends} {
    list [::model::at {0 1 3} {0 10 30} 2] [::model::at {0 1 3} {0 10 30} 0] [::model::at {0 1 3} {0 10 30} 3]
} {20.0 0.0 30.0}
test model-4.2 {interpolation: outside the record fails} -body {
    ::model::at {0 1 3} {0 10 30} 3.5
} -returnCodes error -result {3.5 lies outside the record}

test model-5.1 {log figures: the last of each name, text and failed values skipped} {
    set f [::model::figures "a = 1\nvn_mv = 0.5\nnot a figure\nvn_mv = 0.6\nc = nan\nd =\n"]
    list [dict get $f vn_mv] [dict exists $f c] [dict exists $f d] [dict get $f a]
} {0.6 0 0 1.0}
test model-5.2 {log figures: a missing figure fails} -body {
    ::model::figure [::model::figures "a = 1\n"] vn_mv noise
} -returnCodes error -result {noise printed no vn_mv}

test model-6.1 {record: a missing file fails} -body {
    ::model::table [file join $cases model nosuch.dat]
} -returnCodes error -match glob -result {*no such record}
test model-6.2 {record: a garbled row fails} -body {
    ::model::table [file join $cases model garbled.dat] {v-sweep vod}
} -returnCodes error -match glob -result {*line 4: vod "nan" is not a number}
test model-6.3 {record: a cut row fails} -body {
    ::model::table [file join $cases model cut.dat] {v-sweep vod}
} -returnCodes error -match glob -result {*line 5: 1 fields, not 2}
test model-6.4 {record: another header fails} -body {
    ::model::table [file join $cases model garbled.dat] {time vod}
} -returnCodes error -match glob -result {*header is "v-sweep vod", not "time vod"}

test model-7.1 {parameters of a run folder: known answers} {
    set d [file join $cases model run]
    set p [::model::params $d 2e-3 [::model::pump_params $d]]
    list [dict get $p sens_n] [format %.3f [dict get $p sens_mv_8]] [format %.3f [dict get $p c_dn1_l]] \
        [format %.3f [dict get $p f_up2_l]] [format %.4f [dict get $p vlo]] [format %.2f [dict get $p tau_preset_ns]] \
        [dict get $p leak_n] [format %.4f [dict get $p leak_v_0]] [format %.1f [dict get $p leak_w1_pa_0]] \
        [format %.1f [dict get $p leak_w2_pa_0]] [format %.1f [dict get $p leak_w2_pa_6]] \
        [dict get $p noise_mv] [dict get $p cw1_pf] [dict get $p vrest]
} {9 18.000 3.000 0.410 0.8000 13.00 7 0.7740 500.0 -200.0 500.0 0.51 4.6 1.0}
test model-7.2 {pump parameters: a run folder without the pump record fails} -body {
    ::model::pump_params [file join $cases model run_nopump]
} -returnCodes error -match glob -result {*pump.dat: no such record}
test model-7.3 {parameters: a hold log without cw2_pf fails} -body {
    ::model::params [file join $cases model run_nocap] 2e-3 {}
} -returnCodes error -result {hold printed no cw2_pf}

# A corner's pump file: the run folder's pump parameters, one line each; EDIT maps its text.
proc pumpfile {name {edit {}}} {
    set p [::model::pump_params [file join $::cases model run]]
    set text "# a pump file\n"
    foreach k $::model::pump_keys { append text [format "%s = %.8g\n" $k [dict get $p $k]] }
    return [makeFile [string map $edit $text] $name]
}
test model-7.4 {pump file: read back as the run folder gave it} {
    set p [::model::read_pump [pumpfile pump_ok.txt]]
    list [dict size $p] [format %.3f [dict get $p c_dn1_l]] [format %.2f [dict get $p tau_preset_ns]]
} {18 3.000 13.00}
test model-7.5 {pump file: a missing file names make pump-params} -body {
    ::model::read_pump [file join $cases model nosuch.txt]
} -returnCodes error -match glob -result {*no pump parameters (make pump-params)}
test model-7.6 {pump file: a key left out fails} -body {
    ::model::read_pump [pumpfile pump_short.txt {"vlo =" "# vlo ="}]
} -returnCodes error -match glob -result {*: no vlo}
test model-7.7 {pump file: an unknown key fails} -body {
    ::model::read_pump [pumpfile pump_name.txt {"vlo =" "vlow ="}]
} -returnCodes error -match glob -result {*vlow is no pump parameter}
test model-7.8 {pump file: a key twice fails} -body {
    ::model::read_pump [pumpfile pump_twice.txt {"vlo =" "c_dn1_l = 1\nvlo ="}]
} -returnCodes error -match glob -result {*c_dn1_l given twice}
test model-7.9 {pump file: a value that is no number fails} -body {
    ::model::read_pump [pumpfile pump_value.txt {"vlo = " "vlo = x"}]
} -returnCodes error -match glob -result {*is not "name = number"}

test model-8.1 {usage: no mode, status 2} {
    lassign [run] rc out err
    list $rc $out [string match usage:* $err]
} {2 {} 1}

cleanupTests
