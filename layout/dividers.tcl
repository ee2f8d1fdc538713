# ditphase divider cores

# Device sizes (um), the only values to edit when the target netlist changes
set cross_w 40;      set cross_nf 4
set quad_w 24;       set quad_nf 4
set casc_w 80;       set casc_nf 8
set tail_w 100;      set tail_nf 10;  set tail_l 0.5
set couple_side 16;  set bias_res_l 20
set tank_side 9.2
set band_w 8.17;     set band_l0 8.17; set band_l1 8.45
set band_sw_w 20;    set band_sw_nf 2; set band_res_l 80
set fine_side 2.1;   set fine_cross 2.0
set fine_sw_w 2;     set fine_res_l 40

# Floorplan (um)
set row_gap 1.2
set col_space 1.5
set centre_gap 12.0
set out build/layout/dividers.gds

# Paint boxes and wires on the 5 nm grid
proc um {v} {return [format %.3fum [expr {round($v * 200) / 200.0}]]}
proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
proc hline {layer x1 x2 y width} {rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]}
proc vline {layer x y1 y2 width} {rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2}
proc square {layer x y side} {
    set h [expr {$side / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Paint a via with its pads
proc via {name x y} {
    set pads {
        via1 {met1 0.32 met2 0.32 via1 0.26}
        via2 {met2 0.37 met3 0.37 via2 0.28}
        via3 {met3 0.5 met4 0.38 via3 0.32}
        via4 {met4 1.18 met5 1.6 via4 1.18}
    }
    foreach {layer side} [dict get $pads $name] {square $layer $x $y $side}
}

# Stack vias between metal levels
proc stack {x y from to} {for {set level $from} {$level < $to} {incr level} {via via$level $x $y}}

# Join two points by a met3 riser
proc riser {x y1 y2 {from 2}} {
    stack $x $y1 $from 3
    via via2 $x $y2
    vline met3 $x $y1 $y2 0.37
}

# Generate and place cells
proc device {name args} {return [magic::gencell_makecell sky130::sky130_fd_pr__$name {*}$args]}
proc place {cell x y {orient {}}} {
    box values 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent [um $x] [um $y]
}

# Read a cell's half size
proc half_size {cell} {
    lassign [cellname list property $cell FIXED_BBOX] x1 y1 x2 y2
    return [list [expr {($x2 - $x1) / 400.0}] [expr {($y2 - $y1) / 400.0}]]
}

# Place and strap an nfet, its met2 bars kept in dev(name)
proc span {xs y} {list [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}] $y}
proc mos {name cell x y w nf l} {
    global dev
    place $cell $x $y
    # The generator interleaves the poly contacts below its min_allc (0.26 um)
    set alternate [expr {$nf > 1 && $l < 0.26}]
    set pitch [expr {$l + ($alternate ? 0.33 : 0.29)}]
    set narrow [expr {$w < 2}]
    set yd [expr {$y + ($narrow ? 0.27 : $w / 4.0)}]
    set ys [expr {2 * $y - $yd}]
    foreach bar {d s} y_bar [list $yd $ys] first {0 1} {
        set xs {}
        for {set i $first} {$i <= $nf} {incr i 2} {
            lappend xs [expr {$x + ($i - $nf / 2.0) * $pitch}]
            via via1 [lindex $xs end] $y_bar
        }
        dict set dev($name) $bar [span $xs $y_bar]
        hline met2 {*}[dict get $dev($name) $bar] [expr {$narrow ? 0.37 : 0.5}]
    }
    set step [expr {$alternate ? 2 : 1}]
    foreach side {top bottom} sign {1 -1} {
        set xs {}
        for {set j [expr {$alternate && $side eq "top"}]} {$j < $nf} {incr j $step} {
            lappend xs [expr {$x + ($j + 0.5 - $nf / 2.0) * $pitch}]
        }
        set yg [expr {$y + $sign * ($w / 2.0 + 0.32)}]
        lassign [span $xs $yg] x1 x2
        hline met1 $x1 $x2 $yg 0.32
        foreach xg $xs {via via1 $xg $yg}
        dict set dev($name) $side [span $xs [expr {$yg + $sign * 0.03}]]
        hline met2 {*}[dict get $dev($name) $side] 0.38
    }
}

# Land a via2 on a device bar
proc land {name bar x} {
    global dev
    lassign [dict get $dev($name) $bar] x1 x2 y
    if {$x < $x1} {hline met2 $x $x1 $y 0.38}
    if {$x > $x2} {hline met2 $x2 $x $y 0.38}
    via via2 $x $y
    return $y
}
proc gate {name x} {land $name bottom $x; return [land $name top $x]}
proc bar_y {name bar} {global dev; return [lindex [dict get $dev($name) $bar] 2]}

# Join a bar along a row
proc bridge {left right bar width} {
    global dev
    lassign [dict get $dev($left) $bar] x1 x2 y
    hline met2 $x1 [lindex [dict get $dev($right) $bar] 1] $y $width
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
    return [list [device res_high_po_0p35 l $l nx $nx snake 1 viagb 100] $l $nx]
}
set bias_res [snake $bias_res_l 3]
set band_res [snake $band_res_l 5]
set fine_res [snake $fine_res_l 3]

# Place a snake and contact its ends, which are diagonal for odd nx
proc resistor {snake x y} {
    lassign $snake cell leg nx
    place $cell $x $y
    set ends {}
    foreach side {-1 1} {
        set xe [expr {$x + $side * ($nx - 1) * 0.415}]
        set ye [expr {$y + $side * ($leg / 2.0 - 1.05)}]
        vline met1 $xe [expr {$ye - 1.02}] [expr {$ye + 1.02}] 0.26
        vline mcon $xe [expr {$ye - 0.9}] [expr {$ye + 0.9}] 0.17
        lappend ends $xe $ye
    }
    return $ends
}

# Locate a MIM's top plate contact
proc mim_plate {x flip} {return [expr {$flip ? $x + 0.73 : $x - 0.73}]}

# Tab a top plate to its met5 bus. Magic refuses a via4 over the MIM contact.
proc tab {x y_plate y_bus} {
    rect met4 [expr {$x - 0.59}] $y_plate [expr {$x + 0.59}] $y_bus
    via via4 $x $y_bus
}

# Start the core at its outer bank corner
puts "dividers: drawing the core"
cellname create ilfd
load ilfd
box values 0 0 0 0

# Stack the fine array rows
set fine_pitch_x 5.2
set fine_pitch_y 3.7
set fine_rows {{0 1 2} {5 4 3} {6 7 8}}
set bank_h [expr {8 * $fine_pitch_y + 1.4}]
set top_y [expr {$bank_h + 1.5}]
set bottom_y -1.5
proc fine_row {r} {global bank_h fine_pitch_y; return [expr {$bank_h - 0.7 - $r * $fine_pitch_y}]}

# Lay out the bank columns
set band_units {dummy 1 0 2 dummy}
set band_pitch [expr {$band_w + 1.86 + $col_space}]
set band_columns [lmap i {0 1 2 3 4} {expr {$band_w / 2.0 + 3.0 + $i * $band_pitch}}]
set fine_x0 [expr {[lindex $band_columns end] + 18.5}]
set fine_x12 [expr {$fine_x0 + 12 * $fine_pitch_x}]
set trunk_p_x [expr {$fine_x12 + 3.4}]
set trunk_n_x [expr {$fine_x12 + 5.0}]
set tank_columns [list [expr {$fine_x12 + 12.0}] [expr {$fine_x12 + 12.0 + $tank_side + 1.86 + $col_space}]]
set bank_right [expr {[lindex $tank_columns 1] + $tank_side / 2.0 + 3.0}]

# Draw a MIM column
proc bank_column {role xc w l cell} {
    global bank_h top_y bottom_y
    set yt [expr {$bank_h - $l / 2.0 - 0.2}]
    set yb [expr {$l / 2.0 + 0.2}]
    set d_x [expr {$xc + $w / 2.0 + 1.135}]
    set s_x [expr {$xc - $w / 2.0 - 0.67}]
    set d_top [expr {$yt + $l / 2.0 + 0.14}]
    if {$role ne "n"} {
        place $cell $xc $yt
        rect met4 [expr {$xc + $w / 2.0 + 0.43}] [expr {$yt - $l / 2.0 - 0.14}] $d_x $d_top
        vline met4 $d_x [expr {$role eq "p" ? $bottom_y : 0}] $d_top 0.4
    }
    if {$role ne "p"} {place $cell $xc $yb h}

    # Tank p sits in the top row, tank n in the bottom row of the next column
    switch $role {
        p {
            via via4 $d_x $bottom_y
            tab [mim_plate $xc 0] $yt $top_y
        }
        n {
            vline met4 $s_x [expr {$yb - $l / 2.0 - 0.14}] $top_y 0.48
            via via4 $s_x $top_y
            tab [mim_plate $xc 1] $yb $bottom_y
        }
        default {
            vline met4 $s_x -1.0 [expr {$yb + $l / 2.0 + 0.14}] 0.48
            if {$role eq "dummy"} {
                # Tie the dummy plates to vss
                hline met4 [mim_plate $xc 0] $d_x $yt 0.6
                hline met4 [mim_plate $xc 1] $d_x $yb 0.6
            } else {
                tab [mim_plate $xc 0] $yt $top_y
                tab [mim_plate $xc 1] $yb $bottom_y
            }
        }
    }
}
foreach unit $band_units xc $band_columns {
    set size [expr {$unit in {1 2}}]
    bank_column $unit $xc $band_w [lindex [list $band_l0 $band_l1] $size] $band_cell($size)
}
foreach role {p n} xc $tank_columns {bank_column $role $xc $tank_side $tank_side $tank_cell}

# Assign the fine bits in common centroid (- is a dummy)
set fine_map {
    {- 4 3 4 4 3 2 3 4 4 3 4 -}
    {- - 4 4 2 1 0 1 2 4 4 - -}
    {- 4 3 4 4 3 2 3 4 4 3 4 -}
}

# Run the fine bit lines
set bank_names {d0 d1 d2 d3 d4 s0 s1 s2 s3 s4 vss}
proc riser_x {name} {global fine_x0 bank_names; return [expr {$fine_x0 - 3.6 - 0.8 * [lsearch $bank_names $name]}]}
proc fine_line {name} {global bank_names; return [expr {-4.0 - 0.8 * [lsearch $bank_names $name]}]}
set bank_line_y [dict create]
foreach rows $fine_rows {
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
    riser $x [fine_line $name] [tcl::mathfunc::max {*}$ys]
}

# Draw a fine unit of three MIMs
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
    hline met4 [expr {$xc + 1.0}] $d_x $yx 0.6
    vline met4 $s_x [expr {$yn - $dir * 1.19}] [expr {$yx + $dir * 1.14}] 0.58
    if {$bit eq "-"} {
        hline met4 [expr {$xc - 0.73}] $d_x $yp 0.6
        hline met4 [expr {$s_x - 0.29}] [expr {$xc + 0.73}] $yn 0.6
        hline met4 [expr {$s_x - 0.29}] $d_x $yx 0.6
        via via2 [expr {$xc - 1.67}] $yx
        return
    }

    # Take outer rows to the tank buses
    set p_bus [expr {$yp + $dir * 1.85}]
    set n_bus [expr {$yn - $dir * 1.85}]
    tab [expr {$xc - 0.73}] $yp [expr {abs($p_bus - $top_y) < 1 ? $top_y : $p_bus}]
    tab [expr {$xc + 0.73}] $yn [expr {abs($n_bus - $bottom_y) < 1 ? $bottom_y : $n_bus}]
    foreach name [list d$bit s$bit] x [list [expr {$xc + 1.72}] [expr {$xc - 1.72}]] y_mim [list $yp $yn] {
        foreach y [dict get $bank_line_y $name] {
            if {abs($y - $y_mim) < 1.5} {via via2 $x $y}
        }
    }
}
for {set column 0} {$column <= 12} {incr column} {
    set xc [expr {$fine_x0 + $column * $fine_pitch_x}]
    foreach bits $fine_map rows $fine_rows {
        fine_unit $xc {*}[lmap r $rows {fine_row $r}] [lindex $bits $column]
    }
}

# Run the tank and fine buses
set gap_p [expr {([fine_row 5] + [fine_row 6]) / 2.0}]
set gap_n [expr {([fine_row 2] + [fine_row 3]) / 2.0}]
set active_x [expr {$bank_right + 9.5}]
set bus_left [expr {[lindex $band_columns 1] - 1.6}]
hline met5 $bus_left [expr {$active_x + 3.8}] $top_y 1.6
hline met5 $bus_left [expr {$active_x + 7.5}] $bottom_y 1.6
foreach x [list $trunk_p_x $trunk_n_x] y1 [list $gap_p $gap_n] y2 [list $top_y $bottom_y] {
    hline met5 [expr {$fine_x0 - 1.0}] $x $y1 1.6
    vline met4 $x $y1 $y2 1.18
    via via4 $x $y1
    via via4 $x $y2
}

# Compute the row and rail heights
foreach {cell size} [list $cross_cell a $quad_cell b $casc_cell c $tail_cell t [lindex $band_res 0] res \
        $band_sw_cell sw [lindex $fine_res 0] fr [lindex $bias_res 0] br] {
    lassign [half_size $cell] ${size}_hw ${size}_hh
}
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
set vss_y [expr {$rail_y - 1.0}]
set control_y [expr {$rail_y - 2.5}]
set control_names {band0 band1 vtail vcasc vquad}
proc control_line {name} {global control_y control_names; return [expr {$control_y - 0.8 * [lsearch $control_names $name]}]}
set edge_y [expr {[control_line vquad] - 1.0}]

# Draw the supply rail
proc rail {x1 x2} {
    global rail_y
    rect met1 $x1 [expr {$rail_y - 1.5}] $x2 [expr {$rail_y + 0.115}]
    rect met2 $x1 [expr {$rail_y - 1.5}] $x2 [expr {$rail_y - 0.5}]
    rect via1 $x1 [expr {$rail_y - 1.4}] $x2 [expr {$rail_y - 0.6}]
}

# Place the fine resistors
set x $fine_x0
foreach name [lrange $bank_names 0 9] {
    lassign [resistor $fine_res $x [expr {$rail_y + $fr_hh}]] x1 y1 x2 y2
    vline met1 $x1 $rail_y $y1 0.26
    riser $x2 $y2 [fine_line $name] 1
    set x [expr {$x + 2 * $fr_hw + 0.6}]
}

# Place the fine switches
set x [expr {$x + 1.0}]
set fine_gate_x {}
for {set bit 0} {$bit < 5} {incr bit} {
    lassign [half_size $fine_sw_cell($bit)] hw hh
    set x [expr {$x + $hw + 1.2}]
    mos fine$bit $fine_sw_cell($bit) $x [expr {$rail_y + $hh}] $fine_sw_w [expr {1 << $bit}] 0.15
    foreach bar {d s} dx {0.4 -0.4} {
        set x_bar [expr {$x + $dx}]
        riser $x_bar [land fine$bit $bar $x_bar] [fine_line $bar$bit]
    }
    set g_x [expr {$x - $hw - 0.9}]
    vline met3 $g_x [gate fine$bit $g_x] $edge_y 0.37
    lappend fine_gate_x $g_x
    set x [expr {$x + $hw}]
}
set fine_right [expr {$x + 1.0}]
foreach name $bank_names {hline met2 [riser_x $name] $fine_right [fine_line $name] 0.4}

# Tie the fine vss line
set tie_x [expr {[riser_x vss] - 0.8}]
hline met2 $tie_x [riser_x vss] [fine_line vss] 0.4
riser $tie_x [fine_line vss] $vss_y

# Place the band switches
foreach unit $band_units xc $band_columns {
    set d_x [expr {$xc + $band_w / 2.0 + 1.135}]
    set s_x [expr {$xc - $band_w / 2.0 - 0.67}]
    if {$unit eq "dummy"} {
        vline met4 $d_x $vss_y 0 0.4
        rect met4 $s_x -1.0 $d_x -0.6
        stack $d_x $vss_y 2 4
        continue
    }
    set sw band$unit
    mos $sw $band_sw_cell $xc $band_sw_y [expr {double($band_sw_w) / $band_sw_nf}] $band_sw_nf 0.15

    # Land the MIM risers
    foreach bar {d s} x [list $d_x $s_x] width {0.4 0.48} {
        set y [land $sw $bar $x]
        vline met4 $x $y 0 $width
        via via3 $x $y
    }

    # Hang the resistors to the rail
    set res_y [expr {$band_sw_y - $sw_hh - 0.6 - $res_hh}]
    foreach bar {d s} xr [list [expr {$xc + $res_hw + 0.3}] [expr {$xc - $res_hw - 0.3}]] {
        lassign [resistor $band_res $xr $res_y] x1 y1 x2 y2
        vline met1 $x1 $rail_y $y1 0.26
        riser $x2 $y2 [land $sw $bar $x2] 1
    }

    # Take the gate to its line
    set g_x [expr {$xc - 2.2}]
    riser $g_x [gate $sw $g_x] [control_line [expr {$unit == 0 ? "band0" : "band1"}]]
    if {$unit == 1} {set band_left [expr {$g_x - 0.5}]}
}

# Place a centred row of nfets
proc row {size names y pitch {l 0.15}} {
    global active_x
    upvar #0 ${size}_cell cell ${size}_w w ${size}_nf nf
    set k [expr {(1 - [llength $names]) / 2.0}]
    foreach name $names {
        mos $name $cell [expr {$active_x + $k * $pitch}] $y [expr {double($w) / $nf}] $nf $l
        set k [expr {$k + 1}]
    }
}

# Place row A: MR1 M1 M2 MR2
set pitch [expr {2 * $a_hw}]
row cross {mr1 m1 m2 mr2} $ya $pitch
foreach side {top bottom} {
    bridge mr1 m1 $side 0.38
    bridge m2 mr2 $side 0.38
}
bridge m1 m2 s 0.5

# Drop p and n from the tank buses
proc drop {x y_bus args} {
    via via4 $x $y_bus
    set ys [concat $y_bus $args]
    vline met4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
    foreach y $args {stack $x $y 2 4}
}
drop [expr {$active_x - $pitch / 2.0}] $top_y [bar_y m1 d]
drop [expr {$active_x + $pitch}] $top_y [bar_y m2 top] [bar_y m2 bottom]
drop [expr {$active_x + $pitch / 2.0}] $bottom_y [bar_y m2 d]
drop [expr {$active_x - $pitch}] $bottom_y [bar_y m1 top] [bar_y m1 bottom]

# Take the tank ports to the top
set top_edge [expr {$top_y + 1.5}]
set p_port_x [expr {$active_x - 6.5}]
set n_port_x [expr {$active_x + 6.5}]
vline met5 $p_port_x $top_y $top_edge 1.6
vline met5 $n_port_x $bottom_y $top_edge 1.6

# Join the replica drains to vdd
set vdd_y [expr {$ya + $a_hh + 0.6}]
foreach name {mr1 mr2} sign {-1 1} {riser [expr {$active_x + $sign * 1.5 * $pitch}] [bar_y $name d] $vdd_y}

# Place row B: Q3 Q1 Q2 Q4
row quad {q3 q1 q2 q4} $yb [expr {2 * $b_hw}]
foreach side {top bottom} {bridge q1 q2 $side 0.38}
bridge q1 q2 d 0.5
bridge q3 q4 s 0.5

# Take s down to the quad
foreach dx {-0.8 0.8} {riser [expr {$active_x + $dx}] [bar_y m1 s] [bar_y q1 d]}

# Join the sd line
set sd_y [expr {$ya - $a_hh - 0.5}]
set sd_outer [expr {1.5 * $pitch + 0.45}]
hline met2 [expr {$active_x - $sd_outer}] [expr {$active_x + $sd_outer}] $sd_y 0.4
foreach name {mr1 mr2} quad {q3 q4} sign {-1 1} {
    riser [expr {$active_x + $sign * $sd_outer}] [bar_y $name s] $sd_y
    riser [expr {$active_x + $sign * (3 * $b_hw + 0.35)}] [bar_y $quad d] $sd_y
}

# Take the quad gates to gp and gn
hline met2 [expr {$active_x - 3 * $b_hw - 0.9}] [expr {$active_x + 3 * $b_hw + 0.9}] $gn_y 0.4
foreach name {q3 q4} sign {-1 1} {
    set x [expr {$active_x + $sign * (2 * $b_hw + 0.45)}]
    riser $x [gate $name $x] $gn_y
}
riser $active_x [gate q1 $active_x] $gp_y

# Place rows C and D
row casc mc $yc 0
foreach dx {-1.2 1.2} {riser [expr {$active_x + $dx}] [bar_y q1 s] [bar_y mc d]}
row tail {mt1 mt2 mt3} $yd [expr {2 * $t_hw}] $tail_l
foreach bar {d s top} width {0.5 0.5 0.38} {bridge mt1 mt3 $bar $width}
foreach dx {-1.2 1.2} {riser [expr {$active_x + $dx}] [bar_y mc s] [bar_y mt2 d]}

# Take vcasc and vtail to the gates
set x [expr {$active_x + $c_hw + 0.6}]
riser $x [gate mc $x] [control_line vcasc]
set x [expr {$active_x + 3 * $t_hw - 1.0}]
riser $x [bar_y mt3 top] [control_line vtail]

# Tie the rings and tail sources to vss. A met1 strip along each row closes
# the gaps that the generators leave between abutted rings.
set spine_x [expr {$active_x - 4 * $a_hw - 1.5}]
riser $spine_x [expr {$ya - $a_hh}] $vss_y
foreach y [list [expr {$ya - $a_hh}] [expr {$yb - $b_hh}] [expr {$yc - $c_hh}]] \
        reach [list [expr {4 * $a_hw}] [expr {4 * $b_hw}] $c_hw] {
    hline met1 $spine_x [expr {$active_x + $reach - 0.1}] $y 0.23
    stack $spine_x $y 1 3
}

# Tie the tail ring beside the row, since the spine crosses it
land mt1 s $spine_x
set ring_y [expr {$yd - $t_hh}]
set x [expr {$active_x - 3 * $t_hw - 0.8}]
lassign [dict get $dev(mt1) s] x1 x2 y
hline met1 $x [expr {$active_x + 3 * $t_hw - 0.1}] $ring_y 0.23
via via1 $x $ring_y
vline met2 $x $ring_y $y 0.32
hline met2 $x $x1 $y 0.5

# Place the coupling MIMs
set bias_y [expr {$yd + $t_hh - $br_hh}]
set bias_x [expr {$active_x + 3 * $t_hw + 2.5 + $br_hw}]
set bias_xs [list $bias_x [expr {$bias_x + 2 * $br_hw + 0.6}]]
set couple_x [expr {[lindex $bias_xs 1] + $br_hw + 3.0 + $couple_side / 2.0 + 0.93}]
place $couple_cell $couple_x $carrier_p_y h
place $couple_cell $couple_x $carrier_n_y h
set gp_x [expr {$couple_x - $couple_side / 2.0 - 0.67}]
set gn_x [expr {$gp_x - 1.0}]
set carrier_x [expr {$couple_x + $couple_side / 2.0 + 2.0}]
set inner_x [expr {$carrier_x + 1.5}]

# Run gp and gn to the coupling MIMs
hline met2 $active_x $gp_x $gp_y 0.4
hline met2 [expr {$active_x + 3 * $b_hw}] $gn_x $gn_y 0.4
stack $gp_x $gp_y 2 4
stack $gn_x $gn_y 2 4
vline met4 $gp_x $carrier_p_y $gp_y 0.48
vline met4 $gn_x $carrier_n_y $gn_y 0.4
hline met4 $gp_x $gn_x $carrier_n_y 0.6

# Connect the bias resistors
foreach x $bias_xs y [list $gp_y $gn_y] {
    lassign [resistor $bias_res $x $bias_y] x1 y1 x2 y2
    riser $x2 $y2 $y 1
    riser $x1 $y1 [control_line vquad] 1
    riser [expr {$x + $br_hw}] [expr {$bias_y - $br_hh}] $vss_y 1
}

# Run the carriers inward
hline met4 [mim_plate $couple_x 1] $carrier_x $carrier_p_y 1.18
via via4 $carrier_x $carrier_p_y
hline met5 [expr {$carrier_x - 0.8}] $inner_x $carrier_p_y 1.6
hline met4 [mim_plate $couple_x 1] $inner_x $carrier_n_y 1.18

# Run the rail and control lines inward
rail 0 $inner_x
foreach name $control_names {
    hline met2 [expr {$name in {band0 band1} ? $band_left : $active_x}] $inner_x [control_line $name] 0.4
}
hline met2 [expr {$active_x - 1.5 * $pitch - 0.2}] $inner_x $vdd_y 0.8

# Place the I core and the mirrored Q core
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

# Bridge the shared lines
foreach name $control_names {hline met2 -$half $half [control_line $name] 0.4}
hline met2 -$half $half $vdd_y 0.8
rail -$half $half

# Take vdd to the top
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
    square $layer $x $y [expr {$layer eq "met5" ? 1.6 : 0.4}]
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}
set pin_y [expr {$top_edge - 0.6}]
pin ti_p met5 [i_core_x $p_port_x] $pin_y
pin ti_n met5 [i_core_x $n_port_x] $pin_y
pin tq_p met5 [expr {-[i_core_x $p_port_x]}] $pin_y
pin tq_n met5 [expr {-[i_core_x $n_port_x]}] $pin_y
pin vdd met5 0 $pin_y
pin vss met2 0 $vss_y
pin carrier_p met5 [expr {-$half + 0.6}] $carrier_p_y
pin carrier_n met4 [expr {-$half + 0.6}] $carrier_n_y
foreach name $control_names {pin $name met2 0 [control_line $name]}
foreach bit {0 1 2 3 4} x $fine_gate_x {
    pin fine_i$bit met3 [i_core_x $x] [expr {$edge_y + 0.5}]
    pin fine_q$bit met3 [expr {-[i_core_x $x]}] [expr {$edge_y + 0.5}]
}

# Write the GDS
file mkdir [file dirname $out]
gds write $out
puts "dividers: wrote $out"
quit -noprompt
