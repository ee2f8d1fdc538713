# ditphase divider cores

# Device sizes (um), the only values to edit when the target netlist changes
set cross_w 40;      set cross_nf 4
set quad_w 24;       set quad_nf 4
set casc_w 80;       set casc_nf 8
set tail_w 100;      set tail_nf 10;  set tail_l 0.5
set couple_side 16;  set bias_res_l 20
set tank_side 9.98
set band_w 8.17;     set band_l0 8.17; set band_l1 8.45
set band_sw_w 20;    set band_sw_nf 2; set band_res_l 80
set fine_side 2.1;   set fine_cross 2.0
set fine_sw_w 2;     set fine_res_l 40

# Floorplan (um)
set row_gap 1.2
set col_space 1.5
set centre_gap 12.0
set out build/layout/dividers.gds

# Paint a rectangle or a centred wire, snapped to the 5 nm grid
proc um {v} {return [format %.3fum [expr {round($v * 200) / 200.0}]]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hline {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vline {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# Paint a via with pads on both metals large enough for its enclosure and area rules
proc via {name x y} {
    lassign [dict get {
        via1 {0.26 met1 0.32 met2 0.32}
        via2 {0.28 met2 0.37 met3 0.37}
        via3 {0.32 met3 0.5 met4 0.38}
        via4 {1.18 met4 1.18 met5 1.6}
    } $name] cut lower lower_pad upper upper_pad
    foreach {layer pad} [list $lower $lower_pad $upper $upper_pad $name $cut] {
        set h [expr {$pad / 2.0}]
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# Stack vias from metal level 'from' up to level 'to'
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {via via$level $x $y}
}

# Join two met2 points on one x by a met3 riser
proc riser {x y1 y2} {
    via via2 $x $y1
    via via2 $x $y2
    vline met3 $x $y1 $y2 0.37
}

# Generate a kit device cell and place it by its centre
proc device {name args} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__$name {*}$args]
}

proc place {cell x y {orient {}}} {
    box values 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent [um $x] [um $y]
}

# Read the half width and height of a generated cell's boundary
proc half_size {cell} {
    lassign [cellname list property $cell FIXED_BBOX] x1 y1 x2 y2
    return [list [expr {($x2 - $x1) / 400.0}] [expr {($y2 - $y1) / 400.0}]]
}

# Place an nfet and strap its terminals on met2: drain and source bars across
# the fingers, and a gate bar over each row of poly contacts
proc mos {cell x y w nf l} {
    place $cell $x $y
    # The generator interleaves the poly contacts below its min_allc (0.26 um)
    set alternate [expr {$nf > 1 && $l < 0.26}]
    set pitch [expr {$l + ($alternate ? 0.33 : 0.29)}]
    set narrow [expr {$w < 2}]
    set bar [expr {$narrow ? 0.37 : 0.5}]
    set yd [expr {$y + ($narrow ? 0.27 : $w / 4.0)}]
    set ys [expr {2 * $y - $yd}]
    set drains {}
    set sources {}
    for {set i 0} {$i <= $nf} {incr i} {
        set xi [expr {$x + ($i - $nf / 2.0) * $pitch}]
        if {$i % 2 == 0} {
            lappend drains $xi
            via via1 $xi $yd
        } else {
            lappend sources $xi
            via via1 $xi $ys
        }
    }
    set result [dict create]
    dict set result d [list [expr {[lindex $drains 0] - 0.16}] [expr {[lindex $drains end] + 0.16}] $yd]
    dict set result s [list [expr {[lindex $sources 0] - 0.16}] [expr {[lindex $sources end] + 0.16}] $ys]
    hline met2 {*}[dict get $result d] $bar
    hline met2 {*}[dict get $result s] $bar

    foreach side {top bottom} sign {1 -1} {
        set pads {}
        for {set j 0} {$j < $nf} {incr j} {
            if {$alternate && ($j % 2 == 0) == ($side eq "top")} continue
            lappend pads [expr {$x + ($j + 0.5 - $nf / 2.0) * $pitch}]
        }
        set yg [expr {$y + $sign * ($w / 2.0 + 0.32)}]
        set x1 [expr {[lindex $pads 0] - 0.16}]
        set x2 [expr {[lindex $pads end] + 0.16}]
        hline met1 $x1 $x2 $yg 0.32
        hline met2 $x1 $x2 [expr {$yg + $sign * 0.03}] 0.38
        foreach xg $pads {via via1 $xg $yg}
        dict set result $side [list $x1 $x2 [expr {$yg + $sign * 0.03}]]
    }
    return $result
}

# Extend a met2 bar of a device to x and drop a via2 there
proc land {bar x} {
    lassign $bar x1 x2 y
    if {$x < $x1} {hline met2 $x $x1 $y 0.38}
    if {$x > $x2} {hline met2 $x2 $x $y 0.38}
    via via2 $x $y
    return $y
}

# Generate the device cells
foreach {name w nf l} [list cross $cross_w $cross_nf 0.15 quad $quad_w $quad_nf 0.15 \
        casc $casc_w $casc_nf 0.15 tail $tail_w $tail_nf $tail_l band_sw $band_sw_w $band_sw_nf 0.15] {
    set ${name}_cell [device nfet_01v8 w [expr {double($w) / $nf}] l $l nf $nf viagb 100]
}
for {set bit 0} {$bit < 5} {incr bit} {
    set fine_sw_cell($bit) [device nfet_01v8 w $fine_sw_w l 0.15 nf [expr {1 << $bit}] viagb 100]
}
set couple_cell [device cap_mim_m3_1 w $couple_side l $couple_side]
set tank_cell [device cap_mim_m3_1 w $tank_side l $tank_side]
set band_cell(0) [device cap_mim_m3_1 w $band_w l $band_l0]
set band_cell(1) [device cap_mim_m3_1 w $band_w l $band_l1]
set fine_cell [device cap_mim_m3_1 w $fine_side l $fine_side]
set fine_cross_cell [device cap_mim_m3_1 w $fine_cross l $fine_cross]

# Snake the resistors. Magic extracts a snake of nx legs as nx * l less about
# 4.29 - 0.13 nx um, so each leg is lengthened to land on the schematic value
proc snake {length nx} {
    set l [expr {round(($length + 4.29 - 0.13 * $nx) / $nx * 100) / 100.0}]
    return [list $l $nx [device res_high_po_0p35 l $l nx $nx snake 1 viagb 100]]
}
lassign [snake $bias_res_l 3] bias_leg bias_nx bias_res_cell
lassign [snake $band_res_l 5] band_leg band_nx band_res_cell
lassign [snake $fine_res_l 3] fine_leg fine_nx fine_res_cell

# Contact both ends of a snake on met1; an odd snake ends bottom left and top right
proc snake_ends {x y leg nx} {
    set reach [expr {($nx - 1) * 0.415}]
    set ends {}
    foreach side {-1 1} {
        set xe [expr {$x + $side * $reach}]
        set ye [expr {$y + $side * ($leg / 2.0 - 1.05)}]
        rect met1 [expr {$xe - 0.13}] [expr {$ye - 1.02}] [expr {$xe + 0.13}] [expr {$ye + 1.02}]
        rect mcon [expr {$xe - 0.085}] [expr {$ye - 0.9}] [expr {$xe + 0.085}] [expr {$ye + 0.9}]
        lappend ends $xe $ye
    }
    return $ends
}

# MIM geometry relative to the cell origin; a flipped cell has its bottom contact on the left
proc mim_strip {x w flip} {
    if {$flip} {return [expr {$x - $w / 2.0 - 0.67}]}
    return [expr {$x + $w / 2.0 + 0.67}]
}
proc mim_plate {x flip} {
    return [expr {$flip ? $x + 0.73 : $x - 0.73}]
}

# Magic refuses a via4 over the MIM contact, so a top plate reaches its met5 bus
# through a met4 tab beyond the plate
proc tab {x y_plate y_bus} {
    rect met4 [expr {$x - 0.59}] $y_plate [expr {$x + 0.59}] $y_bus
    via via4 $x $y_bus
}

# ---------------------------------------------------------------------------
# Draw one divider core with its outer edge at x = 0 and the bank bottom at y = 0
puts "dividers: drawing the core"
cellname create ilfd
load ilfd
box values 0 0 0 0

# Stack the fine array in nine MIM rows of 3.7 um, three units high
set fine_pitch_x 5.2
set fine_pitch_y 3.7
set bank_h [expr {8 * $fine_pitch_y + 1.4}]
set top_y [expr {$bank_h + 1.5}]
set bottom_y -1.5
proc fine_row {r} {global bank_h fine_pitch_y; return [expr {$bank_h - 0.7 - $r * $fine_pitch_y}]}

# Lay out the band columns from the outer edge, then the fine array, then the tank pair
set band_pitch [expr {$band_w + 1.86 + $col_space}]
set band_columns {}
foreach unit {dummy 1 0 2 dummy} {lappend band_columns [expr {$band_w / 2.0 + 3.0 + [llength $band_columns] * $band_pitch}]}
set fine_x0 [expr {[lindex $band_columns end] + 18.5}]
set fine_x12 [expr {$fine_x0 + 12 * $fine_pitch_x}]
set trunk_p_x [expr {$fine_x12 + 3.4}]
set trunk_n_x [expr {$fine_x12 + 5.0}]
set tank_columns [list [expr {$fine_x12 + 12.0}] [expr {$fine_x12 + 12.0 + $tank_side + 1.86 + $col_space}]]
set bank_left 0.0
set bank_right [expr {[lindex $tank_columns 1] + $tank_side / 2.0 + 3.0}]

# Draw one band or tank column of MIMs with its d (right) and s (left) risers on met4
proc bank_column {kind role xc} {
    global bank_h top_y bottom_y band_w band_l0 band_l1 tank_side band_cell tank_cell
    if {$kind eq "band"} {
        set w $band_w
        set l [expr {$role in {1 2} ? $band_l1 : $band_l0}]
        set cell $band_cell([expr {$role in {1 2}}])
    } else {
        set w $tank_side; set l $tank_side; set cell $tank_cell
    }
    set yt [expr {$bank_h - $l / 2.0 - 0.2}]
    set yb [expr {$l / 2.0 + 0.2}]
    set d_x [expr {$xc + $w / 2.0 + 1.135}]
    set s_x [expr {$xc - $w / 2.0 - 0.67}]

    # Tank pair: the p-side MIM sits in the top row, its twin in the bottom row of the next column
    if {$kind eq "tank"} {
        if {$role eq "p"} {
            place $cell $xc $yt
            tab [mim_plate $xc 0] $yt $top_y
            vline met4 $d_x $bottom_y [expr {$yt + $l / 2.0 + 0.14}] 0.4
            rect met4 [expr {$xc + $w / 2.0 + 0.43}] [expr {$yt - $l / 2.0 - 0.14}] $d_x [expr {$yt + $l / 2.0 + 0.14}]
            via via4 $d_x $bottom_y
        } else {
            place $cell $xc $yb h
            tab [mim_plate $xc 1] $yb $bottom_y
            vline met4 $s_x [expr {$yb - $l / 2.0 - 0.14}] $top_y 0.48
            via via4 $s_x $top_y
        }
        return
    }

    # Top plate to p, bottom plate to d; top plate to n, bottom plate to s
    place $cell $xc $yt
    vline met4 $d_x 0 [expr {$yt + $l / 2.0 + 0.14}] 0.4
    rect met4 [expr {$xc + $w / 2.0 + 0.43}] [expr {$yt - $l / 2.0 - 0.14}] $d_x [expr {$yt + $l / 2.0 + 0.14}]
    place $cell $xc $yb h
    vline met4 $s_x -1.0 [expr {$yb + $l / 2.0 + 0.14}] 0.48
    if {$role eq "dummy"} {
        # Dummy: every plate goes to the d riser, which is tied to vss below
        rect met4 [mim_plate $xc 0] [expr {$yt - 0.3}] $d_x [expr {$yt + 0.3}]
        rect met4 [mim_plate $xc 1] [expr {$yb - 0.3}] $d_x [expr {$yb + 0.3}]
    } else {
        tab [mim_plate $xc 0] $yt $top_y
        tab [mim_plate $xc 1] $yb $bottom_y
    }
}
foreach unit {dummy 1 0 2 dummy} xc $band_columns {bank_column band $unit $xc}
foreach role {p n} xc $tank_columns {bank_column tank $role $xc}

# Assign the fine units in common centroid: bit 0 in the middle, every other
# bit mirrored in both axes, dummies at both ends of each row
proc fine_bit {unit column} {
    set k [expr {abs($column - 6)}]
    if {$k > 5} {return dummy}
    if {$unit == 1} {return [lindex {0 1 2 4 4 dummy} $k]}
    return [lindex {2 3 4 4 3 4} $k]
}

# Run the fine bit lines on met2 under the MIM plates: d under the p row, s
# under the n row, vss under the cross row
set bank_names {d0 d1 d2 d3 d4 s0 s1 s2 s3 s4 vss}
proc riser_x {name} {global fine_x0 bank_names; return [expr {$fine_x0 - 3.6 - 0.8 * [lsearch $bank_names $name]}]}
proc fine_line {name} {global bank_names; return [expr {-4.0 - 0.8 * [lsearch $bank_names $name]}]}
set bank_line_y [dict create]
foreach unit {0 1 2} rows {{0 1 2} {5 4 3} {6 7 8}} {
    lassign [lmap r $rows {fine_row $r}] yp yx yn
    for {set bit 0} {$bit < 5} {incr bit} {
        dict lappend bank_line_y d$bit [expr {$yp + ($bit - 2) * 0.5}]
        dict lappend bank_line_y s$bit [expr {$yn + ($bit - 2) * 0.5}]
    }
    dict lappend bank_line_y vss $yx
}
dict for {name ys} $bank_line_y {
    set x [riser_x $name]
    foreach y $ys {
        hline met2 $x [expr {$fine_x12 + 2.5}] $y 0.23
        via via2 $x $y
    }
    vline met3 $x [fine_line $name] [tcl::mathfunc::max {*}$ys] 0.37
    via via2 $x [fine_line $name]
}

# Draw each fine unit: p MIM, cross MIM and n MIM in a column, p and n at the outer ends
proc fine_unit {xc yp yx yn bit} {
    global fine_cell fine_cross_cell top_y bottom_y bank_line_y
    set dir [expr {$yp > $yn ? 1 : -1}]
    set d_x [expr {$xc + 2.185}]
    set s_x [expr {$xc - 1.77}]
    place $fine_cell $xc $yp
    place $fine_cross_cell $xc $yx h
    place $fine_cell $xc $yn h
    vline met4 $d_x [expr {$yx - $dir * 0.3}] [expr {$yp + $dir * 1.19}] 0.4
    rect met4 [expr {$xc + 1.48}] [expr {$yp - 1.19}] $d_x [expr {$yp + 1.19}]
    rect met4 [expr {$xc + 1.0}] [expr {$yx - 0.3}] $d_x [expr {$yx + 0.3}]
    vline met4 $s_x [expr {$yn - $dir * 1.19}] [expr {$yx + $dir * 1.14}] 0.58
    if {$bit eq "dummy"} {
        rect met4 [expr {$xc - 0.73}] [expr {$yp - 0.3}] $d_x [expr {$yp + 0.3}]
        rect met4 [expr {$s_x - 0.29}] [expr {$yn - 0.3}] [expr {$xc + 0.73}] [expr {$yn + 0.3}]
        rect met4 [expr {$s_x - 0.29}] [expr {$yx - 0.3}] $d_x [expr {$yx + 0.3}]
        via via2 [expr {$xc - 1.67}] $yx
        return
    }
    set p_bus [expr {$yp + $dir * 1.85}]
    set n_bus [expr {$yn - $dir * 1.85}]
    tab [expr {$xc - 0.73}] $yp [expr {abs($p_bus - $top_y) < 1 ? $top_y : $p_bus}]
    tab [expr {$xc + 0.73}] $yn [expr {abs($n_bus - $bottom_y) < 1 ? $bottom_y : $n_bus}]
    foreach name [list d$bit s$bit] x [list [expr {$xc + 1.72}] [expr {$xc - 1.72}]] {
        foreach y [dict get $bank_line_y $name] {
            if {abs($y - ($name eq "d$bit" ? $yp : $yn)) < 1.5} {via via2 $x $y}
        }
    }
}
for {set column 0} {$column <= 12} {incr column} {
    set xc [expr {$fine_x0 + $column * $fine_pitch_x}]
    foreach unit {0 1 2} rows {{0 1 2} {5 4 3} {6 7 8}} {
        fine_unit $xc {*}[lmap r $rows {fine_row $r}] [fine_bit $unit $column]
    }
}

# Run the tank buses on met5 across the bank, the inner fine buses to met4 trunks
set gap_p [expr {(([fine_row 5]) + [fine_row 6]) / 2.0}]
set gap_n [expr {(([fine_row 2]) + [fine_row 3]) / 2.0}]
set active_x [expr {$bank_right + 9.5}]
set bus_left [expr {[lindex $band_columns 1] - 1.6}]
hline met5 $bus_left [expr {$active_x + 3.8}] $top_y 1.6
hline met5 $bus_left [expr {$active_x + 7.5}] $bottom_y 1.6
hline met5 [expr {$fine_x0 - 1.0}] $trunk_p_x $gap_p 1.6
hline met5 [expr {$fine_x0 - 1.0}] $trunk_n_x $gap_n 1.6
foreach x [list $trunk_p_x $trunk_n_x] y1 [list $gap_p $gap_n] y2 [list $top_y $bottom_y] {
    vline met4 $x $y1 $y2 1.18
    via via4 $x $y1
    via via4 $x $y2
}

# Compute the active rows, so that the supply rail clears every stack
lassign [half_size $cross_cell] a_hw a_hh
lassign [half_size $quad_cell] b_hw b_hh
lassign [half_size $casc_cell] c_hw c_hh
lassign [half_size $tail_cell] t_hw t_hh
lassign [half_size $band_res_cell] res_hw res_hh
lassign [half_size $band_sw_cell] sw_hw sw_hh
lassign [half_size $fine_res_cell] fr_hw fr_hh
set ya [expr {$bank_h / 2.0}]
set yb [expr {$ya - $a_hh - 1.0 - $b_hh}]
set gn_y [expr {$yb - $b_hh - 0.7}]
set gp_y [expr {$yb - $b_hh - 1.5}]
set yc [expr {$gp_y - 0.7 - $c_hh}]
set yd [expr {$yc - $c_hh - 1.5 - $t_hh}]
set carrier_p_y [expr {$yd + $t_hh - $couple_side / 2.0 - 0.2}]
set carrier_n_y [expr {$carrier_p_y - $couple_side - 0.4 - $row_gap - 0.4}]
set band_sw_y [expr {-2.0 - $sw_hh}]
set rail_y [tcl::mathfunc::min [expr {$band_sw_y - $sw_hh - 0.6 - 2 * $res_hh}] \
    [expr {[fine_line vss] - 1.0 - 2 * $fr_hh}] [expr {$carrier_n_y - $couple_side / 2.0 - 1.0}]]
set control_y [expr {$rail_y - 2.5}]
proc control_line {name} {
    global control_y
    return [expr {$control_y - 0.8 * [lsearch {band0 band1 vtail vcasc vquad} $name]}]
}
set edge_y [expr {[control_line vquad] - 1.0}]

# ---------------------------------------------------------------------------
# Place the fine resistors and switches under the array, on the rail
set fine_res_y [expr {$rail_y + $fr_hh}]
set x $fine_x0
foreach name [lrange $bank_names 0 9] {
    place $fine_res_cell $x $fine_res_y
    lassign [snake_ends $x $fine_res_y $fine_leg $fine_nx] x1 y1 x2 y2
    rect met1 [expr {$x1 - 0.13}] $rail_y [expr {$x1 + 0.13}] $y1
    stack $x2 $y2 1 3
    vline met3 $x2 $y2 [fine_line $name] 0.37
    via via2 $x2 [fine_line $name]
    set x [expr {$x + 2 * $fr_hw + 0.6}]
}
set x [expr {$x + 1.0}]
set fine_gate_x {}
for {set bit 0} {$bit < 5} {incr bit} {
    lassign [half_size $fine_sw_cell($bit)] hw hh
    set x [expr {$x + $hw + 1.2}]
    set y [expr {$rail_y + $hh}]
    set sw [mos $fine_sw_cell($bit) $x $y $fine_sw_w [expr {1 << $bit}] 0.15]
    foreach bar {d s} dx {0.4 -0.4} {
        set yb_bar [land [dict get $sw $bar] [expr {$x + $dx}]]
        vline met3 [expr {$x + $dx}] $yb_bar [fine_line $bar$bit] 0.37
        via via2 [expr {$x + $dx}] [fine_line $bar$bit]
    }
    set g_x [expr {$x - $hw - 0.9}]
    land [dict get $sw top] $g_x
    land [dict get $sw bottom] $g_x
    vline met3 $g_x [lindex [dict get $sw top] 2] $edge_y 0.37
    lappend fine_gate_x $g_x
    set x [expr {$x + $hw}]
}
set fine_right [expr {$x + 1.0}]
foreach name $bank_names {hline met2 [riser_x $name] $fine_right [fine_line $name] 0.4}

# Tie the vss line of the fine bank to the rail
set tie_x [expr {[riser_x vss] - 0.8}]
hline met2 $tie_x [riser_x vss] [fine_line vss] 0.4
via via2 $tie_x [fine_line vss]
vline met3 $tie_x [fine_line vss] [expr {$rail_y - 1.0}] 0.37
via via2 $tie_x [expr {$rail_y - 1.0}]

# ---------------------------------------------------------------------------
# Place a band switch under each column, its two resistors side by side below
foreach unit {dummy 1 0 2 dummy} xc $band_columns {
    set d_x [expr {$xc + $band_w / 2.0 + 1.135}]
    set s_x [expr {$xc - $band_w / 2.0 - 0.67}]
    if {$unit eq "dummy"} {
        vline met4 $d_x [expr {$rail_y - 1.0}] 0 0.4
        rect met4 $s_x -1.0 $d_x -0.6
        stack $d_x [expr {$rail_y - 1.0}] 2 4
        continue
    }
    set sw [mos $band_sw_cell $xc $band_sw_y [expr {double($band_sw_w) / $band_sw_nf}] $band_sw_nf 0.15]

    # Land the MIM risers on the switch bars
    set yd_bar [land [dict get $sw d] $d_x]
    set ys_bar [land [dict get $sw s] $s_x]
    vline met4 $d_x $yd_bar 0 0.4
    vline met4 $s_x $ys_bar 0 0.48
    via via3 $d_x $yd_bar
    via via3 $s_x $ys_bar

    # Hang the resistors from the bars, their far ends on the rail
    set res_y [expr {$band_sw_y - $sw_hh - 0.6 - $res_hh}]
    foreach bar {d s} xr [list [expr {$xc + $res_hw + 0.3}] [expr {$xc - $res_hw - 0.3}]] {
        place $band_res_cell $xr $res_y
        lassign [snake_ends $xr $res_y $band_leg $band_nx] x1 y1 x2 y2
        rect met1 [expr {$x1 - 0.13}] $rail_y [expr {$x1 + 0.13}] $y1
        set y_bar [land [dict get $sw $bar] $x2]
        stack $x2 $y2 1 3
        vline met3 $x2 $y2 $y_bar 0.37
    }

    # Take the gate down to its control line
    set g_x [expr {$xc - 2.2}]
    land [dict get $sw top] $g_x
    land [dict get $sw bottom] $g_x
    set line [control_line [expr {$unit == 0 ? "band0" : "band1"}]]
    vline met3 $g_x [lindex [dict get $sw top] 2] $line 0.37
    via via2 $g_x $line
    if {$unit == 1} {set band_left [expr {$g_x - 0.5}]}
}

# ---------------------------------------------------------------------------
# Place the active devices in rows: cross and replica pairs, quad, cascode, tail
set spine_x [expr {$active_x - 4 * $a_hw - 1.5}]

# Place row A: MR1 M1 M2 MR2, guard rings abutted
set pitch [expr {2 * $a_hw}]
foreach name {mr1 m1 m2 mr2} k {-1.5 -0.5 0.5 1.5} {
    set dev($name) [mos $cross_cell [expr {$active_x + $k * $pitch}] $ya [expr {double($cross_w) / $cross_nf}] $cross_nf 0.15]
}
# Join the gate bars of each side and the common source of the pair
foreach side {top bottom} {
    set y [lindex [dict get $dev(m1) $side] 2]
    hline met2 [lindex [dict get $dev(mr1) $side] 0] [lindex [dict get $dev(m1) $side] 1] $y 0.38
    hline met2 [lindex [dict get $dev(m2) $side] 0] [lindex [dict get $dev(mr2) $side] 1] $y 0.38
}
hline met2 [lindex [dict get $dev(m1) s] 0] [lindex [dict get $dev(m2) s] 1] [lindex [dict get $dev(m1) s] 2] 0.5

# Drop p from the top bus and n from the bottom bus, mirrored about the pair
proc drop {x y_bus targets} {
    via via4 $x $y_bus
    set ys [concat $y_bus $targets]
    vline met4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
    foreach y $targets {stack $x $y 2 4}
}
drop [expr {$active_x - $pitch / 2.0}] $top_y [list [lindex [dict get $dev(m1) d] 2]]
drop [expr {$active_x + $pitch}] $top_y [list [lindex [dict get $dev(m2) top] 2] [lindex [dict get $dev(m2) bottom] 2]]
drop [expr {$active_x + $pitch / 2.0}] $bottom_y [list [lindex [dict get $dev(m2) d] 2]]
drop [expr {$active_x - $pitch}] $bottom_y [list [lindex [dict get $dev(m1) top] 2] [lindex [dict get $dev(m1) bottom] 2]]

# Take the tank ports up to the top edge on met5
set top_edge [expr {$top_y + 1.5}]
set p_port_x [expr {$active_x - 6.5}]
set n_port_x [expr {$active_x + 6.5}]
vline met5 $p_port_x $top_y $top_edge 1.6
vline met5 $n_port_x $bottom_y $top_edge 1.6

# Join the replica drains on the vdd line above the row
set vdd_y [expr {$ya + $a_hh + 0.6}]
foreach name {mr1 mr2} sign {-1 1} {
    set x [expr {$active_x + $sign * 1.5 * $pitch}]
    via via2 $x [lindex [dict get $dev($name) d] 2]
    vline met3 $x [lindex [dict get $dev($name) d] 2] $vdd_y 0.37
    via via2 $x $vdd_y
}

# Place row B: Q3 Q1 Q2 Q4, with the gn devices outside
foreach name {q3 q1 q2 q4} k {-1.5 -0.5 0.5 1.5} {
    set dev($name) [mos $quad_cell [expr {$active_x + $k * 2 * $b_hw}] $yb [expr {double($quad_w) / $quad_nf}] $quad_nf 0.15]
}
foreach side {top bottom} {
    hline met2 [lindex [dict get $dev(q1) $side] 0] [lindex [dict get $dev(q2) $side] 1] [lindex [dict get $dev(q1) $side] 2] 0.38
}
hline met2 [lindex [dict get $dev(q1) d] 0] [lindex [dict get $dev(q2) d] 1] [lindex [dict get $dev(q1) d] 2] 0.5
hline met2 [lindex [dict get $dev(q3) s] 0] [lindex [dict get $dev(q4) s] 1] [lindex [dict get $dev(q3) s] 2] 0.5

# Take the common source s down to the quad
foreach x [list [expr {$active_x - 0.8}] [expr {$active_x + 0.8}]] {
    set y1 [lindex [dict get $dev(m1) s] 2]
    set y2 [lindex [dict get $dev(q1) d] 2]
    riser $x $y1 $y2
}

# Join both replica sources and both outer quad drains (sd) on a line between the rows
set sd_y [expr {$ya - $a_hh - 0.5}]
set sd_outer [expr {1.5 * $pitch + 0.45}]
hline met2 [expr {$active_x - $sd_outer}] [expr {$active_x + $sd_outer}] $sd_y 0.4
foreach name {mr1 mr2} qname {q3 q4} sign {-1 1} {
    set x [expr {$active_x + $sign * $sd_outer}]
    set y1 [lindex [dict get $dev($name) s] 2]
    riser $x $y1 $sd_y
    set x [expr {$active_x + $sign * (3 * $b_hw + 0.35)}]
    set y2 [lindex [dict get $dev($qname) d] 2]
    riser $x $y2 $sd_y
}

# Take the quad gates down to the gp and gn lines
hline met2 [expr {$active_x - 3 * $b_hw - 0.9}] [expr {$active_x + 3 * $b_hw + 0.9}] $gn_y 0.4
foreach name {q3 q4} sign {-1 1} {
    set x [expr {$active_x + $sign * (2 * $b_hw + 0.45)}]
    land [dict get $dev($name) top] $x
    land [dict get $dev($name) bottom] $x
    vline met3 $x [lindex [dict get $dev($name) top] 2] $gn_y 0.37
    via via2 $x $gn_y
}
via via2 $active_x [lindex [dict get $dev(q1) top] 2]
via via2 $active_x [lindex [dict get $dev(q1) bottom] 2]
vline met3 $active_x [lindex [dict get $dev(q1) top] 2] $gp_y 0.37
via via2 $active_x $gp_y

# Place row C: the cascode
set dev(mc) [mos $casc_cell $active_x $yc [expr {double($casc_w) / $casc_nf}] $casc_nf 0.15]
foreach x [list [expr {$active_x - 1.2}] [expr {$active_x + 1.2}]] {
    set y1 [lindex [dict get $dev(q1) s] 2]
    set y2 [lindex [dict get $dev(mc) d] 2]
    riser $x $y1 $y2
}

# Place row D: three tail devices, rings abutted, all bars joined
foreach name {mt1 mt2 mt3} k {-1 0 1} {
    set dev($name) [mos $tail_cell [expr {$active_x + $k * 2 * $t_hw}] $yd [expr {double($tail_w) / $tail_nf}] $tail_nf $tail_l]
}
foreach bar {d s top} width {0.5 0.5 0.38} {
    hline met2 [lindex [dict get $dev(mt1) $bar] 0] [lindex [dict get $dev(mt3) $bar] 1] [lindex [dict get $dev(mt1) $bar] 2] $width
}
foreach x [list [expr {$active_x - 1.2}] [expr {$active_x + 1.2}]] {
    set y1 [lindex [dict get $dev(mc) s] 2]
    set y2 [lindex [dict get $dev(mt2) d] 2]
    riser $x $y1 $y2
}

# Take the cascode and tail gates to their control lines
set x [expr {$active_x + $c_hw + 0.6}]
land [dict get $dev(mc) top] $x
land [dict get $dev(mc) bottom] $x
vline met3 $x [lindex [dict get $dev(mc) top] 2] [control_line vcasc] 0.37
via via2 $x [control_line vcasc]
set x [expr {$active_x + 3 * $t_hw - 1.0}]
via via2 $x [lindex [dict get $dev(mt3) top] 2]
vline met3 $x [lindex [dict get $dev(mt3) top] 2] [control_line vtail] 0.37
via via2 $x [control_line vtail]

# Tie the guard rings and the tail sources to a vss spine. A met1 strip along
# each row closes the gaps that the generators leave between abutted rings
vline met3 $spine_x [expr {$ya - $a_hh}] [expr {$rail_y - 1.0}] 0.37
via via2 $spine_x [expr {$rail_y - 1.0}]
foreach y [list [expr {$ya - $a_hh}] [expr {$yb - $b_hh}] [expr {$yc - $c_hh}]] \
        reach [list [expr {4 * $a_hw}] [expr {4 * $b_hw}] $c_hw] {
    hline met1 $spine_x [expr {$active_x + $reach - 0.1}] $y 0.23
    stack $spine_x $y 1 3
}

# Join the tail ring to the tail sources beside the row, since the spine crosses it
land [dict get $dev(mt1) s] $spine_x
set ring_y [expr {$yd - $t_hh}]
set x [expr {$active_x - 3 * $t_hw - 0.8}]
lassign [dict get $dev(mt1) s] x1 x2 y
hline met1 $x [expr {$active_x + 3 * $t_hw - 0.1}] $ring_y 0.23
via via1 $x $ring_y
vline met2 $x $ring_y $y 0.32
hline met2 $x $x1 $y 0.5

# ---------------------------------------------------------------------------
# Place the coupling MIMs, whose top plates take the carrier, and their bias resistors
lassign [half_size $bias_res_cell] br_hw br_hh
set bias_y [expr {$yd + $t_hh - $br_hh}]
set bias_x [expr {$active_x + 3 * $t_hw + 2.5 + $br_hw}]
set bias_xs [list $bias_x [expr {$bias_x + 2 * $br_hw + 0.6}]]
set couple_x [expr {[lindex $bias_xs 1] + $br_hw + 3.0 + $couple_side / 2.0 + 0.93}]
place $couple_cell $couple_x $carrier_p_y h
place $couple_cell $couple_x $carrier_n_y h
set gp_x [mim_strip $couple_x $couple_side 1]
set gn_x [expr {$gp_x - 1.0}]
set carrier_x [expr {$couple_x + $couple_side / 2.0 + 2.0}]
set inner_x [expr {$carrier_x + 1.5}]

# Run the gp and gn lines right, then down on met4 to the bottom contacts on
# the outer side of the coupling MIMs, clear of the carrier tracks
hline met2 $active_x $gp_x $gp_y 0.4
hline met2 [expr {$active_x + 3 * $b_hw}] $gn_x $gn_y 0.4
stack $gp_x $gp_y 2 4
stack $gn_x $gn_y 2 4
vline met4 $gp_x $carrier_p_y $gp_y 0.48
vline met4 $gn_x $carrier_n_y $gn_y 0.4
rect met4 $gp_x [expr {$carrier_n_y - 0.3}] $gn_x [expr {$carrier_n_y + 0.3}]

# Connect the bias resistors: tops to gp and gn, bottoms to vquad, rings to vss
foreach x $bias_xs y [list $gp_y $gn_y] {
    place $bias_res_cell $x $bias_y
    lassign [snake_ends $x $bias_y $bias_leg $bias_nx] x1 y1 x2 y2
    stack $x2 $y2 1 3
    vline met3 $x2 $y2 $y 0.37
    via via2 $x2 $y
    stack $x1 $y1 1 3
    vline met3 $x1 $y1 [control_line vquad] 0.37
    via via2 $x1 [control_line vquad]
    set x [expr {$x + $br_hw}]
    stack $x [expr {$bias_y - $br_hh}] 1 3
    vline met3 $x [expr {$bias_y - $br_hh}] [expr {$rail_y - 1.0}] 0.37
    via via2 $x [expr {$rail_y - 1.0}]
}

# Run the carrier tracks to the inner edge: inj_p on met5, inj_n on met4
rect met4 [mim_plate $couple_x 1] [expr {$carrier_p_y - 0.59}] $carrier_x [expr {$carrier_p_y + 0.59}]
via via4 $carrier_x $carrier_p_y
hline met5 [expr {$carrier_x - 0.8}] $inner_x $carrier_p_y 1.6
hline met4 [mim_plate $couple_x 1] $inner_x $carrier_n_y 1.18

# Run the supply rail and the control lines to the inner edge
rect met1 $bank_left [expr {$rail_y - 1.5}] $inner_x [expr {$rail_y + 0.115}]
rect met2 $bank_left [expr {$rail_y - 1.5}] $inner_x [expr {$rail_y - 0.5}]
rect via1 $bank_left [expr {$rail_y - 1.4}] $inner_x [expr {$rail_y - 0.6}]
foreach name {band0 band1 vtail vcasc vquad} {
    hline met2 [expr {$name in {band0 band1} ? $band_left : $active_x}] $inner_x [control_line $name] 0.4
}
hline met2 [expr {$active_x - 1.5 * $pitch - 0.2}] $inner_x $vdd_y 0.8

# ---------------------------------------------------------------------------
# Place the Q core as the mirror image of the I core about x = 0
cellname create dividers
load dividers
box values 0 0 0 0
set half [expr {$centre_gap / 2.0}]
puts [format "dividers: core inner edge at x = %.2f" $inner_x]
getcell ilfd child [um $inner_x] 0 parent [um -$half] 0
identify core_i
box values 0 0 0 0
getcell ilfd h child [um $inner_x] 0 parent [um $half] 0
identify core_q
proc i_core_x {x} {global inner_x half; return [expr {$x - $inner_x - $half}]}

# Bridge the shared lines across the gap
foreach name {band0 band1 vtail vcasc vquad} {
    hline met2 -$half $half [control_line $name] 0.4
}
hline met2 -$half $half $vdd_y 0.8
rect met1 -$half [expr {$rail_y - 1.5}] $half [expr {$rail_y + 0.115}]
rect met2 -$half [expr {$rail_y - 1.5}] $half [expr {$rail_y - 0.5}]
rect via1 -$half [expr {$rail_y - 1.4}] $half [expr {$rail_y - 0.6}]

# Take the vdd strap up to the top edge
stack 0 $vdd_y 2 5
vline met5 0 [expr {$vdd_y - 0.8}] $top_edge 3.0

# Cross the carriers in the gap. Each core takes inj_p on met5 and inj_n on
# met4, so each carrier runs once on each layer and changes layer once, here:
# carrier_p passes over on met5 and drops, carrier_n passes under on met4 and rises
set step 3.5
set rise 3.2
set middle_y [expr {($carrier_p_y + $carrier_n_y) / 2.0}]
hline met5 -$half [expr {-$step + 0.8}] $carrier_p_y 1.6
vline met5 -$step $middle_y $carrier_p_y 1.6
hline met5 [expr {-$step - 0.8}] [expr {$step + 0.8}] $middle_y 1.6
via via4 $step $middle_y
vline met4 $step $carrier_n_y $middle_y 1.18
hline met4 $step $half $carrier_n_y 1.18
hline met4 -$half 0.59 $carrier_n_y 1.18
vline met4 0 $carrier_n_y [expr {$middle_y + $rise}] 1.18
via via4 0 [expr {$middle_y + $rise}]
vline met5 0 [expr {$middle_y + $rise}] $carrier_p_y 1.6
hline met5 -0.8 $half $carrier_p_y 1.6

# Label the ports on top-level metal
proc pin {name layer x y} {
    set h [expr {$layer eq "met5" ? 0.8 : 0.2}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}
pin ti_p met5 [i_core_x $p_port_x] [expr {$top_edge - 0.6}]
pin ti_n met5 [i_core_x $n_port_x] [expr {$top_edge - 0.6}]
pin tq_p met5 [expr {-[i_core_x $p_port_x]}] [expr {$top_edge - 0.6}]
pin tq_n met5 [expr {-[i_core_x $n_port_x]}] [expr {$top_edge - 0.6}]
pin vdd met5 0 [expr {$top_edge - 0.6}]
pin vss met2 0 [expr {$rail_y - 1.0}]
pin carrier_p met5 [expr {-$half + 0.6}] $carrier_p_y
pin carrier_n met4 [expr {-$half + 0.6}] $carrier_n_y
foreach name {band0 band1 vtail vcasc vquad} {pin $name met2 0 [control_line $name]}
foreach bit {0 1 2 3 4} x $fine_gate_x {
    pin fine_i$bit met3 [i_core_x $x] [expr {$edge_y + 0.5}]
    pin fine_q$bit met3 [expr {-[i_core_x $x]}] [expr {$edge_y + 0.5}]
}

# Write the GDS
file mkdir [file dirname $out]
gds write $out
puts "dividers: wrote $out"
quit -noprompt
