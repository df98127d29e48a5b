# Builds that each simulating make target runs first, read from make -n -B

source [file join [file dirname [file normalize [info script]]] support.tcl]

# A parent make's flags would reach this one through the environment.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain env($name)
}

set recipes {
    layout {^magic\s.*\slayout/core\.tcl\M}
    model {^openvaf\s+model/inabsorb\.va\M}
    rtl {^iverilog\s.*\s-o\s+build/rtl/sar_cal\.vvp\M}
    extract {^signoff\s+extract\s+-D\s+pex=\s+signoff/core\.toml\s+core\M}
    pex {^tclsh\s+layout/pex\.tcl\s+core\M}
    flow {^tclsh\s+flow/flow\.tcl\s*$}
    gates {^tclsh\s+flow/gates\.tcl\s+build/flow/\S*/6_final\.v\s+build/macro/sar_cal_gates\.sp\s*$}
}

# Builds that the target needs and make would not run
proc missing_builds {target needs} {
    set plan [exec make -n -B -C $::project_root $target]
    set missing {}
    foreach build $needs {
        if {![regexp -line [dict get $::recipes $build] $plan]} {
            lappend missing $build
        }
    }
    return $missing
}

set number 0
foreach {target needs} {
    chain {layout extract pex model rtl}
    logic {model}
    flow {model flow}
    unit {rtl layout extract pex}
    signoff {layout extract pex model rtl}
    test {layout extract pex model rtl}
    record-driver-load {layout extract pex model rtl}
    record-mismatch {layout extract pex model rtl}
    record-drift {layout extract pex model rtl}
    record-range {layout extract pex model rtl}
    record-calibration-card {layout extract pex model rtl}
    record-model {layout extract pex model rtl}
    record-replica {layout extract pex}
    record-cost {layout extract pex model rtl}
    record-clock {layout extract pex model rtl}
    record-views {model rtl}
    record-p1db {layout extract pex model rtl}
    record-im3 {layout extract pex model rtl}
    record-im3-trace {layout extract pex model rtl}
    record-track {layout extract pex model rtl}
    logic-gds {flow}
    logic-gates {flow gates}
} {
    test make-1.[incr number] "make $target first builds [join $needs {, }]" -body {
        missing_builds $target $needs
    } -result {}
}

test make-2.1 {a build dropped from a target is reported} -body {
    missing_builds sweep {layout model rtl}
} -result {layout model rtl}

finish
