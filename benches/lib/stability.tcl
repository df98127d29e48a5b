# Edwards-Sinsky stability factor of a two-port, in ngspice after an sp run

package require Tcl 8.6
package provide inabsorb::stability 1.0
package require inabsorb::meas 1.0

namespace eval ::stability {
    namespace export mu_lines
}

# Control lines that set mu from the S-parameters of the sp plot and measure its
# least value from f_lo to f_hi as name. The two-port is unconditionally stable
# when mu > 1.
# mu = (1 - |S11|^2) / (|S22 - delta conj(S11)| + |S12 S21|), delta = S11 S22 - S12 S21
proc ::stability::mu_lines {name f_lo f_hi} {
    meas::check_name stability::mu_lines $name
    foreach value [list $f_lo $f_hi] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "stability::mu_lines: '$value' is not a frequency"
        }
    }
    if {$f_lo >= $f_hi} {
        error "stability::mu_lines: band $f_lo to $f_hi is empty or reversed"
    }
    return [join [list \
        "let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1" \
        "let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - delta * conj(s_1_1)) + mag(s_1_2 * s_2_1))" \
        "meas sp $name min mu from=$f_lo to=$f_hi"] \n]
}
