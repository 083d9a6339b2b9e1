# run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/sinc_core.tcl

set out build/layout
file mkdir $out
drc off
snap internal
cellname rename (UNNAMED) sinc_core

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 index} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $index
}

proc label_at {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}

# holes in the ground sheets and what goes into them are painted last, after the sheets
set holes {}
set later {}

proc hole {layer x1 y1 x2 y2} {
    global holes
    lappend holes [list $layer $x1 $y1 $x2 $y2]
}

proc later {layer x1 y1 x2 y2} {
    global later
    lappend later [list $layer $x1 $y1 $x2 $y2]
}

proc via {layer x y} {
    later $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal2 up to Metal4 through an island in the Metal3 sheet
proc stack24 {x y} {
    later m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via2 $x $y
    via via3 $x $y
    hole m3 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
}

# floorplan: a top and a bottom block of 14 columns by 7 rows of half units with the bus band
# between them, each block ringed by dummies, and the switch lanes left of the band
set px 9.1
set py 8.4
set half 5.72
set inset [expr {($px - $half) / 2}]
set inset_y [expr {($py - $half) / 2}]
set columns 14
set rows 7
set pitch 0.82
set edge 0.6

# column slots: the Metal4 drops in the blocks and the Metal2 drops in the band, with a grounded
# line between every two; a half's top plate drops over its slot in the row gap on its band side
set slot0 1.66
# the top plate spans every pad position of its column, so that no pad juts out past it
set plate_left [expr {$slot0 - 0.82}]
set plate_right [expr {$slot0 + 7 * $pitch + 0.82}]
proc slot_x {column s} {
    global px slot0 pitch
    return [expr {$column * $px + $slot0 + $pitch * $s}]
}

# Each unit has its own bus across the band. Both halves of a unit sit at the same distance r from
# the band, one above it in column c and one below it in column 13-c, and drop straight to the
# unit's bus, so every unit's drops add up to (2r + 3) rows and the band's height. Every group's
# units average r = 3, so its wiring grows with its unit count. A column pair's buses alternate
# between units whose upper half is in the left and in the right column, so that an upper drop
# and a lower drop can share a slot in the band.
# column pair, then bus order: bank, cell, side, group, upper half left (u) or right (v), r
set pairs {
    {{0 0 p a u 3} {0 2 p a v 2} {0 2 p a u 1} {0 2 p a v 6} {0 0 p b u 2} {0 0 p b v 1} {0 0 p b u 6}
     {0 2 p b v 3} {0 2 n a u 4} {0 2 n a v 5} {0 2 n a u 0} {0 0 n b v 4} {0 0 n b u 5} {0 0 n b v 0}}
    {{0 0 n a u 3} {1 2 p a v 2} {1 2 p a u 1} {1 2 p a v 6} {1 0 p b u 2} {1 0 p b v 1} {1 0 p b u 6}
     {0 2 n b v 3} {1 2 n a u 4} {1 2 n a v 5} {1 2 n a u 0} {1 0 n b v 4} {1 0 n b u 5} {1 0 n b v 0}}
    {{1 0 p a u 3} {2 2 p a v 2} {2 2 p a u 1} {2 2 p a v 6} {2 0 p b u 2} {2 0 p b v 1} {2 0 p b u 6}
     {1 2 p b v 3} {2 2 n a u 4} {2 2 n a v 5} {2 2 n a u 0} {2 0 n b v 4} {2 0 n b u 5} {2 0 n b v 0}}
    {{1 0 n a u 3} {0 1 p a v 2} {0 1 p a u 4} {0 3 p a v 4} {0 3 p a u 2} {0 3 p a v 1} {0 3 p a u 5}
     {1 2 n b v 3} {0 1 n a u 1} {0 1 n a v 5} {0 3 n a u 0} {0 3 n a v 0} {0 3 n a u 6} {0 3 n a v 6}}
    {{2 0 p a u 3} {1 1 p a v 2} {1 1 p a u 4} {1 3 p a v 4} {1 3 p a u 2} {1 3 p a v 1} {1 3 p a u 5}
     {2 2 p b v 3} {1 1 n a u 1} {1 1 n a v 5} {1 3 n a u 0} {1 3 n a v 0} {1 3 n a u 6} {1 3 n a v 6}}
    {{2 0 n a u 3} {2 1 p a v 2} {2 1 p a u 4} {2 3 p a v 4} {2 3 p a u 2} {2 3 p a v 1} {2 3 p a u 5}
     {2 2 n b v 3} {2 1 n a u 1} {2 1 n a v 5} {2 3 n a u 0} {2 3 n a v 0} {2 3 n a u 6} {2 3 n a v 6}}
    {{0 1 p b u 2} {0 1 p b v 4} {0 1 n b u 4} {0 1 n b v 2} {1 1 p b u 1} {1 1 p b v 5}
     {1 1 n b u 5} {1 1 n b v 1} {2 1 p b u 0} {2 1 p b v 6} {2 1 n b u 6} {2 1 n b v 0}}
}

# bus slots from the top of the band: a group's switch lane takes its units' slots and more,
# four slots at least, the last one a grounded substrate-tap line between lanes
set slots {}
set units {}
set groups {}
set lane_slots {}
set pair_index 0
foreach pair $pairs {
    set uses {u 0 v 0}
    set sizes {}
    foreach unit $pair {
        lassign $unit bank cell side group upper r
        dict incr sizes $bank$cell$side$group
    }
    set previous ""
    foreach unit $pair {
        lassign $unit bank cell side group upper r
        set key $bank$cell$side$group
        if {$key ne $previous} {
            if {$previous ne ""} {
                set extra [expr {max([dict get $sizes $previous], 3) + 1 - [dict get $sizes $previous]}]
                for {set k 0} {$k < $extra} {incr k} {lappend slots spare}
            }
            lappend groups $key
            dict set lane_slots $key [expr {max([dict get $sizes $key], 3) + 1}]
        }
        set previous $key
        lappend units [list $key $pair_index $upper [dict get $uses $upper] $r [llength $slots]]
        lappend slots $key
        dict incr uses $upper
    }
    set extra [expr {max([dict get $sizes $previous], 3) + 1 - [dict get $sizes $previous]}]
    for {set k 0} {$k < $extra} {incr k} {lappend slots spare}
    incr pair_index
}
set height [expr {[llength $slots] * $pitch + 2 * $edge}]
proc bus_y {k} {
    global height edge pitch
    return [expr {$height - $edge - $pitch / 2 - $pitch * $k}]
}

# block rows: real rows 0 to 6 counted from the band, dummy rows -1 and 7
proc cell_y {upper r} {
    global height py
    if {$upper} {return [expr {$height + $py * ($r + 1)}]}
    return [expr {-$py * ($r + 2)}]
}

set left_edge [expr {-$px}]
set right_edge [expr {($columns + 1) * $px}]
set top_edge [expr {$height + $py * ($rows + 2)}]
set bottom_edge [expr {-$py * ($rows + 2)}]

# switch lanes, from the band leftwards: connector, integrate gate lines, integrate device and
# its sampling lines, read, reset. Each device is one finger along its lane, right-aligned so
# that the terminal lines cross every device of a row in its last 2, 4 or 8 um.
set connector -1.0
set gate_lines {integrate 12 read 6 reset 3}
set unit_width {integrate 8.0 read 4.0 reset 2.0}
set first_phase {integrate 0 read 12 reset 18}
set terminals {integrate {n1n n1p n0n n0p} read {outn outp} reset {vcm}}
set x $connector
foreach kind {integrate read reset} {
    set gates_right [expr {$x - 0.7}]
    set device_right [expr {$gates_right - 0.41 * ([dict get $gate_lines $kind] - 1) - 1.0}]
    dict set device_end $kind $device_right
    for {set k 0} {$k < [dict get $gate_lines $kind]} {incr k} {
        dict set line_x ph[expr {[dict get $first_phase $kind] + $k}] [expr {$gates_right - 0.41 * $k}]
    }
    set t 0
    foreach name [dict get $terminals $kind] {
        dict set line_x $name [expr {$device_right - 0.7 - 0.82 * $t}]
        incr t
    }
    dict set shield_span $kind [list [expr {$device_right - 0.7 - 0.82 * $t + 0.41}] [expr {$device_right - 0.29}]]
    set x [expr {$device_right - 4 * [dict get $unit_width $kind] - 0.6}]
}
set lane_left [expr {$x - 0.5}]

# ground sheets: Metal5 under each block, Metal3 under the band and the lanes; the lines run down
# to the ports below the lower block
set port_y [expr {$bottom_edge - 6.0}]
set cap 23.04
set cap_y [expr {$port_y - 2 * $cap - 10.0}]
rect m5 [expr {$left_edge - 0.6}] [expr {$height - 0.6}] [expr {$right_edge + 0.6}] [expr {$top_edge + 0.6}]
rect m5 [expr {$left_edge - 0.6}] [expr {$bottom_edge - 0.6}] [expr {$right_edge + 0.6}] 0.6
rect m3 [expr {$lane_left - 1.0}] -2.0 [expr {$right_edge + 0.6}] [expr {$height + 2.0}]

# a solid sheet wider than 30 um needs slits: the Metal3 sheet gets holes where no Metal2 drop
# runs (column boundaries in the band, lane taps)
for {set column 1} {$column < $columns} {incr column} {
    for {set y 6.0} {$y < $height - 3.0} {set y [expr {$y + 12.0}]} {
        hole m3 [expr {$column * $px - 0.5}] [expr {$y - 0.5}] [expr {$column * $px + 0.5}] [expr {$y + 0.5}]
    }
}

# half units: MIM, a top plate over its lower part, wider than the MIM, and a pad in the row
# gap towards the band, where TopVia1 lands on an island in the Metal5 sheet; a dummy's lands on
# the sheet. The via sits 0.15 um off the gap's middle, so that the pad keeps 0.6 um from the
# next MIM and the island stays 0.6 um inside both MIMs' Metal5.
proc half_unit {column r upper xs real} {
    global px py half inset inset_y plate_left plate_right
    set x0 [expr {$column * $px}]
    set y0 [cell_y $upper $r]
    set x1 [expr {$x0 + $inset}]
    set x2 [expr {$x1 + $half}]
    set y1 [expr {$y0 + $inset_y}]
    set y2 [expr {$y1 + $half}]
    rect mimcap $x1 $y1 $x2 $y2
    if {$upper} {
        set via_y [expr {$y0 + 0.15}]
        rect m6 [expr {$x0 + $plate_left}] [expr {$y1 - 0.6}] [expr {$x0 + $plate_right}] [expr {$y0 + 6.0}]
        rect mimcc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y0 + 5.8}]
    } else {
        set via_y [expr {$y0 + $py - 0.15}]
        rect m6 [expr {$x0 + $plate_left}] [expr {$y0 + $py - 6.0}] [expr {$x0 + $plate_right}] [expr {$y2 + 0.6}]
        rect mimcc [expr {$x1 + 0.2}] [expr {$y0 + $py - 5.8}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    }
    rect m6 [expr {$xs - 0.82}] [expr {$via_y - 0.82}] [expr {$xs + 0.82}] [expr {$via_y + 0.82}]
    later via5 [expr {$xs - 0.31}] [expr {$via_y - 0.31}] [expr {$xs + 0.31}] [expr {$via_y + 0.31}]
    if {$real} {
        hole m5 [expr {$xs - 0.52}] [expr {$via_y - 0.52}] [expr {$xs + 0.52}] [expr {$via_y + 0.52}]
        later m5 [expr {$xs - 0.31}] [expr {$via_y - 0.31}] [expr {$xs + 0.31}] [expr {$via_y + 0.31}]
        via via4 $xs $via_y
    }
    return $via_y
}

