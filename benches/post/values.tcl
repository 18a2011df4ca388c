# ----------------------------------------------------------------------------
# values.tcl  Figures that a deck wrote as name = value
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. .. scripts measure.tcl]

if {[llength $argv] != 1} {
    error "values: one file of figures is needed"
}
set values [measure::read_values [file join $env(SIGNOFF_DIR) [lindex $argv 0]]]
if {[dict size $values] == 0} {
    error "values: [lindex $argv 0] holds no figure"
}
dict for {name value} $values {
    puts "$name = $value"
}
