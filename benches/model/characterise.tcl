# ----------------------------------------------------------------------------
# characterise.tcl  Model parameters from block runs, then model against walk
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] fit.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDDD} {
    if {![info exists env($name)]} {
        fail "$name is not set; run this bench through signoff"
    }
}

set root     [pwd]
set folder   $env(SIGNOFF_DIR)
set header   $env(SIGNOFF_HEADER)
set netlist  $env(SIGNOFF_NETLIST)
set vddd     $env(SIGNOFF_VDDD)
set kit      [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set stdcells [file join $kit ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set low      [expr {0.3 * $vddd}]
set high     [expr {0.7 * $vddd}]
set step     5e-12

set amplitudes {}
for {set index 0} {$index < 13} {incr index} {
    lappend amplitudes [expr {1.8e-6 * 10 ** ($index / 4.0)}]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# One deck in its own folder; ngspice finds the run's start-up file through
# the environment that signoff set.
proc simulate {name deck {overrides {}}} {
    global root folder header netlist stdcells
    set run [file join $folder $name]
    file mkdir $run
    fit::write_text [file join $run deck.sp] \
        [fit::prepare_deck [file join $root $deck] $run $root $header $netlist $stdcells $overrides]
    set started [clock seconds]
    if {[catch {exec -ignorestderr sh -c "cd '$run' && ngspice -b -o run.log deck.sp" </dev/null} message]} {
        fail "$name: ngspice failed ($message), see $run/run.log"
    }
    set log [fit::read_text [file join $run run.log]]
    if {[regexp -line {^(Error|.*fatal).*$} $log line]} {
        fail "$name: $line"
    }
    puts stderr "model: $name took [expr {[clock seconds] - $started}] s"
    return $run
}

# A bench post script on a run folder, as signoff calls it
proc post {run script} {
    global env root vddd
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $run
    set code [catch {exec -ignorestderr tclsh [file join $root $script]} output]
    array set env $saved
    if {$code} {
        fail "$script: $output"
    }
    return [fit::figures $output]
}

# ----------------------------------------------------------------------------
# Transistors: the walk bench at four of its amplitudes
# ----------------------------------------------------------------------------

# The walk bench's code search, then one pulse a decade from 1.8 uA to
# 1.8 mA, which are pulses 0, 4, 8 and 12 of the full sweep. The two ends
# set the walk and the middle two check the curve.
set checks {0 4 8 12}
set walk_run [simulate walk benches/walk.sp [dict create pulses [llength $checks]]]
set walk [post $walk_run benches/post/walk.tcl]
set code [expr {int([fit::figure $walk code])}]

# ----------------------------------------------------------------------------
# Blocks: trips and DAC outputs, then the chain's pulse responses
# ----------------------------------------------------------------------------

set trip_run [simulate trip benches/model/trip.sp [dict create code $code upper 30]]
set trip [measure::read_table [file join $trip_run trip.txt] sweep]
lassign [fit::path_trips [measure::column $trip v(vd)] [measure::column $trip v(outl)] [expr {$vddd / 2.0}]] \
    up down

# DAC outputs at the first point, far below both trips
set levels [dict create]
foreach name {thl_p thl_n thu_p thu_n} node {thlp thln thup thun} {
    dict set levels $name [lindex [measure::column $trip v($node)] 0]
}
set pulse_run [simulate chain_pulses benches/model/chain_pulses.sp $levels]
set values [measure::read_values [file join $pulse_run chain_pulses_values.txt]]
set table  [measure::read_table [file join $pulse_run chain_pulses.txt]]
set first   [measure::value $values first_s]
set spacing [measure::value $values spacing_s]
set time    [measure::column $table time]
set output  [measure::difference [measure::column $table v(vop)] [measure::column $table v(von)]]

# The offset loop holds what it left; levels are taken from that baseline.
set baseline [measure::average $time $output [expr {$first - 3e-9}] [expr {$first - 0.2e-9}]]
set rising   [expr {$up - $baseline}]
set falling  [expr {$down - $baseline}]
set middle   [expr {($rising + $falling) / 2.0}]
set upper    [expr {30 * $middle / $code + ($up - $down) / 2.0}]

set events {}
set upper_on {}
for {set index 0} {$index < 13} {incr index} {
    set start [expr {$first + $index * $spacing}]
    set end   [expr {$start + $spacing}]
    lappend events [fit::slot_events $time $output [measure::column $table v(compl)] \
        $start $end $up $down $low $high]
    set upper_edges [measure::edges $time [measure::column $table v(compu)] $low $high]
    set on [lindex [measure::edge_times $upper_edges rise $start $end] 0]
    lappend upper_on [expr {$on eq {} ? {} : $on - $start}]
}
set peak 0.0
foreach event $events {
    set peak [expr {max($peak, [dict get $event peak] - $baseline)}]
}

# stop path delays on the first pulse
set from [expr {$first - 1e-9}]
lassign [fit::edge_delays $time [measure::column $table v(compl)] [measure::column $table v(compl_d)] $from $low $high] \
    delay_cell
lassign [fit::edge_delays $time [measure::column $table v(compl_d)] [measure::column $table v(stop1)] $from $low $high] \
    gate

# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

# Pole pair on the two smallest pulses, which stay linear; coarse, then fine.
# It is fitted to the pulse shape rather than to the -3 dB bandwidth, so it
# also carries the delay of the chain's higher poles and comes out slower.
set small {}
foreach index {0 1} {
    lappend small [fit::resample $time $output [expr {$first + $index * $spacing}] $step 1200 $baseline]
}
set coarse [fit::chain $small [lrange $amplitudes 0 1] $step \
    [fit::log_grid 150e6 900e6 25] [fit::log_grid 0.3 1.2 15]]
lassign $coarse - bandwidth damping
set chain_fit [fit::chain $small [lrange $amplitudes 0 1] $step \
    [fit::log_grid [expr {0.93 * $bandwidth}] [expr {1.07 * $bandwidth}] 15] \
    [fit::log_grid [expr {0.92 * $damping}] [expr {1.08 * $damping}] 15]]
lassign $chain_fit transimpedance bandwidth damping chain_rms
set chain [dict create transimpedance $transimpedance bandwidth $bandwidth damping $damping \
    limit $peak overload 1.0 recovery 0.0]

# comparator speed and delay on the rising edges of every pulse
set waves {}
foreach amplitude $amplitudes {
    lappend waves [fit::chain_wave $chain $amplitude 4e-9 $step]
}
set swing [expr {$vddd / 2.0}]
set targets [lmap event $events {dict get $event on}]
lassign [fit::comparator $waves $step $swing $rising $falling $targets rise [fit::log_grid 1e9 200e9 60]] \
    gbw comparator_delay comparator_rms

# upper comparator skew, same speed
set skews {}
foreach amplitude $amplitudes on $upper_on wave $waves {
    if {$on eq {}} continue
    set at [lindex [fit::decisions $wave $step $gbw $swing $upper [expr {$upper - ($up - $down)}]] 0]
    if {$at ne {}} {
        lappend skews [expr {$on - $at - $comparator_delay}]
    }
}
lassign [fit::mean_rms $skews] upper_skew

# Overload terms on the falling edges. The hold can only lengthen a pulse,
# so a best fit at the top of the current grid means no hold at all.
set targets [lmap event $events {dict get $event off}]
lassign [fit::overload $chain $amplitudes 12e-9 $step $gbw $swing $rising $falling $comparator_delay \
    $targets [fit::log_grid 3e-6 30e-3 17] [fit::log_grid 0.02e-9 2e-9 21]] \
    overload recovery overload_rms

# ----------------------------------------------------------------------------
# Model sweep with the fitted parameters
# ----------------------------------------------------------------------------

set parameters [list \
    transimpedance   $transimpedance \
    chain_bandwidth  $bandwidth \
    chain_damping    $damping \
    output_limit     $peak \
    overload_current $overload \
    recovery_time    $recovery \
    threshold_step   [expr {$middle / $code}] \
    hysteresis       [expr {$up - $down}] \
    comparator_gbw   $gbw \
    comparator_swing $swing \
    comparator_delay $comparator_delay \
    upper_skew       $upper_skew \
    delay_cell_delay $delay_cell \
    gate_delay       $gate]

set model_run [file join $folder model]
file mkdir $model_run
set lines {}
foreach {name value} $parameters {
    lappend lines [format "    .%-17s (%.6g)" $name $value]
}
fit::write_text [file join $model_run model_parameters.svh] "[join $lines ,\n]\n"
fit::write_text [file join $model_run model_values.txt] "code = $code\n"

if {[catch {
    exec -ignorestderr iverilog -g2012 -Wall -I $model_run -o [file join $model_run sweep.vvp] \
        [file join $root rtl rx_sequencer.sv] [file join $root rtl rx_model.sv] \
        [file join $root benches model model_sweep_tb.sv]
    set sweep [exec -ignorestderr vvp -n [file join $model_run sweep.vvp] +thl=$code +count=13]
} message]} {
    fail "model sweep: $message"
}
fit::write_text [file join $model_run sweep.txt] $sweep
set model_rows [fit::sweep_rows $sweep]

# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------

# The row figure is the largest difference of stop1 delay between the model
# and the transistors at the four amplitudes that both run. It bounds the
# error of the walk between the ends of the sweep to twice itself, where the
# difference of the two walk figures would miss a wrong curve with right
# ends. That difference is printed beside it, over the same four amplitudes.

if {[llength $model_rows] != 13} {
    fail "model sweep gave [llength $model_rows] pulses, not 13"
}
set model_delays {}
set transistor_delays {}
set checked_rows {}
set walk_index 0
foreach sweep_index $checks {
    set row [lindex $model_rows $sweep_index]
    set name [format "stop1_p%02d_ns" $walk_index]
    lappend transistor_delays [list [lindex $amplitudes $sweep_index] [expr {[fit::figure $walk $name] * 1e-9}]]
    lappend model_delays [lrange $row 0 1]
    lappend checked_rows $row
    incr walk_index
}
lassign [fit::largest_difference $model_delays $transistor_delays] error error_at
lassign [measure::walk_figures $checked_rows] model_walk
lassign [measure::walk_figures $model_rows] - width_ok rise_ok
set transistor_walk [expr {[fit::figure $walk stop1_walk_ns] * 1e-9}]

puts [format "code = %d" $code]
puts [format "walk_error_ps = %.1f" [expr {$error * 1e12}]]
puts [format "walk_error_amplitude_ua = %.4g" [expr {$error_at * 1e6}]]
puts [format "walk_difference_ps = %.1f" [expr {($model_walk - $transistor_walk) * 1e12}]]
puts [format "stop1_walk_transistors_ns = %.4f" [expr {$transistor_walk * 1e9}]]
puts [format "stop1_walk_model_ns = %.4f" [expr {$model_walk * 1e9}]]
puts "width_monotonic_model = $width_ok"
puts "rise_monotonic_model = $rise_ok"
puts "ghost_stops_model = [fit::sweep_ghosts $sweep]"
set index 0
foreach row $model_rows {
    lassign $row amplitude stop1 stop2 stop3
    puts [format "stop1_p%02d_model_ns = %.4f" $index [expr {$stop1 * 1e9}]]
    puts [format "width_p%02d_model_ns = %.4f" $index [expr {($stop2 - $stop1) * 1e9}]]
    if {$stop3 ne {}} {
        puts [format "rise_p%02d_model_ns = %.4f" $index [expr {($stop3 - $stop1) * 1e9}]]
    }
    incr index
}

# fitted parameters and their residuals, from the block runs
puts [format "fit_transimpedance_kohm = %.3f" [expr {$transimpedance / 1e3}]]
puts [format "fit_chain_bandwidth_mhz = %.1f" [expr {$bandwidth / 1e6}]]
puts [format "fit_chain_damping = %.4f" $damping]
puts [format "fit_chain_rms_mv = %.3f" [expr {$chain_rms * 1e3}]]
puts [format "fit_output_limit_v = %.4f" $peak]
puts [format "fit_threshold_step_mv = %.4f" [expr {$middle / $code * 1e3}]]
puts [format "fit_hysteresis_mv = %.3f" [expr {($up - $down) * 1e3}]]
puts [format "fit_comparator_gbw_ghz = %.3f" [expr {$gbw / 1e9}]]
puts [format "fit_comparator_delay_ns = %.4f" [expr {$comparator_delay * 1e9}]]
puts [format "fit_comparator_rms_ps = %.1f" [expr {$comparator_rms * 1e12}]]
puts [format "fit_upper_skew_ps = %.1f" [expr {$upper_skew * 1e12}]]
puts [format "fit_overload_current_ua = %.3f" [expr {$overload * 1e6}]]
puts [format "fit_recovery_time_ns = %.4f" [expr {$recovery * 1e9}]]
puts [format "fit_overload_rms_ps = %.1f" [expr {$overload_rms * 1e12}]]
puts [format "fit_delay_cell_ns = %.4f" [expr {$delay_cell * 1e9}]]
puts [format "fit_gate_delay_ns = %.4f" [expr {$gate * 1e9}]]
