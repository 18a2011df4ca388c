# ----------------------------------------------------------------------------
# merge_fingers.tcl  Parallel MOS fingers of an extraction as one device
# ----------------------------------------------------------------------------
#
# usage: tclsh scripts/merge_fingers.tcl EXTRACTED OUT
# Magic extracts each finger of a multi-finger device as a device of its own.
# Fingers with the same model, gate, bulk, width and length between the same
# two nets are written once with m set to their count, and with the mean of
# their junction areas and perimeters, which simulates the same currents and
# charges at a fraction of the devices. Every other line is kept as it is.

if {[llength $argv] != 2} {
    puts stderr "usage: merge_fingers.tcl EXTRACTED OUT"
    exit 1
}
lassign $argv source out
if {![file exists $source]} {
    puts stderr "merge_fingers: $source is missing"
    exit 1
}
set handle [open $source]
set lines [split [read $handle] \n]
close $handle

set kept {}
set order {}
set mos_count 0
foreach line $lines {
    if {![regexp {^X\S+ +(\S+) +(\S+) +(\S+) +(\S+) +(sg13_lv_[np]mos) +(.*)$} $line -> drain gate src bulk model rest]} {
        lappend kept $line
        continue
    }
    incr mos_count
    set params [dict create]
    foreach item $rest {
        if {![regexp {^([a-z_]+)=(\S+)$} $item -> key value]} {
            puts stderr "merge_fingers: unread parameter '$item' in: $line"
            exit 1
        }
        dict set params $key $value
    }
    foreach key {ad as pd ps w l} {
        if {![dict exists $params $key]} {
            puts stderr "merge_fingers: no $key in: $line"
            exit 1
        }
    }
    # a finger may face either way, so the two channel ends are sorted
    if {[string compare $drain $src] > 0} {
        lassign [list $src $drain] drain src
        lassign [list [dict get $params as] [dict get $params ad]] ad as
        lassign [list [dict get $params ps] [dict get $params pd]] pd ps
        dict set params ad $ad
        dict set params as $as
        dict set params pd $pd
        dict set params ps $ps
    }
    set key [list $model $drain $gate $src $bulk [dict get $params w] [dict get $params l] \
        [dict remove $params ad as pd ps w l]]
    if {![info exists group($key)]} {
        lappend order $key
        lappend kept "@$key"
        set group($key) {}
    }
    lappend group($key) $params
}

# spice numbers with unit suffixes, summed and averaged
proc number {text} {
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> mantissa unit]} {
        error "merge_fingers: unread number $text"
    }
    return [expr {$mantissa * ($unit eq {} ? 1.0 : $scale($unit))}]
}
proc mean {fingers key} {
    set total 0.0
    foreach params $fingers {
        set total [expr {$total + [number [dict get $params $key]]}]
    }
    return [expr {$total / [llength $fingers]}]
}

set output {}
set index 0
foreach line $kept {
    if {[string index $line 0] ne "@"} {
        lappend output $line
        continue
    }
    set key [string range $line 1 end]
    lassign $key model drain gate src bulk w l others
    set fingers $group($key)
    set text [format "XM%d %s %s %s %s %s ad=%.6g as=%.6g pd=%.6g ps=%.6g w=%s l=%s" \
        $index $drain $gate $src $bulk $model [mean $fingers ad] [mean $fingers as] \
        [mean $fingers pd] [mean $fingers ps] $w $l]
    dict for {name value} $others {
        append text " $name=$value"
    }
    append text " m=[llength $fingers]"
    lappend output $text
    incr index
}
if {$mos_count == 0} {
    puts stderr "merge_fingers: no MOS device in $source"
    exit 1
}
set handle [open $out w]
puts -nonewline $handle [join $output \n]
close $handle
puts "merge_fingers: $mos_count fingers into $index devices"
