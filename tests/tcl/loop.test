# ----------------------------------------------------------------------------------------------
# loop.test: scripts/loop_gain.tcl, guard loop gain and margin
# ----------------------------------------------------------------------------------------------
# Cases: tests/cases/loop/ (hand-written netlists, bad tables); listed in tests/tcl/README.md.
set script [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts loop_gain.tcl]
source [file join [file dirname [file normalize [info script]]] common.tcl]
configure {*}$argv
source $script
cd $root
set loopdir [file join $cases loop]
set pi [expr {acos(-1)}]

# ---- analytic loops
# T = A0 / prod(1 + jf/p) at dec 40 from 1 kHz to 10 GHz: rows {f re im}
proc poles {a0 ps} {
    set rows {}
    for {set k 0} {$k <= 280} {incr k} {
        set f [expr {1e3*pow(10, $k/40.0)}]
        set re $a0
        set im 0.0
        foreach p $ps {
            set m [expr {1 + ($f/$p)**2}]
            lassign [list [expr {($re + $im*$f/$p)/$m}] [expr {($im - $re*$f/$p)/$m}]] re im
        }
        lappend rows [list $f $re $im]
    }
    return $rows
}
# closed form, two poles: |T| = 1 at u = f^2 solving u^2/(p1 p2)^2 + u(1/p1^2 + 1/p2^2) + 1 - A0^2 = 0
proc two_pole {a0 p1 p2} {
    set a [expr {1.0/($p1*$p1*$p2*$p2)}]
    set b [expr {1.0/($p1*$p1) + 1.0/($p2*$p2)}]
    set c [expr {1.0 - $a0*$a0}]
    set fu [expr {sqrt((-$b + sqrt($b*$b - 4*$a*$c))/(2*$a))}]
    return [list [expr {180 - (atan($fu/$p1) + atan($fu/$p2))*180/$::pi}] $fu]
}
# Tv = T(1 + r) + r, Ti = T(1 + 1/r) + 1/r (Middlebrook) for a complex r that moves with f
proc injected {rows} {
    lmap row $rows {
        lassign $row f tr ti
        set rr [expr {0.1 + 0.03*log10($f)}]
        set ri [expr {-0.02*log10($f)}]
        set m [expr {$rr*$rr + $ri*$ri}]
        lassign [list [expr {$rr/$m}] [expr {-$ri/$m}]] qr qi
        list $f [expr {$tr*(1 + $rr) - $ti*$ri + $rr}] [expr {$ti*(1 + $rr) + $tr*$ri + $ri}] \
            [expr {$tr*(1 + $qr) - $ti*$qi + $qr}] [expr {$ti*(1 + $qr) + $tr*$qi + $qi}]
    }
}
proc write_table {path rows} {
    set f [open $path w]
    puts $f " frequency         tvr               tvi               tir               tii"
    foreach row $rows { puts $f [join [lmap x $row { format %.10e $x }] "  "] }
    close $f
    return $path
}
proc close_to {got want tol} {
    return [expr {abs($got - $want) <= $tol ? "ok" : "$got, not $want"}]
}

