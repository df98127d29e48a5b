# Packages that only the records use

foreach part {clock range runs} {
    package ifneeded inabsorb::$part 1.0 [list source [file join $dir $part.tcl]]
}
unset part
