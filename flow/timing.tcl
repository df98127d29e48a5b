# Worst setup and hold slack of the routed logic at one Liberty corner, 5% derate
# openroad -exit -no_init flow/timing.tcl, with TIMING_ODB, TIMING_SPEF and TIMING_LIB set

foreach name {TIMING_ODB TIMING_SPEF TIMING_LIB} {
    if {![info exists env($name)] || ![file readable $env($name)]} {
        puts "ERROR: $name is unset or unreadable"
        exit 1
    }
}
set flow_dir [file dirname [file normalize [info script]]]

# Only this corner's Liberty is loaded, so no other corner's timing leaks in.
read_db $env(TIMING_ODB)
read_liberty $env(TIMING_LIB)
read_spef $env(TIMING_SPEF)
read_sdc [file join $flow_dir constraint.sdc]
set_propagated_clock [all_clocks]

# the derate of the SDC, set again so that the figure never runs without it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_units
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