test loop-1.1 {two poles, the first below the sweep: the closed-form margin} {
    lassign [two_pole 1e4 100 2e6] pm fu
    lassign [::loop::margin [poles 1e4 {100 2e6}]] got gfu
    list [close_to $got $pm 0.05] [close_to [expr {$gfu/$fu}] 1 1e-3]
} {ok ok}
test loop-1.2 {two poles, near 84 deg} {
    lassign [two_pole 1000 1e3 1e7] pm fu
    lassign [::loop::margin [poles 1000 {1e3 1e7}]] got gfu
    list [close_to $got $pm 0.05] [close_to [expr {$gfu/$fu}] 1 1e-3] [expr {$pm > 80 && $pm < 90}]
} {ok ok 1}
test loop-1.3 {two poles, near 18 deg} {
    lassign [two_pole 1e4 100 1e5] pm fu
    lassign [::loop::margin [poles 1e4 {100 1e5}]] got gfu
    list [close_to $got $pm 0.05] [close_to [expr {$gfu/$fu}] 1 1e-3] [expr {$pm > 15 && $pm < 22}]
} {ok ok 1}
test loop-1.4 {three equal poles past -180 deg: a negative margin, phase unwrapped} {
    set p 1e6
    set fu [expr {$p*sqrt(100**(2.0/3) - 1)}]
    set pm [expr {180 - 3*atan($fu/$p)*180/$pi}]
    lassign [::loop::margin [poles 100 [list $p $p $p]]] got gfu
    list [close_to $got $pm 0.05] [close_to [expr {$gfu/$fu}] 1 1e-3] [expr {$pm < -50}]
} {ok ok 1}
test loop-1.5 {from a file of Tv and Ti: Middlebrook's combination gives T back} -setup {
    set path [write_table [file join [temporaryDirectory] loop_t.dat] [injected [poles 1e4 {100 2e6}]]]
} -body {
    lassign [two_pole 1e4 100 2e6] pm fu
    set rows [::loop::table $path]
    lassign [::loop::margin [::loop::combine $rows]] got gfu
    lassign [::loop::margin [lmap r $rows { lrange $r 0 2 }]] vonly
    list [llength $rows] [close_to $got $pm 0.05] [close_to [expr {$gfu/$fu}] 1 1e-3] [expr {abs($vonly - $pm) > 2}]
} -cleanup {
    file delete $path
} -result {281 ok ok 1}

