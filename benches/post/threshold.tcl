# ----------------------------------------------------------------------------
# threshold.tcl  Lower threshold at code 9
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. .. scripts measure.tcl]

set folder $env(SIGNOFF_DIR)
set level [expr {$env(SIGNOFF_VDDD) / 2.0}]

# The threshold is the mean of the two trips, the hysteresis their difference.
# One table holds the path up and back down.
set table [file join $folder threshold_9.txt]
set up    [measure::sweep_trip $table up $level]
set down  [measure::sweep_trip $table down $level]

puts [format "vth_error_mv = %.3f" [expr {($up + $down) * 500.0 - 9 * 3.016}]]
puts [format "hysteresis_mv = %.3f" [expr {($up - $down) * 1e3}]]
