#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------------------------
# seq_netlist.tcl: sequencer gates as a kit-cell subcircuit
# ----------------------------------------------------------------------------------------------
# Usage: tclsh syn/seq_netlist.tcl GATE_LEVEL.v CELLS.spice OUT.sp
# Pin order: each instance's as on that cell's .subckt line in CELLS.spice (the kit's
# sg13g2_stdcell.spice); power pins on the subcircuit's VDD/VSS.
# Constants to VDD/VSS, assigns join their nets, unconnected outputs get their own node.
# The cell subcircuits are not written: signoff supplies them.

set PORTS {CLK PD RST_N CAL_REQ DEC PD_A CLKEN PRESET CAL GEAR READY CAL_ERR}
set SOURCE rtl/papcal_seq.sv

proc die {msg} { puts stderr "seq_netlist: $msg"; exit 1 }

# ---- the kit's cell pin orders ----
proc read_cell_pins {path} {
    set f [open $path]; set text [read $f]; close $f
    # join SPICE continuation lines
    regsub -all {\n\+} $text { } text
    set pins [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            set plist {}
            foreach p $rest { if {[string first = $p] < 0} { lappend plist $p } }
            dict set pins $name $plist
        }
    }
    return $pins
}

# ---- Verilog tokens: identifiers (plain or escaped, with an optional bit select) ----
proc strip_comments {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {//[^\n]*} $text { } text
    return $text
}

# one net expression -> canonical net name, or VDD / VSS for constants, or "" if empty
proc net_of {expr} {
    set e [string trim $expr]
    if {$e eq ""} { return "" }
    if {[regexp {^1'b([01])$} $e -> v]} { return [expr {$v ? "VDD" : "VSS"}] }
    if {[regexp {^1'b[xz]$} $e]} { die "undefined constant $e in the netlist" }
    if {[string index $e 0] eq "\\"} { return [string trim [string range $e 1 end]] }
    regsub -all {\s+} $e {} e
    if {[regexp {^[A-Za-z_][A-Za-z0-9_$]*(\[[0-9]+\])?$} $e]} { return $e }
    die "cannot read net expression '$expr'"
}

# ---- union-find over net names (for assigns) ----
array set parent {}
proc find {n} {
    global parent
    if {![info exists parent($n)]} { set parent($n) $n; return $n }
    while {$parent($n) ne $n} { set n $parent($n) }
    return $n
}
proc join_nets {a b} {
    global parent PORTS
    set ra [find $a]; set rb [find $b]
    if {$ra eq $rb} return
    # a port name or a supply wins
    set keep [concat $PORTS VDD VSS]
    if {[lsearch -exact $keep $rb] >= 0} {
        if {[lsearch -exact $keep $ra] >= 0} { die "assign joins $ra and $rb" }
        set parent($ra) $rb
    } else {
        set parent($rb) $ra
    }
}

# ---- SPICE-safe node names ----
array set spname {}
array set spused {}
proc spice_name {n} {
    global spname spused
    if {[info exists spname($n)]} { return $spname($n) }
    set s [string map {[ _ ] "" . _ $ _ / _ \\ _} $n]
    regsub -all {[^A-Za-z0-9_]} $s _ s
    set base $s; set i 1
    while {[info exists spused($s)]} { set s ${base}_$i; incr i }
    set spused($s) 1
    set spname($n) $s
    return $s
}

# ---- main ----
if {[llength $argv] != 3} { die "usage: tclsh seq_netlist.tcl GATE_LEVEL.v CELLS.spice OUT.sp" }
lassign $argv vfile cellfile outfile
set cellpins [read_cell_pins $cellfile]

set f [open $vfile]; set text [strip_comments [read $f]]; close $f
if {![regexp {module\s+papcal_seq\s*\(([^)]*)\)\s*;(.*?)\mendmodule\M} $text -> portlist body]} {
    die "no module papcal_seq in $vfile"
}
set vports {}
foreach p [split $portlist ,] { lappend vports [string trim $p] }
if {[lsort $vports] ne [lsort $PORTS]} { die "ports differ: $vports" }
foreach p [concat $PORTS VDD VSS] { spice_name $p }

# statements end with ';'; escaped names end at white space, so split carefully
set stmts {}
set cur ""
set esc 0
foreach ch [split $body ""] {
    if {$esc} {
        append cur $ch
        if {[string is space $ch]} { set esc 0 }
        continue
    }
    if {$ch eq "\\"} { set esc 1; append cur $ch; continue }
    if {$ch eq ";"} { lappend stmts [string trim $cur]; set cur ""; continue }
    append cur $ch
}

set insts {}
foreach s $stmts {
    if {$s eq ""} continue
    if {[regexp {^(input|output|inout|wire|reg)\M} $s]} continue
    if {[regexp {^assign\s+(.*?)\s*=\s*(.*)$} $s -> lhs rhs]} {
        set a [net_of $lhs]; set b [net_of $rhs]
        if {$a eq "" || $b eq ""} { die "cannot read '$s'" }
        join_nets $a $b
        continue
    }
    if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\((.*)\)$} $s -> cell iname conns]} {
        die "cannot read statement '$s'"
    }
    if {![dict exists $cellpins $cell]} { die "cell $cell is not in $cellfile" }
    set pm [dict create]
    foreach {-> pin expr} [regexp -all -inline {\.([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*((?:\\\S+\s)?[^()]*?)\s*\)} $conns] {
        dict set pm $pin [net_of $expr]
    }
    lappend insts [list $cell $iname $pm]
}

set out {}
set ncells [dict create]
set n 0
foreach i $insts {
    lassign $i cell iname pm
    incr n
    dict incr ncells $cell
    set nodes {}
    foreach pin [dict get $cellpins $cell] {
        if {$pin eq "VDD" || $pin eq "VSS"} { lappend nodes $pin; continue }
        if {[dict exists $pm $pin] && [dict get $pm $pin] ne ""} {
            lappend nodes [spice_name [find [dict get $pm $pin]]]
        } else {
            # only outputs may be left open (Q_N of a flop, say)
            lappend nodes [spice_name "nc_${n}_$pin"]
        }
    }
    foreach pin [dict keys $pm] {
        if {[lsearch -exact [dict get $cellpins $cell] $pin] < 0} { die "$cell has no pin $pin" }
    }
    lappend out "X$n [join $nodes] $cell"
}

# ports joined to one another by an assign cannot be told apart in SPICE
foreach p $PORTS {
    if {[find $p] ne $p} { die "port $p is joined to [find $p]" }
}

set fo [open $outfile w]
puts $fo "* generated by syn/seq_netlist.tcl from $SOURCE; do not edit"
puts $fo "* gate-level source: Yosys onto sg13g2_stdcell (syn/papcal_seq.ys); $n cells"
set summary {}
foreach c [lsort [dict keys $ncells]] { lappend summary "$c [dict get $ncells $c]" }
puts $fo "* [join $summary {, }]"
puts $fo ".subckt papcal_seq [join $PORTS] VDD VSS"
foreach l $out { puts $fo $l }
puts $fo ".ends papcal_seq"
close $fo
puts "seq_netlist: $n cells -> $outfile"