test loop-2.1 {a loop with no crossing fails} {
    list [catch {::loop::margin [poles 0.5 {1e6 1e8}]} msg] $msg
} {1 {|T| never reaches 1 (at most 0.5)}}
test loop-2.2 {|T| still above 1 at the sweep's end fails} {
    list [catch {::loop::margin [poles 1e6 {1e9 1e12}]} msg] $msg
} {1 {|T| stays above 1 to the sweep's end}}
test loop-2.3 {a fall, a rise and a fall through 1 fail} {
    set rows [poles 1e4 {100 2e6}]
    set bump {}
    foreach row $rows {
        lassign $row f re im
        set s [expr {$f > 3e6 && $f < 6e6 ? 20 : 1}]
        lappend bump [list $f [expr {$re*$s}] [expr {$im*$s}]]
    }
    list [catch {::loop::margin $bump} msg] $msg
} {1 {|T| crosses 1 3 times}}
test loop-2.4 {a rise through 1 alone fails} {
    set rows [lmap r [poles 1 {}] { list [lindex $r 0] [expr {[lindex $r 0]/1e6}] 0.0 }]
    list [catch {::loop::margin $rows} msg] $msg
} {1 {|T| rises through 1}}

test loop-3.1 {an ngspice line among the rows fails} {
    list [catch {::loop::table [file join $loopdir garbled.dat]} msg] $msg
} {1 {garbled.dat: a row of 6 fields: Warning: singular matrix: check node xp.xgu1.fb}}
test loop-3.2 {a file cut in the middle of a row fails} {
    list [catch {::loop::table [file join $loopdir short.dat]} msg] [string match {short.dat: a row of 3 fields:*} $msg]
} {1 1}
test loop-3.3 {ten rows are too few} {
    list [catch {::loop::table [file join $loopdir few.dat]} msg] $msg
} {1 {few.dat: 10 rows, fewer than 20}}
test loop-3.4 {nan, a wrong header, a falling frequency fail} -setup {
    set rows [injected [poles 1e4 {100 2e6}]]
    set dir [temporaryDirectory]
    set path [write_table [file join $dir nan.dat] [lreplace $rows 5 5 [lreplace [lindex $rows 5] 2 2 12345.6789]]]
    set f [open $path]
    set text [string map {1.2345678900e+04 nan} [read $f]]
    close $f
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    write_table [file join $dir back.dat] [lreplace $rows 5 5 [lreplace [lindex $rows 5] 0 0 1e3]]
    set f [open [file join $dir header.dat] w]
    puts $f " frequency tr ti"
    close $f
} -body {
    lmap name {nan back header} {
        catch {::loop::table [file join $dir $name.dat]} msg
        set msg
    }
} -cleanup {
    foreach name {nan back header} { file delete [file join $dir $name.dat] }
} -result {{nan.dat: not a number: nan} {back.dat: frequency not rising at 1.0000000000e+03} {header.dat: header is not "frequency tvr tvi tir tii"}}

test loop-4.1 {both guards: XGA's gate on fb, VLB and ILB after it; other cells untouched} {
    set f [open [file join $loopdir guards.spice]]
    set text [read $f]
    close $f
    set out [split [::loop::rewrite $text] \n]
    list [lsearch -all -inline -regexp $out {^(XGA|VLB|ILB|\+)}] [llength $out] \
        [expr {[llength [split $text \n]] + 3}] [lsearch -inline $out {* XGA: *}]
} {{{XGA o1m fb t VSS sg13_lv_nmos w=4u l=2u} {VLB fb OUT dc 0 ac 1} {ILB 0 fb dc 0 ac 1} {XGA o1m fb t VSS sg13_lv_nmos w=4u l=2u} {VLB fb Out dc 0 ac 1} {ILB 0 fb dc 0 ac 1} {XGA o1m OUT t VSS sg13_lv_nmos w=4u l=2u}} 25 25 {* XGA: the pair's feedback side}}
test loop-4.2 {a netlist without the wellhold guard fails} {
    set f [open [file join $loopdir noguard.spice]]
    set text [read $f]
    close $f
    list [catch {::loop::rewrite $text} msg] $msg
} {1 {no subcircuit papcal_wellhold_guard}}
test loop-4.3 {a guard without XGA fails (another cell's XGA does not count)} {
    set f [open [file join $loopdir noxga.spice]]
    set text [read $f]
    close $f
    list [catch {::loop::rewrite $text} msg] $msg
} {1 {papcal_wellhold_guard: 0 XGA lines, not one}}
test loop-4.4 {XGA's gate elsewhere than OUT fails} {
    set f [open [file join $loopdir gate.spice]]
    set text [read $f]
    close $f
    list [catch {::loop::rewrite $text} msg] $msg
} {1 {papcal_pump_guard: XGA's gate is IN, not OUT}}
test loop-4.5 {a second rewrite fails: fb is there already} {
    set f [open [file join $loopdir guards.spice]]
    set text [read $f]
    close $f
    list [catch {::loop::rewrite [::loop::rewrite $text]} msg] $msg
} {1 {papcal_pump_guard: a net fb or a device VLB or ILB exists already}}

# a run folder: four loops at two points, two-pole loops of known margins
proc run_folder {dir {skip ""}} {
    file mkdir $dir
    set k 0
    foreach loop $::loop::loops {
        foreach point {420 0} p2 [list [expr {2e6 + $k*1e5}] [expr {4e6 + $k*1e5}]] {
            if {"${loop}_$point" ne $skip} {
                write_table [file join $dir t_${loop}_$point.dat] [injected [poles 1e4 [list 100 $p2]]]
            }
        }
        incr k
    }
    return "Circuit: * stability\nloop points mv: 420 0\nNote: Simulation executed from .control section\n"
}

test loop-5.1 {a run folder: pm_deg the smallest, each loop's worst point and fu} -setup {
    set dir [file join [temporaryDirectory] loop_run]
    set log [run_folder $dir]
} -body {
    set d [figures [::loop::report $dir $log]]
    set want {}
    foreach loop $::loop::loops p2 {2e6 2.1e6 2.2e6 2.3e6} {
        lassign [two_pole 1e4 100 $p2] pm fu
        lappend want [close_to [dict get $d pm_${loop}_deg] $pm 0.01] [close_to [dict get $d fu_${loop}_mhz] [expr {$fu/1e6}] 1e-3]
    }
    list [dict size $d] [close_to [dict get $d pm_deg] [lindex [two_pole 1e4 100 2e6] 0] 0.01] $want
} -cleanup {
    file delete -force $dir
} -result {9 ok {ok ok ok ok ok ok ok ok}}
test loop-5.2 {a missing file fails, naming its loop and point} -setup {
    set dir [file join [temporaryDirectory] loop_run]
    set log [run_folder $dir wellhold_w2_0]
} -body {
    list [catch {::loop::report $dir $log} msg] [lrange [split $msg \n] end-1 end]
} -cleanup {
    file delete -force $dir
} -result {1 {{wellhold_w2 at VDD - 0 mV: no t_wellhold_w2_0.dat} {1 of 8 loop points failed}}}
test loop-5.3 {a loop with no crossing fails, naming it, after the others' lines} -setup {
    set dir [file join [temporaryDirectory] loop_run]
    set log [run_folder $dir]
    write_table [file join $dir t_pump_w2_420.dat] [injected [poles 0.5 {1e6 1e8}]]
} -body {
    set rc [catch {::loop::report $dir $log} msg]
    set lines [split $msg \n]
    list $rc [llength $lines] [string match {pump_w1 at VDD - 420 mV: pm *} [lindex $lines 0]] \
        [lrange $lines end-1 end]
} -cleanup {
    file delete -force $dir
} -result {1 9 1 {{pump_w2 at VDD - 420 mV: |T| never reaches 1 (at most 0.5)} {1 of 8 loop points failed}}}
test loop-5.4 {a file shorter than the others fails} -setup {
    set dir [file join [temporaryDirectory] loop_run]
    set log [run_folder $dir]
    write_table [file join $dir t_pump_w2_0.dat] [lrange [injected [poles 1e4 {100 2e6}]] 0 200]
} -body {
    list [catch {::loop::report $dir $log} msg] [lindex [split $msg \n] end-1]
} -cleanup {
    file delete -force $dir
} -result {1 {pump_w2 at VDD - 0 mV: 201 rows, not 281}}
test loop-5.5 {an ngspice error in the log fails} -setup {
    set dir [file join [temporaryDirectory] loop_run]
    set log [run_folder $dir]
} -body {
    list [catch {::loop::report $dir "$log\nError: no such vector xp.xgu1.fb\n"} msg] $msg
} -cleanup {
    file delete -force $dir
} -result {1 {ngspice: Error: no such vector xp.xgu1.fb}}
test loop-5.6 {a log without the points line fails} -setup {
    set dir [file join [temporaryDirectory] loop_run]
    run_folder $dir
} -body {
    list [catch {::loop::report $dir "Circuit: * stability\n"} msg] $msg
} -cleanup {
    file delete -force $dir
} -result {1 {no line "loop points mv: ..." in the log}}

test loop-6.1 {no SIGNOFF_DIR: status 2} {
    lassign [run benches/stability.sp] rc out err
    list $rc $err
} {2 {loop_gain: no SIGNOFF_DIR}}
test loop-6.2 {no argument: usage, status 2} {
    lindex [run] 0
} 2
test loop-6.3 {a netlist without a guard: status 1 before any simulation} -setup {
    set dir [file join [temporaryDirectory] loop_run]
    file mkdir $dir
    array set ::env [list SIGNOFF_DIR $dir SIGNOFF_NETLIST [file join $loopdir noguard.spice] SIGNOFF_HEADER header.spice]
} -body {
    lassign [run benches/stability.sp] rc out err
    list $rc $out $err [glob -nocomplain -tails -directory $dir *]
} -cleanup {
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_NETLIST) ::env(SIGNOFF_HEADER)
    file delete -force $dir
} -result {1 {} {loop_gain: no subcircuit papcal_wellhold_guard} {}}

cleanupTests
