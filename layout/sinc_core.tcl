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

# the top plate contact covers the lower part of a half unit, so TopVia2 can land on the upper part
proc capacitor {x y size {contact 1.0}} {
    rect m6 $x $y [expr {$x + $size}] [expr {$y + $size}]
    rect mimcap $x $y [expr {$x + $size}] [expr {$y + $size}]
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $size - 0.2}] [expr {$y + 0.2 + ($size - 0.4) * $contact}]
}

# half units, two rows of 96 columns: the two halves of a unit sit in columns c and 95-c on opposite
# rows, point-symmetric about the array centre, so every group centres on the array. The halves of a
# group meet on the group's own bus below the array, and every bus spans the whole array width.
set pitch 8.0
set half 5.72
set columns 96
set rows 2
set roof [expr {$rows * $pitch}]

# bank, cell, side, then the near and far column from the bottom row up (A and B are the groups)
set placement {
    {0 0 p AB BA} {0 0 p BB BB} {0 0 n AB BA} {0 0 n BB BB}
    {1 0 p AB BA} {1 0 p BB BB} {1 0 n AB BA} {1 0 n BB BB}
    {2 0 p AB BA} {2 0 p BB BB} {2 0 n AB BA} {2 0 n BB BB}
    {0 1 p AA AA} {0 1 p BB BB} {0 1 n AA AA} {0 1 n BB BB}
    {1 1 p AA AA} {1 1 p BB BB} {1 1 n AA AA} {1 1 n BB BB}
    {2 1 p AA AA} {2 1 p BB BB} {2 1 n AA AA} {2 1 n BB BB}
    {0 2 p AA AA} {0 2 p AB BA} {0 2 n AA AA} {0 2 n AB BA}
    {1 2 p AA AA} {1 2 p AB BA} {1 2 n AA AA} {1 2 n AB BA}
    {2 2 p AA AA} {2 2 p AB BA} {2 2 n AA AA} {2 2 n AB BA}
    {0 3 p AA AA} {0 3 p AA AA} {0 3 n AA AA} {0 3 n AA AA}
    {1 3 p AA AA} {1 3 p AA AA} {1 3 n AA AA} {1 3 n AA AA}
    {2 3 p AA AA} {2 3 p AA AA} {2 3 n AA AA} {2 3 n AA AA}
}

# bottom plates: one Metal5 strip a column, joined in the dummy rows
for {set j -1} {$j <= $columns} {incr j} {
    set x [expr {$j * $pitch}]
    rect m5 [expr {$x + 0.54}] -7.46 [expr {$x + 7.46}] [expr {$roof + 10.0}]
}
set east [expr {$columns * $pitch + 7.46}]
rect m5 -7.46 -7.46 $east -0.54
rect m5 -7.46 [expr {$roof + 0.54}] $east [expr {$roof + 10.0}]

# dummy ring, top plates tied to the bottom plates through TopVia1 above the top row
for {set j -1} {$j <= $columns} {incr j} {
    foreach i [list -1 $rows] {
        capacitor [expr {$j * $pitch + 1.14}] [expr {$i * $pitch + 1.14}] $half
    }
}
for {set i 0} {$i < $rows} {incr i} {
    foreach j [list -1 $columns] {
        capacitor [expr {$j * $pitch + 1.14}] [expr {$i * $pitch + 1.14}] $half
    }
}
set ring [expr {$columns * $pitch + 7.18}]
rect m6 -7.18 -6.86 $ring -1.14
rect m6 -7.18 [expr {$roof + 1.14}] $ring [expr {$roof + 9.5}]
rect m6 -7.18 -6.86 -0.82 [expr {$roof + 6.86}]
rect m6 [expr {$ring - 6.36}] -6.86 $ring [expr {$roof + 6.86}]
for {set x -4.31} {$x < $ring} {set x [expr {$x + 16}]} {
    rect via5 $x [expr {$roof + 8.2}] [expr {$x + 0.62}] [expr {$roof + 8.82}]
}

