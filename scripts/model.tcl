# ----------------------------------------------------------------------------------------------
# model.tcl: model parameters from block benches, then the model
# ----------------------------------------------------------------------------------------------
# Usage: tclsh scripts/model.tcl model | agree | drift | pump   (signoff's command; SIGNOFF_DIR,
#        _NETLIST, _HEADER, _VDD, _CORNER, _SEED)
# model and agree take the pump's parameters from build/model/pump_CORNER.txt (make pump-params:
# the pump bench at the corner, no mismatch); drift runs the pump bench itself.
# Library: the procs below; errors carry -errorcode {MODEL <what>}.
source [file join [file dirname [info script]] pair_offset.tcl]
source [file join [file dirname [info script]] servo.tcl]

namespace eval ::model {
    variable numre {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    # pump bench: t0 and cycles a segment (benches/model/pump.sp)
    variable pump_t0 20e-9
    variable tclk 2e-9
    variable seg 8
    variable segstart {10 24 48 62}
    # the agreement's wake: the wells are read at tread, READY and CAL_ERR at the run's end
    variable tread 420e-9
    # offset_raw.sp's servo window: least cycles before the average, cycles averaged
    variable raw_window {16 32}
    # the pump bench's parameters, in this order in pump.txt
    variable pump_keys {c_dn1_l c_up2_s c_up1_s c_dn2_l c_dn1_s c_up2_l c_up1_l c_dn2_s
        f_dn1_l f_up2_s f_up1_s f_dn2_l f_dn1_s f_up2_l f_up1_l f_dn2_s vlo tau_preset_ns}
}

proc ::model::Fail {what msg} {
    return -code error -level 2 -errorcode [list MODEL $what] $msg
}

# ---- records
# A wrdata table (wr_singlescale, wr_vecnames): a dict of columns by name, and path.
proc ::model::table {path {names {}}} {
    variable numre
    if {![file isfile $path]} { Fail missing "$path: no such record" }
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    set body {}
    set lineno 0
    foreach line $lines {
        incr lineno
        if {[string trim $line] ne ""} { lappend body [list $lineno $line] }
    }
    if {[llength $body] < 2} { Fail empty "$path: no rows" }
    set head [regexp -all -inline {\S+} [lindex $body 0 1]]
    if {[llength $names] && $head ne $names} {
        Fail header "$path: header is \"[join $head]\", not \"[join $names]\""
    }
    set cols [dict create]
    foreach h $head { dict set cols $h {} }
    foreach item [lrange $body 1 end] {
        lassign $item lineno line
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $head]} {
            Fail parse "$path: line $lineno: [llength $fields] fields, not [llength $head]"
        }
        foreach h $head x $fields {
            if {![regexp $numre $x]} { Fail parse "$path: line $lineno: $h \"$x\" is not a number" }
            dict lappend cols $h [expr {double($x)}]
        }
    }
    dict set cols path $path
    return $cols
}

# `name = value` lines of a log, the last of each name.
proc ::model::figures {text} {
    variable numre
    set out [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {[regexp $numre $value]} { dict set out $name [expr {double($value)}] }
        }
    }
    return $out
}

proc ::model::figure {figs name where} {
    if {![dict exists $figs $name]} { Fail missing "$where printed no $name" }
    return [dict get $figs $name]
}

# Linear interpolation of column y at x in a record, x ascending; outside it, an error.
proc ::model::at {xs ys x} {
    set n [llength $xs]
    if {$n < 2 || $x < [lindex $xs 0] || $x > [lindex $xs end]} {
        Fail range "[format %g $x] lies outside the record"
    }
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $xs $i] >= $x} break
    }
    set x0 [lindex $xs $i-1]; set x1 [lindex $xs $i]
    set y0 [lindex $ys $i-1]; set y1 [lindex $ys $i]
    if {$x1 == $x0} { return [expr {double($y1)}] }
    return [expr {double($y0) + ($y1 - $y0)*double($x - $x0)/($x1 - $x0)}]
}