# real halves and their drops: Metal4 down the column to the band edge, Metal2 in the band to
# the unit's bus
set taken {}
foreach unit $units {
    lassign $unit key pair upper index r k
    set bus [bus_y $k]
    set near [expr {$upper eq "u" ? $pair : $columns - 1 - $pair}]
    set far [expr {$columns - 1 - $near}]
    set near_slot [expr {$upper eq "u" ? $index : $index + 1}]
    set far_slot $index
    foreach column [list $near $far] s [list $near_slot $far_slot] above {1 0} {
        set xs [slot_x $column $s]
        set gap [half_unit $column $r $above $xs 1]
        dict set taken $column,$r,$above 1
        set edge_y [expr {$above ? $height + 0.6 : -0.6}]
        if {$above} {
            rect m4 [expr {$xs - 0.1}] [expr {$edge_y - 0.15}] [expr {$xs + 0.1}] [expr {$gap + 0.15}]
            rect m2 [expr {$xs - 0.1}] [expr {$bus - 0.15}] [expr {$xs + 0.1}] [expr {$edge_y + 0.15}]
        } else {
            rect m4 [expr {$xs - 0.1}] [expr {$gap - 0.15}] [expr {$xs + 0.1}] [expr {$edge_y + 0.15}]
            rect m2 [expr {$xs - 0.1}] [expr {$edge_y - 0.15}] [expr {$xs + 0.1}] [expr {$bus + 0.15}]
        }
        stack24 $xs $edge_y
        stack24 $xs $bus
    }
}

