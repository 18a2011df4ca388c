#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# rx_comparator_corner.tcl  Comparator corner deck at one corner
# ----------------------------------------------------------------------------
#
# tclsh benches/block/rx_comparator_corner.tcl CORNER, from the project root
# after `make netlists`.

source [file join [file dirname [info script]] corners.tcl]

set corner [lindex $argv 0]
lassign [block_corner $corner] mos res temp vdd

set root   [pwd]
set folder [file join $root build blocks rx_comparator_corner $corner]
file mkdir $folder
file copy -force $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $folder

set header [open [file join $folder corner.inc] w]
puts $header ".lib cornerMOSlv.lib mos_$mos"
puts $header ".lib cornerRES.lib res_$res"
puts $header ".lib cornerCAP.lib cap_$res"
puts $header ".temp $temp"
puts $header ".param vdd=$vdd"
puts $header ".include [file join $root build netlist rx_comparator.spice]"
close $header

cd $folder
catch {
    exec -ignorestderr env PDK=ihp-sg13g2 ngspice -b \
        [file join $root benches block rx_comparator_corner.sp] >& run.log
}
set handle [open run.log]
set text [read $handle]
close $handle
set figures [regexp -all -inline -line {^[a-z_0-9]+ = \S+$} $text]
if {![llength $figures]} {
    puts stderr "no figures, see [file join $folder run.log]"
    exit 1
}
puts [join $figures \n]
