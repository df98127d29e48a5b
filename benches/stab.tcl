# Least stability factor mu of the amplifier from 0.1 to 50 GHz, at the calibrated code and held codes
source [file join [file dirname [info script]] common.tcl]

set state [bench::calibrate]
bench::require_calibration $state stab
set code [dict get $state code]

# Least mu of the held circuit with DONE high, printed as figure with its frequency
proc least_mu {deck figure code sweep low high {netlist {}}} {
    set log [bench::sp_run $deck $code 1 $sweep {} [stability::mu_lines $figure $low $high] {} $netlist]
    lassign [meas::worst_point $log $figure $low $high] mu at
    puts "$figure = [format %.4f $mu]"
    puts "${figure}_ghz = [format %.2f [expr {$at / 1e9}]]"
}

# Codes that override can hold: both ends of the range, and the reset code 16
# that the pins hold while CLK is stopped
set held [list {} $code _code0 0 _code16 16 _code31 31]

# 0.1 GHz steps, so both band edges are on the grid
# A decade sweep of the sp analysis steps by 10^(1/40) from the start and ends at
# 47.3 GHz, short of the band edge where mu is least.
foreach {suffix value} $held {
    least_mu stab$suffix mu${suffix}_min $value "lin 500 0.1e9 50e9" 0.1e9 50e9
}

# Twice the cascodes' gate resistance: the card's own for the cascode as drawn,
# at least 20 ohm, added again on each side's gate net (design note "Stability
# on the post-layout netlist"). The loop through that resistance peaks near the
# tank, so 6 to 12 GHz is swept on the same 0.1 GHz grid.
set cells [bench::netlist]
set cascodes [bench::cascode_instances $cells]
set card [bench::cascode_gate_card $cells]
set added [bench::cascode_gate_added $card]
bench::print_cascode_gates $cascodes $card $added
set netlist [bench::cascode_gate_netlist $added]
foreach {suffix value} $held {
    least_mu stab${suffix}_rg2 mu${suffix}_rg2_min $value "lin 61 6e9 12e9" 6e9 12e9 $netlist
}