# dummies: the rings, and the places at r = 3 in columns 6 and 7 that no unit takes
for {set column -1} {$column <= $columns} {incr column} {
    for {set r -1} {$r <= $rows} {incr r} {
        foreach above {1 0} {
            if {![dict exists $taken $column,$r,$above]} {
                half_unit $column $r $above [expr {$column * $px + $px / 2}] 0
            }
        }
    }
}

# grounded lines between column slots: Metal4 in the blocks, tied to the Metal5 sheet at the
# outer end, and Metal2 in the band, tied to the Metal3 sheet past the band edges
for {set column 0} {$column < $columns} {incr column} {
    for {set s 0} {$s <= 8} {incr s} {
        set xs [expr {[slot_x $column $s] - $pitch / 2}]
        rect m4 [expr {$xs - 0.1}] [expr {$height + 0.25}] [expr {$xs + 0.1}] [expr {$top_edge - 1.0}]
        via via4 $xs [expr {$top_edge - 1.2}]
        rect m4 [expr {$xs - 0.1}] [expr {$bottom_edge + 1.0}] [expr {$xs + 0.1}] -0.25
        via via4 $xs [expr {$bottom_edge + 1.2}]
        rect m2 [expr {$xs - 0.1}] -1.45 [expr {$xs + 0.1}] [expr {$height + 1.45}]
        via via2 $xs -1.3
        via via2 $xs [expr {$height + 1.3}]
    }
}

