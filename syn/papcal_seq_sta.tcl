# ----------------------------------------------------------------------------------------------
# papcal_seq_sta.tcl: sequencer static timing and SDF
# ----------------------------------------------------------------------------------------------
# Usage: sta -no_splash -exit syn/papcal_seq_sta.tcl     (from the project's root)
# Environment: LIB (Liberty), NETLIST (gate-level Verilog), SDF (output, may be empty).
# No wires: the block is unplaced, cell delays into pin loads only.

read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design papcal_seq

# 500 MHz; the clock gates' outputs are propagated clocks (insertion delay counted)
create_clock -name clk -period 2.0 [get_ports CLK]
set_propagated_clock [all_clocks]
set_input_transition 0.03 [all_inputs]
# DEC: the SR latch's output, 0.3-0.6 ns after the CLK edge (0.8 ns with margin)
set_input_delay -clock clk -max 0.8 [get_ports DEC]
set_input_delay -clock clk -min 0.3 [get_ports DEC]
# PD, RST_N, CAL_REQ are asynchronous: synchronised or asynchronous resets
set_false_path -from [get_ports {PD RST_N CAL_REQ}]
# outputs go to analog blocks, which have no timing arcs
set_load 0.01 [all_outputs]

report_checks -path_delay max -group_path_count 3 -fields {slew cap}
report_checks -path_delay min -group_path_count 3
report_check_types -max_slew -max_capacitance -violators
puts "setup_slack_ns = [format %.3f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [sta::worst_slack -min]]"
# SDF of the cells' delays (min:typ:max, all three from this Liberty).  For Icarus, which
# reads it in the gate-level bench, three things are dropped: the top cell's entry (only
# zero INTERCONNECT delays, no wires), the operating-condition lines (no typ value) and the
# timing checks (Icarus has none).
if {[info exists ::env(SDF)] && $::env(SDF) ne ""} {
    write_sdf -divider . -digits 4 -include_typ -no_timestamp $::env(SDF)
    set f [open $::env(SDF)]; set text [read $f]; close $f
    set top [string first "(CELLTYPE \"papcal_seq\")" $text]
    set a [string last "(CELL" $text $top]
    set b [string first "(CELL" $text [expr {$top + 1}]]
    if {$top < 0 || $a < 0 || $b < 0} { error "unexpected SDF layout" }
    set text "[string range $text 0 [expr {$a - 1}]][string range $text $b end]"
    set f [open $::env(SDF) w]
    set skip 0
    foreach l [split $text \n] {
        if {[regexp {^ *\((VOLTAGE|PROCESS|TEMPERATURE) } $l]} continue
        if {[regexp {^ *\(TIMINGCHECK} $l]} { set skip 1; continue }
        if {$skip} { if {[string trim $l] eq ")"} { set skip 0 }; continue }
        puts $f $l
    }
    close $f
}
