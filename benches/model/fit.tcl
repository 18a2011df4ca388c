# ----------------------------------------------------------------------------
# fit.tcl  Decks, block measurements and fits behind the model
# ----------------------------------------------------------------------------

package require Tcl 8.6
source [file join [file dirname [info script]] .. .. scripts measure.tcl]

namespace eval fit {
    namespace export *
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# A bench deck made runnable outside signoff. The corner header, the listed
# cells and the kit's standard cells follow the title line. An include of a
# cell that the netlist already holds is dropped, so the drawn rx_core is not
# hidden behind its schematic. An included file that names $ROOT is written
# resolved into the run folder, because ngspice does not expand it. Values of
# .param lines are replaced from overrides.
proc fit::prepare_deck {source folder root header netlist stdcells {overrides {}}} {
    set lines [split [read_text $source] \n]
    set cells [subckt_names [read_text $netlist]]
    set title [lindex $lines 0]
    if {[string match .* [string trim $title]]} {
        error "fit: $source has no title line"
    }

    set text "$title\n.include $header\n.include $netlist\n.include $stdcells\n"
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> path]} {
            set path [string map [list \$ROOT $root] $path]
            if {[regexp {/build/netlist/([^/]+)\.spice$} $path -> cell] && $cell in $cells} {
                append text "* $cell from the netlist of the run\n"
                continue
            }
            if {![file exists $path]} {
                error "fit: $source includes $path, which is missing"
            }
            set included [read_text $path]
            if {[string first \$ROOT $included] >= 0} {
                set copy [file join $folder [file tail $path]]
                write_text $copy [string map [list \$ROOT $root] $included]
                set path $copy
            }
            append text ".include $path\n"
            continue
        }
        if {[regexp -nocase {^\s*\.param\s} $line]} {
            dict for {name value} $overrides {
                set pattern "(\[\\s\]$name\\s*=\\s*)\[^\\s\]+"
                regsub -all -- $pattern $line "\\1$value" line
            }
        }
        append text [string map [list \$ROOT $root] $line] \n
    }
    dict for {name value} $overrides {
        if {![regexp -nocase -line "^\\s*\\.param\\s(.*\\s)?$name\\s*=" $text]} {
            error "fit: $source has no parameter $name"
        }
    }
    return $text
}

proc fit::subckt_names {text} {
    set names {}
    foreach {all name} [regexp -all -inline -nocase -line {^\s*\.subckt\s+(\S+)} $text] {
        lappend names $name
    }
    return $names
}

proc fit::read_text {path} {
    if {![file exists $path]} {
        error "fit: $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc fit::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Figures printed as "name = number", one a line; other lines are ignored,
# and a name printed twice is an error.
proc fit::figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "fit: figure $name is '$value', not a number"
        }
        if {[dict exists $result $name]} {
            error "fit: figure $name is printed twice"
        }
        dict set result $name $value
    }
    return $result
}

proc fit::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "fit: no figure $name"
    }
    return [dict get $figures $name]
}

# ----------------------------------------------------------------------------
# Block figures
# ----------------------------------------------------------------------------

# Rising and falling trips of a DC path that runs up to its turning point
# and back down: exactly one rising crossing of level on the way up and one
# falling crossing on the way down. Returns {up down} in input units.
proc fit::path_trips {inputs outputs level} {
    if {[llength $inputs] != [llength $outputs] || [llength $inputs] < 3} {
        error "fit: the path has [llength $inputs] inputs and [llength $outputs] outputs"
    }
    set turn 0
    set index 0
    foreach x $inputs {
        if {$x > [lindex $inputs $turn]} {
            set turn $index
        }
        incr index
    }
    set up [measure::crossings [lrange $inputs 0 $turn] [lrange $outputs 0 $turn] $level rise]
    set down [measure::crossings [lrange $inputs $turn end] [lrange $outputs $turn end] $level fall]
    if {[llength $up] != 1 || [llength $down] != 1} {
        error "fit: the path crosses [llength $up] times up and [llength $down] times down, not once each"
    }
    return [list [lindex $up 0] [lindex $down 0]]
}