# ---- parameters from the block benches
# Sensitivity table: the offset at each W1 - W2 less the raw offset, mV.
# vodp, vodm: preamp output at +1 mV and -1 mV in; os_raw in V (the servo's, wells at rest).
# The latch's threshold at the preamp's output is vod(0, 0) + A(0) os_raw; at dw the offset is
# the input that brings vod(., dw) to it.
proc ::model::sens {dw vodp vodm os_raw {vin 1e-3}} {
    set n [llength $dw]
    if {$n < 3 || [llength $vodp] != $n || [llength $vodm] != $n} {
        Fail sens "sensitivity record: [llength $dw], [llength $vodp], [llength $vodm] points"
    }
    set i0 -1
    for {set i 0} {$i < $n} {incr i} {
        if {$i > 0 && [lindex $dw $i] <= [lindex $dw $i-1]} { Fail sens "W1 - W2 does not rise at point $i" }
        if {abs([lindex $dw $i]) < 1e-9} { set i0 $i }
    }
    if {$i0 < 0} { Fail sens "no point at W1 = W2" }
    set table {}
    set a0 [expr {([lindex $vodp $i0] - [lindex $vodm $i0])/(2*$vin)}]
    set v0 [expr {([lindex $vodp $i0] + [lindex $vodm $i0])/2}]
    foreach d $dw p $vodp m $vodm {
        set a [expr {($p - $m)/(2*$vin)}]
        if {$a <= 0 || $a0 <= 0} { Fail sens "gain [format %g $a] at W1 - W2 = $d is not positive" }
        set os [expr {($v0 + $a0*$os_raw - ($p + $m)/2)/$a}]
        lappend table $d [expr {($os - $os_raw)*1e3}]
    }
    return $table
}

# Pump steps, mV a decision, from the wells at the segments' edges (benches/model/pump.sp).
# w1, w2: each well at the start, middle and end of each segment s0..s3 (twelve values).
# Decision 1 (SP) moves W1 down and W2 up; decision 0 the reverse. s0, s2: common mode reads
# high (up short, down long); s1, s3: low (up long, down short). s0, s1 coarse; s2, s3 fine.
proc ::model::steps {w1 w2} {
    variable seg
    if {[llength $w1] != 12 || [llength $w2] != 12} { Fail pump "pump record: [llength $w1], [llength $w2] edges, not 12" }
    set h [expr {$seg/2}]
    set out [dict create]
    foreach s {0 1 2 3} gear {c c f f} len {s l s l} nl {l s l s} {
        set a [expr {3*$s}]
        set b [expr {3*$s + 1}]
        set c [expr {3*$s + 2}]
        # ones: W1 down (down length nl), W2 up (length len)
        dict set out ${gear}_dn1_$nl [expr {([lindex $w1 $a] - [lindex $w1 $b])*1e3/$h}]
        dict set out ${gear}_up2_$len [expr {([lindex $w2 $b] - [lindex $w2 $a])*1e3/$h}]
        # zeros: W1 up, W2 down
        dict set out ${gear}_up1_$len [expr {([lindex $w1 $c] - [lindex $w1 $b])*1e3/$h}]
        dict set out ${gear}_dn2_$nl [expr {([lindex $w2 $b] - [lindex $w2 $c])*1e3/$h}]
    }
    dict for {k v} $out {
        if {$v <= 0} { Fail pump "step $k is [format %.4f $v] mV: no packet, or the wrong way" }
    }
    return $out
}

# PRESET's time constant, ns: from T0, twice the time until the well's distance from VREST, D,
# first falls to exp(-1/2) of its value at T0 (times t, ascending); it must come before TEND. A
# crossing, not a fit: a well with a fraction of its capacitance overshoots VREST. Half a time
# constant: at ss some seeds took more than PRESET's 16 ns to reach 1/e.
proc ::model::tau {t d t0 tend} {
    set d0 [at $t $d $t0]
    if {$d0 <= 0} { Fail preset "PRESET's approach: the well starts [format %g $d0] V from VREST" }
    set target [expr {$d0*exp(-0.5)}]
    set prev_t $t0; set prev_d $d0
    foreach x $t y $d {
        if {$x <= $t0} continue
        if {$x > $tend} break
        if {$y <= $target} {
            set tc [expr {$prev_t + ($x - $prev_t)*($prev_d - $target)/($prev_d - $y)}]
            return [expr {2*($tc - $t0)*1e9}]
        }
        set prev_t $x; set prev_d $y
    }
    Fail preset "PRESET's approach: the well is still over exp(-1/2) of its distance from VREST at [format %g $tend] s"
}