# real halves: top plate, TopVia2 to the half's own TopMetal2 track, which runs over both rows
# and down to a TopVia2, TopVia1 and Via4 stack below the array
set pair 0
set halves {}
foreach entry $placement {
    lassign $entry bank cell side near far
    foreach j [list $pair [expr {$columns - 1 - $pair}]] pattern [list $near $far] {
        set x [expr {$j * $pitch}]
        for {set i 0} {$i < $rows} {incr i} {
            set y [expr {$i * $pitch}]
            set track [expr {$x + 2.0 + 4.0 * $i}]
            rect m6 [expr {$x + 0.82}] [expr {$y + 1.14}] [expr {$x + 7.18}] [expr {$y + 6.86}]
            capacitor [expr {$x + 1.14}] [expr {$y + 1.14}] $half 0.5
            rect via6 [expr {$track - 0.95}] [expr {$y + 4.75}] [expr {$track + 0.95}] [expr {$y + 6.65}]
            rect m7 [expr {$track - 1.0}] -11.0 [expr {$track + 1.0}] [expr {$roof - 1.14}]
            rect via6 [expr {$track - 0.95}] -11.0 [expr {$track + 0.95}] -9.1
            rect m6 [expr {$track - 0.95}] -13.0 [expr {$track + 0.95}] -9.1
            rect via5 [expr {$track - 0.31}] -12.6 [expr {$track + 0.31}] -11.98
            rect m5 [expr {$track - 0.4}] -14.0 [expr {$track + 0.4}] -11.9
            rect via4 [expr {$track - 0.1}] -13.9 [expr {$track + 0.1}] -13.7
            lappend halves $track $bank $cell $side [string index $pattern $i]
        }
    }
    incr pair
}

set lanes [dict create]
set slots [dict create]
set taken [dict create]

# group buses, one per group and side, Metal3 across the whole array at a wide pitch to keep the
# coupling between groups small
set left -2.0
set right [expr {$columns * $pitch}]
set lane 4.0
set bus_top -15.5
set groups {}
foreach {track bank cell side group} $halves {
    set key $bank$cell$side$group
    if {![dict exists $lanes $key]} {
        dict set lanes $key [expr {$bus_top - $lane * [dict size $lanes]}]
        lappend groups $key
    }
}

foreach key $groups {
    set y [dict get $lanes $key]
    rect m3 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    lassign [split $key ""] bank cell side group
    box [format %.3fum $left] [format %.3fum [expr {$y - 0.15}]] [format %.3fum [expr {$left + 1.0}]] [format %.3fum [expr {$y + 0.15}]]
    label xbank${bank}_xc${cell}_[string tolower $group]$side c m3
}

# every half drops from its via stack to its own bus
foreach {track bank cell side group} $halves {
    set y [dict get $lanes $bank$cell$side$group]
    rect m4 [expr {$track - 0.2}] [expr {$y - 0.2}] [expr {$track + 0.2}] -13.6
    rect via3 [expr {$track - 0.1}] [expr {$y - 0.1}] [expr {$track + 0.1}] [expr {$y + 0.1}]
}

# switch rows: gate buses, devices, terminal buses, substrate tap
set terminals {integrate {n0p n0n n1p n1n} read {outp outn} reset {vcm}}
set gates {integrate 12 read 6 reset 3}
set first {integrate 0 read 12 reset 18}
set widths {integrate 8.0 read 4.0 reset 2.0}
# lines at 1.6 um with a grounded Metal3 shield between neighbours: unshielded at 0.8 um, two lines
# running the array width coupled 63 fF, and the kick from the n1 bus onto the n0 bus in the middle of
# a window left 1.9% of the step unsettled at slow_cold
set spacing 1.6
set shield_left -7.46

# a grounded Metal3 line from the ground column at the left edge across the array
proc shield {y} {
    global shield_left right
    rect m3 $shield_left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
}