# Events of one pulse slot of the chain deck: the chain output crossing the
# rising trip upwards, crossing the falling trip downwards after it, the
# comparator's rising and falling edges, and the peak. Times are taken from
# the pulse start; a missing event is {}.
proc fit::slot_events {time output comparator start end rising falling low high} {
    set peak [measure::extreme $time $output $start $end max]
    set up [lindex [window [measure::crossings $time $output $rising rise] $start $end] 0]
    set down {}
    if {$up ne {}} {
        set down [lindex [window [measure::crossings $time $output $falling fall] $up $end] 0]
    }
    set edges [measure::edges $time $comparator $low $high]
    set on [lindex [measure::edge_times $edges rise $start $end] 0]
    set off {}
    if {$on ne {}} {
        set off [lindex [measure::edge_times $edges fall $on $end] 0]
    }
    set result [dict create peak $peak]
    foreach name {up down on off} {
        set value [set $name]
        dict set result $name [expr {$value eq {} ? {} : $value - $start}]
    }
    return $result
}

proc fit::window {times from to} {
    set result {}
    foreach t $times {
        if {$t >= $from && $t < $to} {
            lappend result $t
        }
    }
    return $result
}

# First rising and falling delay from input to output edge after from
proc fit::edge_delays {time input output from low high} {
    set in  [measure::edges $time $input $low $high]
    set out [measure::edges $time $output $low $high]
    set result {}
    foreach direction {rise fall} {
        set a [lindex [measure::edge_times $in $direction $from] 0]
        if {$a eq {}} {
            error "fit: no $direction edge at the input after $from"
        }
        set b [lindex [measure::edge_times $out $direction $a] 0]
        if {$b eq {}} {
            error "fit: no $direction edge at the output after $a"
        }
        lappend result [expr {$b - $a}]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Model replica for the fits
# ----------------------------------------------------------------------------

# The model's chain and comparator, stepped as rx_model.sv steps them near a
# pulse: a pole pair driven by the transimpedance times the input current,
# clipped at the output limit, and an integrator of the overdrive between
# -swing and +swing. The input ramps over 1.5 ns, stays 1.5 ns and ramps down,
# and the fall waits recovery * ln(1 + A / overload). Returns the output
# samples every step from the pulse start over length seconds.
proc fit::chain_wave {chain amplitude length {step 5e-12}} {
    dict with chain {}
    set pi [expr {acos(-1)}]
    set shape [expr {1.0 - 2.0 * $damping * $damping}]
    set omega [expr {2.0 * $pi * $bandwidth / sqrt($shape + sqrt($shape * $shape + 1.0))}]
    set hold [expr {$recovery * log(1.0 + $amplitude / $overload)}]
    set edge 1.5e-9
    set fall [expr {3.0e-9 + $hold}]
    set y 0.0
    set slope 0.0
    set wave {}
    set count [expr {int(round($length / $step))}]
    for {set k 1} {$k <= $count} {incr k} {
        set t [expr {($k - 0.5) * $step}]
        if {$t < $edge} {
            set current [expr {$amplitude * $t / $edge}]
        } elseif {$t < $fall} {
            set current $amplitude
        } elseif {$t < $fall + $edge} {
            set current [expr {$amplitude * (1.0 - ($t - $fall) / $edge)}]
        } else {
            set current 0.0
        }
        set drive [expr {$transimpedance * $current}]
        set slope [expr {$slope + ($omega * $omega * ($drive - $y) - 2.0 * $damping * $omega * $slope) * $step}]
        set y [expr {$y + $slope * $step}]
        if {$y > $limit} {
            set y $limit
            set slope 0.0
        } elseif {$y < -$limit} {
            set y [expr {-$limit}]
            set slope 0.0
        }
        lappend wave $y
    }
    return $wave
}

# Decision times of the comparator integrator on a chain wave, with the
# hysteresis of the model: {rise fall}, either {} when it does not happen
proc fit::decisions {wave step gbw swing rising falling} {
    set omega [expr {2.0 * acos(-1) * $gbw}]
    set preamp [expr {-$swing}]
    set decided 0
    set rise {}
    set fall {}
    set k 0
    foreach y $wave {
        incr k
        set level [expr {$decided ? $falling : $rising}]
        set previous $preamp
        set preamp [expr {$preamp + $omega * ($y - $level) * $step}]
        if {$preamp > $swing} {
            set preamp $swing
        } elseif {$preamp < -$swing} {
            set preamp [expr {-$swing}]
        }
        if {($preamp > 0.0) != $decided} {
            set decided [expr {$preamp > 0.0}]
            set at [expr {$k * $step - $step * $preamp / ($preamp - $previous)}]
            if {$decided && $rise eq {}} {
                set rise $at
            } elseif {!$decided && $rise ne {} && $fall eq {}} {
                set fall $at
            }
        }
    }
    return [list $rise $fall]
}

# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

# Comparator speed and delay that fit the measured comparator edges. targets
# is a list of measured times, one per wave, {} where none was seen. For each
# speed on a log grid the delay is the mean residual; the speed with the least
# rms residual wins. Returns {gbw delay rms}.
proc fit::comparator {waves step swing rising falling targets kind gbws} {
    if {[llength $waves] != [llength $targets]} {
        error "fit: [llength $waves] waves against [llength $targets] targets"
    }
    set best {}
    foreach gbw $gbws {
        set residuals {}
        foreach wave $waves target $targets {
            if {$target eq {}} continue
            set at [lindex [decisions $wave $step $gbw $swing $rising $falling] [expr {$kind eq "rise" ? 0 : 1}]]
            if {$at eq {}} {
                set residuals {}
                break
            }
            lappend residuals [expr {$target - $at}]
        }
        if {[llength $residuals] < 2} continue
        lassign [mean_rms $residuals] delay rms
        if {$best eq {} || $rms < [lindex $best 2]} {
            set best [list $gbw $delay $rms]
        }
    }
    if {$best eq {}} {
        error "fit: no comparator speed reproduces the edges"
    }
    return $best
}

# Mean and rms about the mean
proc fit::mean_rms {values} {
    if {[llength $values] == 0} {
        error "fit: no values"
    }
    set sum 0.0
    foreach v $values {
        set sum [expr {$sum + $v}]
    }
    set mean [expr {$sum / [llength $values]}]
    set squares 0.0
    foreach v $values {
        set squares [expr {$squares + ($v - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / [llength $values])}]]
}

# Points of a log grid from low to high
proc fit::log_grid {low high count} {
    if {$low <= 0 || $high <= $low || $count < 2} {
        error "fit: bad grid $low $high $count"
    }
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {$low * ($high / double($low)) ** ($k / double($count - 1))}]
    }
    return $result
}

