# ----------------------------------------------------------------------------------------------
# wake.tcl: wake time from a wake bench run folder
# ----------------------------------------------------------------------------------------------
# Usage: tclsh scripts/wake.tcl DIR     (no DIR: $SIGNOFF_DIR, as a signoff post script)
# Times from run.log: t_pd_ns, t_ready1_ns, t_ready2_ns ("name = number" lines).
# Records: servo_o1.dat (after the first READY), servo_o2.dat (after one refresh, the final value).
# wake_ns: PD low to the first READY whose offset is within 1 mV of the final one.
# Prints wake_ns, final_mv (o2), step_mv (|o1 - o2|), residual_mv (|o2|).
# A missing or failed time, or a bad record, prints its reason and no figure: exit 1.

source [file join [file dirname [file normalize [info script]]] servo.tcl]

namespace eval ::wake {
    variable times {t_pd_ns t_ready1_ns t_ready2_ns}
    variable within 1.0         ;# mV: READY counts once its offset is this close to the final one
    variable numre {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc ::wake::Fail {what path msg} {
    return -code error -level 2 -errorcode [list WAKE $what] "$path: $msg"
}

# The three times (ns) from a run log, as a dict. A line "name = number" counts, with leading
# spaces and any text after the number (ngspice adds targ= and trig=). A name printed twice must
# carry one value, and a failed measure of the name (or of the name without _ns) voids it.
proc ::wake::times {path} {
    variable times
    variable numre
    if {![file isfile $path]} {
        Fail missing $path "no such run log"
    }
    set f [open $path r]
    set lines [split [read $f] \n]
    close $f
    set found {}
    foreach line $lines {
        foreach name $times {
            set base [regsub {_ns$} $name ""]
            if {[regexp "^\\s*$name\\s*=\\s*($numre)(?:\\s.*)?\$" $line -> x]} {
                set x [expr {double($x)}]
                if {[dict exists $found $name] && [dict get $found $name] != $x} {
                    Fail twice $path "$name is printed as [dict get $found $name] and as $x"
                }
                dict set found $name $x
            } elseif {[regexp "(?i)error:?\\s+measure\\s+($name|$base)\\M" $line]
                      || [regexp "(?i)^\\s*\\.?meas\\w*\\s+\\w+\\s+($name|$base)\\M.*failed" $line]} {
                Fail failed $path "the measure of $name failed: [string trim $line]"
            }
        }
    }
    foreach name $times {
        if {![dict exists $found $name]} {
            Fail absent $path "no line \"$name = number\""
        }
    }
    dict with found {
        if {!($t_pd_ns < $t_ready1_ns && $t_ready1_ns < $t_ready2_ns)} {
            Fail order $path "times out of order: t_pd_ns $t_pd_ns, t_ready1_ns $t_ready1_ns,\
                    t_ready2_ns $t_ready2_ns"
        }
    }
    return $found
}

# The figures of a run folder, as a dict of wake_ns, final_mv and step_mv.
# The second READY's offset is the final one, so it always counts.
proc ::wake::figures {dir} {
    variable within
    set eps 1e-9   ;# mV: rounding only, so an offset exactly 1 mV away counts as within
    set t [times [file join $dir run.log]]
    foreach k {1 2} {
        set o$k [expr {[::servo::measure [file join $dir servo_o$k.dat]] * 1e3}]
    }
    set step [expr {abs($o1 - $o2)}]
    if {$step <= $within + $eps} {
        set wake [expr {[dict get $t t_ready1_ns] - [dict get $t t_pd_ns]}]
    } else {
        set wake [expr {[dict get $t t_ready2_ns] - [dict get $t t_pd_ns]}]
    }
    return [dict create wake_ns $wake final_mv $o2 step_mv $step]
}

proc ::wake::main {argv} {
    if {[llength $argv] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        set argv [list $::env(SIGNOFF_DIR)]
    }
    if {[llength $argv] != 1 || [string match -* [lindex $argv 0]]} {
        puts stderr "usage: tclsh wake.tcl DIR"
        return 2
    }
    set dir [lindex $argv 0]
    if {![file isdirectory $dir]} {
        puts stderr "wake: $dir: no such folder"
        return 1
    }
    if {[catch {figures $dir} fig]} {
        puts stderr "wake: $fig"
        return 1
    }
    dict with fig {
        puts [format "wake_ns = %.3f" $wake_ns]
        puts [format "final_mv = %.4f" $final_mv]
        puts [format "step_mv = %.4f" $step_mv]
        # the calibrated offset left after the bench offset, for its own bound of 1 mV
        puts [format "residual_mv = %.4f" [expr {abs($final_mv)}]]
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::wake::main $::argv]
}
