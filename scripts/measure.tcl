# ----------------------------------------------------------------------------
# measure.tcl  Waveform measurements behind the bench figures
# ----------------------------------------------------------------------------

package require Tcl 8.6

namespace eval measure {
    namespace export *
}

# ----------------------------------------------------------------------------
# Tables written by ngspice
# ----------------------------------------------------------------------------

# wrdata with wr_singlescale and wr_vecnames: one header line of names,
# then one row of numbers per point. The scale must rise unless the table is
# a sweep, which may run either way.
proc measure::read_table {path {kind time}} {
    if {$kind ni {time sweep}} {
        error "measure: a table is a time table or a sweep"
    }
    if {![file exists $path]} {
        error "measure: $path is missing"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 3} {
        error "measure: $path has fewer than two rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    if {$width < 2} {
        error "measure: $path has no column names"
    }
    foreach name $names {
        set table($name) {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "measure: $path line $number has [llength $fields] fields, not $width"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field]} {
                error "measure: $path line $number: '$field' is not a number"
            }
            lappend table($name) $field
        }
    }
    set scale [lindex $names 0]
    set previous {}
    foreach x [expr {$kind eq "time" ? $table($scale) : {}}] {
        if {$previous ne {} && $x < $previous} {
            error "measure: $path scale $scale goes backwards at $x"
        }
        set previous $x
    }
    set result [dict create]
    foreach name $names {
        dict set result $name $table($name)
    }
    return $result
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no column '$name' (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# Lines of "name = value" written by a deck's echo
proc measure::read_values {path} {
    if {![file exists $path]} {
        error "measure: $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set result [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                || ![string is double -strict $value]} {
            error "measure: $path: cannot read '$line'"
        }
        dict set result $name $value
    }
    return $result
}

proc measure::value {values name} {
    if {![dict exists $values $name]} {
        error "measure: no value '$name'"
    }
    return [dict get $values $name]
}

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

# Times where ys crosses level, linearly interpolated; direction rise, fall or both
proc measure::crossings {xs ys level {direction both}} {
    if {$direction ni {rise fall both}} {
        error "measure: direction must be rise, fall or both"
    }
    set result {}
    set x0 [lindex $xs 0]
    set y0 [lindex $ys 0]
    foreach x [lrange $xs 1 end] y [lrange $ys 1 end] {
        set rising  [expr {$y0 < $level && $y >= $level}]
        set falling [expr {$y0 > $level && $y <= $level}]
        if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
            lappend result [expr {$x0 + ($level - $y0) * ($x - $x0) / double($y - $y0)}]
        }
        set x0 $x
        set y0 $y
    }
    return $result
}

# Logic edges with hysteresis: an edge is counted once the signal passes the far
# threshold, and is timed where it crossed the middle. Returns {time rise|fall}.
proc measure::edges {xs ys low high} {
    if {$low >= $high} {
        error "measure: edge thresholds must rise ($low, $high)"
    }
    set middle [expr {($low + $high) / 2.0}]
    set state [expr {[lindex $ys 0] > $middle}]
    set result {}
    set crossed {}
    set x0 [lindex $xs 0]
    set y0 [lindex $ys 0]
    foreach x [lrange $xs 1 end] y [lrange $ys 1 end] {
        if {($y0 - $middle) * ($y - $middle) < 0 || ($y == $middle && $y0 != $middle)} {
            set crossed [expr {$x0 + ($middle - $y0) * ($x - $x0) / double($y - $y0)}]
        }
        if {!$state && $y >= $high} {
            lappend result [list [expr {$crossed eq {} ? $x : $crossed}] rise]
            set state 1
        } elseif {$state && $y <= $low} {
            lappend result [list [expr {$crossed eq {} ? $x : $crossed}] fall]
            set state 0
        }
        set x0 $x
        set y0 $y
    }
    return $result
}

# Edge times of one direction inside [from, to)
proc measure::edge_times {edges direction {from -Inf} {to Inf}} {
    set result {}
    foreach edge $edges {
        lassign $edge time kind
        if {$kind eq $direction && $time >= $from && $time < $to} {
            lappend result $time
        }
    }
    return $result
}

