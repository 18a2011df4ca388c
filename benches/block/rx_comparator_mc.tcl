#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# rx_comparator_mc.tcl  Comparator offset over mismatch samples
# ----------------------------------------------------------------------------
#
# tclsh benches/block/rx_comparator_mc.tcl CORNER SAMPLES ?INSTANCE ...?
#
# Run from the project root after `make netlists`. With instance names
# (glob patterns, XM1* for the input pairs) only those devices mismatch,
# which gives one share of the offset.

lassign $argv corner samples
set only [lrange $argv 2 end]
if {$samples eq ""} {
    puts stderr "usage: rx_comparator_mc.tcl CORNER SAMPLES ?INSTANCE ...?"
    exit 2
}

source [file join [file dirname [info script]] corners.tcl]
lassign [block_corner $corner] mos res temp vdd

set root   [pwd]
set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
set tag    [expr {[llength $only] ? [join $only _] : "all"}]
set tag    [string map {* x} $tag]
set folder [file join $root build blocks rx_comparator_mc $corner $tag]
file mkdir $folder
file copy -force $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $folder

# ----------------------------------------------------------------------------
# Netlist with mismatch on the chosen devices only
# ----------------------------------------------------------------------------

set source [open [file join $root build netlist rx_comparator.spice]]
set lines  {}
foreach line [split [read $source] \n] {
    set name [lindex $line 0]
    if {[llength $only] && [string match X* $name] && ![string match XC* $name]} {
        set keep 0
        foreach pattern $only {
            if {[string match $pattern $name]} { set keep 1 }
        }
        if {!$keep} { append line " mm_ok=0" }
    }
    lappend lines $line
}
close $source
set netlist [open [file join $folder rx_comparator.spice] w]
puts $netlist [join $lines \n]
close $netlist

# ----------------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------------

set errors {}
set hysteresis {}
for {set seed 1} {$seed <= $samples} {incr seed} {
    set header [open [file join $folder sample.inc] w]
    puts $header ".lib cornerMOSlv.lib mos_${mos}_mismatch"
    puts $header ".lib cornerRES.lib res_${res}_mismatch"
    puts $header ".lib cornerCAP.lib cap_${res}_mismatch"
    puts $header ".option seed=$seed"
    puts $header ".temp $temp"
    puts $header ".param vdd=$vdd"
    puts $header ".include rx_comparator.spice"
    close $header

    set log [file join $folder sample_$seed.log]
    cd $folder
    catch {
        exec -ignorestderr env PDK=ihp-sg13g2 ngspice -b \
            [file join $root benches block rx_comparator_mc.sp] >& $log
    }
    cd $root
    set text [read [set handle [open $log]]]
    close $handle
    if {![regexp -line {^vth_error_mv = (\S+)} $text -> error] ||
        ![regexp -line {^hysteresis_mv = (\S+)} $text -> hyst]} {
        puts stderr "sample $seed failed, see $log"
        exit 1
    }
    lappend errors $error
    lappend hysteresis $hyst
    puts [format "sample %2d  error %7.3f mV  hysteresis %6.2f mV" $seed $error $hyst]
}

# ----------------------------------------------------------------------------
# Sample statistics
# ----------------------------------------------------------------------------

set count [llength $errors]
set mean  [expr {[tcl::mathop::+ {*}$errors] / $count}]
set sum   0.0
foreach error $errors { set sum [expr {$sum + ($error - $mean) ** 2}] }
set sigma [expr {sqrt($sum / ($count - 1))}]
puts [format "offset_mean_mv = %.3f" $mean]
puts [format "offset_sigma_mv = %.3f" $sigma]
puts [format "hysteresis_min_mv = %.2f" [tcl::mathfunc::min {*}$hysteresis]]
puts [format "hysteresis_max_mv = %.2f" [tcl::mathfunc::max {*}$hysteresis]]
