# ----------------------------------------------------------------------------
# single_stops.tcl  Pulses without exactly one stop1 and stop2
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. .. scripts measure.tcl]

set folder  $env(SIGNOFF_DIR)
set vddd    $env(SIGNOFF_VDDD)
set values  [measure::read_values [file join $folder single_values.txt]]
set table   [measure::read_table [file join $folder single_stops.txt]]
set time    [measure::column $table time]
set first   [measure::value $values first_s]
set spacing [measure::value $values spacing_s]
set pulses  [measure::value $values pulses]
set low     [expr {0.3 * $vddd}]
set high    [expr {0.7 * $vddd}]

# noise at the chain output before the first pulse, ready already high
set chain [measure::difference [measure::column $table v(xbench.xdut.vop)] \
    [measure::column $table v(xbench.xdut.von)]]
set noise [measure::rms $time $chain [measure::value $values quiet_from_s] $first]

set starts {}
for {set index 0} {$index < $pulses} {incr index} {
    lappend starts [expr {$first + $index * $spacing}]
}
foreach name {stop1 stop2 stop3} {
    set edges($name) [measure::edges $time [measure::column $table v($name)] $low $high]
}
set misses [measure::single_stop_misses $edges(stop1) $edges(stop2) $edges(stop3) $starts $spacing]
set ready [measure::edge_times [measure::edges $time [measure::column $table v(ready)] $low $high] rise]
if {[llength $ready] != 1 || [lindex $ready 0] > [measure::value $values quiet_from_s]} {
    error "single_stops: ready did not rise once before the quiet window"
}

puts [format "code = %d" [measure::value $values code]]
puts [format "noise_out_mv = %.3f" [expr {$noise * 1e3}]]
puts "single_stop_misses = $misses"
