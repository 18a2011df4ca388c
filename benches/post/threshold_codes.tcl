# ----------------------------------------------------------------------------
# threshold_codes.tcl  Trip points across the DAC span
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. .. scripts measure.tcl]

set folder $env(SIGNOFF_DIR)
set level [expr {$env(SIGNOFF_VDDD) / 2.0}]

# A code that does not trip once each way fails the run
set previous {}
set rising 1
foreach code {0 9 30 63} {
    set up   [measure::sweep_trip [file join $folder threshold_${code}.txt] up $level]
    set down [measure::sweep_trip [file join $folder threshold_${code}.txt] down $level]
    set trip [expr {($up + $down) * 500.0}]
    puts [format "trip_code%d_mv = %.3f" $code $trip]
    puts [format "hysteresis_code%d_mv = %.3f" $code [expr {($up - $down) * 1e3}]]
    if {$previous ne {} && $trip <= $previous} {
        set rising 0
    }
    set previous $trip
}
puts "codes_ok = $rising"
