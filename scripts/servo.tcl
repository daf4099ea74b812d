# ----------------------------------------------------------------------------------------------
# servo.tcl: offset of a bench's servo record
# ----------------------------------------------------------------------------------------------
# Record: servo_<figure>.dat, wrdata of time vos rail win (wr_singlescale, wr_vecnames).
# Offset: average of the window's last 64 cycles (-navg), after at least 24 (-coarse).
# A record at its rail or still slewing gives no figure (design review R9).
# Usage: tclsh scripts/servo.tcl ?-coarse N? ?-navg N? DIR | FILE ...   (no argument: $SIGNOFF_DIR)
# Library: ::servo::measure FILE ?COARSE NAVG? (V); errors carry -errorcode {SERVO <what>}.

namespace eval ::servo {
    variable header {time vos rail win}
    variable coarse 24          ;# least coarse cycles a window holds
    variable navg 64            ;# cycles averaged at the end of the window
    variable railmargin 1e-6    ;# V: |vos| >= rail - railmargin counts as at the rail
    variable minrev 8           ;# least reversals of direction in the averaged cycles
    variable flat 1e-9          ;# V: a step smaller than this is no step (a clamped servo)
    # A plain decimal number as wrdata writes it; Tcl's own test would take 0x1f, nan and inf.
    variable numre {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc ::servo::Fail {what path msg} {
    return -code error -level 2 -errorcode [list SERVO $what] "$path: $msg"
}

# Read a record: a dict of the four columns as lists (time, vos, rail, win), and path.
proc ::servo::read {path} {
    variable header
    variable numre
    if {![file isfile $path]} {
        Fail missing $path "no such record"
    }
    set f [open $path r]
    set text [::read $f]
    close $f
    set lines [split $text \n]
    # Blank lines (the file's final newline among them) carry nothing.
    set body {}
    set lineno 0
    foreach line $lines {
        incr lineno
        if {[string trim $line] ne ""} {
            lappend body [list $lineno $line]
        }
    }
    if {[llength $body] == 0} {
        Fail empty $path "empty record"
    }
    lassign [lindex $body 0] lineno line
    set names [regexp -all -inline {\S+} $line]
    if {$names ne $header} {
        Fail header $path "line $lineno: header is \"[join $names]\", not \"[join $header]\""
    }
    if {[llength $body] == 1} {
        Fail empty $path "a header and no rows"
    }
    set cols {time {} vos {} rail {} win {}}
    foreach item [lrange $body 1 end] {
        lassign $item lineno line
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            Fail parse $path "line $lineno: [llength $fields] fields, not 4"
        }
        foreach name $header x $fields {
            if {![regexp $numre $x]} {
                Fail parse $path "line $lineno: $name \"$x\" is not a number"
            }
            dict lappend cols $name [expr {double($x)}]
        }
    }
    dict set cols path $path
    return $cols
}

# The window's rows as {first last} (indices into the columns); raises an error unless the win
# column holds 0 and 1 only and its 1s are one contiguous block.
proc ::servo::window {rec} {
    set path [dict get $rec path]
    set first -1
    set last -1
    set i 0
    foreach w [dict get $rec win] {
        if {abs($w - 1.0) <= 1e-6} {
            if {$first < 0} {
                set first $i
            } elseif {$last != $i - 1} {
                Fail window $path "win has a second block of 1s at data row [expr {$i + 1}]"
            }
            set last $i
        } elseif {abs($w) > 1e-6} {
            Fail window $path "win is $w at data row [expr {$i + 1}], not 0 or 1"
        }
        incr i
    }
    if {$first < 0} {
        Fail window $path "win is never 1"
    }
    return [list $first $last]
}

# Reversals of direction in a list of values: sign changes between successive steps, steps
# smaller than $flat not counted.
proc ::servo::reversals {values} {
    variable flat
    set n 0
    set dir 0
    set prev [lindex $values 0]
    foreach v [lrange $values 1 end] {
        set d [expr {$v - $prev}]
        set prev $v
        if {abs($d) < $flat} continue
        set s [expr {$d > 0 ? 1 : -1}]
        if {$dir != 0 && $s != $dir} {
            incr n
        }
        set dir $s
    }
    return $n
}

# The averaged cycles as a list of {vos rail} pairs, after every check on the record.
# COARSE, NAVG: the window's least cycles before the average, and the cycles averaged.
proc ::servo::check {rec {coarse {}} {navg {}}} {
    variable railmargin
    variable minrev
    if {$coarse eq ""} { set coarse $::servo::coarse }
    if {$navg eq ""} { set navg $::servo::navg }
    set path [dict get $rec path]
    set t [dict get $rec time]
    for {set i 1} {$i < [llength $t]} {incr i} {
        if {[lindex $t $i] <= [lindex $t $i-1]} {
            Fail time $path "time does not increase at data row [expr {$i + 1}]"
        }
    }
    lassign [window $rec] first last
    set rows [expr {$last - $first + 1}]
    if {$rows < $coarse + $navg} {
        Fail short $path "window has $rows rows, fewer than $coarse + $navg"
    }
    set from [expr {$last - $navg + 1}]
    set vos [lrange [dict get $rec vos] $from $last]
    set rail [lrange [dict get $rec rail] $from $last]
    set k 0
    foreach v $vos r $rail {
        if {$r <= 0} {
            Fail rail $path "rail is $r V at window row [expr {$from - $first + $k + 1}], not positive"
        }
        if {abs($v) >= $r - $railmargin} {
            Fail rail $path [format "servo at its rail (%.4f mV of %.4f mV) at window row %d\
                    of %d: a clipped servo gives no offset (R9)" \
                    [expr {$v * 1e3}] [expr {$r * 1e3}] [expr {$from - $first + $k + 1}] $rows]
        }
        incr k
    }
    set n [reversals $vos]
    if {$n < $minrev} {
        Fail slewing $path "$n reversals of direction in the last $navg cycles, fewer than\
                $minrev: the servo is still slewing"
    }
    return $vos
}

# The offset in V: the average of the window's last NAVG cycles (64), after the checks.
proc ::servo::offset {rec {coarse {}} {navg {}}} {
    set vos [check $rec $coarse $navg]
    return [expr {[::tcl::mathop::+ {*}$vos] / [llength $vos]}]
}

proc ::servo::measure {path {coarse {}} {navg {}}} {
    return [offset [read $path] $coarse $navg]
}

# Leading -coarse N and -navg N of a command line: {coarse navg rest}, {} where not given.
proc ::servo::options {argv} {
    set opt [dict create -coarse {} -navg {}]
    while {[llength $argv] && [string match -* [lindex $argv 0]]} {
        set name [lindex $argv 0]
        if {![dict exists $opt $name] || [llength $argv] < 2} {
            return -code error -errorcode {SERVO usage} "unknown option or no value: $name"
        }
        set n [lindex $argv 1]
        if {![string is digit -strict $n] || $n < 1} {
            return -code error -errorcode {SERVO usage} "$name $n: not a count of cycles"
        }
        dict set opt $name [expr {int($n)}]
        set argv [lrange $argv 2 end]
    }
    return [list [dict get $opt -coarse] [dict get $opt -navg] $argv]
}

# The figure's name: the file name between servo_ and .dat.
proc ::servo::figure {path} {
    if {![regexp {^servo_(\w+)\.dat$} [file tail $path] -> name]} {
        Fail name $path "not named servo_<figure>.dat"
    }
    return $name
}

# The records named by the arguments: each directory gives its servo_*.dat (at least one).
proc ::servo::records {args} {
    set files {}
    foreach arg $args {
        if {[file isdirectory $arg]} {
            set found [lsort [glob -nocomplain -types f -directory $arg servo_*.dat]]
            if {[llength $found] == 0} {
                Fail none $arg "no servo_*.dat records in this folder"
            }
            lappend files {*}$found
        } else {
            lappend files $arg
        }
    }
    return $files
}

# Command line of a script whose figures come from one run folder: prints each "name = mV" of
# the dict that the command prefix $figures returns for DIR (default $SIGNOFF_DIR); 1 on a bad record, 2 on usage.
proc ::servo::dir_main {name figures argv} {
    if {[llength $argv] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        set argv [list $::env(SIGNOFF_DIR)]
    }
    if {[llength $argv] != 1 || ![file isdirectory [lindex $argv 0]]} {
        puts stderr "usage: tclsh $name.tcl DIR"
        return 2
    }
    if {[catch {{*}$figures [lindex $argv 0]} fig]} {
        puts stderr "$name: $fig"
        return 1
    }
    dict for {k mv} $fig {
        puts [format "%s = %.4f" $k $mv]
    }
    return 0
}

# Print "<figure> = <mV>" for every good record; 0 when all are good, else 1.
proc ::servo::main {argv} {
    if {[catch {options $argv} parsed]} {
        puts stderr "servo: $parsed"
        puts stderr "usage: tclsh servo.tcl ?-coarse N? ?-navg N? DIR | FILE ..."
        return 2
    }
    lassign $parsed coarse navg argv
    if {[llength $argv] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        set argv [list $::env(SIGNOFF_DIR)]
    }
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh servo.tcl ?-coarse N? ?-navg N? DIR | FILE ..."
        return 2
    }
    set status 0
    foreach arg $argv {
        if {[catch {records $arg} files]} {
            puts stderr "servo: $files"
            set status 1
            continue
        }
        foreach path $files {
            if {[catch {
                set mv [expr {[measure $path $coarse $navg] * 1e3}]
                set name [figure $path]
            } msg]} {
                puts stderr "servo: $msg"
                set status 1
                continue
            }
            puts [format "%s = %.4f" $name $mv]
        }
    }
    return $status
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::servo::main $::argv]
}
