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

# floorplan: one array of 12 columns by 16 rows of half units, 8 rows above and 8 below the
# centre line y = 0, ringed by dummies; the switch lanes left of the array, one a group, and the
# ballast lines right of it
set px 9.1
set py 8.4
set half 5.72
set inset [expr {($px - $half) / 2}]
set inset_y [expr {($py - $half) / 2}]
set columns 12
set rows 8

# column c spans x = (c + 1) px, the ring column -1 starts at 0; upper row r spans y = r py and
# lower row r y = -(r + 1) py, the ring row is 8. The lower half of a unit in upper column c sits
# in column 11 - c, so every group is point-symmetric about (7 px, 0).
proc cell_x {column} {
    global px
    return [expr {($column + 1) * $px}]
}
proc cell_y {upper r} {
    global py
    if {$upper} {return [expr {$r * $py}]}
    return [expr {-($r + 1) * $py}]
}
proc lower_column {column} {
    global columns
    return [expr {$columns - 1 - $column}]
}
set left_edge 0.0
set right_edge [expr {($columns + 2) * $px}]
set top_edge [expr {($rows + 1) * $py}]
set bottom_edge [expr {-($rows + 1) * $py}]

# six pad slots a column, with a grounded Metal4 line between every two; the tabs of the outer
# slots stick out past their plate and keep the TopMetal1 spacing to the next column's
set slot_count 6
set slot_pitch 1.15
proc slot_x {column s} {
    global slot_pitch
    return [expr {[cell_x $column] + 1.66 + $slot_pitch * $s}]
}

# A group's halves form one cluster of consecutive rows in one column above the centre line and
# its mirror image below, the p and n sides of a group in neighbouring columns, so that the
# plates a half faces across a column gap are mostly its own group's or its other side's. The
# one-unit groups sit next to the centre line in the middle columns, and the larger groups further
# out. Pair column k holds the p side in column 2k and the n side in 2k + 1: bank, cell, group,
# first row, units.
set clusters {
    {{0 1 a 0 2} {0 1 b 2 2} {0 3 a 4 4}}
    {{0 0 a 0 1} {1 1 a 1 2} {1 1 b 3 2} {0 0 b 5 3}}
    {{1 0 a 0 1} {0 2 b 1 1} {0 2 a 2 3} {1 0 b 5 3}}
    {{2 0 a 0 1} {1 2 b 1 1} {1 2 a 2 3} {2 0 b 5 3}}
    {{2 2 b 0 1} {2 1 a 1 2} {2 1 b 3 2} {2 2 a 5 3}}
    {{1 3 a 0 4} {2 3 a 4 4}}
}

# Each group's switches share a lane left of the array, and the lane's node strip runs on as the
# group's bus under the array, past the columns of both its clusters. The wiring a unit of every
# group is set by the worst one-unit group, so these take the lanes nearest the centre line; among
# the orders that need no more than six stubs side by side in any column, this one leaves the
# least on the worst one-unit group. Lanes from the top: bank, cell, side, group.
set lanes {
    03pa 23pa 10pb 22pa 10nb 12pa 02na 12na 11pb 21nb 13na 01pb 11na 21na
    01pa 12pb 02nb 10na 00na 22pb 20na 10pa 00pa 22nb 12nb 02pb 20pa 01na
    11pa 21pa 01nb 13pa 11nb 21pb 02pa 22na 00nb 20pb 20nb 03na 00pb 23na
}
set lane_pitch 3.28
proc lane_y {index} {
    global lane_pitch lanes
    return [expr {(([llength $lanes] - 1) / 2.0 - $index) * $lane_pitch}]
}

# Every group carries the same wiring a unit as the one-unit groups, so its taps keep their
# ratios: a group's bus runs on past its last column by this many um, first under the array and
# then between grounded lines 0.21 um off in the ballast field right of the ring. Set from the
# extraction of this drawing.
set ballast {
    00na 30.32 00nb 77.69 00pa 28.64 00pb 61.56 01na 58.27 01nb 44.56 01pa 43.6 01pb 33.14
    02na 109.8 02nb 7.6 02pa 104.0 02pb 1.75 03na 105.93 03pa 103.46 10na 35.12 10nb 94.1
    10pa 49.67 10pb 80.14 11na 66.29 11nb 50.83 11pa 57.8 11pb 39.47 12na 100.81 12nb 5.0
    12pa 100.07 12pb 2.52 13na 132.36 13pa 142.93 20na 55.29 20nb 80.22 20pa 2.7 20pb 91.72
    21na 63.25 21nb 39.82 21pa 68.74 21pb 50.25 22na 69.75 22nb 23.25 22pa 71.91 22pb 34.96
    23na 90.95 23pa 104.04
}