# Pole pair of the chain from its responses to small pulses. waves are the
# measured outputs less their baseline, sampled every step from the pulse
# start, one per amplitude. For each bandwidth and damping on the grids the
# transimpedance is the least-squares scale; the pair with the least rms
# residual wins. Returns {transimpedance bandwidth damping rms}.
proc fit::chain {waves amplitudes step bandwidths dampings} {
    if {[llength $waves] != [llength $amplitudes] || [llength $waves] == 0} {
        error "fit: [llength $waves] waves against [llength $amplitudes] amplitudes"
    }
    set length [expr {[llength [lindex $waves 0]] * $step}]
    set best {}
    foreach bandwidth $bandwidths {
        foreach damping $dampings {
            set unit [chain_wave [dict create transimpedance 1.0 bandwidth $bandwidth \
                damping $damping limit 1e30 overload 1.0 recovery 0.0] 1.0 $length $step]
            set cross 0.0
            set square 0.0
            foreach wave $waves amplitude $amplitudes {
                foreach u $unit m $wave {
                    set cross [expr {$cross + $amplitude * $u * $m}]
                    set square [expr {$square + ($amplitude * $u) ** 2}]
                }
            }
            if {$square <= 0} continue
            set gain [expr {$cross / $square}]
            set error 0.0
            set points 0
            foreach wave $waves amplitude $amplitudes {
                foreach u $unit m $wave {
                    set error [expr {$error + ($gain * $amplitude * $u - $m) ** 2}]
                    incr points
                }
            }
            set rms [expr {sqrt($error / $points)}]
            if {$gain > 0 && ($best eq {} || $rms < [lindex $best 3])} {
                set best [list $gain $bandwidth $damping $rms]
            }
        }
    }
    if {$best eq {}} {
        error "fit: no pole pair fits the chain"
    }
    return $best
}