# unit buses across the band, with a grounded Metal4 line between every two slots; the lines
# stop short of the connectors and are tied to the Metal3 sheet at their right end
set bus_right [expr {$columns * $px}]
for {set k 0} {$k <= [llength $slots]} {incr k} {
    set y [expr {[bus_y $k] + $pitch / 2}]
    rect m4 [expr {$connector + 0.45}] [expr {$y - 0.1}] [expr {$bus_right + 0.6}] [expr {$y + 0.1}]
    via via3 [expr {$bus_right + 0.35}] $y
}
# a Metal4 strip past the buses' right end joins the grounded lines and ties the Metal3 sheet to
# both blocks' Metal5
rect m4 [expr {$bus_right + 0.3}] -0.4 [expr {$bus_right + 0.6}] [expr {$height + 0.4}]
via via4 [expr {$bus_right + 0.45}] -0.2
via via4 [expr {$bus_right + 0.45}] [expr {$height + 0.2}]
for {set k 0} {$k < [llength $slots]} {incr k} {
    set key [lindex $slots $k]
    if {$key eq "spare"} {continue}
    set y [bus_y $k]
    rect m4 [expr {$connector - 0.1}] [expr {$y - 0.1}] $bus_right [expr {$y + 0.1}]
    dict lappend bus_slots $key $k
}

# switch lanes: the group's buses meet on a Metal4 connector, which drops to the Metal2 node
# strip along the lane at the first bus's height; the node strip joins the drains of the group's
# three switches. The contacts stand 0.45 um off the gate, four times the minimum, so that the
# drain and source Metal1 strips along a finger couple a quarter as much: a group holding its
# sample would otherwise take a share of every newer sample on its sampling line.
proc device {left right yt gate_x terminal_x} {
    rect ndiff $left [expr {$yt - 1.89}] $right [expr {$yt - 0.40}]
    rect poly [expr {$left - 0.18}] [expr {$yt - 1.21}] [expr {$gate_x - 0.45}] [expr {$yt - 1.08}]
    rect nfet $left [expr {$yt - 1.21}] $right [expr {$yt - 1.08}]
    rect ndc [expr {$left + 0.07}] [expr {$yt - 1.82}] [expr {$right - 0.07}] [expr {$yt - 1.66}]
    rect ndc [expr {$left + 0.07}] [expr {$yt - 0.63}] [expr {$right - 0.07}] [expr {$yt - 0.47}]
    rect m1 [expr {$left + 0.07}] [expr {$yt - 1.87}] [expr {$right - 0.07}] [expr {$yt - 1.61}]
    rect m1 [expr {$left + 0.07}] [expr {$yt - 0.68}] [expr {$right - 0.07}] [expr {$yt + 0.15}]
    for {set x [expr {$right - 0.3}]} {$x > $left + 0.2} {set x [expr {$x - 2.0}]} {
        rect via1 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
    }

    # gate: poly out of the device's right end to a contact under its phase line
    rect poly [expr {$gate_x - 0.75}] [expr {$yt - 1.295}] [expr {$gate_x - 0.45}] [expr {$yt - 0.995}]
    rect pc [expr {$gate_x - 0.68}] [expr {$yt - 1.225}] [expr {$gate_x - 0.52}] [expr {$yt - 1.065}]
    rect m1 [expr {$gate_x - 0.73}] [expr {$yt - 1.275}] [expr {$gate_x - 0.07}] [expr {$yt - 1.015}]
    rect via1 [expr {$gate_x - 0.37}] [expr {$yt - 1.245}] [expr {$gate_x - 0.17}] [expr {$yt - 1.045}]
    rect m2 [expr {$gate_x - 0.42}] [expr {$yt - 1.295}] [expr {$gate_x + 0.15}] [expr {$yt - 0.995}]
    stack24 $gate_x [expr {$yt - 1.145}]

    # source: up to its terminal line where the line crosses the device
    rect via1 [expr {$terminal_x - 0.47}] [expr {$yt - 1.84}] [expr {$terminal_x - 0.27}] [expr {$yt - 1.64}]
    rect m2 [expr {$terminal_x - 0.52}] [expr {$yt - 1.89}] [expr {$terminal_x + 0.15}] [expr {$yt - 1.59}]
    stack24 $terminal_x [expr {$yt - 1.74}]
}