# the groups: columns, rows, lane and units
set group_list {}
set pair 0
foreach column_pair $clusters {
    foreach entry $column_pair {
        lassign $entry bank cell group first units
        foreach side {p n} offset {0 1} {
            set key $bank$cell$side$group
            set column [expr {2 * $pair + $offset}]
            dict set info $key [dict create first $first units $units upper $column \
                lower [lower_column $column] lane [lsearch -exact $lanes $key]]
            lappend group_list $key
        }
    }
    incr pair
}
if {[llength $group_list] != 42 || [llength [lsort -unique $lanes]] != 42} {
    error "the cluster table and the lane list must name the 42 groups once each"
}
foreach key $group_list {
    if {[dict get $info $key lane] < 0} {error "group $key has no lane"}
}

# pads: a half's pad sits in a row gap, on the centre side of its MIM (inner) or the far side,
# 0.15 um off the gap's middle towards its own MIM; gap g lies at y = g py
proc pad_y {upper r inner} {
    global py
    set y [expr {$inner ? $r * $py + 0.15 : ($r + 1) * $py - 0.15}]
    return [expr {$upper ? $y : -$y}]
}
proc pad_gap {upper r inner} {
    set g [expr {$inner ? $r : $r + 1}]
    return [expr {$upper ? $g : -$g}]
}

# stubs: each cluster has one Metal4 stub down its column through its pads to its bus, its pads
# on whichever side of the cluster makes the stub shorter. Stubs are given slots in order of
# their lower ends; a slot is free if no stub on it comes within 1 um, and two pads in one row
# gap stand three slots apart for the TopMetal1 spacing. The clusters whose pads share the central
# gap with those of the mirror column take slots 0 (above) and 5 (below) first.
set stubs {}
foreach key [lsort -command {apply {{a b} {
        global info
        return [expr {[dict get $info $a lane] - [dict get $info $b lane]}]}}} $group_list] {
    set first [dict get $info $key first]
    set last [expr {$first + [dict get $info $key units] - 1}]
    set bus [lane_y [dict get $info $key lane]]
    foreach upper {1 0} column [list [dict get $info $key upper] [dict get $info $key lower]] {
        set best {}
        foreach inner {1 0} {
            set ends [list $bus]
            set gaps {}
            for {set r $first} {$r <= $last} {incr r} {
                lappend ends [pad_y $upper $r $inner]
                lappend gaps [pad_gap $upper $r $inner]
            }
            set low [tcl::mathfunc::min {*}$ends]
            set high [tcl::mathfunc::max {*}$ends]
            if {$best eq "" || $high - $low < [lindex $best 1] - [lindex $best 0] - 1e-9} {
                set best [list $low $high $inner $gaps]
            }
        }
        lassign $best low high inner gaps
        lappend stubs [list $column $low $high $key $upper $inner $gaps]
    }
}
set order {}
foreach central {1 0} {
    foreach stub [lsort -real -index 1 $stubs] {
        if {(0 in [lindex $stub 6]) == $central} {lappend order $stub}
    }
}
set placed {}
foreach stub $order {
    lassign $stub column low high key upper inner gaps
    set choices {0 1 2 3 4 5}
    if {0 in $gaps} {set choices [expr {$upper ? 0 : $slot_count - 1}]}
    set slot -1
    foreach s $choices {
        set free 1
        foreach other $placed {
            lassign $other other_column other_slot other_low other_high other_gaps
            if {$other_column != $column} continue
            if {$other_slot == $s && $low < $other_high + 1.0 && $other_low < $high + 1.0} {
                set free 0
                break
            }
            foreach g $gaps {
                if {$g in $other_gaps && abs($other_slot - $s) < 3} {set free 0}
            }
            if {!$free} break
        }
        if {$free} {
            set slot $s
            break
        }
    }
    if {$slot < 0} {error "column $column has no free slot for the stub of $key"}
    lappend placed [list $column $slot $low $high $gaps]
    dict set info $key slot$upper $slot
    dict set info $key inner$upper $inner
    dict set info $key span$upper [list $low $high]
}

