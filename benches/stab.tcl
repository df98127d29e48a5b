# Least stability factor mu of the calibrated amplifier from 0.1 to 50 GHz
source [file join [file dirname [info script]] common.tcl]

set state [bench::calibrate]
bench::require_calibration $state stab

# 0.1 GHz steps, so both band edges are on the grid
# A decade sweep of the sp analysis steps by 10^(1/40) from the start and ends at
# 47.3 GHz, short of the band edge where mu is least.
set log [bench::sp_run stab [dict get $state code] 1 "lin 500 0.1e9 50e9" {} \
    [stability::mu_lines mu_min 0.1e9 50e9]]
puts "mu_min = [format %.4f [meas::worst $log mu_min 0.1e9 50e9]]"
