# START's window at the pin at one corner, run by scripts/flow_sar.py for the timing of the modes
# The sign-off's constraints treat START as asynchronous, since its synchronizer takes a change at any
# time, and give it no hold check. A host that drives START from a flip-flop on CLK wants the setup and
# hold that the first stage's flip-flop asks of the pin, so START alone is timed here against the rising
# edge, with the flow's drive and derates and no uncertainty.
read_liberty $::env(LUX_LIBERTY)
read_db $::env(LUX_RESULTS)/6_final.odb
set period 100000
create_clock -name clk -period $period [get_ports clk]
set_propagated_clock [all_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports start]
set_input_delay -clock clk 0 [get_ports start]
read_spef $::env(LUX_RESULTS)/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_units
report_checks -from [get_ports start] -path_delay max -digits 4
report_checks -from [get_ports start] -path_delay min -digits 4

# A change at the pin s before an edge still reaches the flip-flop in time while s is at least the period
# less the setup slack of a change at the edge itself, and a change h after the edge is not taken while h
# is at least minus the hold slack.
foreach {name delay} {start_setup max start_hold min} {
    set paths [find_timing_paths -from [get_ports start] -path_delay $delay]
    if {[llength $paths] != 1} {
        puts "error: [llength $paths] $delay paths from start, not one"
        exit 1
    }
    set slack [get_property [lindex $paths 0] slack]
    if {$delay eq "max"} {
        puts "$name [format %.4f [expr {$period - $slack}]]"
    } else {
        puts "$name [format %.4f [expr {-$slack}]]"
    }
}
