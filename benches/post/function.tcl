# ----------------------------------------------------------------------------
# function.tcl  Stop order after wake-up
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. .. scripts measure.tcl]

set folder $env(SIGNOFF_DIR)
set values [measure::read_values [file join $folder function_values.txt]]
set vddd  $env(SIGNOFF_VDDD)
set pulse [measure::value $values pulse_s]
set table [measure::read_table [file join $folder function.txt]]
set time  [measure::column $table time]
set low   [expr {0.3 * $vddd}]
set high  [expr {0.7 * $vddd}]
foreach name {stop1 stop2 stop3 ready} {
    set edges($name) [measure::edges $time [measure::column $table v($name)] $low $high]
}

# ready must rise once, before the pulse, and stay up
set ready_rise [measure::edge_times $edges(ready) rise]
set ready_ok [expr {[llength $ready_rise] == 1 && [lindex $ready_rise 0] < $pulse
    && [llength [measure::edge_times $edges(ready) fall]] == 0}]
set order_ok [measure::stops_in_order $edges(stop1) $edges(stop2) $edges(stop3) 0]

puts "stops_ok = [expr {$ready_ok && $order_ok}]"
if {[llength $ready_rise] == 1} {
    set release [measure::value $values release_s]
    puts [format "wake_ns = %.2f" [expr {([lindex $ready_rise 0] - $release) * 1e9}]]
}
set stop1 [measure::edge_times $edges(stop1) rise $pulse]
if {[llength $stop1] >= 1} {
    puts [format "stop1_delay_ns = %.3f" [expr {([lindex $stop1 0] - $pulse) * 1e9}]]
}