foreach key $groups {
    lassign [split $key ""] bank cell side group
    set units_in [expr {$group eq "a" ? $cell + 1 : 3 - $cell}]
    set own [dict get $bus_slots $key]
    set top [bus_y [lindex $own 0]]
    set bottom [bus_y [lindex $own end]]
    rect m4 [expr {$connector - 0.2}] [expr {$bottom - 0.1}] [expr {$connector + 0.1}] [expr {$top + 0.2}]
    label_at xbank${bank}_xc${cell}_$group$side m4 [expr {$connector - 0.1}] [expr {$top - 0.1}] [expr {$connector + 0.1}] [expr {$top + 0.1}]
    stack24 $connector $top
    set phases [list ph[expr {4 * $bank + $cell}] ph[expr {$group eq "a" ? 12 + $bank : 15 + $bank}] ph[expr {18 + $bank}]]
    set ends [list n[expr {$cell % 2}]$side out$side vcm]
    foreach kind {integrate read reset} phase $phases name $ends {
        set right [dict get $device_end $kind]
        set left [expr {$right - [dict get $unit_width $kind] * $units_in}]
        device $left $right $top [dict get $line_x $phase] [dict get $line_x $name]
    }
    set reset_left [expr {[dict get $device_end reset] - [dict get $unit_width reset] * $units_in}]
    rect m2 [expr {$reset_left + 0.1}] [expr {$top - 0.15}] [expr {$connector + 0.15}] [expr {$top + 0.15}]

    # the lane's last slot: a substrate tap under grounded Metal1 and Metal2, between this lane and
    # the next, tied to the Metal3 sheet at both ends
    set y [expr {$top - ([dict get $lane_slots $key] - 1) * $pitch - 0.09}]
    rect ptap $lane_left [expr {$y - 0.3}] [expr {$connector - 0.5}] [expr {$y + 0.3}]
    rect ptapc [expr {$lane_left + 0.15}] [expr {$y - 0.15}] [expr {$connector - 0.65}] [expr {$y + 0.15}]
    rect m1 $lane_left [expr {$y - 0.25}] [expr {$connector - 0.5}] [expr {$y + 0.25}]
    rect m2 $lane_left [expr {$y - 0.1}] [expr {$connector - 0.5}] [expr {$y + 0.1}]
    for {set x [expr {$lane_left + 0.4}]} {$x < $connector - 0.7} {set x [expr {$x + 4.0}]} {
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    for {set x [expr {$lane_left + 6.0}]} {$x < $connector - 2.0} {set x [expr {$x + 12.0}]} {
        hole m3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    }
    foreach x [list [expr {$lane_left + 0.4}] [expr {$connector - 0.9}]] {
        via via2 $x $y
    }
}

# phase and terminal lines: Metal4 down the switch lanes to the ports below, a grounded line
# between terminal lines and beside each row's set
foreach name [dict keys $line_x] {
    set x [dict get $line_x $name]
    set bottom [expr {$name in {outp outn} ? $cap_y - 1.0 : $port_y}]
    rect m4 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] [expr {$height - 0.2}]
}
foreach kind {integrate read reset} {
    lassign [dict get $shield_span $kind] from to
    for {set x $from} {$x <= $to + 0.01} {set x [expr {$x + 0.82}]} {
        rect m4 [expr {$x - 0.1}] [expr {$port_y + 1.0}] [expr {$x + 0.1}] [expr {$height - 0.2}]
        via via3 $x [expr {$height - 0.5}]
    }
}