set rowlist {}
set bus [expr {$bus_top - $lane * [llength $groups] - 0.5}]
foreach kind {integrate read reset} {
    set top [expr {$bus - $spacing * ([dict get $gates $kind] - 1) - 2.0}]
    set terminal [expr {$top - 4 * [dict get $widths $kind] - 1.0}]
    set tap [expr {$terminal - $spacing * ([llength [dict get $terminals $kind]] - 1) - 1.2}]
    lappend rowlist $kind $top [dict get $widths $kind]

    for {set k 0} {$k < [dict get $gates $kind]} {incr k} {
        set y [expr {$bus - $spacing * $k}]
        rect m3 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
        dict set gate_y ph[expr {[dict get $first $kind] + $k}] $y
        # above the first line of the read and reset rows, the shield below the row before serves
        if {$k > 0 || $kind eq "integrate"} {
            shield [expr {$y + $spacing / 2}]
        }
    }
    set t 0
    foreach name [dict get $terminals $kind] {
        set y [expr {$terminal - $spacing * $t}]
        set end [expr {$name in {outp outn} ? $right + 54.0 : $right}]
        rect m3 $left [expr {$y - 0.15}] $end [expr {$y + 0.15}]
        dict set bus_y $name $y
        shield [expr {$y + $spacing / 2}]
        incr t
    }
    # and one below the last, so that each terminal line sees the same ground on both sides
    shield [expr {$y - $spacing / 2}]
    # a second tap above the row keeps the widest switches within the 20 um latch-up reach
    rect ptap -7.46 [expr {$top + 1.0}] $right [expr {$top + 1.6}]
    rect ptapc -7.3 [expr {$top + 1.15}] [expr {$right - 0.15}] [expr {$top + 1.45}]
    rect m1 -7.46 [expr {$top + 1.1}] $right [expr {$top + 1.5}]

    rect ptap -7.46 $tap $right [expr {$tap + 0.6}]
    rect ptapc -7.3 [expr {$tap + 0.15}] [expr {$right - 0.15}] [expr {$tap + 0.45}]
    rect m1 -7.46 [expr {$tap + 0.1}] $right [expr {$tap + 0.5}]
    set bus [expr {$tap - 0.8}]
}
set floor $tap

# one-finger switch: the group's node on the right contact at cx, the terminal on the left
proc device {cx top width gate terminal} {
    set bottom [expr {$top - $width}]
    set middle [expr {$bottom + $width / 2.0}]
    rect ndiff [expr {$cx - 0.66}] $bottom [expr {$cx + 0.15}] $top
    rect poly [expr {$cx - 0.32}] [expr {$bottom - 0.18}] [expr {$cx - 0.19}] [expr {$top + 0.2}]
    rect nfet [expr {$cx - 0.32}] $bottom [expr {$cx - 0.19}] $top
    rect poly [expr {$cx - 0.405}] [expr {$top + 0.2}] [expr {$cx - 0.105}] [expr {$top + 0.5}]
    rect pc [expr {$cx - 0.335}] [expr {$top + 0.27}] [expr {$cx - 0.175}] [expr {$top + 0.43}]
    rect m1 [expr {$cx - 0.385}] [expr {$top + 0.27}] [expr {$cx - 0.125}] [expr {$top + 0.75}]
    rect via1 [expr {$cx - 0.355}] [expr {$top + 0.5}] [expr {$cx - 0.155}] [expr {$top + 0.7}]
    rect m2 [expr {$cx - 0.355}] [expr {$top + 0.455}] [expr {$cx - 0.155}] [expr {$gate + 0.145}]
    rect via2 [expr {$cx - 0.355}] [expr {$gate - 0.1}] [expr {$cx - 0.155}] [expr {$gate + 0.1}]

    foreach c {-0.59 -0.08} {
        rect ndc [expr {$cx + $c}] [expr {$bottom + 0.07}] [expr {$cx + $c + 0.16}] [expr {$top - 0.07}]
    }
    rect m1 [expr {$cx - 0.13}] [expr {$bottom + 0.07}] [expr {$cx + 0.13}] [expr {$top - 0.07}]
    rect via1 [expr {$cx - 0.1}] [expr {$middle - 0.1}] [expr {$cx + 0.1}] [expr {$middle + 0.1}]
    rect m2 [expr {$cx - 0.1}] [expr {$middle - 0.145}] [expr {$cx + 0.1}] [expr {$middle + 0.595}]
    rect via2 [expr {$cx - 0.1}] [expr {$middle + 0.35}] [expr {$cx + 0.1}] [expr {$middle + 0.55}]
    rect m3 [expr {$cx - 0.15}] [expr {$middle - 0.15}] [expr {$cx + 0.15}] [expr {$middle + 0.6}]
    rect via3 [expr {$cx - 0.1}] [expr {$middle - 0.1}] [expr {$cx + 0.1}] [expr {$middle + 0.1}]

    rect m1 [expr {$cx - 0.64}] [expr {$bottom - 0.5}] [expr {$cx - 0.38}] [expr {$top - 0.07}]
    rect via1 [expr {$cx - 0.61}] [expr {$bottom - 0.425}] [expr {$cx - 0.41}] [expr {$bottom - 0.225}]
    rect m2 [expr {$cx - 0.61}] [expr {$terminal - 0.145}] [expr {$cx - 0.41}] [expr {$bottom - 0.18}]
    rect via2 [expr {$cx - 0.61}] [expr {$terminal - 0.1}] [expr {$cx - 0.41}] [expr {$terminal + 0.1}]
    return $middle
}

