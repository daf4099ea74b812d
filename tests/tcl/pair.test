# ----------------------------------------------------------------------------------------------
# pair.test: scripts/pair_offset.tcl, bench offset on XM1
# ----------------------------------------------------------------------------------------------
# Cases: tests/cases/pair/ (hand-written netlists and decks); listed in tests/tcl/README.md.
set script [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts pair_offset.tcl]
source [file join [file dirname [file normalize [info script]]] common.tcl]
configure {*}$argv
source $script
cd $root
set pair [file join $cases pair]

test pair-1.1 {schematic core: the one device xpre.xm1} {
    run --find [file join $pair schematic.spice]
} {0 xpre.xm1 {}}
test pair-1.2 {extracted core: the four fingers on xpre_gp, a continued card among them} {
    lassign [run --find [file join $pair extracted.spice]] rc out err
    list $rc [split $out \n] $err
} {0 {x3 x7 x9 x12} {}}
test pair-2.1 {a finger short of XM1's width fails} {
    lassign [run --find [file join $pair short.spice]] rc out err
    list $rc $out [string match {*7.5 um wide, XM1 is 10 um*} $err]
} {1 {} 1}
test pair-2.2 {a netlist without papcal_core fails} {
    lassign [run --find [file join $pair nocore.spice]] rc out err
    list $rc $out [string match {*no subcircuit papcal_core*} $err]
} {1 {} 1}
test pair-3.1 {the marker becomes one alter a finger; includes read in; cosim file linked} -setup {
    set dir [file join [temporaryDirectory] pair_run]
    file mkdir $dir
} -body {
    set text [::pair::deck [file join $pair deck.sp] $root $dir [file join $pair extracted.spice] header.spice]
    list [regexp -all -line {^alter @n\.xana\.xcore\.x(3|7|9|12)\.nsg13_lv_nmos\[delvto\] = 15m$} $text] \
        [regexp -line {^alter @pair_m1} $text] [regexp -line {sim_args=\["\./cosim\.vvp"\]} $text] \
        [file readlink [file join $dir cosim.vvp]] [regexp -all -line {^\.end$} $text]
} -cleanup {
    file delete -force $dir
} -result [list 4 0 1 [file join $root build seq papcal_seq_cosim.vvp] 1]
test pair-3.2 {a deck without the marker fails} -setup {
    set dir [file join [temporaryDirectory] pair_run]
    file mkdir $dir
} -body {
    list [catch {::pair::deck [file join $pair nomark.sp] $root $dir [file join $pair extracted.spice] header.spice} msg] \
        [string match {*no line alter @pair_m1*} $msg]
} -cleanup {
    file delete -force $dir
} -result {1 1}
test pair-4.1 {no SIGNOFF_DIR: usage, status 2} {
    lassign [run benches/wake.sp] rc out err
    list $rc [string match {*no SIGNOFF_DIR*} $err]
} {2 1}
test pair-4.2 {no argument: usage, status 2} {
    lindex [run] 0
} 2

cleanupTests
