# ----------------------------------------------------------------------------
# rx_core.tcl  Layout of the receiver core
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------

# MOS: width of one finger, length, fingers per instance (um)
array set mos {
    tia_in     {5     0.13  23}
    tia_cas    {5     0.13  15}
    tia_load   {5     0.45  36}
    tia_sw     {5     0.13  48}
    tia_clamp  {4     0.5   8}
    tia_pull   {2     0.13  1}
    tia_dummy  {5     0.13  1}
    tia_mir    {2.5   0.45  1}
    tia_cmir   {2.5   0.3   1}
    tia_mirsw  {3.33  0.13  1}
    tia_off    {1     0.13  1}
    tia_casd   {2.1   0.13  1}
    inv_p      {1     0.13  1}
    inv_n      {0.5   0.13  1}
    pa_in      {5     0.3   10}
    pa_dummy   {5     0.3   1}
    pa_tail    {5     0.5   38}
    pa_sw      {5     0.13  20}
    pa_mir     {5     0.5   1}
    pa_mirsw   {2.63  0.13  1}
    pa_off     {1     0.13  1}
    off_in     {4     2     1}
    off_load   {4     2     8}
    off_tail   {4     1     1}
    off_sw     {1     0.13  1}
    off_gm     {4     2     12}
    off_gmtail {4     1     7}
    off_gmsw   {4     0.13  1}
    off_mir    {4     1     1}
    off_tg     {0.5   0.13  1}
    off_acq    {2     0.13  1}
}

# rppd: width, length of one segment (Rf is drawn as two series halves)
array set res {
    tia_rf     {2     17.2}
    tia_rcas   {1     13}
    pa_load    {4     6}
    off_rd     {1     19.2}
}

# cap_cmim: side
array set cap {
    tia_ccas   18
    off_hold   22.4
}

# ----------------------------------------------------------------------------
# Floorplan rules (um)
# ----------------------------------------------------------------------------

set pitch      1.4   ;# terminal column pitch in one row
set track      1.0   ;# channel track pitch
set margin     0.6   ;# column to device body
set item_gap   0.5
set ring_gap   0.7   ;# device to tap ring
set ring_w     0.5
set group_gap  2.0
set row_gap    3.0   ;# channel edge to device edge

# ----------------------------------------------------------------------------
# Circuit, in placement order
# ----------------------------------------------------------------------------

# Each group is a ring type (p: substrate taps, n: n-well taps, none) and its
# items: {m NAME SIZE TYPE D G S}, {r NAME SIZE R1 R2}, {c NAME SIZE TOP BOTTOM}.
# Input pairs are split in halves placed A B B A between dummies.

proc pair {a b size d1 g1 s1 d2 g2 s2 dummy rail type} {
    return [list \
        [list m ${a}_dum1 $dummy $type $rail $rail $rail] \
        [list m ${a}_1 $size $type $d1 $g1 $s1] \
        [list m ${b}_1 $size $type $d2 $g2 $s2] \
        [list m ${b}_2 $size $type $d2 $g2 $s2] \
        [list m ${a}_2 $size $type $d1 $g1 $s1] \
        [list m ${a}_dum2 $dummy $type $rail $rail $rail]]
}

proc postamp {k inp inn outp outn ib} {
    set p pa$k
    return [concat \
        [pair ${p}_m1 ${p}_m2 pa_in $outn $inp ${p}_s $outp $inn ${p}_s pa_dummy vssa n] \
        [list \
            [list m ${p}_m3 pa_tail n ${p}_s $ib ${p}_sw] \
            [list m ${p}_m4 pa_sw n ${p}_sw amp_en vssa] \
            [list m ${p}_m5 pa_mir n $ib $ib ${p}_swd] \
            [list m ${p}_m6 pa_mirsw n ${p}_swd amp_en vssa] \
            [list m ${p}_m7 pa_off n $ib ${p}_en_n vssa] \
            [list m ${p}_m9 inv_n n ${p}_en_n amp_en vssa] \
            [list r ${p}_r1 pa_load vdda $outp] \
            [list r ${p}_r2 pa_load vdda $outn]]]
}