# ---- decks and runs
# The deck in DIR/NAME/run.sp: the header, the cells, the bench with its includes read in.
# SUBST: pairs of exact strings replaced in the bench's lines (a parameter's value).
proc ::model::deck {src dir name {subst {}}} {
    set root [pwd]
    set run [file join $dir $name]
    file mkdir $run
    set out [list "* [file tail $src] (scripts/model.tcl)" \
        ".include \"$::env(SIGNOFF_HEADER)\"" ".include \"$::env(SIGNOFF_NETLIST)\""]
    set hits 0
    foreach line [::pair::expand [file normalize $src] $root] {
        foreach {a b} $subst {
            if {[string first $a $line] >= 0} {
                set line [string map [list $a $b] $line]
                incr hits
            }
        }
        # ngspice reads no expression in .ic and .nodeset: the corner's VDD as a number
        if {[regexp -nocase {^\.(ic|nodeset)\s} $line]} {
            set line [string map [list "{vdd}" $::env(SIGNOFF_VDD)] $line]
        }
        if {[regexp -nocase {^(\.model.*sim_args\s*=\s*\[\s*")([^"]+)(".*)$} $line -> a vvp b]} {
            # ngspice lowers the case of sim_args: the file is linked into the run folder.
            set link [file join $run cosim.vvp]
            file delete $link
            file link -symbolic $link $vvp
            set line "$a./cosim.vvp$b"
        }
        lappend out $line
    }
    if {$hits != [llength $subst]/2} { Fail deck "$src: [expr {[llength $subst]/2}] replacements asked, $hits made" }
    lappend out .end
    set f [open [file join $run run.sp] w]
    puts $f [join $out \n]
    close $f
    return $run
}

# ngspice in RUN; the log's text. A stop, an error or a failed measure is an error.
proc ::model::spice {run} {
    set root [pwd]
    cd $run
    set rc [catch {exec -ignorestderr stdbuf -oL ngspice -b run.sp > run.log 2>@1} msg]
    cd $root
    set f [open [file join $run run.log]]
    set log [read $f]
    close $f
    if {$rc} { Fail spice "$run: ngspice: $msg" }
    foreach line [split $log \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M|error:|aborted|interrupted due to error|failed!|Undefined parameter|Unable to open} $line]
                || [regexp -nocase {timestep too small} $line]} {
            Fail spice "$run: $line"
        }
    }
    if {![regexp {Doing analysis at TEMP} $log]} { Fail spice "$run: no analysis ran" }
    return $log
}

# ---- the benches of one die
proc ::model::raw_offset {dir name {wells {}}} {
    set subst {}
    if {[llength $wells]} {
        lassign $wells w1 w2
        set subst [list "VW1 W1 0 {vdd-0.2}" "VW1 W1 0 $w1" "VW2 W2 0 {vdd-0.2}" "VW2 W2 0 $w2"]
    }
    set run [deck benches/offset_raw.sp $dir $name $subst]
    spice $run
    variable raw_window
    return [::servo::measure [file join $run servo_offset_mv.dat] {*}$raw_window]
}

# The same die as the agreement's wake: the whole analog slicer first in its deck (the kit draws
# mismatch device by device in expansion order), wells forced; WELLS {} puts them at rest.
proc ::model::raw_whole {dir name {wells {}}} {
    set subst {}
    if {[llength $wells]} {
        lassign $wells w1 w2
        set subst [list ".param w1v={vdd-0.2} w2v={vdd-0.2}" ".param w1v=$w1 w2v=$w2"]
    }
    set run [deck benches/model/raw.sp $dir $name $subst]
    spice $run
    return [::servo::measure [file join $run servo_offset_mv.dat]]
}

# PUMP: the pump bench's parameters (pump_params or read_pump).
proc ::model::params {dir os_raw pump} {
    set p [dict create]
    dict set p os_raw_mv [expr {$os_raw*1e3}]
    # sensitivity
    set run [file join $dir sens]
    set rp [table [file join $run sens_p.dat] {v-sweep vod}]
    set rm [table [file join $run sens_m.dat] {v-sweep vod}]
    if {[dict get $rp v-sweep] ne [dict get $rm v-sweep]} { Fail sens "the two sweeps' points differ" }
    set tab [sens [dict get $rp v-sweep] [dict get $rp vod] [dict get $rm vod] $os_raw]
    dict set p sens_n [expr {[llength $tab]/2}]
    set k 0
    foreach {d s} $tab {
        dict set p sens_dw_$k $d
        dict set p sens_mv_$k $s
        incr k
    }
    # hold: leakage over the well range, capacitance
    set run [file join $dir hold]
    set f [open [file join $run run.log]]; set log [read $f]; close $f
    set figs [figures $log]
    set vdd [figure $figs vdd_v hold]
    dict set p vdd $vdd
    dict set p vrest [figure $figs vrest_v hold]
    dict set p cw1_pf [figure $figs cw1_pf hold]
    dict set p cw2_pf [figure $figs cw2_pf hold]
    set r [table [file join $run hold_leak.dat] {v-sweep w1v i1 i2}]
    set w1v [dict get $r w1v]
    dict set p leak_n [llength $w1v]
    # W2 = 2 VDD - 0.427 - W1: its points in the other order
    set k 0
    foreach v $w1v i [dict get $r i1] {
        dict set p leak_v_$k $v
        dict set p leak_w1_pa_$k [expr {$i*1e12}]
        incr k
    }
    set i2 [lreverse [dict get $r i2]]
    set v2 [lreverse [lmap v $w1v { expr {2*$vdd - 0.427 - $v} }]]
    set k 0
    foreach v $v2 i $i2 v1 $w1v {
        if {abs($v - $v1) > 1e-4} { Fail hold "W2's points [format %.4f $v] and W1's [format %.4f $v1] differ" }
        dict set p leak_w2_pa_$k [expr {$i*1e12}]
        incr k
    }
    dict for {k v} $pump { dict set p $k $v }
    # noise
    set f [open [file join $dir noise run.log]]; set log [read $f]; close $f
    dict set p noise_mv [figure [figures $log] vn_mv noise]
    return $p
}

