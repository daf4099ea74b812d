# ----------------------------------------------------------------------------------------------
# loop_gain.tcl: phase margin of the guard followers
# ----------------------------------------------------------------------------------------------
# Usage: tclsh scripts/loop_gain.tcl DECK     (signoff's command; SIGNOFF_DIR, _NETLIST, _HEADER)
# Deck contract: "loop points mv: P ..." in the log, t_LOOP_P.dat from wrdata
# (frequency, Tv and Ti as re/im: voltage and current injection).
namespace eval ::loop {
    variable guards {papcal_pump_guard papcal_wellhold_guard}
    variable loops {pump_w1 pump_w2 wellhold_w1 wellhold_w2}
}

# ---- netlist rewrite
# each guard: XGA's gate from OUT to fb; VLB fb OUT and ILB 0 fb after it
proc ::loop::rewrite {text} {
    variable guards
    set lines [split $text \n]
    foreach guard $guards {
        set start -1
        for {set i 0} {$i < [llength $lines]} {incr i} {
            set words [regexp -all -inline {\S+} [string tolower [lindex $lines $i]]]
            if {[lrange $words 0 1] eq [list .subckt $guard]} { set start $i; break }
        }
        if {$start < 0} { error "no subcircuit $guard" }
        set ports [lrange [regexp -all -inline {\S+} [lindex $lines $start]] 2 end]
        set out [lsearch -inline -nocase -exact $ports out]
        if {$out eq ""} { error "$guard: no port OUT" }
        set xga {}
        for {set i [expr {$start + 1}]} {$i < [llength $lines]} {incr i} {
            set words [string tolower [regexp -all -inline {\S+} [lindex $lines $i]]]
            if {[string index [lindex $words 0] 0] eq "*"} continue
            if {[lindex $words 0] eq ".ends"} break
            if {[lindex $words 0] in {vlb ilb} || "fb" in $words} {
                error "$guard: a net fb or a device VLB or ILB exists already"
            }
            if {[lindex $words 0] eq "xga"} { lappend xga $i }
        }
        if {[lindex $words 0] ne ".ends"} { error "$guard: no .ends" }
        if {[llength $xga] != 1} { error "$guard: [llength $xga] XGA lines, not one" }
        set i [lindex $xga 0]
        set card [lindex $lines $i]
        for {set n [expr {$i + 1}]} {[string index [string trimleft [lindex $lines $n]] 0] eq "+"} {incr n} {
            append card " " [string range [string trimleft [lindex $lines $n]] 1 end]
        }
        set words [regexp -all -inline {\S+} $card]
        if {[string tolower [lindex $words 2]] ne "out"} {
            error "$guard: XGA's gate is [lindex $words 2], not OUT"
        }
        set lines [lreplace $lines $i [expr {$n - 1}] [join [lreplace $words 2 2 fb]] \
            "VLB fb $out dc 0 ac 1" "ILB 0 fb dc 0 ac 1"]
    }
    return [join $lines \n]
}

# ---- loop gain
# rows {f Tv_re Tv_im Ti_re Ti_im}: header "frequency tvr tvi tir tii", five numbers a row
proc ::loop::table {path} {
    set name [file tail $path]
    set f [open $path]
    set lines [split [string trim [read $f]] \n]
    close $f
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {frequency tvr tvi tir tii}} {
        error "$name: header is not \"frequency tvr tvi tir tii\""
    }
    set num {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set rows {}
    set last 0
    foreach line [lrange $lines 1 end] {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != 5} { error "$name: a row of [llength $row] fields: $line" }
        foreach x $row {
            if {![regexp $num $x]} { error "$name: not a number: $x" }
        }
        if {[lindex $row 0] <= $last} { error "$name: frequency not rising at [lindex $row 0]" }
        set last [lindex $row 0]
        lappend rows $row
    }
    if {[llength $rows] < 20} { error "$name: [llength $rows] rows, fewer than 20" }
    return $rows
}

# rows {f T_re T_im}, T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook's combination)
proc ::loop::combine {rows} {
    lmap row $rows {
        lassign $row f a b c d
        set nr [expr {$a*$c - $b*$d - 1}]
        set ni [expr {$a*$d + $b*$c}]
        set dr [expr {$a + $c + 2}]
        set di [expr {$b + $d}]
        set m [expr {$dr*$dr + $di*$di}]
        list $f [expr {($nr*$dr + $ni*$di)/$m}] [expr {($ni*$dr - $nr*$di)/$m}]
    }
}

# {pm_deg fu_hz} of rows {f re im}: the one fall of |T| through 1, on log f;
# phase unwrapped from the first row
proc ::loop::margin {rows} {
    set prev {}
    set cross {}
    set rises 0
    set top 0
    foreach row $rows {
        lassign $row f re im
        set g [expr {log(hypot($re, $im))}]
        set top [expr {max($top, hypot($re, $im))}]
        set ph [expr {atan2($im, $re)*45/atan(1)}]
        if {$prev ne ""} {
            lassign $prev f0 g0 ph0
            set ph [expr {$ph - 360*round(($ph - $ph0)/360.0)}]
            if {$g0 > 0 && $g <= 0} {
                lappend cross [list $f0 $g0 $ph0 $f $g $ph]
            } elseif {$g0 <= 0 && $g > 0} {
                incr rises
            }
        }
        set prev [list $f $g $ph]
    }
    if {![llength $cross] && !$rises} {
        if {[lindex $prev 1] > 0} { error "|T| stays above 1 to the sweep's end" }
        error [format "|T| never reaches 1 (at most %.3g)" $top]
    }
    if {[llength $cross] + $rises != 1} {
        error "|T| crosses 1 [expr {[llength $cross] + $rises}] times"
    }
    if {$rises} { error "|T| rises through 1" }
    lassign [lindex $cross 0] f0 g0 ph0 f1 g1 ph1
    set x [expr {$g0/($g0 - $g1)}]
    set fu [expr {exp(log($f0) + $x*(log($f1) - log($f0)))}]
    return [list [expr {180 + $ph0 + $x*($ph1 - $ph0)}] $fu]
}

