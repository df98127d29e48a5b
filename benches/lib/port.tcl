# Reflection at a port from its voltage and current phasors, and tone grids for a port pumped by an LO

package require Tcl 8.6
package provide inabsorb::port 1.0
package require inabsorb::complex 1.0

namespace eval ::port {
    namespace export reflection tone_grid worst_db
}

# Reflection b/a at a port of reference z0 from the phasors of its voltage and of
# the current into it: a = (V + z0 I)/2 and b = (V - z0 I)/2
proc ::port::reflection {voltage current z0} {
    lassign [complex::check $voltage] vr vi
    lassign [complex::check $current] ir ii
    if {![string is double -strict $z0] || !($z0 > 0)} {
        error "port::reflection: reference impedance '$z0' must be positive"
    }
    set ar [expr {($vr + $z0 * $ir) / 2.0}]
    set ai [expr {($vi + $z0 * $ii) / 2.0}]
    set br [expr {($vr - $z0 * $ir) / 2.0}]
    set bi [expr {($vi - $z0 * $ii) / 2.0}]
    set norm [expr {$ar * $ar + $ai * $ai}]
    if {$norm == 0.0} { error "port::reflection: the incident wave is zero" }
    return [list [expr {($br * $ar + $bi * $ai) / $norm}] [expr {($bi * $ar - $br * $ai) / $norm}]]
}

# Test tones near the frequencies asked, on a grid of step, such that no tone lands
# on another's image n*lo +- f for any n, nor on its own
# A tone's images share its distance to the nearest multiple of lo, taken as
# min(f mod lo, lo - f mod lo), so every tone gets a distance of its own, and none
# sits on a multiple of lo/2. Each asked frequency takes the nearest free grid point.
proc ::port::tone_grid {frequencies lo step} {
    foreach value [list $lo $step] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "port::tone_grid: '$value' is not a positive frequency"
        }
    }
    set per_lo [expr {round($lo / $step)}]
    if {abs($per_lo * $step - $lo) > 1e-6 * $step || $per_lo < 4} {
        error "port::tone_grid: the LO at $lo Hz is not a multiple of the step $step Hz"
    }
    if {[llength $frequencies] == 0} { error "port::tone_grid: no frequencies asked" }
    set taken [dict create]
    set tones {}
    foreach frequency $frequencies {
        if {![string is double -strict $frequency] || !($frequency > 0)} {
            error "port::tone_grid: '$frequency' is not a positive frequency"
        }
        set centre [expr {round($frequency / $step)}]
        set found ""
        for {set offset 0} {$offset <= $per_lo} {incr offset} {
            foreach index [list [expr {$centre - $offset}] [expr {$centre + $offset}]] {
                if {$index <= 0} { continue }
                set residue [expr {$index % $per_lo}]
                set distance [expr {min($residue, $per_lo - $residue)}]
                if {$distance == 0 || 2 * $distance == $per_lo || [dict exists $taken $distance]} { continue }
                set found $index
                break
            }
            if {$found ne ""} { break }
        }
        if {$found eq ""} { error "port::tone_grid: no free grid point is left near $frequency Hz" }
        dict set taken [expr {min($found % $per_lo, $per_lo - $found % $per_lo)}] 1
        lappend tones [expr {$found * $step}]
    }
    return $tones
}

# Worst reflection in dB over low to high, and the frequency where it lies
proc ::port::worst_db {frequencies reflections low high} {
    if {[llength $frequencies] != [llength $reflections]} {
        error "port::worst_db: [llength $frequencies] frequencies for [llength $reflections] reflections"
    }
    set worst ""
    set at ""
    foreach frequency $frequencies reflection $reflections {
        if {$frequency < $low || $frequency > $high} { continue }
        set level [complex::db20 $reflection]
        if {$worst eq "" || $level > $worst} {
            set worst $level
            set at $frequency
        }
    }
    if {$worst eq ""} { error "port::worst_db: no tone lies in $low to $high Hz" }
    return [list $worst $at]
}
