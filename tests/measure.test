# ----------------------------------------------------------------------------
# measure.test  Known answers for the waveform measurements
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc write_case {name text} {
    return [makeFile $text $name]
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

test table-1 {a table reads by column} -body {
    set table [measure::read_table [write_case t1.txt "time v(a)\n0 0\n1 0.5\n2 1\n"]]
    measure::column $table v(a)
} -result {0 0.5 1}

test table-2 {a missing file fails} -body {
    measure::read_table [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {*missing*}

test table-3 {a garbled number fails} -body {
    measure::read_table [write_case t3.txt "time v(a)\n0 0\n1 0.5x\n"]
} -returnCodes error -match glob -result {*not a number*}

test table-4 {a short row fails} -body {
    measure::read_table [write_case t4.txt "time v(a)\n0 0\n1\n"]
} -returnCodes error -match glob -result {*fields*}

test table-5 {a missing column fails} -body {
    set table [measure::read_table [write_case t5.txt "time v(a)\n0 0\n1 1\n"]]
    measure::column $table v(b)
} -returnCodes error -match glob -result {*no column*}

test table-6 {a scale that goes backwards fails} -body {
    measure::read_table [write_case t6.txt "time v(a)\n0 0\n2 1\n1 1\n"]
} -returnCodes error -match glob -result {*backwards*}

test values-1 {echoed values read, text fails} -body {
    set values [measure::read_values [write_case v1.txt "a = 1.5\nb = -2e-9\n"]]
    list [measure::value $values a] [measure::value $values b]
} -result {1.5 -2e-9}

test values-2 {a value that is not a number fails} -body {
    measure::read_values [write_case v2.txt "a = none\n"]
} -returnCodes error -match glob -result {*cannot read*}

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

test crossings-1 {rise and fall of a triangle} -body {
    set xs {0 1 2 3 4}
    set ys {0 1 2 1 0}
    list [measure::crossings $xs $ys 0.5 rise] [measure::crossings $xs $ys 0.5 fall] \
        [measure::crossings $xs $ys 0.5 both]
} -result {0.5 3.5 {0.5 3.5}}

test edges-1 {hysteresis ignores a glitch and times edges at the middle} -body {
    set xs {0 1 2 3 4 5 6 7 8}
    set ys {0 1.2 1.2 0.8 1.2 1.2 0 0 1.2}
    measure::edges $xs $ys 0.3 0.9
} -result {{0.5 rise} {5.5 fall} {7.5 rise}}

test edges-2 {edge times pick a direction and a window} -body {
    set edges {{1.0 rise} {2.0 fall} {3.0 rise} {4.0 fall}}
    list [measure::edge_times $edges rise] [measure::edge_times $edges fall 2.5]
} -result {{1.0 3.0} 4.0}

test integrate-1 {integral and average of a ramp} -body {
    set xs {0 1 2 3}
    set ys {0 1 2 3}
    list [measure::integrate $xs $ys 0 2] [measure::average $xs $ys 1 3] \
        [measure::integrate $xs $ys 0.5 1.5]
} -result {2.0 2.0 1.0}

test extreme-1 {largest and smallest in a window, both orders} -body {
    set xs {0 1 2 3 4}
    list [measure::extreme $xs {1 5 2 -3 0} 0 4 max] [measure::extreme $xs {1 5 2 -3 0} 0 4 min] \
        [measure::extreme $xs {0 -3 2 5 1} 0 4 max] [measure::extreme $xs {0 -3 2 5 1} 0 4 min]
} -result {5 -3 5 -3}

test value-at-1 {outside the data fails} -body {
    measure::value_at {0 1} {0 1} 2
} -returnCodes error -match glob -result {*outside*}

# ----------------------------------------------------------------------------
# Frequency responses
# ----------------------------------------------------------------------------

proc first_order {fc} {
    set freqs {}
    set dbs {}
    for {set k 0} {$k <= 100} {incr k} {
        set f [expr {1e5 * 10 ** ($k / 20.0)}]
        lappend freqs $f
        lappend dbs [expr {90 - 10 * log10(1 + ($f / $fc) ** 2)}]
    }
    list $freqs $dbs
}

proc second_order {f0 q} {
    set freqs {}
    set dbs {}
    for {set k 0} {$k <= 400} {incr k} {
        set f [expr {1e5 * 10 ** ($k / 80.0)}]
        set x [expr {$f / $f0}]
        lappend freqs $f
        lappend dbs [expr {-10 * log10((1 - $x * $x) ** 2 + ($x / $q) ** 2)}]
    }
    list $freqs $dbs
}

test bandwidth-1 {first order at 300 MHz} -body {
    lassign [first_order 300e6] freqs dbs
    lassign [measure::bandwidth $freqs $dbs 10e6] reference corner peaking
    list [near $reference 90 0.01] [near $corner 300e6 3e6] [near $peaking 0 0.01]
} -result {1 1 1}

test bandwidth-2 {second order, Q of 1: 1.25 dB peak at 1.272 f0} -body {
    lassign [second_order 400e6 1.0] freqs dbs
    lassign [measure::bandwidth $freqs $dbs 1e6] reference corner peaking
    list [near $corner [expr {1.272 * 400e6}] 5e6] [near $peaking 1.249 0.02]
} -result {1 1}

test bandwidth-3 {a response that never falls 3 dB fails} -body {
    measure::bandwidth {1e6 1e7 1e8} {0 0 -1} 1e6
} -returnCodes error -match glob -result {*never falls*}

test noise-1 {white noise of 1 nV per root hertz over 1 MHz} -body {
    set freqs {0 1e5 5e5 1e6 2e6}
    set densities {1e-9 1e-9 1e-9 1e-9 1e-9}
    near [measure::noise_rms $freqs $densities 0 1e6] 1e-6 1e-9
} -result 1

proc loop_gain {freqs k poles} {
    # T = k / (j f) / prod (1 + j f / p)
    set result {}
    foreach f $freqs {
        set re 0.0
        set im [expr {-$k / $f}]
        foreach p $poles {
            set a 1.0
            set b [expr {$f / $p}]
            set d [expr {$a * $a + $b * $b}]
            set nre [expr {($re * $a + $im * $b) / $d}]
            set nim [expr {($im * $a - $re * $b) / $d}]
            set re $nre
            set im $nim
        }
        lappend result [list $re $im]
    }
    return $result
}

test phase-margin-1 {an integrator has 90 degrees at its unity frequency} -body {
    set freqs {}
    for {set k 0} {$k <= 60} {incr k} {
        lappend freqs [expr {1e3 * 10 ** ($k / 10.0)}]
    }
    lassign [measure::phase_margin $freqs [loop_gain $freqs 1e6 {}]] margin crossing
    list [near $margin 90 0.5] [near $crossing 1e6 2e4]
} -result {1 1}

test phase-margin-2 {a second pole at the crossing leaves 45 degrees} -body {
    set freqs {}
    for {set k 0} {$k <= 120} {incr k} {
        lappend freqs [expr {1e3 * 10 ** ($k / 20.0)}]
    }
    lassign [measure::phase_margin $freqs [loop_gain $freqs [expr {sqrt(2) * 1e6}] {1e6}]] margin crossing
    list [near $margin 45 0.5] [near $crossing 1e6 2e4]
} -result {1 1}

test phase-margin-3 {three poles past the crossing give a negative margin} -body {
    set freqs {}
    for {set k 0} {$k <= 120} {incr k} {
        lappend freqs [expr {1e3 * 10 ** ($k / 20.0)}]
    }
    lassign [measure::phase_margin $freqs [loop_gain $freqs 1e7 {1e5 1e5}]] margin crossing
    expr {$margin < 0}
} -result 1

test phase-margin-4 {a gain below one fails} -body {
    measure::phase_margin {1 10} {{0.5 0} {0.1 0}}
} -returnCodes error -match glob -result {*never falls*}

test probe-1 {the double-injection probe finds 45 degrees on a known loop} -body {
    set folder [file join [temporaryDirectory] probe]
    file mkdir $folder
    set deck [file normalize [file join [file dirname [info script]] cases probe_loop.sp]]
    exec sh -c "cd $folder && ngspice -b $deck > run.log 2>&1"
    set v [measure::read_table [file join $folder probe_v.txt]]
    set i [measure::read_table [file join $folder probe_i.txt]]
    set gains [measure::probe_loop_gain [measure::column $v real(vx)] [measure::column $v imag(vx)] \
        [measure::column $i real(ix)] [measure::column $i imag(ix)]]
    lassign [measure::phase_margin [measure::column $v frequency] $gains] margin crossing
    list [near $margin 45 0.5] [near $crossing 1e6 2e4]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test rppd-noise-1 {the kit's rppd gives 4kTR of thermal noise in .noise} -body {
    set folder [file join [temporaryDirectory] rppd]
    file mkdir $folder
    set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]/ihp-sg13g2
    file copy -force [file join $kit libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
    set deck [file normalize [file join [file dirname [info script]] cases rppd_noise.sp]]
    set output [exec sh -c "cd $folder && PDK=ihp-sg13g2 ngspice -b $deck 2>&1"]
    if {![regexp -line {^ratio = (\S+)} $output -> ratio]} {
        error "no ratio in the ngspice output"
    }
    near $ratio 1.0 0.01
} -cleanup {
    file delete -force $folder
} -result 1

test probe-2 {a loop gain of exactly minus one is refused} -body {
    measure::probe_loop_gain {0.5} {0} {-0.5} {0}
} -returnCodes error -match glob -result {*infinite*}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

test walk-1 {walk is latest minus earliest stop1, rows in either order} -body {
    set rows {{1.8e-6 2.0e-9 5.0e-9 {}} {1.8e-3 0.5e-9 20e-9 1.0e-9} {18e-6 1.0e-9 8e-9 3.0e-9}}
    lassign [measure::walk_figures $rows] walk1 width1 rise1
    lassign [measure::walk_figures [lreverse $rows]] walk2 width2 rise2
    list [near $walk1 1.5e-9 1e-15] [near $walk2 1.5e-9 1e-15] $width1 $rise1 $width2 $rise2
} -result {1 1 1 1 1 1}

test walk-2 {a width that falls and a rise time that grows are flagged} -body {
    set rows {{1e-6 2e-9 9e-9 4e-9} {1e-5 1e-9 7e-9 5e-9} {1e-4 0.5e-9 8e-9 6e-9}}
    lassign [measure::walk_figures $rows] walk width rise
    list [near $walk 1.5e-9 1e-15] $width $rise
} -result {1 0 0}

test walk-3 {a missing stop1 fails} -body {
    measure::walk_figures {{1e-6 {} 9e-9 {}} {1e-5 1e-9 7e-9 {}}}
} -returnCodes error -match glob -result {*no stop1*}

test order-1 {one edge each in order stop1, stop3, stop2} -body {
    set s1 {{1.0 rise} {5.0 fall}}
    set s2 {{0.5 fall} {1.05 fall} {5.1 rise}}
    set s3 {{2.0 rise} {3.0 fall}}
    list [measure::stops_in_order $s1 $s2 $s3 0.9] [measure::stops_in_order $s1 $s3 $s2 0.9] \
        [measure::stops_in_order [concat $s1 {{6.0 rise}}] $s2 $s3 0.9] \
        [measure::stops_in_order $s1 $s2 {} 0.9]
} -result {1 0 0 0}

# ----------------------------------------------------------------------------
# Noise and single stops
# ----------------------------------------------------------------------------

test rms-1 {a sine of 2 V on an offset gives 2 / sqrt 2} -body {
    set xs {}
    set ys {}
    for {set i 0} {$i <= 4000} {incr i} {
        set x [expr {$i * 1e-9 / 1000.0}]
        lappend xs $x
        lappend ys [expr {0.7 + 2.0 * sin(2 * 3.141592653589793 * 4e9 * $x)}]
    }
    near [measure::rms $xs $ys 0 1e-9] [expr {2.0 / sqrt(2)}] 1e-3
} -result 1

test rms-2 {an empty interval fails} -body {
    measure::rms {0 1 2} {0 1 0} 1 1
} -returnCodes error -match glob -result {*empty*}

proc pulse_edges {rises falls} {
    set edges {}
    foreach at $rises {
        lappend edges [list $at rise]
    }
    foreach at $falls {
        lappend edges [list $at fall]
    }
    return [lsort -real -index 0 $edges]
}

test single-1 {a clean pulse, an extra stop1 and a stop3 give two misses} -body {
    set stop1 [pulse_edges {1.2e-9 11.2e-9 12.5e-9} {2e-9 11.8e-9 13e-9}]
    set stop2 [pulse_edges {5e-9 15e-9 25e-9} {1.2e-9 11.2e-9 21.2e-9}]
    set stop3 [pulse_edges {22e-9} {23e-9}]
    set stop1 [concat $stop1 [pulse_edges {21.2e-9} {24e-9}]]
    measure::single_stop_misses $stop1 $stop2 [lsort -real -index 0 $stop3] {0 10e-9 20e-9} 10e-9
} -result 2

test single-2 {a missing stop2 is a miss, and order of slots does not matter} -body {
    set stop1 [pulse_edges {1e-9 11e-9} {2e-9 12e-9}]
    set stop2 [pulse_edges {5e-9} {1e-9 11e-9}]
    list [measure::single_stop_misses $stop1 $stop2 {} {0 10e-9} 10e-9] \
         [measure::single_stop_misses $stop1 $stop2 {} {10e-9 0} 10e-9]
} -result {1 1}

test single-3 {no slots fails} -body {
    measure::single_stop_misses {} {} {} {} 10e-9
} -returnCodes error -match glob -result {*no pulse slots*}

cleanupTests