# The acquire switches lie together at the end of the bottom row, with the
# hold net beside the gate of each, so acquire and acq_n couple alike into
# off_vc and off_vr and the charges of the hold edge cancel.
set bottom_row [list \
    [list p [concat \
        [pair tia_ma1 tia_mb1 tia_in tia_xa inp vssa tia_xb inn vssa tia_dummy vssa n] \
        [pair tia_ma2 tia_mb2 tia_cas tp tia_vcas tia_xa tn tia_vcas tia_xb tia_dummy vssa n] \
        [list \
            [list m tia_ma5 tia_clamp n fbp fbp tp] \
            [list m tia_mb5 tia_clamp n fbn fbn tn] \
            [list m tia_ma6 tia_pull n tp tia_en_n vssa] \
            [list m tia_mb6 tia_pull n tn tia_en_n vssa] \
            [list r tia_rfa_1 tia_rf fbp tia_rfa_m] \
            [list r tia_rfb_1 tia_rf fbn tia_rfb_m] \
            [list r tia_rfb_2 tia_rf tia_rfb_m tn] \
            [list r tia_rfa_2 tia_rf tia_rfa_m tp] \
            [list m tia_m12 tia_casd n tia_vcas tia_vcas tia_vcr] \
            [list r tia_rcas tia_rcas tia_vcr vssa] \
            [list m tia_m14 inv_n n tia_en_n amp_en vssa]]]] \
    [list none [list [list c tia_ccas tia_ccas tia_vcas vssa]]] \
    [list p [postamp 1 tn tp o1p o1n ib_pa1]] \
    [list n [list [list m pa1_m8 inv_p p pa1_en_n amp_en vdda]]] \
    [list p [list \
        [list m off_m1 off_in n off_d1 senp off_st] \
        [list m off_m2 off_in n off_ota senn off_st] \
        [list m off_m5 off_tail n off_st ib_off off_sw1] \
        [list m off_m6 off_sw n off_sw1 amp_en vssa] \
        [list m off_m9 off_gm n o1p off_vc off_sc] \
        [list m off_m10 off_gm n o1n off_vr off_sc] \
        [list m off_m11 off_gmtail n off_sc ib_off off_sw2] \
        [list m off_m12 off_gmsw n off_sw2 amp_en vssa] \
        [list m off_m14 off_mir n ib_off ib_off off_swd] \
        [list m off_m15 off_sw n off_swd amp_en vssa] \
        [list m off_m16 off_sw n ib_off off_en_n vssa] \
        [list m off_m18 inv_n n off_en_n amp_en vssa] \
        [list m off_m23 off_tg n off_vc off_en_n off_vr] \
        [list r off_rd_1 off_rd off_d1 off_rd_a] \
        [list r off_rd_2 off_rd off_rd_a off_rd_b] \
        [list r off_rd_3 off_rd off_rd_b off_d1_filtered]]] \
    [list none [list \
        [list c off_ch off_hold off_vc vssa] \
        [list c off_cr off_hold off_vr vssa]]] \
    [list p [list \
        [list m off_m7 off_acq n off_vc acquire off_ota] \
        [list m off_m21 off_acq n off_vr acquire off_d1_filtered] \
        [list m off_m20 inv_n n off_acq_n acquire vssa]]] \
    [list n [list \
        [list m off_m8 off_acq p off_vc off_acq_n off_ota] \
        [list m off_m22 off_acq p off_vr off_acq_n off_d1_filtered] \
        [list m off_m19 inv_p p off_acq_n acquire vdda]]]]

