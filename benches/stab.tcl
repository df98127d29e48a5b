# Least stability factor mu of the calibrated amplifier from 0.1 to 50 GHz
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

# 0.1 GHz steps, so both band edges are on the grid
# A decade sweep of the sp analysis steps by 10^(1/40) from the start and ends at
# 47.3 GHz, short of the band edge where mu is least.
set full "lin 500 0.1e9 50e9"
least_mu stab mu_min $code $full 0.1e9 50e9

# override can hold either end of the code range
least_mu stab_code0 mu_code0_min 0 $full 0.1e9 50e9
least_mu stab_code31 mu_code31_min 31 $full 0.1e9 50e9

# Twice the cascodes' gate resistance: 44 ohm more in series with each gate,
# about the card's own figure for the drawn 10-finger instance (design note
# "Stability on the post-layout netlist"). The loop through that resistance
# peaks near the tank, so 6 to 12 GHz is swept on the same 0.1 GHz grid.
set netlist [bench::cascode_gate_netlist 44]
least_mu stab_rg2 mu_rg2_min $code "lin 61 6e9 12e9" 6e9 12e9 $netlist
least_mu stab_code31_rg2 mu_code31_rg2_min 31 "lin 61 6e9 12e9" 6e9 12e9 $netlist
