# ----------------------------------------------------------------------------
# model_fit.test  Known answers for the model's characterisation
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches model fit.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc write_case {name text} {
    return [makeFile $text $name]
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

set deck_folder [makeDirectory decks]
set cells [write_case cells.spice ".subckt rx_core a b\n.ends\n.subckt rx_dac a b\n.ends\n"]
set seq   [write_case seq.spice ".model m d_cosim simulation=\"\$ROOT/build/x.so\"\n"]
file mkdir [file join $deck_folder build netlist]
write_case [file join $deck_folder build netlist rx_dac.spice] ".subckt rx_dac a b\n.ends\n"
write_case [file join $deck_folder build netlist top.spice] ".subckt top a\n.ends\n"

proc deck {text {overrides {}}} {
    set source [write_case deck.sp $text]
    fit::prepare_deck $source $::deck_folder $::deck_folder header.spice $::cells stdcells.spice $overrides
}

test deck-1 {header, cells and kit cells follow the title} -body {
    set lines [lrange [split [deck "* title\nr1 a 0 1\n"] \n] 0 4]
    expr {$lines eq [list {* title} {.include header.spice} ".include $::cells" {.include stdcells.spice} {r1 a 0 1}]}
} -result 1

test deck-2 {an include of a listed cell is dropped, another kept} -body {
    set text [deck "* t\n.include \$ROOT/build/netlist/rx_dac.spice\n.include \$ROOT/build/netlist/top.spice\n"]
    list [string match "*netlist/rx_dac.spice*" $text] [string match "*netlist/top.spice*" $text]
} -result {0 1}

test deck-3 {an included file naming ROOT is written resolved} -body {
    set text [deck "* t\n.include $seq\n"]
    set copy [file join $deck_folder seq.spice]
    list [string match "*.include $copy*" $text] [string match "*$deck_folder/build/x.so*" [fit::read_text $copy]]
} -result {1 1}

test deck-4 {ROOT is resolved in control lines} -body {
    string match "*shell tclsh $deck_folder/x.tcl*" [deck "* t\n.control\nshell tclsh \$ROOT/x.tcl\n.endc\n"]
} -result 1

test deck-5 {parameters are overridden by name only} -body {
    set text [deck "* t\n.param code=9 upper=30 thl_code=5\n" {code 14}]
    regexp -line -inline {^\.param.*$} $text
} -result {{.param code=14 upper=30 thl_code=5}}

test deck-6 {an override with no parameter fails} -body {
    deck "* t\n.param code=9\n" {codes 14}
} -returnCodes error -match glob -result {*no parameter codes*}

test deck-7 {a deck that begins with a dot line has no title and fails} -body {
    deck ".include x\n"
} -returnCodes error -match glob -result {*no title*}

test deck-8 {a missing include fails} -body {
    deck "* t\n.include \$ROOT/none.spice\n"
} -returnCodes error -match glob -result {*missing*}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

test figures-1 {figures read, other lines ignored} -body {
    set figures [fit::figures "code = 14\nnoise\nstop1_walk_ns = 1.5840\n"]
    list [fit::figure $figures code] [fit::figure $figures stop1_walk_ns]
} -result {14 1.5840}

test figures-2 {a garbled figure fails} -body {
    fit::figures "code = 1x4\n"
} -returnCodes error -match glob -result {*not a number*}

test figures-3 {a figure printed twice fails} -body {
    fit::figures "code = 14\ncode = 15\n"
} -returnCodes error -match glob -result {*twice*}

test figures-4 {a missing figure fails} -body {
    fit::figure [fit::figures "code = 14\n"] stop1_p00_ns
} -returnCodes error -match glob -result {*no figure*}

# ----------------------------------------------------------------------------
# Block measurements
# ----------------------------------------------------------------------------

# output: triangle from 0 at 1 ns to 1 V at 3 ns and back to 0 at 5 ns;
# comparator: high from 2.5 ns to 4.5 ns with 20 ps edges
proc slot_case {} {
    set time {0 1e-9 3e-9 5e-9 10e-9}
    set output {0 0 1 0 0}
    set ctime {0 2.5e-9 2.52e-9 4.5e-9 4.52e-9 10e-9}
    set comparator {0 0 1.2 1.2 0 0}
    # put both on one time base
    set all [lsort -real -unique [concat $time $ctime]]
    set out {}
    set cmp {}
    foreach t $all {
        lappend out [measure::value_at $time $output $t]
        lappend cmp [measure::value_at $ctime $comparator $t]
    }
    list $all $out $cmp
}

test slot-1 {crossings, edges and peak of a known slot} -body {
    lassign [slot_case] time output comparator
    set e [fit::slot_events $time $output $comparator 0.5e-9 10e-9 0.5 0.25 0.36 0.84]
    list [expr {round([dict get $e up] * 1e12)}] [expr {round([dict get $e down] * 1e12)}] \
        [expr {round([dict get $e on] * 1e12)}] [expr {round([dict get $e off] * 1e12)}] [dict get $e peak]
} -result {1500 4000 2010 4010 1.0}

test slot-2 {a pulse below the level gives no events} -body {
    lassign [slot_case] time output comparator
    set e [fit::slot_events $time $output [lrepeat [llength $time] 0.0] 0.5e-9 10e-9 1.5 1.2 0.36 0.84]
    list [dict get $e up] [dict get $e down] [dict get $e on]
} -result {{} {} {}}

test delays-1 {rising and falling delays of a known pair of edges} -body {
    set time {0 1e-9 1.02e-9 1.5e-9 1.52e-9 3e-9 3.02e-9 3.8e-9 3.82e-9 6e-9}
    set input  {0 0 1.2 1.2 1.2 1.2 0 0 0 0}
    set output {0 0 0 0 1.2 1.2 1.2 1.2 0 0}
    lmap d [fit::edge_delays $time $input $output 0 0.36 0.84] {expr {round($d * 1e12)}}
} -result {500 800}

test delays-2 {an output that never moves fails} -body {
    fit::edge_delays {0 1e-9 2e-9} {0 1.2 1.2} {0 0 0} 0 0.36 0.84
} -returnCodes error -match glob -result {*no rise edge at the output*}

test path-1 {trips of a path up and back down, hysteresis of 4 mV} -body {
    set inputs {}
    set outputs {}
    foreach x {0 10 20 30 40 50 60 50 40 30 20 10 0} {
        lappend inputs [expr {$x * 1e-3}]
    }
    # up: trips between 30 and 40 mV; down: between 40 and 30 mV
    set outputs {0 0 0 0 1.2 1.2 1.2 1.2 1.2 0 0 0 0}
    lmap v [fit::path_trips $inputs $outputs 0.6] {expr {round($v * 1e4)}}
} -result {350 350}

test path-2 {a path with no falling trip fails} -body {
    fit::path_trips {0 1 2 1 0} {0 0 1.2 1.2 1.2} 0.6
} -returnCodes error -match glob -result {*not once each*}

test path-3 {unequal lengths fail} -body {
    fit::path_trips {0 1 2} {0 0} 0.6
} -returnCodes error -match glob -result {*inputs*}

# ----------------------------------------------------------------------------
# Model replica and fits
# ----------------------------------------------------------------------------

set reference [dict create transimpedance 50e3 bandwidth 400e6 damping 0.55 \
    limit 0.8 overload 100e-6 recovery 0.2e-9]

test replica-1 {a slow input settles at transimpedance times current} -body {
    set chain [dict replace $::reference bandwidth 4e9]
    set wave [fit::chain_wave $chain 1e-6 3e-9 5e-12]
    near [lindex $wave end] 0.05 1e-3
} -result 1

test replica-2 {the output stops at its limit} -body {
    set wave [fit::chain_wave $::reference 1e-3 4e-9 5e-12]
    expr {max([tcl::mathfunc::max {*}$wave], 0) == 0.8}
} -result 1

test replica-3 {an integrator decides after sqrt(2 swing / (2 pi gbw slope))} -body {
    # a ramp of 1 V/ns crosses 0.1 V at 0.1 ns; 0.6 V of swing at 10 GHz
    set wave {}
    for {set k 1} {$k <= 400} {incr k} {
        lappend wave [expr {$k * 1e-12 * 1e9}]
    }
    set rise [lindex [fit::decisions $wave 1e-12 10e9 0.6 0.1 0.05] 0]
    set expected [expr {0.1e-9 + sqrt(2 * 0.6 / (2 * acos(-1) * 10e9 * 1e9))}]
    near $rise $expected 2e-12
} -result 1

# small pulses neither reach the limit nor wait for recovery
set linear [dict replace $reference limit 1e30 overload 1.0 recovery 0.0]

test chain-1 {the pole pair of a known chain is found again} -body {
    set waves {}
    foreach amplitude {1.8e-6 3.2e-6} {
        lappend waves [fit::chain_wave $::linear $amplitude 6e-9 5e-12]
    }
    lassign [fit::chain $waves {1.8e-6 3.2e-6} 5e-12 {200e6 400e6 800e6} {0.3 0.55 1.1}] \
        gain bandwidth damping rms
    list [expr {round($gain)}] [expr {$bandwidth == 400e6}] [expr {$damping == 0.55}] [expr {$rms < 1e-9}]
} -result {50000 1 1 1}

test chain-2 {the best pair wins whichever order the grid has} -body {
    set waves [list [fit::chain_wave $::linear 1.8e-6 6e-9 5e-12]]
    set a [lrange [fit::chain $waves 1.8e-6 5e-12 {800e6 400e6 200e6} {1.1 0.55 0.3}] 1 2]
    set b [lrange [fit::chain $waves 1.8e-6 5e-12 {200e6 400e6 800e6} {0.3 0.55 1.1}] 1 2]
    list [expr {$a == {400e6 0.55} ? 1 : $a}] [expr {$b == {400e6 0.55} ? 1 : $b}]
} -result {1 1}

proc comparator_case {gbw delay} {
    set waves {}
    set targets {}
    foreach amplitude {1.8e-6 18e-6 180e-6} {
        set wave [fit::chain_wave $::reference $amplitude 4e-9 5e-12]
        lappend waves $wave
        lappend targets [expr {[lindex [fit::decisions $wave 5e-12 $gbw 0.6 0.04 0.037] 0] + $delay}]
    }
    list $waves $targets
}

test comparator-1 {speed and delay of a known comparator are found again} -body {
    lassign [comparator_case 14e9 0.6e-9] waves targets
    lassign [fit::comparator $waves 5e-12 0.6 0.04 0.037 $targets rise {7e9 14e9 28e9}] gbw delay rms
    list [expr {$gbw / 1e9}] [expr {round($delay * 1e12)}] [expr {$rms < 1e-13}]
} -result {14.0 600 1}

test comparator-2 {the best speed wins in either grid order} -body {
    lassign [comparator_case 7e9 0.3e-9] waves targets
    list [expr {[lindex [fit::comparator $waves 5e-12 0.6 0.04 0.037 $targets rise {28e9 14e9 7e9}] 0] / 1e9}] \
        [expr {[lindex [fit::comparator $waves 5e-12 0.6 0.04 0.037 $targets rise {7e9 14e9 28e9}] 0] / 1e9}]
} -result {7.0 7.0}

test comparator-3 {targets that do not match the waves fail} -body {
    fit::comparator {{0 1}} 5e-12 0.6 0.04 0.037 {1e-9 2e-9} rise {14e9}
} -returnCodes error -match glob -result {*waves against*}

test overload-1 {overload terms of a known chain are found again} -body {
    set targets {}
    set amplitudes {18e-6 180e-6 1.8e-3}
    foreach amplitude $amplitudes {
        set wave [fit::chain_wave $::reference $amplitude 12e-9 5e-12]
        lappend targets [expr {[lindex [fit::decisions $wave 5e-12 14e9 0.6 0.04 0.037] 1] + 0.6e-9}]
    }
    lassign [fit::overload $::reference $amplitudes 12e-9 5e-12 14e9 0.6 0.04 0.037 0.6e-9 $targets \
        {50e-6 100e-6 200e-6} {0.1e-9 0.2e-9 0.4e-9}] overload recovery rms
    list [expr {$overload * 1e6}] [expr {$recovery * 1e9}] [expr {$rms < 1e-13}]
} -result {100.0 0.2 1}

test grid-1 {a log grid ends on its bounds} -body {
    lmap v [fit::log_grid 1 100 3] {expr {round($v)}}
} -result {1 10 100}

test grid-2 {a grid that does not rise fails} -body {
    fit::log_grid 10 1 3
} -returnCodes error -match glob -result {*bad grid*}

test mean-1 {mean and rms about it} -body {
    fit::mean_rms {1 3}
} -result {2.0 1.0}

# ----------------------------------------------------------------------------
# Model sweep and agreement
# ----------------------------------------------------------------------------

set sweep_text "pulse 0 1.8e-06 2.7650 5.9090 3.9820 1\npulse 1 1.8e-03 1.1800 7.2280 -1.0000 2\nsweep done\n"

test sweep-1 {rows of the model sweep in seconds, a missing stop as empty} -body {
    lmap row [fit::sweep_rows $sweep_text] {
        lmap v $row {expr {$v eq {} ? {-} : double(round($v * 1e13)) / 1e13}}
    }
} -result {{1.8e-6 2.765e-9 5.909e-9 3.982e-9} {0.0018 1.18e-9 7.228e-9 -}}

test sweep-2 {ghost stops counted over the sweep} -body {
    fit::sweep_ghosts $sweep_text
} -result 1

test sweep-3 {an unfinished sweep fails} -body {
    fit::sweep_rows "pulse 0 1.8e-06 2.7650 5.9090 3.9820 1\n"
} -returnCodes error -match glob -result {*did not finish*}

test sweep-4 {a garbled pulse line fails} -body {
    fit::sweep_rows "pulse 0 1.8e-06 2.7650 x 3.9820 1\nsweep done\n"
} -returnCodes error -match glob -result {*cannot read*}

test agreement-1 {largest difference, known answer} -body {
    set model       {{1e-6 2.80e-9} {1e-5 2.00e-9} {1e-4 1.50e-9}}
    set transistors {{1e-6 2.75e-9} {1e-5 2.10e-9} {1e-4 1.48e-9}}
    lassign [fit::largest_difference $model $transistors] difference amplitude
    list [expr {round($difference * 1e12)}] $amplitude
} -result {100 1e-5}

test agreement-2 {the largest is found whichever side is late} -body {
    set a {{1e-6 2.0e-9} {1e-5 1.0e-9}}
    set b {{1e-6 2.3e-9} {1e-5 1.1e-9}}
    list [expr {round([lindex [fit::largest_difference $a $b] 0] * 1e12)}] \
        [expr {round([lindex [fit::largest_difference $b $a] 0] * 1e12)}] \
        [expr {round([lindex [fit::largest_difference [lreverse $a] [lreverse $b]] 0] * 1e12)}]
} -result {300 300 300}

test agreement-3 {sweeps of other amplitudes fail} -body {
    fit::largest_difference {{1e-6 2e-9}} {{2e-6 2e-9}}
} -returnCodes error -match glob -result {*amplitude*}

test agreement-4 {a missing delay fails} -body {
    fit::largest_difference {{1e-6 {}}} {{1e-6 2e-9}}
} -returnCodes error -match glob -result {*no stop1 delay*}

test agreement-5 {sweeps of other lengths fail} -body {
    fit::largest_difference {{1e-6 2e-9} {1e-5 1e-9}} {{1e-6 2e-9}}
} -returnCodes error -match glob -result {*sweeps of*}

cleanupTests
