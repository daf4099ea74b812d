# ----------------------------------------------------------------------------------------------
# pair_offset.tcl: a deck run with the bench offset on XM1
# ----------------------------------------------------------------------------------------------
# Usage: tclsh scripts/pair_offset.tcl DECK     (signoff's command; SIGNOFF_DIR, _NETLIST, _HEADER)
#        tclsh scripts/pair_offset.tcl --find NETLIST     (the devices' paths, one a line)
# Deck marker: alter @pair_m1[delvto] = VALUE, one alter a device of XM1 in its place.
# An extracted core renumbers XM1 and splits its fingers (X0..Xn), so no deck can name them.
namespace eval ::pair {}

# ---- netlist reading
proc ::pair::cards {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set cards {}
    foreach line [split [string tolower $text] \n] {
        regsub {\s*[;$].*} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+" && [llength $cards]} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# subcircuits as a dict: name -> {ports cards}
proc ::pair::subckts {cards} {
    set subs {}
    set name ""
    foreach card $cards {
        set words [regexp -all -inline {\S+} $card]
        switch -- [lindex $words 0] {
            .subckt {
                set name [lindex $words 1]
                set ports {}
                foreach w [lrange $words 2 end] {
                    if {[string first = $w] >= 0 || $w eq "params:"} break
                    lappend ports $w
                }
                dict set subs $name [list $ports {}]
            }
            .ends { set name "" }
            default {
                if {$name ne ""} {
                    dict set subs $name [list [lindex [dict get $subs $name] 0] \
                        [concat [lindex [dict get $subs $name] 1] [list $card]]]
                }
            }
        }
    }
    return $subs
}

# instance words: name, nodes, cell, width in um
proc ::pair::instance {card} {
    set words {}
    set w 0
    foreach word [regexp -all -inline {\S+} $card] {
        if {[regexp {^w=([0-9.e+-]+)(u?)$} $word -> value unit]} {
            set w [expr {$unit eq "u" ? $value : $value * 1e6}]
        }
        if {[string first = $word] < 0} { lappend words $word }
    }
    return [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end] $w]
}

# devices of sg13_lv_nmos under CELL whose gate is the net xpre.gp (xpre_gp once flat)
proc ::pair::find {subs cell {prefix ""} {nets {}}} {
    set found {}
    lassign [dict get $subs $cell] ports cards
    foreach card $cards {
        if {[string index $card 0] ne "x"} continue
        lassign [::pair::instance $card] inst nodes model w
        set full {}
        foreach node $nodes {
            lappend full [expr {[dict exists $nets $node] ? [dict get $nets $node] : "$prefix$node"}]
        }
        if {$model eq "sg13_lv_nmos"} {
            if {[string map {. _} [lindex $full 1]] eq "xpre_gp"} {
                lappend found [list $prefix$inst $w]
            }
        } elseif {[dict exists $subs $model]} {
            set inner {}
            foreach port [lindex [dict get $subs $model] 0] node $full {
                dict set inner $port $node
            }
            lappend found {*}[::pair::find $subs $model "$prefix$inst." $inner]
        }
    }
    return $found
}

# XM1's drawn width from the preamp's schematic
proc ::pair::schematic_width {root} {
    foreach card [::pair::cards [file join $root cells papcal_preamp.sp]] {
        if {[string match "xm1 *" $card]} { return [lindex [::pair::instance $card] 3] }
    }
    error "cells/papcal_preamp.sp: no XM1"
}

# device paths in papcal_core; their widths must add up to XM1's
proc ::pair::devices {netlist root} {
    set subs [::pair::subckts [::pair::cards $netlist]]
    if {![dict exists $subs papcal_core]} { error "$netlist: no subcircuit papcal_core" }
    set found [::pair::find $subs papcal_core]
    if {![llength $found]} { error "$netlist: no device on the net xpre.gp in papcal_core" }
    set total 0.0
    foreach pair $found { set total [expr {$total + [lindex $pair 1]}] }
    set want [::pair::schematic_width $root]
    if {abs($total - $want) > 1e-6} {
        error "$netlist: the devices on xpre.gp are [format %g $total] um wide, XM1 is [format %g $want] um"
    }
    return [lmap pair $found { lindex $pair 0 }]
}

# ---- deck writing
# the deck with the project's includes read in, $ROOT set, its title and .end left out
proc ::pair::expand {path root {top 1}} {
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    if {$top} { set lines [lrange $lines 1 end] }
    set out {}
    foreach line $lines {
        set line [string map [list {$ROOT} $root] $line]
        if {[regexp -nocase {^\.include\s+['"]?([^'"\s]+)} $line -> name]} {
            set name [expr {[file pathtype $name] eq "relative" ? [file join $root $name] : $name}]
            lappend out "* ---- $name" {*}[::pair::expand $name $root 0]
        } elseif {![regexp -nocase {^\.end\s*$} $line]} {
            lappend out $line
        }
    }
    return $out
}

proc ::pair::deck {deck root dir netlist header} {
    set paths [::pair::devices $netlist $root]
    set out [list "* [file tail $deck], bench offset on XM1 (scripts/pair_offset.tcl)" \
        ".include \"$header\"" ".include \"$netlist\""]
    set marks 0
    foreach line [::pair::expand $deck $root] {
        if {[regexp -nocase {^\s*alter\s+@pair_m1\[delvto\]\s*=\s*(\S+)\s*$} $line -> value]} {
            incr marks
            foreach p $paths { lappend out "alter @n.xana.xcore.$p.nsg13_lv_nmos\[delvto\] = $value" }
        } elseif {[regexp -nocase {^(\.model.*sim_args\s*=\s*\[\s*")([^"]+)(".*)$} $line -> a vvp b]} {
            # ngspice lowers the case of sim_args: the file is linked into the run folder.
            set link [file join $dir cosim.vvp]
            file delete $link
            file link -symbolic $link $vvp
            lappend out "$a./cosim.vvp$b"
        } else {
            lappend out $line
        }
    }
    if {$marks == 0} { error "$deck: no line alter @pair_m1\[delvto\] = VALUE" }
    lappend out .end
    return [join $out \n]\n
}

# ---- run
proc ::pair::main {argv} {
    set root [pwd]
    if {[llength $argv] == 2 && [lindex $argv 0] eq "--find"} {
        if {[catch {::pair::devices [lindex $argv 1] $root} paths]} { puts stderr "pair_offset: $paths"; return 1 }
        puts [join $paths \n]
        return 0
    }
    if {[llength $argv] != 1} { puts stderr "usage: tclsh pair_offset.tcl DECK | --find NETLIST"; return 2 }
    foreach name {SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_HEADER} {
        if {![info exists ::env($name)]} { puts stderr "pair_offset: no $name"; return 2 }
    }
    set dir $::env(SIGNOFF_DIR)
    if {[catch {::pair::deck [file normalize [lindex $argv 0]] $root $dir $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_HEADER)} text]} {
        puts stderr "pair_offset: $text"
        return 1
    }
    set f [open [file join $dir run.sp] w]
    puts -nonewline $f $text
    close $f
    cd $dir
    set rc [catch {exec -ignorestderr stdbuf -oL ngspice -b run.sp > [file join $dir run.log] 2>@1} msg]
    cd $root
    set f [open [file join $dir run.log]]
    set log [read $f]
    close $f
    puts -nonewline $log
    if {$rc} { puts stderr "pair_offset: ngspice: $msg"; return 1 }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error: measure|\.?meas\w*\s+\w+\s+\S+.*failed!)} $line]} {
            puts stderr "pair_offset: a measure failed: $line"
            return 1
        }
    }
    if {![regexp {Doing analysis at TEMP} $log]} { puts stderr "pair_offset: no analysis ran"; return 1 }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::pair::main $::argv]
}
