# ----------------------------------------------------------------------------
# netlist.test  Finger merging of an extracted netlist
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set script [file normalize [file join [file dirname [info script]] .. scripts merge_fingers.tcl]]

proc merge {text} {
    set source [makeFile $text extracted.spice]
    set out [file join [temporaryDirectory] merged.spice]
    exec tclsh $::script $source $out
    set handle [open $out]
    set merged [read $handle]
    close $handle
    file delete $out
    return $merged
}

test merge-1 {three fingers, one facing the other way, become one device of m 3} -body {
    set merged [merge [join {
        {.subckt cell a b g vss}
        {X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u pre_layout=0}
        {X1 b g a vss sg13_lv_nmos ad=2p pd=6u as=1p ps=4u w=5u l=0.13u pre_layout=0}
        {X2 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u pre_layout=0}
        {X3 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.5u pre_layout=0}
        {Cw0 a b 1e-15}
        {.ends cell}} \n]]
    list [regexp -all {sg13_lv_nmos} $merged] \
        [regexp {XM0 a g b vss sg13_lv_nmos ad=1e-12 as=2e-12 pd=4e-06 ps=6e-06 w=5u l=0.13u pre_layout=0 m=3} $merged] \
        [regexp {l=0.5u pre_layout=0 m=1} $merged] [regexp {Cw0 a b 1e-15} $merged]
} -result {2 1 1 1}

test merge-2 {an unread parameter fails} -body {
    merge "X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u oops\n"
} -returnCodes error -match glob -result {*unread parameter*}

test merge-3 {a missing netlist fails} -body {
    exec tclsh $script [file join [temporaryDirectory] none.spice] [file join [temporaryDirectory] out.spice]
} -returnCodes error -match glob -result {*missing*}

test merge-4 {a netlist with no MOS fails} -body {
    merge "Cw0 a b 1e-15\n"
} -returnCodes error -match glob -result {*no MOS*}

cleanupTests
