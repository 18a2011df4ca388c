# ----------------------------------------------------------------------------
# post.test  Known answers for the bench post scripts
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]

set posts [file normalize [file join [file dirname [info script]] .. benches post]]

# A run folder with the given files, and the post script's output in it
proc run_post {script files {vddd 1.2} {arguments {}}} {
    set folder [makeDirectory run_[incr ::runs]]
    dict for {name text} $files {
        set handle [open [file join $folder $name] w]
        puts -nonewline $handle $text
        close $handle
    }
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDDD) $vddd
    exec tclsh [file join $::posts $script] {*}$arguments 2>@1
}
set runs 0

# Logic waveform as a table: each edge takes 20 ps
proc logic {names events stop {initial {}}} {
    # events: list of {time column level}
    set columns [llength $names]
    set state [expr {$initial eq {} ? [lrepeat $columns 0.0] : $initial}]
    set rows {}
    set times {}
    foreach event [lsort -real -index 0 $events] {
        lassign $event at column level
        lappend rows [list $at {*}$state]
        lset state $column $level
        lappend rows [list [expr {$at + 20e-12}] {*}$state]
    }
    lappend rows [list $stop {*}$state]
    set text "time [join [lmap name $names {string cat v( $name )}] { }]\n"
    set start [list 0.0 {*}[expr {$initial eq {} ? [lrepeat $columns 0.0] : $initial}]]
    foreach row [concat [list $start] $rows] {
        append text [join $row " "] \n
    }
    return $text
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# ----------------------------------------------------------------------------
# function
# ----------------------------------------------------------------------------

# columns 0 stop1, 1 stop2, 2 stop3, 3 ready; stop2 rests high
proc function_case {order} {
    set events {{100e-9 3 1.2}}
    lassign $order first second third
    lappend events [list [expr {$first}] 0 1.2] [list [expr {$first + 5e-9}] 0 0.0]
    lappend events [list [expr {$first + 0.05e-9}] 1 0.0] [list $second 1 1.2]
    lappend events [list $third 2 1.2] [list [expr {$third + 1e-9}] 2 0.0]
    logic {stop1 stop2 stop3 ready} $events 300e-9 {0.0 1.2 0.0 0.0}
}

test function-1 {stops in the order stop1, stop3, stop2 pass} -body {
    set output [run_post function.tcl [dict create function.txt [function_case {201e-9 206.5e-9 202e-9}] \
        function_values.txt "pulse_s = 200e-9\nrelease_s = 30e-9\n"]]
    list [figure $output stops_ok] [figure $output wake_ns] [figure $output stop1_delay_ns]
} -result {1 70.01 1.010}

test function-2 {stop2 before stop3 fails} -body {
    set output [run_post function.tcl [dict create function.txt [function_case {201e-9 202e-9 204e-9}] \
        function_values.txt "pulse_s = 200e-9\nrelease_s = 30e-9\n"]]
    figure $output stops_ok
} -result 0

test function-3 {a missing table fails} -body {
    run_post function.tcl [dict create function_values.txt "pulse_s = 200e-9\n"]
} -returnCodes error -match glob -result {*missing*}

# ----------------------------------------------------------------------------
# bounce
# ----------------------------------------------------------------------------

proc bounce_case {edges} {
    set events {{200e-9 3 1.2}}
    foreach at $edges {
        lappend events [list $at 0 1.2] [list [expr {$at + 2e-9}] 0 0.0]
    }
    set table [logic {stop1 stop2 stop3 ready} $events 1.3e-6 {0.0 1.2 0.0 0.0}]
    # chain output: a constant 4 mV between vop and von
    set lines [split [string trim $table] \n]
    set text "[lindex $lines 0] v(xbench.xdut.vop) v(xbench.xdut.von)\n"
    foreach line [lrange $lines 1 end] {
        append text "$line 0.904 0.9\n"
    }
    return $text
}

test bounce-1 {edges inside the window count, before ready they do not} -body {
    set output [run_post bounce.tcl [dict create bounce.txt [bounce_case {100e-9 400e-9 900e-9}] \
        bounce_values.txt "window_s = 1e-6\n"]]
    list [figure $output false_stops] [figure $output peak_chain_mv]
} -result {4 4.00}

test bounce-2 {a run shorter than the window fails} -body {
    run_post bounce.tcl [dict create bounce.txt [bounce_case {}] bounce_values.txt "window_s = 2e-6\n"]
} -returnCodes error -match glob -result {*ends before*}

test bounce-3 {two tables add up} -body {
    set output [run_post bounce.tcl [dict create high.txt [bounce_case {300e-9}] low.txt [bounce_case {}] \
        bounce_values.txt "window_s = 1e-6\n"] 1.2 {high.txt low.txt}]
    figure $output false_stops
} -result 2

# ----------------------------------------------------------------------------
# supply
# ----------------------------------------------------------------------------

proc supply_case {fall} {
    set text "time v(ready) ia id\n"
    foreach {at ready analog digital} [list 0 0 1e-6 0 280e-9 0 13e-3 1e-3 290e-9 1.2 13e-3 1e-3 \
            $fall 1.2 13e-3 1e-3 [expr {$fall + 1e-9}] 0 2e-6 0 700e-9 0 2e-6 0] {
        append text "$at $ready $analog $digital\n"
    }
    return $text
}
set supply_values "active_from_s = 300e-9\nactive_to_s = 350e-9\npd_s = 380e-9\noff_from_s = 650e-9\noff_to_s = 700e-9\n"

test supply-1 {active current adds both supplies, power-down takes vdda} -body {
    set output [run_post supply.tcl [dict create supply.txt [supply_case 450e-9] supply_values.txt $supply_values]]
    list [figure $output active_ma] [figure $output powerdown_ua] [figure $output mask_after_pd_ns]
} -result {14.0000 2.0000 70.50}

test supply-2 {ready that never falls fails} -body {
    run_post supply.tcl [dict create supply.txt [supply_case 690e-9] supply_values.txt $supply_values]
} -returnCodes error -match glob -result {*does not fall*}

# ----------------------------------------------------------------------------
# walk code search
# ----------------------------------------------------------------------------

test code-1 {the code nearest the target, from two trips either way round} -body {
    list [measure::nearest_code 9 0.664e-6 15 1.09e-6 0.9e-6] [measure::nearest_code 15 1.09e-6 9 0.664e-6 0.9e-6] \
        [measure::nearest_code 9 0.3e-6 15 0.45e-6 0.9e-6] [measure::nearest_code 9 0.9e-6 15 1.8e-6 0.2e-6]
} -result {12 12 33 4}

test code-2 {a trip that does not rise with the code fails} -body {
    measure::nearest_code 9 1e-6 15 0.9e-6 0.9e-6
} -returnCodes error -match glob -result {*does not rise*}

test code-3 {the search script writes the code} -body {
    # ready high from 200 ns, stop1 at 248.2 ns and 394.6 ns
    set table [logic {stop1 ready} {{200e-9 1 1.2} {248.2e-9 0 1.2} {280e-9 0 0.0} {394.6e-9 0 1.2} {434e-9 0 0.0}} 440e-9]
    set folder [makeDirectory search]
    set handle [open [file join $folder search.txt] w]
    puts -nonewline $handle $table
    close $handle
    set handle [open [file join $folder values.txt] w]
    puts $handle "slope_a_per_s = 20\nramp_a_s = 215e-9\nramp_b_s = 340e-9\ncode_a = 9\ncode_b = 15"
    close $handle
    exec tclsh [file join $posts walk_code.tcl] [file join $folder search.txt] [file join $folder values.txt] \
        [file join $folder code.txt]
    string trim [viewFile code.txt $folder]
} -result 12

# ----------------------------------------------------------------------------
# walk sweep
# ----------------------------------------------------------------------------

# Four pulses from 310 ns, 60 ns apart, trip ramp from 215 ns. stop1 comes
# 3.0, 2.5, 2.0 and 1.5 ns into each slot, widths grow by 1 ns a pulse and
# stop3 follows on the last three. Every amplifier node rests at 0.6 V, and
# each edge crosses mid-swing 10 ps after it starts.
proc walk_case {values} {
    set nodes {xbench.vdda xbench.vssa xbench.inp xbench.inn xbench.xdut.xcore.tp
        xbench.xdut.xcore.tn xbench.xdut.xcore.xtia_xa xbench.xdut.xcore.xtia_xb
        xbench.xdut.xcore.xtia_sa xbench.xdut.xcore.xtia_sb xbench.xdut.xcore.o1p
        xbench.xdut.xcore.o1n xbench.xdut.xcore.xpa1_s xbench.xdut.xcore.xpa2_s
        xbench.xdut.vop xbench.xdut.von}
    set initial [list 0.0 0.0 0.0 1.2 0.0 {*}[lrepeat 14 0.6]]
    set events {{260e-9 0 1.2} {270e-9 0 0.0}}
    foreach index {0 1 2 3} delay {3.0e-9 2.5e-9 2.0e-9 1.5e-9} {
        set start [expr {310e-9 + $index * 60e-9}]
        set on [expr {$start + $delay}]
        lappend events [list $on 0 1.2] [list [expr {$on + 10e-9}] 0 0.0]
        set off [expr {$on + (5 + $index) * 1e-9}]
        lappend events [list $off 1 1.2] [list [expr {$off + 3.3e-9}] 1 0.0]
        if {$index > 0} {
            set rise [expr {$on + (2.5 - 0.5 * $index) * 1e-9}]
            lappend events [list $rise 2 1.2] [list [expr {$rise + 1.1e-9}] 2 0.0]
        }
    }
    run_post walk.tcl [dict create walk.txt [logic [list stop1 stop2 stop3 {*}$nodes] $events 560e-9 $initial] \
        walk_values.txt $values]
}
set walk_values "code = 12\nslope_a_per_s = 20\nramp_s = 215e-9\nfirst_s = 310e-9\nspacing_s = 60e-9\n"

test walk-sweep-1 {a sweep of four pulses, its walk, order and margin} -body {
    set output [walk_case "${walk_values}pulses = 4\n"]
    list [figure $output trip_ua] [figure $output stop1_walk_ns] [figure $output width_monotonic] \
        [figure $output rise_monotonic] [figure $output ghost_stops] [figure $output stop1_p00_ns] \
        [figure $output stop1_p03_ns] [figure $output width_p02_ns] [figure $output overload_margin_mv]
} -result {0.9002 1.5000 1 1 0 3.0100 1.5100 7.0000 600.0}

test walk-sweep-2 {a pulse count that is missing or not a whole number fails} -body {
    list [catch {walk_case $walk_values}] [catch {walk_case "${walk_values}pulses = 4.5\n"}] \
        [catch {walk_case "${walk_values}pulses = 1\n"}]
} -result {1 1 1}

cleanupTests