# output hold capacitors, half the read capacitance, one above the other below the read lines on
# a Metal5 plate tied to the lower block's; each top plate reaches its line through TopVia1 on an
# island in that plate
set cap_x [expr {[dict get $line_x outn] - $cap - 6.0}]
rect m5 [expr {$cap_x - 0.6}] [expr {$cap_y - 0.6}] [expr {$cap_x + $cap + 0.6}] [expr {$cap_y + 2 * $cap + 6.6}]
rect m5 [expr {$cap_x + $cap}] [expr {$port_y - 4.0}] [expr {$left_edge}] [expr {$port_y - 1.0}]
rect m5 [expr {$left_edge - 0.6}] [expr {$port_y - 4.0}] [expr {$left_edge + 2.0}] [expr {$bottom_edge}]
foreach name {outp outn} y [list $cap_y [expr {$cap_y + $cap + 6.0}]] {
    rect mimcap $cap_x $y [expr {$cap_x + $cap}] [expr {$y + $cap}]
    rect m6 $cap_x $y [expr {$cap_x + $cap}] [expr {$y + $cap}]
    rect mimcc [expr {$cap_x + 0.2}] [expr {$y + 0.2}] [expr {$cap_x + $cap - 0.2}] [expr {$y + $cap - 0.2}]
    set lx [dict get $line_x $name]
    set ty [expr {$y + $cap + 2.5}]
    rect m6 [expr {$cap_x + 2.0}] [expr {$y + $cap}] [expr {$cap_x + 3.64}] [expr {$ty + 0.82}]
    rect m6 [expr {$cap_x + 2.0}] [expr {$ty - 0.82}] [expr {$lx + 0.82}] [expr {$ty + 0.82}]
    hole m5 [expr {$lx - 0.52}] [expr {$ty - 0.52}] [expr {$lx + 0.52}] [expr {$ty + 0.52}]
    later m5 [expr {$lx - 0.31}] [expr {$ty - 0.31}] [expr {$lx + 0.31}] [expr {$ty + 0.31}]
    later via5 [expr {$lx - 0.31}] [expr {$ty - 0.31}] [expr {$lx + 0.31}] [expr {$ty + 0.31}]
    via via4 $lx $ty
}

# sheets' holes, then the islands and vias inside them
proc overlaps {a b} {
    lassign $a la ax1 ay1 ax2 ay2
    lassign $b lb bx1 by1 bx2 by2
    return [expr {$la eq $lb && $ax1 < $bx2 + 0.25 && $bx1 < $ax2 + 0.25 && $ay1 < $by2 + 0.25 && $by1 < $ay2 + 0.25}]
}
# holes closer than a sheet's minimum width are merged into one
set merged {}
foreach h $holes {
    set changed 1
    while {$changed} {
        set changed 0
        set keep {}
        foreach m $merged {
            if {[overlaps $h $m]} {
                lassign $h l x1 y1 x2 y2
                lassign $m l mx1 my1 mx2 my2
                set h [list $l [expr {min($x1, $mx1)}] [expr {min($y1, $my1)}] [expr {max($x2, $mx2)}] [expr {max($y2, $my2)}]]
                set changed 1
            } else {
                lappend keep $m
            }
        }
        set merged $keep
    }
    lappend merged $h
}
foreach h $merged {
    lassign $h layer x1 y1 x2 y2
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    erase $layer
}
foreach item $later {
    rect {*}$item
}

# ports, in the schematic's order, at the lower ends of the lines
pin vss m5 [expr {$left_edge - 0.6}] [expr {$bottom_edge - 0.6}] [expr {$left_edge + 1.4}] [expr {$bottom_edge + 0.4}] 1
set index 2
foreach name {vcm n0p n0n n1p n1n outp outn} {
    set x [dict get $line_x $name]
    set y [expr {$name in {outp outn} ? $cap_y - 1.0 : $port_y}]
    pin $name m4 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + 0.5}] $index
    incr index
}
for {set k 0} {$k <= 20} {incr k} {
    set x [dict get $line_x ph$k]
    pin ph$k m4 [expr {$x - 0.1}] $port_y [expr {$x + 0.1}] [expr {$port_y + 0.5}] $index
    incr index
}

select top cell
cd $out
save sinc_core
gds write sinc_core
extract all
quit -noprompt
