# Stock OpenROAD flow of the calibration logic, to GDS: tclsh flow/flow.tcl ?work folder?

set flow_dir [file dirname [file normalize [info script]]]
set project_dir [file dirname $flow_dir]
if {$argc > 1} {
    puts stderr "usage: tclsh flow/flow.tcl ?work folder?"
    exit 2
}
set work [file normalize [expr {$argc ? [lindex $argv 0] : [file join $project_dir build flow]}]]

if {![info exists env(FLOW_HOME)] || ![file exists [file join $env(FLOW_HOME) Makefile]]} {
    puts stderr "flow: FLOW_HOME does not hold the OpenROAD flow"
    exit 1
}

# The folder is emptied first, so it must be one of the project's build folders
# or the bench's own run folder.
proc inside {path folder} {
    set folder [file normalize $folder]
    return [expr {[string first $folder/ $path/] == 0 && $path ne $folder}]
}
set allowed [inside $work [file join $project_dir build]]
if {[info exists env(SIGNOFF_DIR)] && [inside $work $env(SIGNOFF_DIR)]} {
    set allowed 1
}
if {!$allowed || [inside $work $env(FLOW_HOME)]} {
    puts stderr "flow: the work folder $work lies outside build/ and the bench's run folder"
    exit 1
}

# Start afresh, so that no result of an earlier run is read.
file delete -force $work
file mkdir $work

# Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long.
set env(TMPDIR) /tmp
if {![info exists env(TERM)] || $env(TERM) in {"" dumb}} {
    set env(TERM) xterm
}
set cores 2
if {[info exists env(NUM_CORES)]} {
    set cores $env(NUM_CORES)
}

# The stock flow's makefile runs its steps one after another, so a parent
# make's -j must not reach it through the environment.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain env($name)
}

set log [file join $work flow.log]
set command [list make -C $work -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $flow_dir config.mk] WORK_HOME=$work NUM_CORES=$cores finish]
puts "flow: [join $command] > $log"
set start [clock milliseconds]
if {[catch {exec {*}$command >& $log < /dev/null} problem]} {
    puts stderr "flow: make failed ($problem), last lines of $log:"
    set channel [open $log]
    set lines [split [read $channel] \n]
    close $channel
    puts stderr [join [lrange $lines end-40 end] \n]
    exit 1
}
puts [format "flow: finished in %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
