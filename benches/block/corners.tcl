# ----------------------------------------------------------------------------
# corners.tcl  Locked corners for the block decks
# ----------------------------------------------------------------------------

# MOS library, passive corner, temperature and supply of each locked corner
proc block_corner {name} {
    set corners {
        tt      {tt typ 27  1.20}
        ss_cold {ss wcs -40 1.14}
        ss_hot  {ss wcs 125 1.14}
        ff_cold {ff bcs -40 1.26}
        ff_hot  {ff bcs 125 1.26}
    }
    if {![dict exists $corners $name]} {
        error "no corner $name, one of: [dict keys $corners]"
    }
    return [dict get $corners $name]
}