# each group's three switches once, in the middle of the first free column that holds one of its halves
foreach {track bank cell side group} $halves {
    set column [expr {int(floor($track / $pitch))}]
    set key $bank$cell$side$group
    if {[dict exists $slots $key] || [dict exists $taken $column]} {
        continue
    }
    dict set slots $key $column
    dict set taken $column 1
}

foreach key $groups {
    lassign [split $key ""] bank cell side group
    set cx [expr {[dict get $slots $key] * $pitch + 4.0}]
    set units [expr {$group eq "A" ? $cell + 1 : 3 - $cell}]
    set phases [list ph[expr {4 * $bank + $cell}] \
        ph[expr {$group eq "A" ? 12 + $bank : 15 + $bank}] ph[expr {18 + $bank}]]
    set ends [list n[expr {$cell % 2}]$side out$side vcm]
    foreach {kind top width} $rowlist phase $phases name $ends {
        set middle [device $cx $top [expr {$width * $units}] [dict get $gate_y $phase] [dict get $bus_y $name]]
    }
    set y [dict get $lanes $key]
    rect m4 [expr {$cx - 0.2}] [expr {$middle - 0.2}] [expr {$cx + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$cx - 0.1}] [expr {$y - 0.1}] [expr {$cx + 0.1}] [expr {$y + 0.1}]
}

# output hold capacitors, half the read capacitance, beside the array
set x0 [expr {$right + 12.0}]
rect m5 [expr {$x0 - 0.6}] -6.6 [expr {$x0 + 50.64}] 17.64
rect m5 [expr {$right + 7.0}] 2.0 [expr {$x0 - 0.2}] 4.0
capacitor $x0 -6.0 23.04
capacitor [expr {$x0 + 27.0}] -6.0 23.04
foreach {name x} [list outp [expr {$x0 + 11.0}] outn [expr {$x0 + 38.0}]] {
    rect m6 [expr {$x - 1.0}] -13.0 [expr {$x + 1.0}] -6.0
    rect via5 [expr {$x - 0.31}] -12.6 [expr {$x + 0.31}] -11.98
    rect m5 [expr {$x - 0.4}] -14.0 [expr {$x + 0.4}] -11.9
    rect via4 [expr {$x - 0.1}] -13.9 [expr {$x + 0.1}] -13.7
    set y [dict get $bus_y $name]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] -13.6
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# ground: bottom plates down to the substrate taps at the left edge
foreach layer {m1 m2 m3 m4 m5} {
    rect $layer -7.46 $floor -5.46 -7.46
}
foreach {via y} {via4 -20.0 via3 -22.0 via2 -24.0 via1 -26.0} {
    rect $via -7.2 $y -5.7 [expr {$y + 1.0}]
}

# ports, in the schematic's order
pin vss m5 -7.46 -30.0 -5.46 -29.0 1
set index 2
foreach name {vcm n0p n0n n1p n1n outp outn} {
    set y [dict get $bus_y $name]
    pin $name m3 $left [expr {$y - 0.15}] [expr {$left + 1.0}] [expr {$y + 0.15}] $index
    incr index
}
for {set k 0} {$k <= 20} {incr k} {
    set y [dict get $gate_y ph$k]
    pin ph$k m3 $left [expr {$y - 0.15}] [expr {$left + 1.0}] [expr {$y + 0.15}] $index
    incr index
}

select top cell
cd $out
save sinc_core
gds write sinc_core
extract all
quit -noprompt