set top_row [list \
    [list n [list \
        [list m tia_ma4 tia_sw p tia_sa tia_en_n vdda] \
        [list m tia_ma3 tia_load p tp ib_tia tia_sa] \
        [list m tia_mb3 tia_load p tn ib_tia tia_sb] \
        [list m tia_mb4 tia_sw p tia_sb tia_en_n vdda] \
        [list m tia_m7 tia_mir p ib_tia ib_tia tia_pbs] \
        [list m tia_m8 tia_mirsw p tia_pbs tia_en_n vdda] \
        [list m tia_m9 tia_off p ib_tia amp_en vdda] \
        [list m tia_m10 tia_cmir p tia_vcas ib_tia tia_vcs] \
        [list m tia_m11 tia_mirsw p tia_vcs tia_en_n vdda] \
        [list m tia_m13 inv_p p tia_en_n amp_en vdda]]] \
    [list p [postamp 2 o1p o1n vop von ib_pa2]] \
    [list n [list \
        [list m pa2_m8 inv_p p pa2_en_n amp_en vdda] \
        [list m off_m3 off_load p off_d1 off_d1 vdda] \
        [list m off_m4 off_load p off_ota off_d1 vdda] \
        [list m off_m17 inv_p p off_en_n amp_en vdda] \
        [list m off_m24 off_tg p off_vr amp_en off_vc]]]]

set ports {inp inn fbp fbn vop von senp senn ib_tia ib_pa1 ib_pa2 ib_off
           amp_en acquire vdda vssa}

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

