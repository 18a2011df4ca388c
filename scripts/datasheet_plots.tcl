# ----------------------------------------------------------------------------
# datasheet_plots.tcl  Datasheet curves from a sign-off run
# ----------------------------------------------------------------------------
#
# usage: tclsh scripts/datasheet_plots.tcl RUN_FOLDER OUT_FOLDER
# RUN_FOLDER is a signoff run's folder, such as build/signoff/bomlix. The
# PNG files are drawn by gnuplot.

source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: datasheet_plots.tcl RUN_FOLDER OUT_FOLDER"
    exit 1
}
lassign $argv run out
if {[auto_execok gnuplot] eq {}} {
    puts stderr "datasheet_plots: gnuplot is not installed"
    exit 1
}

set corners {tt ss_cold ss_hot ff_cold ff_hot}
set work [file join $out .plots]
file mkdir $work

proc write_columns {path rows} {
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

proc gnuplot {script} {
    set path [file join $::work plot.gp]
    set handle [open $path w]
    puts $handle $script
    close $handle
    exec gnuplot $path
}

set style {
set terminal pngcairo size 640,400 font "Sans,10" noenhanced
set grid
set key bottom left
}

# ----------------------------------------------------------------------------
# Transimpedance against frequency
# ----------------------------------------------------------------------------

set plots {}
foreach corner $corners {
    set table [measure::read_table [file join $run spec chain_ac $corner chain_ac.txt]]
    set rows {}
    foreach f [measure::column $table frequency] z [measure::column $table zt_db] {
        lappend rows [list $f $z]
    }
    set data [file join $work zt_$corner.dat]
    write_columns $data $rows
    lappend plots "'$data' using 1:2 with lines title '$corner'"
}
gnuplot "$style
set output '[file join $out chain_zt.png]'
set logscale x
set xrange \[1e6:3e9\]
set yrange \[60:100\]
set xlabel 'Frequency (Hz)'
set ylabel 'Transimpedance (dBOhm)'
plot [join $plots {, }]"

# ----------------------------------------------------------------------------
# Stop1 delay against amplitude
# ----------------------------------------------------------------------------

set plots {}
foreach corner $corners {
    set figures [measure::read_values [file join $run spec walk $corner post.log]]
    set rows {}
    for {set index 0} {$index < 13} {incr index} {
        set name [format stop1_p%02d_ns $index]
        lappend rows [list [expr {1.8 * 10 ** ($index / 4.0)}] [measure::value $figures $name]]
    }
    set data [file join $work delay_$corner.dat]
    write_columns $data $rows
    lappend plots "'$data' using 1:2 with linespoints title '$corner'"
}
gnuplot "$style
set output '[file join $out stop1_delay.png]'
set key top right
set logscale x
set xlabel 'Pulse amplitude (uA)'
set ylabel 'stop1 delay from pulse start (ns)'
plot [join $plots {, }]"

# ----------------------------------------------------------------------------
# Wake-up at tt
# ----------------------------------------------------------------------------

set table [measure::read_table [file join $run spec wakeup tt wakeup_main_pos.txt]]
set time  [measure::column $table time]
set ready [measure::column $table v(ready)]
set chain [measure::difference [measure::column $table v(xbench.xdut.vop)] \
    [measure::column $table v(xbench.xdut.von)]]
set rows {}
foreach t $time r $ready c $chain {
    lappend rows [list [expr {$t * 1e9}] $r [expr {$c * 1e3}]]
}
set data [file join $work wakeup_tt.dat]
write_columns $data $rows
gnuplot "$style
set output '[file join $out wakeup_tt.png]'
set key top left
set xlabel 'Time (ns)'
set ylabel 'Chain output, vop - von (mV)'
set y2label 'ready (V)'
set y2tics
set ytics nomirror
plot '$data' using 1:3 axes x1y1 with lines title 'vop - von', \
     '$data' using 1:2 axes x1y2 with lines title 'ready'"

file delete -force $work