# Value at x, linearly interpolated
proc measure::value_at {xs ys x} {
    set n [llength $xs]
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "measure: $x lies outside [lindex $xs 0] .. [lindex $xs end]"
    }
    set low 0
    set high [expr {$n - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $xs $low]
    set x1 [lindex $xs $high]
    set y0 [lindex $ys $low]
    set y1 [lindex $ys $high]
    if {$x1 == $x0} {
        return $y0
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}

# Trapezoid integral of ys over [from, to]
proc measure::integrate {xs ys from to} {
    if {$to <= $from} {
        error "measure: empty interval $from .. $to"
    }
    set total 0.0
    set xp $from
    set yp [value_at $xs $ys $from]
    foreach x $xs y $ys {
        if {$x <= $from} continue
        if {$x >= $to} break
        set total [expr {$total + ($x - $xp) * ($y + $yp) / 2.0}]
        set xp $x
        set yp $y
    }
    set yt [value_at $xs $ys $to]
    return [expr {$total + ($to - $xp) * ($yt + $yp) / 2.0}]
}

proc measure::average {xs ys from to} {
    return [expr {[integrate $xs $ys $from $to] / ($to - $from)}]
}

# Largest or smallest sample inside [from, to]
proc measure::extreme {xs ys from to kind} {
    if {$kind ni {max min}} {
        error "measure: extreme takes max or min"
    }
    set best {}
    foreach x $xs y $ys {
        if {$x < $from || $x > $to} continue
        if {$best eq {} || ($kind eq "max" ? $y > $best : $y < $best)} {
            set best $y
        }
    }
    if {$best eq {}} {
        error "measure: no sample in $from .. $to"
    }
    return $best
}

proc measure::difference {as bs} {
    set result {}
    foreach a $as b $bs {
        lappend result [expr {$a - $b}]
    }
    return $result
}

# Input of a DC sweep where the output crosses level, in the sweep's own
# direction (up: rising output, down: falling). Exactly one crossing is allowed.
proc measure::sweep_trip {path direction level} {
    if {$direction ni {up down}} {
        error "measure: a sweep goes up or down"
    }
    set table [read_table $path sweep]
    set input [column $table [lindex [dict keys $table] 0]]
    set output [column $table v(out)]
    set found [crossings $input $output $level [expr {$direction eq "up" ? "rise" : "fall"}]]
    if {[llength $found] != 1} {
        error "measure: $path crosses [llength $found] times, not once"
    }
    return [lindex $found 0]
}

# ----------------------------------------------------------------------------
# Frequency responses
# ----------------------------------------------------------------------------

# Magnitude in dB at f, interpolated in log frequency
proc measure::db_at {freqs dbs f} {
    set logs {}
    foreach x $freqs {
        lappend logs [expr {log10($x)}]
    }
    return [value_at $logs $dbs [expr {log10($f)}]]
}

# Reference level at fref, first -3 dB frequency above it, and peaking over it
proc measure::bandwidth {freqs dbs fref} {
    set reference [db_at $freqs $dbs $fref]
    set limit [expr {$reference - 3.0}]
    set peak $reference
    set corner {}
    set f0 {}
    set d0 {}
    foreach f $freqs d $dbs {
        if {$f < $fref} continue
        if {$d > $peak} {
            set peak $d
        }
        if {$f0 ne {} && $d0 > $limit && $d <= $limit} {
            set a [expr {log10($f0)}]
            set b [expr {log10($f)}]
            set corner [expr {10 ** ($a + ($limit - $d0) * ($b - $a) / ($d - $d0))}]
            break
        }
        set f0 $f
        set d0 $d
    }
    if {$corner eq {}} {
        error "measure: the response never falls 3 dB below $reference dB"
    }
    return [list $reference $corner [expr {$peak - $reference}]]
}

# rms of a noise density (per root hertz) between fmin and fmax
proc measure::noise_rms {freqs densities fmin fmax} {
    set squares {}
    foreach d $densities {
        lappend squares [expr {$d * $d}]
    }
    return [expr {sqrt([integrate $freqs $squares $fmin $fmax])}]
}

# Loop gain from a double-injection probe (Middlebrook). A series source vt,
# + at the return side and - at the probe node, and a shunt source into the
# probe node are driven one at a time with unit amplitude. vv is the probe
# node's voltage with vt driven, ii the current through vt with the shunt
# source driven. Tv = -(vv + 1)/vv and Ti = -ii/(ii + 1) combine to
# T = (Tv Ti - 1)/(Tv + Ti + 2) = (ii - vv)/(vv - ii - 1).
proc measure::probe_loop_gain {vv_re vv_im ii_re ii_im} {
    set result {}
    foreach a $vv_re b $vv_im c $ii_re d $ii_im {
        set n_re [expr {$c - $a}]
        set n_im [expr {$d - $b}]
        set d_re [expr {$a - $c - 1}]
        set d_im [expr {$b - $d}]
        set d2 [expr {$d_re * $d_re + $d_im * $d_im}]
        if {$d2 == 0} {
            error "measure: the loop gain is infinite"
        }
        lappend result [list [expr {($n_re * $d_re + $n_im * $d_im) / $d2}] \
            [expr {($n_im * $d_re - $n_re * $d_im) / $d2}]]
    }
    return $result
}

# Phase margin of a loop gain given as {re im} pairs; it is 180 degrees plus
# the unwrapped phase where the magnitude first falls through one.
proc measure::phase_margin {freqs gains} {
    set pi [expr {acos(-1)}]
    set previous_phase {}
    set unwrap 0.0
    set f0 {}
    foreach f $freqs gain $gains {
        lassign $gain re im
        set magnitude [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous_phase ne {}} {
            set step [expr {$phase + $unwrap - $previous_phase}]
            if {$step > 180} {
                set unwrap [expr {$unwrap - 360}]
            } elseif {$step < -180} {
                set unwrap [expr {$unwrap + 360}]
            }
        }
        set phase [expr {$phase + $unwrap}]
        if {$f0 ne {} && $m0 > 1.0 && $magnitude <= 1.0} {
            set a [expr {log10($m0)}]
            set b [expr {log10($magnitude)}]
            set share [expr {$a / ($a - $b)}]
            set crossing [expr {$p0 + $share * ($phase - $p0)}]
            return [list [expr {180.0 + $crossing}] \
                [expr {10 ** (log10($f0) + $share * (log10($f) - log10($f0)))}]]
        }
        set f0 $f
        set m0 $magnitude
        set p0 $phase
        set previous_phase $phase
    }
    error "measure: the loop gain never falls through one"
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Walk and monotonic flags over an amplitude sweep. Each entry is
# {amplitude stop1 stop2 stop3}, times from the pulse start; stop3 may be {}.
proc measure::walk_figures {rows} {
    if {[llength $rows] < 2} {
        error "measure: the sweep has fewer than two amplitudes"
    }
    set rows [lsort -real -index 0 $rows]
    set first {}
    set last {}
    set width_ok 1
    set rise_ok 1
    set previous_width {}
    set previous_rise {}
    foreach row $rows {
        lassign $row amplitude stop1 stop2 stop3
        if {$stop1 eq {} || $stop2 eq {}} {
            error "measure: no stop1 or stop2 at amplitude $amplitude"
        }
        if {$first eq {} || $stop1 < $first} {
            set first $stop1
        }
        if {$last eq {} || $stop1 > $last} {
            set last $stop1
        }
        set width [expr {$stop2 - $stop1}]
        if {$previous_width ne {} && $width < $previous_width} {
            set width_ok 0
        }
        set previous_width $width
        if {$stop3 ne {}} {
            set rise [expr {$stop3 - $stop1}]
            if {$previous_rise ne {} && $rise > $previous_rise} {
                set rise_ok 0
            }
            set previous_rise $rise
        }
    }
    return [list [expr {$last - $first}] $width_ok $rise_ok]
}

# Edges of the three stops inside [from, to), rising and falling alike
proc measure::stop_edges {table from to low high} {
    set time [column $table time]
    set count 0
    foreach name {stop1 stop2 stop3} {
        foreach edge [edges $time [column $table v($name)] $low $high] {
            set at [lindex $edge 0]
            if {$at >= $from && $at < $to} {
                incr count
            }
        }
    }
    return $count
}

# Code whose trip current is nearest target, from the trips at two codes and
# a straight line through them. Codes run from 1 to 63.
proc measure::nearest_code {code_a trip_a code_b trip_b target} {
    if {$code_a == $code_b} {
        error "measure: two different codes are needed"
    }
    set step [expr {($trip_b - $trip_a) / double($code_b - $code_a)}]
    if {$step <= 0} {
        error "measure: the trip current does not rise with the code"
    }
    set code [expr {round($code_a + ($target - $trip_a) / $step)}]
    return [expr {min(63, max(1, $code))}]
}

# 1 when, after from, the stops give exactly one rising edge each, in the order
# stop1, stop3, stop2
proc measure::stops_in_order {stop1 stop2 stop3 from} {
    set s1 [edge_times $stop1 rise $from]
    set s2 [edge_times $stop2 rise $from]
    set s3 [edge_times $stop3 rise $from]
    if {[llength $s1] != 1 || [llength $s2] != 1 || [llength $s3] != 1} {
        return 0
    }
    return [expr {$s1 < $s3 && $s3 < $s2}]
}

# Time-weighted rms about the mean inside [from, to]
proc measure::rms {xs ys from to} {
    set mean [average $xs $ys $from $to]
    set squares {}
    foreach y $ys {
        lappend squares [expr {($y - $mean) ** 2}]
    }
    return [expr {sqrt([integrate $xs $squares $from $to] / ($to - $from))}]
}

# Pulses, one slot each from its start, that do not give exactly one rising
# stop1, one rising stop2 and no rising stop3
proc measure::single_stop_misses {stop1 stop2 stop3 starts spacing} {
    if {[llength $starts] == 0} {
        error "measure: no pulse slots"
    }
    set misses 0
    foreach start $starts {
        set end [expr {$start + $spacing}]
        set counts {}
        foreach edges [list $stop1 $stop2 $stop3] {
            lappend counts [llength [edge_times $edges rise $start $end]]
        }
        if {$counts ne {1 1 0}} {
            incr misses
        }
    }
    return $misses
}
