#!/usr/bin/env tclsh
# gm/Id, fT, gate capacitance and current density of the pair's finger at L = 0.13 um
# Run from the project root: tclsh records/device_sweep.tcl [folder]

set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]/ihp-sg13g2
set models $pdk/libs.tech/ngspice/models
set folder [expr {$argc > 0 ? [lindex $argv 0] : "build/device_sweep"}]
file mkdir $folder

set spiceinit [open $folder/.spiceinit w]
puts $spiceinit "set num_threads=1"
foreach osdi {psp103 psp103_nqs r3_cmc} {
    puts $spiceinit "osdi $pdk/libs.tech/ngspice/osdi/$osdi.osdi"
}
close $spiceinit

# One 2 um finger, as the extraction gives every finger of the drawn pair.
# Cgg is Im(Yg)/w at 1 GHz with the drain grounded for AC, and fT is |h21|
# times frequency at 8 GHz, so the RF card's gate network and charge are in both.
set corners {tt tt 27 ss_hot ss 105 ss_cold ss -40 ff_cold ff -40}
set probe "@n.xm1.nsg13_lv_nmos"
set gates {0.65 0.70 0.75 0.80}
set width 2e-6

puts [format "%-8s %6s %6s %7s %8s %10s %9s %7s" corner rfmode vgs gm/id fT_GHz id_uA/um cgg_fF/um vdsat]
foreach {corner process temp} $corners {
    foreach rfmode {0 1} {
        set name ${corner}_rf$rfmode
        set control ""
        foreach vgs $gates {
            append control "alter vg dc = $vgs\nop\n"
            append control "let id = $probe\[ids\]\nlet gm = $probe\[gm\]\nlet vdsat = $probe\[vdss\]\n"
            append control "echo dc $vgs \$&id \$&gm \$&vdsat\n"
            append control "ac lin 8 1e9 8e9\n"
            append control "let yg = -vg#branch\nlet yd = -vd#branch\n"
            append control "let cgg = imag(yg\[0\]) / (2 * pi * 1e9)\n"
            append control "let ft = 8e9 * mag(yd\[7\] / yg\[7\])\n"
            append control "echo ac $vgs \$&cgg \$&ft\n"
        }
        set deck [open $folder/$name.sp w]
        puts $deck "device sweep $name
.lib $models/cornerMOSlv.lib mos_$process
.temp $temp
Vd d 0 0.45
Vg g 0 dc 0.7 ac 1
XM1 d g 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=$rfmode
.control
$control.endc
.end"
        close $deck
        if {[catch {exec sh -c "cd $folder && ngspice -b $name.sp" 2>@1} log]} {
            error "device sweep: ngspice failed on $name: $log"
        }
        set rows 0
        foreach line [split $log \n] {
            if {[regexp {^dc (\S+) (\S+) (\S+) (\S+)$} $line -> vgs id gm vdsat]} {
                set dc($vgs) [list $id $gm $vdsat]
            } elseif {[regexp {^ac (\S+) (\S+) (\S+)$} $line -> vgs cgg ft]} {
                if {![info exists dc($vgs)]} { error "device sweep: no operating point before AC at $vgs V in $name" }
                lassign $dc($vgs) id gm vdsat
                puts [format "%-8s %6d %6.2f %7.2f %8.1f %10.1f %9.3f %7.3f" $corner $rfmode $vgs \
                    [expr {$gm / $id}] [expr {$ft / 1e9}] [expr {$id / $width}] \
                    [expr {$cgg / $width * 1e9}] $vdsat]
                incr rows
            }
        }
        unset -nocomplain dc
        if {$rows != [llength $gates]} { error "device sweep: $rows rows in $name, expected [llength $gates]" }
    }
}
