# ----------------------------------------------------------------------------
# results_table.tcl  Results tables of README and datasheet from a run
# ----------------------------------------------------------------------------
#
# usage: tclsh scripts/results_table.tcl RUN_NOTE TABLE_MD ...
# Each TABLE_MD is the spec/table.md of one signoff run. The tables replace
# what stands between the results markers of README.md and doc/datasheet.rst.

if {[llength $argv] < 2} {
    puts stderr "usage: results_table.tcl RUN_NOTE TABLE_MD ..."
    exit 1
}
set note   [lindex $argv 0]
set tables [lrange $argv 1 end]

# rows of a markdown table, each a list of cells
proc read_rows {path} {
    if {![file exists $path]} {
        error "results_table: $path is missing"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 3 || ![string match {| Row |*} [lindex $lines 0]]} {
        error "results_table: $path is not a signoff results table"
    }
    set rows {}
    foreach line [lreplace $lines 1 1] {
        if {![string match {|*|} $line]} {
            error "results_table: unreadable line in $path: $line"
        }
        set cells {}
        foreach cell [lrange [split $line |] 1 end-1] {
            lappend cells [string trim $cell]
        }
        lappend rows $cells
    }
    return $rows
}

proc replace_between {path begin end text} {
    set handle [open $path]
    set old [read $handle]
    close $handle
    set first [string first $begin $old]
    set last [string first $end $old]
    if {$first < 0 || $last < $first} {
        error "results_table: no results markers in $path"
    }
    set new [string range $old 0 [expr {$first + [string length $begin] - 1}]]
    append new "\n" $text [string range $old $last end]
    set handle [open $path w]
    puts -nonewline $handle $new
    close $handle
}

set markdown "$note\n\n"
set rst ""
foreach path $tables {
    set rows [read_rows $path]
    foreach row $rows {
        append markdown "| [join $row { | }] |\n"
    }
    append markdown "\n"
    append rst ".. list-table::\n   :header-rows: 1\n   :widths: 40 10 10 8 10 10 10 8\n\n"
    foreach row $rows {
        set lead "   * - "
        foreach cell $row {
            append rst "$lead$cell\n"
            set lead "     - "
        }
    }
    append rst "\n"
}
# markdown needs the rule under each header
set lines {}
foreach line [split $markdown \n] {
    lappend lines $line
    if {[string match {| Row |*} $line]} {
        set rule |
        foreach cell [lrange [split $line |] 1 end-1] {
            append rule ---|
        }
        lappend lines $rule
    }
}
set markdown [join $lines \n]

replace_between README.md "<!-- results begin -->" "<!-- results end -->" "$markdown\n"
replace_between doc/datasheet.rst ".. results begin" ".. results end" "\n$note\n\n$rst"
