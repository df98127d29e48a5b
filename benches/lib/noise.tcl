# Noise figure in ngspice from the input-referred noise density of a .noise run

package require Tcl 8.6
package provide inabsorb::noise 1.0
package require inabsorb::meas 1.0

namespace eval ::noise {
    namespace export nf_lines at_lines
    variable boltzmann 1.380649e-23
    variable t_reference 290.0
}

# Control lines for the noise plot that set nf_db, the noise figure in dB, and
# source_share_pct, the source's share of the output noise in percent.
# The bench must hold its source resistor at 290 K and its load noiseless,
# so that inoise^2 over the source's own 4kTR is the standard noise factor.
proc ::noise::nf_lines {r_source} {
    variable boltzmann
    variable t_reference
    if {![string is double -strict $r_source] || !($r_source > 0.0)} {
        error "noise::nf_lines: r_source is '$r_source', must be a positive number"
    }
    return [join [list \
        "let nf_db = 10 * log10(inoise_spectrum^2 / (4 * $boltzmann * $t_reference * $r_source))" \
        "let source_share_pct = 100 / 10^(nf_db / 10)"] \n]
}

# Control lines that measure vectors of a noise plot at frequency f, each as
# {name vector} of measures. meas reads only tran, ac, dc and sp plots, so the
# vectors are first carried into an AC run of the same sweep.
proc ::noise::at_lines {plot sweep measures f} {
    if {![string is double -strict $f] || !($f > 0)} {
        error "noise::at_lines: '$f' is not a frequency"
    }
    if {[llength $measures] == 0} {
        error "noise::at_lines: no measures asked for"
    }
    set lines [list "ac $sweep"]
    foreach measure $measures {
        if {[llength $measure] != 2} {
            error "noise::at_lines: '$measure' is not a name and a vector"
        }
        lassign $measure name vector
        meas::check_name noise::at_lines $name
        meas::check_name noise::at_lines $vector
        lappend lines "let $vector = $plot.$vector" "meas ac $name find $vector at=$f"
    }
    return [join $lines \n]
}
