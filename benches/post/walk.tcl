# ----------------------------------------------------------------------------
# walk.tcl  Walk, width and rise order, and overload margin
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. .. scripts measure.tcl]

set folder  $env(SIGNOFF_DIR)
set vddd    $env(SIGNOFF_VDDD)
set values  [measure::read_values [file join $folder walk_values.txt]]
set table   [measure::read_table [file join $folder walk.txt]]
set time    [measure::column $table time]
set first   [measure::value $values first_s]
set spacing [measure::value $values spacing_s]
set pulses  [measure::value $values pulses]
if {$pulses != int($pulses) || $pulses < 2 || $pulses > 13} {
    error "walk: $pulses pulses in the sweep"
}
set pulses [expr {int($pulses)}]
set low     [expr {0.3 * $vddd}]
set high    [expr {0.7 * $vddd}]
foreach name {stop1 stop2 stop3} {
    set edges($name) [measure::edges $time [measure::column $table v($name)] $low $high]
}

# trip current at the chosen code
set ramp [measure::value $values ramp_s]
set rises [measure::edge_times $edges(stop1) rise $ramp $first]
if {[llength $rises] != 1} {
    error "walk: [llength $rises] stop1 edges on the trip ramp, not one"
}
set trip [expr {([lindex $rises 0] - $ramp) * [measure::value $values slope_a_per_s]}]

# Stops of each pulse inside its own slot; stop2 and stop3 must follow stop1.
# Any further stop1 in a slot is a ghost event of that pulse.
set rows {}
set ghosts 0
for {set index 0} {$index < $pulses} {incr index} {
    set amplitude [expr {1.8e-6 * 10 ** (3.0 * $index / ($pulses - 1))}]
    set start [expr {$first + $index * $spacing}]
    set end   [expr {$start + $spacing}]
    set all [measure::edge_times $edges(stop1) rise $start $end]
    incr ghosts [expr {max(0, [llength $all] - 1)}]
    set stop1 [lindex $all 0]
    set stop2 {}
    set stop3 {}
    if {$stop1 ne {}} {
        set stop2 [lindex [measure::edge_times $edges(stop2) rise $stop1 $end] 0]
        set stop3 [lindex [measure::edge_times $edges(stop3) rise $stop1 $end] 0]
        set stop1 [expr {$stop1 - $start}]
    }
    foreach name {stop2 stop3} {
        if {[set $name] ne {}} {
            set $name [expr {[set $name] - $start}]
        }
    }
    lappend rows [list $amplitude $stop1 $stop2 $stop3]
}
lassign [measure::walk_figures $rows] walk width_ok rise_ok

# Least reverse bias on the junctions during the largest pulse
set start [expr {$first + ($pulses - 1) * $spacing}]
set end   [expr {$start + $spacing}]
set vssa  [measure::column $table v(xbench.vssa)]
set vdda  [measure::column $table v(xbench.vdda)]
set margin {}
foreach node {xbench.inp xbench.inn xbench.xdut.xcore.tp xbench.xdut.xcore.tn
        xbench.xdut.xcore.xtia_xa xbench.xdut.xcore.xtia_xb xbench.xdut.xcore.o1p
        xbench.xdut.xcore.o1n xbench.xdut.xcore.xpa1_s xbench.xdut.xcore.xpa2_s
        xbench.xdut.vop xbench.xdut.von} {
    set bias [measure::difference [measure::column $table v($node)] $vssa]
    set least [measure::extreme $time $bias $start $end min]
    if {$margin eq {} || $least < $margin} {
        set margin $least
    }
}
foreach node {xbench.xdut.xcore.tp xbench.xdut.xcore.tn xbench.xdut.xcore.xtia_sa xbench.xdut.xcore.xtia_sb} {
    set bias [measure::difference $vdda [measure::column $table v($node)]]
    set least [measure::extreme $time $bias $start $end min]
    if {$least < $margin} {
        set margin $least
    }
}

puts [format "code = %d" [measure::value $values code]]
puts [format "trip_ua = %.4f" [expr {$trip * 1e6}]]
puts [format "stop1_walk_ns = %.4f" [expr {$walk * 1e9}]]
puts "width_monotonic = $width_ok"
puts "rise_monotonic = $rise_ok"
puts [format "overload_margin_mv = %.1f" [expr {$margin * 1e3}]]
puts "ghost_stops = $ghosts"
puts [format "stop1_delay_2x_ns = %.4f" [expr {[lindex $rows 0 1] * 1e9}]]

# per pulse, for the datasheet's compensation tables
set index 0
foreach row $rows {
    lassign $row amplitude stop1 stop2 stop3
    puts [format "stop1_p%02d_ns = %.4f" $index [expr {$stop1 * 1e9}]]
    if {$stop2 ne {}} {
        puts [format "width_p%02d_ns = %.4f" $index [expr {($stop2 - $stop1) * 1e9}]]
    }
    if {$stop3 ne {}} {
        puts [format "rise_p%02d_ns = %.4f" $index [expr {($stop3 - $stop1) * 1e9}]]
    }
    incr index
}
puts [format "stop1_delay_2000x_ns = %.4f" [expr {[lindex $rows end 1] * 1e9}]]