# ---- figures from a run folder: a line a loop and point, pm_deg, each loop's worst point
# Every loop and point is read before a failure; the error's last line counts the failures.
proc ::loop::report {dir log} {
    variable loops
    set bad [regexp -all -inline -line -nocase {^[ \t]*(?:error|fatal)\M.*$|^.*(?:simulation\(s\) aborted|interrupted due to error|no such vector).*$} $log]
    if {[llength $bad]} { error "ngspice: [join $bad "; "]" }
    if {![regexp -line {^loop points mv:\s*(.*\S)\s*$} $log -> points]} {
        error "no line \"loop points mv: ...\" in the log"
    }
    set lines {}
    set errors {}
    set worst {}
    set rows 0
    foreach loop $loops {
        foreach point $points {
            set where "$loop at VDD - $point mV"
            set path [file join $dir t_${loop}_$point.dat]
            if {![file exists $path]} { lappend errors "$where: no [file tail $path]"; continue }
            if {[catch {::loop::table $path} t]} { lappend errors "$where: $t"; continue }
            if {$rows && [llength $t] != $rows} {
                lappend errors "$where: [llength $t] rows, not $rows"
                continue
            }
            set rows [llength $t]
            if {[catch {::loop::margin [::loop::combine $t]} m]} { lappend errors "$where: $m"; continue }
            lassign $m pm fu
            set v [expr {[catch {::loop::margin [lmap r $t { lrange $r 0 2 }]} mv] ? "none" : [format %.1f [lindex $mv 0]]}]
            lappend lines [format "%s: pm %.1f deg at %.3f MHz (voltage injection alone: %s)" \
                $where $pm [expr {$fu/1e6}] $v]
            if {![dict exists $worst $loop] || $pm < [lindex [dict get $worst $loop] 0]} {
                dict set worst $loop $m
            }
        }
    }
    if {[llength $errors]} {
        set n [expr {[llength $loops]*[llength $points]}]
        error [join [concat $lines $errors [list "[llength $errors] of $n loop points failed"]] \n]
    }
    set pms [lmap loop $loops { lindex [dict get $worst $loop] 0 }]
    lappend lines [format "pm_deg = %.2f" [tcl::mathfunc::min {*}$pms]]
    foreach loop $loops {
        lassign [dict get $worst $loop] pm fu
        lappend lines [format "pm_%s_deg = %.2f" $loop $pm] [format "fu_%s_mhz = %.4f" $loop [expr {$fu/1e6}]]
    }
    return [join $lines \n]
}

# ---- run
# the message's last line, with the name, is the one signoff quotes
proc ::loop::fail {msg} {
    set lines [split $msg \n]
    if {[llength $lines] > 1} { puts stderr [join [lrange $lines 0 end-1] \n] }
    puts stderr "loop_gain: [lindex $lines end]"
    return 1
}

proc ::loop::main {argv} {
    if {[llength $argv] != 1} { puts stderr "usage: tclsh loop_gain.tcl DECK"; return 2 }
    foreach name {SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_HEADER} {
        if {![info exists ::env($name)]} { puts stderr "loop_gain: no $name"; return 2 }
    }
    set dir [file normalize $::env(SIGNOFF_DIR)]
    set deck [lindex $argv 0]
    if {[catch {
        set f [open $::env(SIGNOFF_NETLIST)]
        set text [::loop::rewrite [read $f]]
        close $f
        set f [open $deck]
        set body [lrange [split [read $f] \n] 1 end]
        close $f
    } msg]} { return [::loop::fail $msg] }
    set f [open [file join $dir loop_cells.spice] w]
    puts $f "* $::env(SIGNOFF_NETLIST), guards opened at XGA's gate (scripts/loop_gain.tcl)\n$text"
    close $f
    set f [open [file join $dir run.sp] w]
    puts $f "* [file tail $deck], guard loops opened (scripts/loop_gain.tcl)"
    puts $f ".include \"$::env(SIGNOFF_HEADER)\"\n.include \"[file join $dir loop_cells.spice]\""
    puts $f [join [lsearch -all -inline -not -nocase -regexp $body {^\s*\.end\s*$}] \n]
    puts $f .end
    close $f
    file delete {*}[glob -nocomplain -directory $dir t_*.dat]
    set root [pwd]
    cd $dir
    set rc [catch {exec -ignorestderr stdbuf -oL ngspice -b run.sp > run.log 2>@1} msg]
    cd $root
    set f [open [file join $dir run.log]]
    set log [read $f]
    close $f
    puts -nonewline $log
    if {$rc} { return [::loop::fail "ngspice: $msg"] }
    if {![regexp {Doing analysis at TEMP} $log]} { return [::loop::fail "no analysis ran"] }
    if {[catch {::loop::report $dir $log} text]} { return [::loop::fail $text] }
    puts $text
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::loop::main $::argv]
}