# Steps, VLO and PRESET's time constant from the pump bench's record in DIR/pump.
proc ::model::pump_params {dir} {
    variable pump_t0
    variable tclk
    variable seg
    set p [dict create]
    set run [file join $dir pump]
    set r [table [file join $run pump.dat] {time v(w1) v(w2) v(vrest) v(vlo)}]
    set t [dict get $r time]
    variable segstart
    set e1 {}; set e2 {}
    foreach c0 $segstart {
        foreach c [list $c0 [expr {$c0 + $seg/2}] [expr {$c0 + $seg}]] {
            set te [expr {$pump_t0 + $c*$tclk - 0.1e-9}]
            lappend e1 [at $t [dict get $r v(w1)] $te]
            lappend e2 [at $t [dict get $r v(w2)] $te]
        }
    }
    dict for {k v} [steps $e1 $e2] { dict set p $k $v }
    # VLO: average over the coarse segments
    set sum 0.0; set n 0
    set ta [expr {$pump_t0 + [lindex $segstart 0]*$tclk}]
    set tb [expr {$pump_t0 + ([lindex $segstart 1] + $seg)*$tclk}]
    foreach x $t v [dict get $r v(vlo)] {
        if {$x >= $ta && $x < $tb} { set sum [expr {$sum + $v}]; incr n }
    }
    if {$n == 0} { Fail pump "no VLO in the coarse segments" }
    dict set p vlo [expr {$sum/$n}]
    # PRESET (2-18 ns): W1's distance from VREST, from 3 ns
    set d [lmap a [dict get $r v(w1)] b [dict get $r v(vrest)] { expr {$a - $b} }]
    dict set p tau_preset_ns [tau $t $d 3e-9 18e-9]
    return $p
}

# The pump's parameters of a corner (pump_params written by mode pump): every key once, numbers.
proc ::model::read_pump {path} {
    variable pump_keys
    variable numre
    if {![file isfile $path]} { Fail pump "$path: no pump parameters (make pump-params)" }
    set f [open $path]; set lines [split [read $f] \n]; close $f
    set p [dict create]
    set lineno 0
    foreach line $lines {
        incr lineno
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} continue
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> k v] || ![regexp $numre $v]} {
            Fail pump "$path: line $lineno is not \"name = number\""
        }
        if {$k ni $pump_keys} { Fail pump "$path: line $lineno: $k is no pump parameter" }
        if {[dict exists $p $k]} { Fail pump "$path: $k given twice" }
        dict set p $k [expr {double($v)}]
    }
    foreach k $pump_keys {
        if {![dict exists $p $k]} { Fail pump "$path: no $k" }
    }
    return $p
}

proc ::model::write_params {path p header} {
    set f [open $path w]
    puts $f "# $header"
    dict for {k v} $p {
        puts $f [format "%s = %.8g" $k $v]
    }
    close $f
}

# ---- the model
# One die on the model, bench model/TB.sv: the figures it prints.
proc ::model::simulate {dir params seed {tb tb_model_cal} {plus {}}} {
    set vvp [file join $dir $tb.vvp]
    set log [file join $dir $tb.log]
    if {[catch {exec iverilog -g2012 -o $vvp model/$tb.sv model/papcal_model.sv \
            rtl/papcal_cg.sv rtl/papcal_seq.sv 2>@1} msg]} {
        Fail model "$tb compile: $msg"
    }
    if {[catch {exec vvp -n $vvp +params=$params +seed=$seed {*}$plus > $log 2>@1} msg]} {
        Fail model "$tb run: $msg"
    }
    set f [open $log]; set text [read $f]; close $f
    if {[regexp -nocase {fatal|error} $text]} { Fail model "$tb run: [string trim $text]" }
    return [figures $text]
}