set port_y [expr {$bottom_edge - 6.0}]
set cap 23.04
set cap_y [expr {$port_y - 2 * $cap - 10.0}]
# each bus runs to its farther stub and on by its ballast length; the ballast field ends 1 um past
# the longest
set ballast_left [expr {$right_edge + 1.0}]
set ballast_right [expr {$ballast_left + 5.0}]
foreach key $group_list {
    set far [expr {max([slot_x [dict get $info $key upper] [dict get $info $key slot1]], \
                       [slot_x [dict get $info $key lower] [dict get $info $key slot0]])}]
    dict set info $key far $far
    set extra [expr {[dict exists $ballast $key] ? [dict get $ballast $key] : 0.0}]
    set ballast_right [expr {max($ballast_right, $far + 0.15 + $extra + 1.0)}]
}

# switch lanes, from the array leftwards: reset gate lines, reset device and its vcm line, read,
# integrate. Each device is one finger along its lane, right-aligned so that the terminal lines
# cross every device of a row in its last 2, 4 or 8 um. The node strip need only reach the right
# end of the integrate device, so the longest device goes last.
set connector -1.0
set gate_lines {integrate 12 read 6 reset 3}
set unit_width {integrate 8.0 read 4.0 reset 2.0}
set first_phase {integrate 0 read 12 reset 18}
set terminals {integrate {n1n n1p n0n n0p} read {outn outp} reset {vcm}}
set x $connector
foreach kind {reset read integrate} {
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
set lines_top [expr {[lane_y 0] + 1.2}]
set sheet_top [expr {[lane_y 0] + 3.0}]
set sheet_bottom [expr {[lane_y [expr {[llength $lanes] - 1}]] - 3.5}]

# ground sheets: Metal5 under the array, the MIMs' bottom plate; Metal3 under the lanes and over
# the ballast field. In the array Metal3 lies only under the stubs, where they cross the buses of
# other groups, since a full sheet there nearly doubled every bus.
rect m5 [expr {$left_edge - 0.6}] [expr {$bottom_edge - 0.6}] [expr {$right_edge + 0.6}] [expr {$top_edge + 0.6}]
rect m3 [expr {$lane_left - 1.0}] $sheet_bottom 0.0 $sheet_top
rect m3 [expr {$right_edge + 0.1}] $sheet_bottom [expr {$ballast_right + 0.6}] $sheet_top

# half units: MIM and a TopMetal1 plate over its middle, with a pad in a row gap, where TopVia1
# lands on an island in the Metal5 sheet; a dummy's lands on the sheet. The plate stops 2.375 um
# short of both row gaps, so that a pad in a gap keeps the TopMetal1 spacing from the plate across
# it, and it covers no more than the MIM, which keeps it from the Metal5 under it; a tab 1.64 um
# wide joins the pad to its own plate, reaching 1.7 um into it, so that where it sticks out
# past the plate for the outer slots the corners keep the width.
proc half_unit {column r upper inner xs real} {
    global py half inset inset_y
    set x0 [cell_x $column]
    set y0 [cell_y $upper $r]
    set x1 [expr {$x0 + $inset}]
    set y1 [expr {$y0 + $inset_y}]
    rect mimcap $x1 $y1 [expr {$x1 + $half}] [expr {$y1 + $half}]
    rect m6 $x1 [expr {$y0 + 2.375}] [expr {$x1 + $half}] [expr {$y0 + 6.025}]
    rect mimcc [expr {$x1 + 0.2}] [expr {$y0 + 2.575}] [expr {$x1 + $half - 0.2}] [expr {$y0 + 5.825}]
    set via_y [pad_y $upper $r $inner]
    if {$via_y > $y0 + $py / 2} {
        rect m6 [expr {$xs - 0.82}] [expr {$y0 + 4.325}] [expr {$xs + 0.82}] [expr {$via_y + 0.82}]
    } else {
        rect m6 [expr {$xs - 0.82}] [expr {$via_y - 0.82}] [expr {$xs + 0.82}] [expr {$y0 + 4.075}]
    }
    later via5 [expr {$xs - 0.31}] [expr {$via_y - 0.31}] [expr {$xs + 0.31}] [expr {$via_y + 0.31}]
    if {$real} {
        hole m5 [expr {$xs - 0.52}] [expr {$via_y - 0.52}] [expr {$xs + 0.52}] [expr {$via_y + 0.52}]
        later m5 [expr {$xs - 0.31}] [expr {$via_y - 0.31}] [expr {$xs + 0.31}] [expr {$via_y + 0.31}]
        via via4 $xs $via_y
    }
}

# real halves, their stubs and the buses
foreach key $group_list {
    set first [dict get $info $key first]
    set units [dict get $info $key units]
    set bus [lane_y [dict get $info $key lane]]
    foreach upper {1 0} column [list [dict get $info $key upper] [dict get $info $key lower]] {
        set xs [slot_x $column [dict get $info $key slot$upper]]
        for {set r $first} {$r < $first + $units} {incr r} {
            half_unit $column $r $upper [dict get $info $key inner$upper] $xs 1
            dict set taken $column,$r,$upper 1
        }
        # a stub whose pad is next to its bus still gets the Metal4 minimum area
        lassign [dict get $info $key span$upper] low high
        set grow [expr {max(0.0, (0.8 - ($high - $low)) / 2)}]
        rect m4 [expr {$xs - 0.1}] [expr {$low - 0.15 - $grow}] [expr {$xs + 0.1}] [expr {$high + 0.15 + $grow}]
        rect m3 [expr {$xs - 0.8}] [expr {$low - 1.4}] [expr {$xs + 0.8}] [expr {$high + 1.4}]
        foreach y [list [expr {$low - 1.0}] [expr {$high + 1.0}]] {
            via via3 [expr {$xs - $slot_pitch / 2}] $y
        }
        stack24 $xs $bus
    }
    set extra [expr {[dict exists $ballast $key] ? [dict get $ballast $key] : 0.0}]
    rect m2 [expr {$connector - 0.2}] [expr {$bus - 0.1}] [expr {[dict get $info $key far] + 0.15 + $extra}] [expr {$bus + 0.1}]
}

# dummies: the ring, pads on the far side from the centre line
for {set column -1} {$column <= $columns} {incr column} {
    for {set r 0} {$r <= $rows} {incr r} {
        foreach upper {1 0} {
            if {![dict exists $taken $column,$r,$upper]} {
                half_unit $column $r $upper 0 [expr {[cell_x $column] + $px / 2}] 0
            }
        }
    }
}

# grounded Metal4 lines between the pad slots and down every column gap, past the ring to a bar
# at each end; the column gap lines and the bars reach the Metal5 sheet at every row gap, 0.81 um
# clear of the MIMs. A strip of Metal3 under each stub is tied to the lines beside it.
set bar [expr {$top_edge + 0.3}]
for {set column 0} {$column < $columns} {incr column} {
    for {set k 0} {$k <= $slot_count} {incr k} {
        set x [expr {[slot_x $column 0] - $slot_pitch / 2 + $slot_pitch * $k}]
        rect m4 [expr {$x - 0.1}] [expr {-$bar}] [expr {$x + 0.1}] $bar
    }
}
for {set column 0} {$column <= $columns} {incr column} {
    set x [cell_x $column]
    rect m4 [expr {$x - 0.1}] [expr {-$bar}] [expr {$x + 0.1}] $bar
    for {set r [expr {-$rows - 1}]} {$r <= $rows + 1} {incr r} {
        via via4 $x [expr {$r * $py}]
    }
}
foreach y [list $bar [expr {-$bar}]] {
    rect m4 [expr {[cell_x 0] - 0.1}] [expr {$y - 0.15}] [expr {[cell_x $columns] + 0.1}] [expr {$y + 0.15}]
}

# the lanes' and the ballast field's Metal3 reach the Metal5 sheet through a Metal4 line at each
# side of the array
foreach x [list -0.4 [expr {$right_edge + 0.4}]] {
    rect m4 [expr {$x - 0.1}] [expr {$sheet_bottom + 0.3}] [expr {$x + 0.1}] [expr {$sheet_top - 0.3}]
    for {set y [expr {$sheet_bottom + 1.0}]} {$y < $sheet_top - 0.5} {set y [expr {$y + 4.2}]} {
        via via3 $x $y
        via via4 $x $y
    }
}

# grounded Metal2 lines halfway between the buses, from the lanes to the end of the ballast
# field, tied to the Metal3 sheet in every column; in the ballast field two more beside each bus
for {set k 0} {$k <= [llength $lanes]} {incr k} {
    set y [expr {[lane_y $k] + $lane_pitch / 2}]
    rect m2 [expr {$connector + 0.5}] [expr {$y - 0.1}] $ballast_right [expr {$y + 0.1}]
    via via2 -0.2 $y
    for {set x [expr {$ballast_left + 5.0}]} {$x < $ballast_right} {set x [expr {$x + 10.0}]} {
        via via2 $x $y
    }
}
for {set k 0} {$k < [llength $lanes]} {incr k} {
    foreach side {1 -1} {
        set y [expr {[lane_y $k] + $side * 0.41}]
        rect m2 $ballast_left [expr {$y - 0.1}] $ballast_right [expr {$y + 0.1}]
        via via2 [expr {$ballast_right - 0.3}] $y
    }
}

# a solid sheet wider than 30 um needs slits: the ballast field's Metal3 gets holes over the
# grounded Metal2 lines
for {set x [expr {$ballast_left + 10.0}]} {$x < $ballast_right - 5.0} {set x [expr {$x + 12.0}]} {
    for {set k 1} {$k < [llength $lanes]} {incr k 4} {
        set y [expr {[lane_y $k] + $lane_pitch / 2}]
        hole m3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    }
}

# switch lanes: the node strip joins the drains of the group's three switches and runs on as the
# bus. The contacts stand 0.45 um off the gate, four times the minimum, so that the drain and
# source Metal1 strips along a finger couple a quarter as much: a group holding its sample would
# otherwise take a share of every newer sample on its sampling line.
proc device {left right yt gate_x terminal_x strap} {
    rect ndiff $left [expr {$yt - 1.89}] $right [expr {$yt - 0.40}]
    rect poly [expr {$left - 0.18}] [expr {$yt - 1.21}] [expr {$gate_x - 0.45}] [expr {$yt - 1.08}]
    rect nfet $left [expr {$yt - 1.21}] $right [expr {$yt - 1.08}]
    rect ndc [expr {$left + 0.07}] [expr {$yt - 1.82}] [expr {$right - 0.07}] [expr {$yt - 1.66}]
    rect ndc [expr {$left + 0.07}] [expr {$yt - 0.63}] [expr {$right - 0.07}] [expr {$yt - 0.47}]
    rect m1 [expr {$left + 0.07}] [expr {$yt - 1.87}] [expr {$right - 0.07}] [expr {$yt - 1.61}]
    rect m1 [expr {$left + 0.07}] [expr {$yt - 0.68}] [expr {$right - 0.07}] [expr {$yt + 0.15}]
    for {set x [expr {$right - 0.3}]} {$x > max($left, $strap) + 0.2} {set x [expr {$x - 2.0}]} {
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

foreach key $group_list {
    lassign [split $key ""] bank cell side group
    set units_in [dict get $info $key units]
    set top [lane_y [dict get $info $key lane]]
    label_at xbank${bank}_xc${cell}_$group$side m2 [expr {$connector - 0.5}] [expr {$top - 0.1}] [expr {$connector - 0.3}] [expr {$top + 0.1}]
    set phases [list ph[expr {4 * $bank + $cell}] ph[expr {$group eq "a" ? 12 + $bank : 15 + $bank}] ph[expr {18 + $bank}]]
    set ends [list n[expr {$cell % 2}]$side out$side vcm]
    set strap [expr {[dict get $device_end integrate] - 0.6}]
    foreach kind {integrate read reset} phase $phases name $ends {
        set right [dict get $device_end $kind]
        set left [expr {$right - [dict get $unit_width $kind] * $units_in}]
        device $left $right $top [dict get $line_x $phase] [dict get $line_x $name] $strap
    }
    rect m2 $strap [expr {$top - 0.15}] [expr {$connector + 0.15}] [expr {$top + 0.15}]

    # the lane's last slot: a substrate tap under grounded Metal1 and Metal2, between this lane and
    # the next, tied to the Metal3 sheet at both ends
    set y [expr {$top - 2.55}]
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
    rect m4 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] $lines_top
}
foreach kind {integrate read reset} {
    lassign [dict get $shield_span $kind] from to
    for {set x $from} {$x <= $to + 0.01} {set x [expr {$x + 0.82}]} {
        rect m4 [expr {$x - 0.1}] [expr {$port_y + 1.0}] [expr {$x + 0.1}] $lines_top
        via via3 $x [expr {$lines_top - 0.3}]
    }
}

# output hold capacitors, half the read capacitance, one above the other below the read lines on
# a Metal5 plate tied to the array's; each top plate reaches its line through TopVia1 on an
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
