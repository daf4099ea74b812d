# all.tcl: runs the project's tcltest suite and ends with one line "N passed, N failed".
#
#     tclsh tests/all.tcl              every tests/tcl/*.test (servo.test and wake.test must be there)
#     tclsh tests/all.tcl FILE ...     the named test files
#
# Each file runs in its own tclsh, so one file's error cannot stop the others. A file that is
# missing, that stops on a Tcl error, or that ends without tcltest's summary counts as one failed
# test; a skipped test counts as failed too (it proved nothing). Exit status 0 only when every
# test passed and at least one ran.

set here [file dirname [file normalize [info script]]]
set required {servo.test wake.test}

if {[llength $argv] > 0} {
    set files $argv
} else {
    set files [lsort [glob -nocomplain -types f -directory [file join $here tcl] *.test]]
    foreach name $required {
        set path [file join $here tcl $name]
        if {$path ni $files} {
            lappend files $path
        }
    }
}

set passed 0
set failed 0
foreach path $files {
    set name [file tail $path]
    if {![file isfile $path]} {
        puts "$name: missing: counted as 1 failed"
        incr failed
        continue
    }
    set pipe [open |[list [info nameofexecutable] $path -verbose e 2>@1] r]
    set out [read $pipe]
    set status [catch {close $pipe} msg]
    puts -nonewline $out
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} \
            $out -> total p s f]} {
        puts "$name: no tcltest summary (a Tcl error?): counted as 1 failed"
        incr failed
        continue
    }
    incr passed $p
    incr failed [expr {$s + $f}]
    if {$status} {
        puts "$name: exited abnormally: counted as 1 failed"
        incr failed
    }
}
if {$passed + $failed == 0} {
    puts "no test ran: counted as 1 failed"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed == 0 ? 0 : 1}]