# ---- the agreement's whole-circuit wake: the wells at tread, READY and CAL_ERR at the end
proc ::model::wake {dir} {
    spice [deck benches/model/wake.sp $dir wake]
    return [wake_read $dir]
}

proc ::model::wake_read {dir} {
    variable tread
    set run [file join $dir wake]
    set r [table [file join $run wake.dat] {time v(READY) v(CAL_ERR) v(xana.w1) v(xana.w2)}]
    set t [dict get $r time]
    set vdd $::env(SIGNOFF_VDD)
    set ready [lindex [dict get $r v(READY)] end]
    set err [lindex [dict get $r v(CAL_ERR)] end]
    if {$ready < 0.9*$vdd} { Fail wake "READY is [format %.3f $ready] V at the wake's end: no READY by [lindex $t end] s" }
    return [dict create w1 [at $t [dict get $r v(xana.w1)] $tread] w2 [at $t [dict get $r v(xana.w2)] $tread] \
        cal_err [expr {$err > $vdd/2 ? 1 : 0}]]
}

# ---- the pump bench of a corner: DIR/pump.txt for read_pump, and its figures printed
proc ::model::pump_run {dir} {
    variable pump_keys
    spice [deck benches/model/pump.sp $dir pump]
    set pump [pump_params $dir]
    set f [open [file join $dir pump.txt] w]
    puts $f "# pump parameters of corner $::env(SIGNOFF_CORNER) from $dir (scripts/model.tcl pump)"
    foreach k $pump_keys {
        puts $f [format "%s = %.8g" $k [dict get $pump $k]]
    }
    close $f
    foreach k $pump_keys {
        puts [format "%s = %.6g" $k [dict get $pump $k]]
    }
}

# ---- signoff's command: one corner and sample
proc ::model::main {argv} {
    set mode [lindex $argv 0]
    if {[llength $argv] != 1 || $mode ni {model agree drift pump}} {
        puts stderr "usage: tclsh scripts/model.tcl model | agree | drift | pump"
        return 2
    }
    foreach name {SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists ::env($name)]} { puts stderr "model.tcl: no $name"; return 2 }
    }
    set dir $::env(SIGNOFF_DIR)
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : 1}]
    if {$mode eq "pump"} {
        if {[catch {pump_run $dir} msg]} {
            puts stderr "model.tcl: $msg"
            return 1
        }
        return 0
    }
    if {[catch {
        # agree: the raw offset of the wake's own die; model and drift: offset_raw's servo
        if {$mode eq "agree"} {
            set os_raw [raw_whole $dir raw]
        } else {
            set os_raw [raw_offset $dir raw]
        }
        foreach b {sens hold} { spice [deck benches/model/$b.sp $dir $b] }
        if {$mode eq "drift"} {
            spice [deck benches/model/pump.sp $dir pump]
            set pump [pump_params $dir]
        } else {
            set pump [read_pump [file join build model pump_$::env(SIGNOFF_CORNER).txt]]
        }
        spice [deck benches/noise.sp $dir noise]
        set p [params $dir $os_raw $pump]
        set pf [file join $dir params.txt]
        write_params $pf $p "parameters of corner $::env(SIGNOFF_CORNER), seed $seed, from the block benches of $dir (scripts/model.tcl)"
        if {$mode eq "drift"} {
            set m [simulate $dir $pf $seed tb_model_drift]
            foreach name {drift_mv w_lo_mv w_hi_mv bench_mv before_mv after_mv} {
                puts "$name = [format %.4f [figure $m $name model]]"
            }
            puts "model_cal_err = [format %d [expr {int([figure $m cal_err model])}]]"
        } else {
            set m [simulate $dir $pf $seed]
            set cal [figure $m offset_cal_mv model]
            puts "offset_raw_mv = [format %.4f [dict get $p os_raw_mv]]"
            puts "offset_cal_mv = [format %.4f $cal]"
            puts "model_cal_err = [format %d [expr {int([figure $m cal_err model])}]]"
        }
        if {$mode eq "agree"} {
            set w [wake $dir]
            set tran [expr {[raw_whole $dir cal [list [dict get $w w1] [dict get $w w2]]]*1e3}]
            puts "offset_tran_mv = [format %.4f $tran]"
            puts "tran_cal_err = [dict get $w cal_err]"
            puts "error_signed_mv = [format %.4f [expr {$cal - $tran}]]"
            puts "error_mv = [format %.4f [expr {abs($cal - $tran)}]]"
        }
    } msg]} {
        puts stderr "model.tcl: $msg"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::model::main $::argv]
}