# Overload terms that fit the falling comparator edges: for each overload
# current and recovery time on the grids the chain is stepped again, and the
# residual against the targets, less the comparator delay, is taken. Returns
# {overload recovery rms}.
proc fit::overload {chain amplitudes length step gbw swing rising falling delay targets overloads recoveries} {
    set best {}
    foreach overload $overloads {
        foreach recovery $recoveries {
            dict set chain overload $overload
            dict set chain recovery $recovery
            set residuals {}
            foreach amplitude $amplitudes target $targets {
                if {$target eq {}} continue
                set wave [chain_wave $chain $amplitude $length $step]
                set fall [lindex [decisions $wave $step $gbw $swing $rising $falling] 1]
                if {$fall eq {}} {
                    set residuals {}
                    break
                }
                lappend residuals [expr {$target - $fall - $delay}]
            }
            if {[llength $residuals] == 0} continue
            set squares 0.0
            foreach r $residuals {
                set squares [expr {$squares + $r * $r}]
            }
            set rms [expr {sqrt($squares / [llength $residuals])}]
            if {$best eq {} || $rms < [lindex $best 2]} {
                set best [list $overload $recovery $rms]
            }
        }
    }
    if {$best eq {}} {
        error "fit: no overload terms reproduce the falling edges"
    }
    return $best
}

# Samples of a measured wave every step from start, less a baseline
proc fit::resample {time values start step count baseline} {
    set result {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend result [expr {[measure::value_at $time $values [expr {$start + $k * $step}]] - $baseline}]
    }
    return $result
}

# Rows {amplitude stop1 stop2 stop3} in seconds from the lines of
# model_sweep_tb; a stop that did not come is {}. The sweep must have ended.
proc fit::sweep_rows {text} {
    if {![regexp -line {^sweep done$} $text]} {
        error "fit: the model sweep did not finish"
    }
    set rows {}
    foreach line [split $text \n] {
        if {![string match "pulse *" $line]} continue
        set fields [lrange [regexp -all -inline {\S+} $line] 1 end]
        if {[llength $fields] != 6} {
            error "fit: cannot read '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "fit: cannot read '$line'"
            }
        }
        lassign $fields index amplitude stop1 stop2 stop3
        set row [list $amplitude]
        foreach value [list $stop1 $stop2 $stop3] {
            lappend row [expr {$value < 0 ? {} : $value * 1e-9}]
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "fit: the model sweep printed no pulse"
    }
    return $rows
}

# stop1 edges beyond the first, over every pulse of a sweep
proc fit::sweep_ghosts {text} {
    set ghosts 0
    foreach line [split $text \n] {
        if {[string match "pulse *" $line]} {
            incr ghosts [expr {max(0, [lindex $line end] - 1)}]
        }
    }
    return $ghosts
}

# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------

# Largest difference of stop1 delay between two sweeps of the same
# amplitudes, each a list of {amplitude stop1}; the amplitudes must match
# to 0.1 %. Returns {largest amplitude_at_largest}.
proc fit::largest_difference {model transistors} {
    if {[llength $model] != [llength $transistors] || [llength $model] == 0} {
        error "fit: sweeps of [llength $model] and [llength $transistors] amplitudes"
    }
    set largest {}
    foreach a $model b $transistors {
        lassign $a amplitude_a delay_a
        lassign $b amplitude_b delay_b
        if {abs($amplitude_a - $amplitude_b) > 1e-3 * abs($amplitude_b)} {
            error "fit: amplitude $amplitude_a against $amplitude_b"
        }
        foreach value [list $delay_a $delay_b] {
            if {![string is double -strict $value]} {
                error "fit: no stop1 delay at $amplitude_b"
            }
        }
        set difference [expr {abs($delay_a - $delay_b)}]
        if {$largest eq {} || $difference > [lindex $largest 0]} {
            set largest [list $difference $amplitude_b]
        }
    }
    return $largest
}
