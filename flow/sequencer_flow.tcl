# ----------------------------------------------------------------------------
# sequencer_flow.tcl  Stock flow run and routed timing of rx_sequencer
# ----------------------------------------------------------------------------

# Run by tclsh, it builds the routed design and prints the figures. Run by
# openroad (the second step below), it times the routed database.

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build flow]
set design_dir [file join $work results ihp-sg13g2 rx_sequencer base]
set log_dir [file join $work logs ihp-sg13g2 rx_sequencer base]

if {[info exists ::env(FLOW_HOME)] && $::env(FLOW_HOME) ne ""} {
    set flow_home $::env(FLOW_HOME)
} else {
    set flow_home /opt/orfs/flow
}
set platform [file join $flow_home platforms ihp-sg13g2]

# ----------------------------------------------------------------------------
# Routed timing, inside openroad
# ----------------------------------------------------------------------------

if {[info commands ::ord::get_db] ne ""} {
    define_corners slow fast
    read_liberty -corner slow [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib]
    read_liberty -corner fast [file join $platform lib sg13g2_stdcell_fast_1p32V_m40C.lib]
    read_db [file join $design_dir 5_route.odb]

    set ::clock_tree_built 1
    read_sdc [file join $root flow rx_sequencer.sdc]
    source [file join $platform setRC.tcl]

    # One rule set serves both corners, so its result is scaled to the
    # maximum and minimum RC (11 % either side of nominal). Each adjust_rc
    # scales the extracted values, not the last adjusted ones.
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file [file join $platform rcx_patterns.rules]
    adjust_rc -res_factor 1.11 -cc_factor 1.11 -gndc_factor 1.11
    write_spef [file join $work slow.spef]
    adjust_rc -res_factor 0.89 -cc_factor 0.89 -gndc_factor 0.89
    write_spef [file join $work fast.spef]
    read_spef -corner slow [file join $work slow.spef]
    read_spef -corner fast [file join $work fast.spef]

    foreach corner {slow fast} {
        puts "slack $corner max [worst_slack -corner $corner -max]"
        puts "slack $corner min [worst_slack -corner $corner -min]"
        report_checks -corner $corner -path_delay max -format full_clock_expanded
        report_checks -corner $corner -path_delay min -format full_clock_expanded
    }
    check_setup -verbose
    report_check_types -max_slew -max_capacitance -max_fanout -violators
    exit 0
}

# ----------------------------------------------------------------------------
# Flow settings
# ----------------------------------------------------------------------------

package require json

proc fail {message} {
    puts stderr "sequencer_flow: $message"
    exit 1
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc tail {path} {
    if {![file exists $path]} { return "" }
    return [join [lrange [split [read_text $path] \n] end-30 end] \n]
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

file mkdir $work

# The stock Makefile does not rebuild a step whose settings or hook scripts
# changed, so a change in either starts the flow afresh. Otherwise config.mk
# is left alone and make reruns only what the RTL or the SDC touch.
set config [file join $work config.mk]
set stamp [file join $work settings.stamp]
set content [string map [list @ROOT@ $root] [read_text [file join $root flow config.mk.in]]]
set settings $content
foreach hook {post_cts.tcl make_tracks.tcl fastroute.tcl} {
    append settings [read_text [file join $root flow $hook]]
}
if {![file exists $stamp] || [read_text $stamp] ne $settings} {
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }
    write_text $config $content
    write_text $stamp $settings
}

# ----------------------------------------------------------------------------
# Synthesis to detailed routing
# ----------------------------------------------------------------------------

# Yosys keeps its history under HOME unless told otherwise
set env(XDG_STATE_HOME) [file join $work state]

set make_log [file join $work make.log]
if {[catch {exec make -f [file join $flow_home Makefile] \
        DESIGN_CONFIG=$config WORK_HOME=$work FLOW_HOME=$flow_home \
        NUM_CORES=1 route >& $make_log}]} {
    fail "the flow stopped, see $make_log\n[tail $make_log]"
}

# ----------------------------------------------------------------------------
# Timing at the slow and fast corners
# ----------------------------------------------------------------------------

set timing_log [file join $work timing.log]
if {[catch {exec openroad -no_init -no_splash -threads 1 -exit \
        [file join $root flow sequencer_flow.tcl] >& $timing_log}]} {
    fail "routed timing failed, see $timing_log\n[tail $timing_log]"
}

set slack {}
foreach line [split [read_text $timing_log] \n] {
    if {[regexp {^slack (slow|fast) (max|min) (\S+)$} $line -> corner side value]} {
        if {![string is double -strict $value] || abs($value) > 1000} {
            fail "no $side slack at the $corner corner ($value)"
        }
        dict set slack $corner $side $value
    }
}
foreach corner {slow fast} {
    foreach side {max min} {
        if {![dict exists $slack $corner $side]} {
            fail "no $side slack at the $corner corner in $timing_log"
        }
    }
}
set setup [expr {min([dict get $slack slow max], [dict get $slack fast max])}]
set hold  [expr {min([dict get $slack slow min], [dict get $slack fast min])}]

# ----------------------------------------------------------------------------
# Detailed router violations
# ----------------------------------------------------------------------------

set route_metrics [file join $log_dir 5_2_route.json]
if {![file exists $route_metrics]} {
    fail "no router metrics in $route_metrics"
}
if {[catch {json::json2dict [read_text $route_metrics]} metrics]} {
    fail "unreadable router metrics in $route_metrics"
}
set key detailedroute__route__drc_errors
if {![dict exists $metrics $key] || ![string is integer -strict [dict get $metrics $key]]} {
    fail "no $key in $route_metrics"
}
set violations [dict get $metrics $key]

puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts "route_violations = $violations"
