# Packages of the inabsorb measurement library

foreach part {band complex cpu drift im3 kick meas noise port stability steps stress table tone wiring} {
    package ifneeded inabsorb::$part 1.0 [list source [file join $dir $part.tcl]]
}
unset part

package ifneeded inabsorb::measure 1.0 [list apply {{dir} {
    foreach part {band complex cpu drift im3 kick meas noise port stability steps stress table tone wiring} {
        package require inabsorb::$part 1.0
    }
    package provide inabsorb::measure 1.0
}} $dir]