# vias are painted last, over their metal
set vias {}
proc rect {layer x1 y1 x2 y2} {
    if {$::dry} return
    if {[string match via* $layer] && !$::final} {
        lappend ::vias [list $layer $x1 $y1 $x2 $y2]
        return
    }
    box values [format %.3fum [expr {min($x1,$x2)}]] [format %.3fum [expr {min($y1,$y2)}]] \
               [format %.3fum [expr {max($x1,$x2)}]] [format %.3fum [expr {max($y1,$y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}

# first column at or right of x; the rows use alternate columns, so their
# Metal4 drops into the channel never meet
proc column {x row} {
    global pitch
    set offset [expr {$row eq "top" ? $pitch/2.0 : 0.0}]
    return [expr {ceil(($x - $offset)/$pitch - 1e-6)*$pitch + $offset}]
}

# vertical run of one wire width between two via centres
proc run {layer x ya yb} {
    rect $layer [expr {$x - 0.15}] [expr {min($ya, $yb) - 0.15}] [expr {$x + 0.15}] [expr {max($ya, $yb) + 0.15}]
}

# Metal3 pad at (x, y) up to Metal4
proc via3 {x y} {
    square metal3 $x $y 0.15
    square via3 $x $y 0.1
}

set pins {}
proc pin {net x y} {
    global pins
    lappend pins [list $net $x $y]
}

# ----------------------------------------------------------------------------
# Generators
# ----------------------------------------------------------------------------

# each cell is made at its own spot: Magic refuses a copy on top of another
proc generate {name gen args} {
    incr ::made
    box values [expr {$::made*2}]um -200um [expr {$::made*2}]um -200um
    magic::gencell sg13g2::$gen $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    return [list [expr {$x2-$x1}] [expr {$y2-$y1}]]
}

proc place {name x y} {
    if {$::dry} return
    select cell $name
    move to [format %.3fum $x] [format %.3fum $y]
}

proc make_item {item row} {
    global mos res cap
    set kind [lindex $item 0]
    set name [lindex $item 1]
    set size [lindex $item 2]
    switch $kind {
        m {
            lassign $mos($size) w l nf
            set gen [expr {[lindex $item 3] eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
            set cover [expr {$nf > 1 ? 40 : 100}]
            set top [expr {$row eq "bottom"}]
            return [generate $name $gen w $w l $l nf $nf m 1 guard 0 viagate 0 \
                        topc $top botc [expr {!$top}] viasrc $cover viadrn $cover]
        }
        r {
            lassign $res($size) w l
            return [generate $name rppd w $w l $l bar 0 guard 0]
        }
        c {
            set s $cap($size)
            return [generate $name cap_cmim w $s l $s]
        }
    }
}

# ----------------------------------------------------------------------------
# Item drawing: body at (x, y) lower left, dir +1 when the channel is above
# ----------------------------------------------------------------------------

proc draw_mos {item x y bw bh cols dir} {
    global mos
    lassign $item kind name size type d g s
    lassign $mos($size) w l nf
    lassign $cols cg cl cr
    set cx [expr {$x + $bw/2.0}]
    set cy [expr {$dir > 0 ? $y + $bh - $w/2.0 - 0.37 : $y + $w/2.0 + 0.37}]
    set p [expr {$l + 0.38}]
    set x0 [expr {$cx - $nf*$p/2.0}]

    # The gate pads are joined on Metal1 and climb at the gate column. Gate
    # vias in the cell would leave Metal2 pads 0.1 um from the source and
    # drain Metal2 of narrow or long devices.
    set pad1 [expr {$x0 + 0.5*$p - 0.1}]
    set pad2 [expr {$x0 + ($nf-0.5)*$p + 0.1}]
    set yg [expr {$cy + $dir*($w/2.0 + 0.22)}]
    set yg2 [expr {$yg + $dir*0.5}]
    set yg3 [expr {$yg + $dir*1.0}]
    rect metal1 [expr {min($cg - 0.15, $pad1 - 0.115)}] [expr {$yg - 0.105}] \
        [expr {max($cg + 0.15, $pad2 + 0.115)}] [expr {$yg + 0.105}]
    square via1 $cg $yg 0.1
    rect metal2 [expr {$cg - 0.15}] [expr {$yg - $dir*0.1}] [expr {$cg + 0.15}] [expr {$yg2 + $dir*0.15}]
    square via2 $cg $yg2 0.1
    run metal3 $cg $yg2 $yg3
    via3 $cg $yg3
    pin $g $cg $yg3

    # Straps: source left and drain right, a single finger drain left.
    # Multi-finger devices keep Metal2 on the middle 40 % of each finger only,
    # which cuts the drain to source coupling of the strips.
    if {$nf == 1} {
        set left [list $d 0 $cy]
        set right [list $s 1 $cy]
    } else {
        set left [list $s 1 [expr {$cy - 0.45}]]
        set right [list $d 0 [expr {$cy + 0.45}]]
    }
    foreach {side col} [list $left $cl $right $cr] {
        lassign $side net first ys
        set xs {}
        for {set i $first} {$i <= $nf} {incr i 2} {
            set xi [expr {$x0 + $i*$p}]
            lappend xs $xi
            if {$w < 1} {
                rect metal2 [expr {$xi - 0.1}] [expr {$cy - 0.4}] [expr {$xi + 0.1}] [expr {$cy + 0.4}]
            }
            square via2 $xi $ys 0.1
        }
        set xa [expr {min($col, [lindex $xs 0] - 0.145)}]
        set xb [expr {max($col, [lindex $xs end] + 0.145)}]
        rect metal3 $xa [expr {$ys - 0.15}] $xb [expr {$ys + 0.15}]
        via3 $col $ys
        pin $net $col $ys
    }
}

proc draw_res {item x y bw bh cols dir} {
    global res
    lassign $item kind name size r1 r2
    lassign $res($size) w l
    lassign $cols cl cr
    set cx [expr {$x + $bw/2.0}]
    set cy [expr {$y + $bh/2.0}]
    set ytop [expr {$cy + $l/2.0 + 0.24}]
    set ybot [expr {$cy - $l/2.0 - 0.24}]

    # near end to the left column, far end to the right one
    if {$dir > 0} {
        set ends [list $r1 $ytop $cl $r2 $ybot $cr]
    } else {
        set ends [list $r2 $ybot $cl $r1 $ytop $cr]
    }
    foreach {net ye col} $ends {
        square via2 $cx $ye 0.1
        set xe [expr {$col < $cx ? $cx + 0.25 : $cx - 0.25}]
        rect metal3 $xe [expr {$ye - 0.15}] $col [expr {$ye + 0.15}]
        via3 $col $ye
        pin $net $col $ye
    }
}

# the bottom plate leaves on a Metal5 tab, the top plate on TopMetal1 down to
# a Metal5 pad; both keep Via4 0.81 um clear of the MIM
proc draw_cap {item x y bw bh cols dir} {
    lassign $item kind name size top bottom
    lassign $cols cl cr
    set edge [expr {$dir > 0 ? $y + $bh : $y}]
    set e1 [expr {$edge - $dir*0.3}]
    set e2 [expr {$edge + $dir*1.4}]
    rect metal5 [expr {$cl - 0.3}] $e1 [expr {$cl + 0.3}] $e2
    set yv [expr {$edge + $dir*1.0}]
    square via4 $cl $yv 0.1
    square metal4 $cl $yv 0.15
    pin $bottom $cl $yv

    rect metal6 [expr {$cr - 0.82}] [expr {$edge - $dir*1.5}] [expr {$cr + 0.82}] [expr {$edge + $dir*3.0}]
    rect metal5 [expr {$cr - 0.4}] [expr {$edge + $dir*0.8}] [expr {$cr + 0.4}] [expr {$edge + $dir*3.0}]
    rect via5 [expr {$cr - 0.31}] [expr {$edge + $dir*2.0}] [expr {$cr + 0.31}] [expr {$edge + $dir*2.62}]
    set yv [expr {$edge + $dir*1.15}]
    square via4 $cr $yv 0.1
    square metal4 $cr $yv 0.15
    pin $top $cr $yv
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# columns over the strips of a MOS body starting at x
proc strip_columns {item bx bw row} {
    global mos pitch
    lassign $mos([lindex $item 2]) w l nf
    set p [expr {$l + 0.38}]
    set x0 [expr {$bx + $bw/2.0 - $nf*$p/2.0}]
    set cols {}
    for {set c [column $x0 $row]} {$c <= $x0 + $nf*$p} {set c [expr {$c + $pitch}]} {
        lappend cols $c
    }
    return $cols
}

# Returns the body's left edge, the gate, left and right columns, and the
# next free x. A multi-finger device takes all three over its own strips. A
# single finger has its straps at one height and full-length strip Metal2,
# so its columns stand beside the body.
proc mos_columns {item x bw row} {
    global mos pitch margin item_gap
    set nf [lindex $mos([lindex $item 2]) 2]
    set inside [strip_columns $item $x $bw $row]
    if {$nf > 1 && [llength $inside] >= 3} {
        set cols [list [lindex $inside 1] [lindex $inside 0] [lindex $inside end]]
        return [list $x $cols [expr {$x + $bw + $item_gap}]]
    }
    set cg [column [expr {$x + 0.3}] $row]
    set cl [expr {$cg + $pitch}]
    set bx [expr {$cl + $margin + 0.15}]
    set cr [column [expr {$bx + $bw + $margin + 0.15}] $row]
    return [list $bx [list $cg $cl $cr] [expr {$cr + 0.15 + $item_gap}]]
}

# Places one row against the channel edge yc and returns its length. Bodies
# hang away from the channel.
proc draw_row {groups row yc} {
    global pitch margin item_gap ring_gap ring_w group_gap row_gap size_of
    set dir [expr {$row eq "bottom" ? 1 : -1}]
    set x 0.0
    foreach group $groups {
        lassign $group ring items
        set gx0 $x
        set x [expr {max($x + $ring_w + $ring_gap, [column [expr {$gx0 + 0.2}] $row] + 0.85)}]
        set depth 0.0
        foreach item $items {
            lassign $size_of([lindex $item 1]) bw bh
            set kind [lindex $item 0]
            set cols {}
            if {$kind eq "c"} {
                set c1 [column [expr {$x + 0.5}] $row]
                set cols [list $c1 [expr {$c1 + 2*$pitch}]]
                set bx [expr {$c1 - 0.45}]
                set x [expr {$bx + $bw + 2.0}]
                set reach 3.2
            } elseif {$kind eq "m"} {
                lassign [mos_columns $item $x $bw $row] bx cols x
                set reach 0.0
            } else {
                set cl [column [expr {$x + 0.3}] $row]
                set bx [expr {$cl + $margin + 0.15}]
                set cr [column [expr {$bx + $bw + $margin + 0.15}] $row]
                set cols [list $cl $cr]
                set x [expr {$cr + 0.15 + $item_gap}]
                set reach 0.0
            }
            # body edge facing the channel
            set near [expr {$yc - $dir*($row_gap + $reach)}]
            set by [expr {$dir > 0 ? $near - $bh : $near}]
            place [lindex $item 1] $bx $by
            draw_[dict get {m mos r res c cap} $kind] $item $bx $by $bw $bh $cols $dir
            set depth [expr {max($depth, $row_gap + $reach + $bh)}]
        }
        set gx1 [expr {$x + $ring_gap - $item_gap}]
        if {$ring ne "none"} {
            draw_ring $ring $gx0 $gx1 $yc $depth $dir $row
            set x [expr {$gx1 + $ring_w + $group_gap}]
        } else {
            set x [expr {$gx1 + $group_gap}]
        }
    }
    return $x
}

# tap ring from the channel side, joined to its rail through one column
proc draw_ring {ring gx0 gx1 yc depth dir row} {
    global ring_w ring_gap row_gap
    set diff [expr {$ring eq "p" ? "psd" : "nsd"}]
    set tap [expr {$ring eq "p" ? "psc" : "nsc"}]
    set rail [expr {$ring eq "p" ? "vssa" : "vdda"}]
    set yn [expr {$yc - $dir*($row_gap - $ring_gap)}]
    set yf [expr {$yc - $dir*($depth + $ring_gap + $ring_w)}]
    set yn2 [expr {$yn - $dir*$ring_w}]
    set yf2 [expr {$yf + $dir*$ring_w}]
    if {$ring eq "n"} {
        rect nwell [expr {$gx0 - 0.4}] [expr {$yn + $dir*0.4}] [expr {$gx1 + $ring_w + 0.4}] [expr {$yf - $dir*0.4}]
    }
    set x1 [expr {$gx1 + $ring_w}]
    foreach {layer inset} [list $diff 0 metal1 0 $tap 0.15] {
        rect $layer [expr {$gx0 + $inset}] [expr {$yn - $dir*$inset}] [expr {$x1 - $inset}] [expr {$yn2 + $dir*$inset}]
        rect $layer [expr {$gx0 + $inset}] [expr {$yf + $dir*$inset}] [expr {$x1 - $inset}] [expr {$yf2 - $dir*$inset}]
        rect $layer [expr {$gx0 + $inset}] [expr {$yn - $dir*$inset}] [expr {$gx0 + $ring_w - $inset}] [expr {$yf + $dir*$inset}]
        rect $layer [expr {$gx1 + $inset}] [expr {$yn - $dir*$inset}] [expr {$x1 - $inset}] [expr {$yf + $dir*$inset}]
    }

    set c [column [expr {$gx0 + 0.2}] $row]
    set y1 [expr {($yn + $yn2)/2.0}]
    set y2 [expr {$y1 + $dir*0.6}]
    set y3 [expr {$y2 + $dir*0.6}]
    square via1 $c $y1 0.1
    run metal2 $c $y1 $y2
    square via2 $c $y2 0.1
    run metal3 $c $y2 $y3
    via3 $c $y3
    pin $rail $c $y3
}

# ----------------------------------------------------------------------------
# Channel: one Metal3 track a net, nets with disjoint spans share a track
# ----------------------------------------------------------------------------

# The TIA loop nets run with a free track on either side, against coupling
# from the feedback node and the bias lines into the outputs. So do the hold
# nets and both acquire lines, whose four couplings must stay balanced for
# the hold step to cancel.
set shielded {tp tn fbp fbn off_vc off_vr acquire off_acq_n}

# The rails, the sense amplifier output and the acquire lines are planned
# first, so they run low in the channel and far from the hold tracks. Every
# hold drop then crosses all of them, which keeps the couplings of the two
# hold nets alike.
set first {vdda vssa off_ota acquire off_acq_n}

proc plan_tracks {} {
    global pins shielded first
    foreach p $pins {
        lassign $p net x
        if {![info exists lo($net)] || $x < $lo($net)} {set lo($net) $x}
        if {![info exists hi($net)] || $x > $hi($net)} {set hi($net) $x}
    }
    set spans {}
    foreach net [array names lo] {
        lappend spans [list $net $lo($net) $hi($net)]
    }
    set spans [lsort -real -index 1 $spans]
    set early [lmap net $first {lsearch -inline -index 0 $spans $net}]
    set late [lmap span $spans {expr {[lindex $span 0] in $first ? [continue] : $span}}]

    # spans taken on each track, with 1 um kept between neighbours
    set used {}
    set plan {}
    foreach span [concat $early $late] {
        lassign $span net a b
        set side [expr {$net in $shielded}]
        for {set t $side} {1} {incr t} {
            set free 1
            for {set k [expr {$t - $side}]} {$k <= $t + $side} {incr k} {
                foreach {u v} [lindex $used $k] {
                    if {$u < $b + 1.0 && $v > $a - 1.0} {set free 0}
                }
            }
            if {$free} break
        }
        for {set k [expr {$t - $side}]} {$k <= $t + $side} {incr k} {
            while {[llength $used] <= $k} {lappend used {}}
            lset used $k [concat [lindex $used $k] $a $b]
        }
        lappend plan $net [list $t $a $b]
    }
    return [list [llength $used] $plan]
}

proc draw_tracks {plan y0} {
    global pins track ports
    array set tracks $plan
    foreach {net t} $plan {
        lassign $t n a b
        set y [expr {$y0 + $n*$track}]
        rect metal3 [expr {$a - 0.3}] [expr {$y - 0.15}] [expr {$b + 0.3}] [expr {$y + 0.15}]
        if {$net in $ports} {
            box values [format %.3fum [expr {$a - 0.3}]] [format %.3fum [expr {$y - 0.15}]] \
                       [format %.3fum [expr {$a + 0.3}]] [format %.3fum [expr {$y + 0.15}]]
            label $net c metal3
            port make
        }
    }
    foreach p $pins {
        lassign $p net x yp
        set y [expr {$y0 + [lindex $tracks($net) 0]*$track}]
        rect metal4 [expr {$x - 0.15}] [expr {min($y, $yp) - 0.2}] [expr {$x + 0.15}] [expr {max($y, $yp) + 0.2}]
        via3 $x $y
    }
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

drc off
snap internal
set made 0
set final 0
load rx_core

foreach {row groups} [list bottom $bottom_row top $top_row] {
    foreach group $groups {
        foreach item [lindex $group 1] {
            set size_of([lindex $item 1]) [make_item $item $row]
        }
    }
}

# a dry run collects the columns, which fix the channel height
set dry 1
draw_row $bottom_row bottom 0.0
draw_row $top_row top 0.0
lassign [plan_tracks] ntracks plan
set dry 0
set pins {}
draw_row $bottom_row bottom 0.0
set yc [expr {0.6 + $ntracks*$track + 0.3}]
draw_row $top_row top $yc
draw_tracks $plan 0.6
set final 1
foreach via $vias {rect {*}$via}

select top cell
puts "rx_core: [llength $pins] terminals, $ntracks tracks, box [box values]"

file mkdir build/gds
gds write build/gds/rx_core.gds
quit -noprompt
