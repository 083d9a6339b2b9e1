# run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/sinc_core.tcl

set out build/layout
file mkdir $out
drc off
snap internal
cellname rename (UNNAMED) sinc_core

# contacts go on last, because a metal painted over a contact takes its place
set contacts {}
proc rect {layer x1 y1 x2 y2} {
    set area [list [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]]
    if {[string match {*c} $layer] || [string match {via*} $layer]} {
        lappend ::contacts $layer $area
        return
    }
    box {*}$area
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 {index 0}} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# unit array: columns j and 47-j hold the two halves of every unit of one cell side,
# one mirrored in rows against the other, so each group centres on the array
set pitch 8.0
set half 5.72
set columns 48

# bank cell side left right (rows bottom to top, A = group A, B = group B)
set placement {
    {0 0 p ABBB BBBA} {0 0 n ABBB BBBA} {1 0 p ABBB BBBA} {1 0 n ABBB BBBA}
    {2 0 p ABBB BBBA} {2 0 n ABBB BBBA} {0 1 p AABB BBAA} {0 1 n AABB BBAA}
    {1 1 p AABB BBAA} {1 1 n AABB BBAA} {2 1 p AABB BBAA} {2 1 n AABB BBAA}
    {0 2 p AAAB BAAA} {0 2 n AAAB BAAA} {1 2 p AAAB BAAA} {1 2 n AAAB BAAA}
    {2 2 p AAAB BAAA} {2 2 n AAAB BAAA} {0 3 p AAAA AAAA} {0 3 n AAAA AAAA}
    {1 3 p AAAA AAAA} {1 3 n AAAA AAAA} {2 3 p AAAA AAAA} {2 3 n AAAA AAAA}
}

# the top plate contact covers the lower part of a unit, so TopVia2 can land on the upper part
proc capacitor {x y size {contact 1.0}} {
    rect m6 $x $y [expr {$x + $size}] [expr {$y + $size}]
    rect mimcap $x $y [expr {$x + $size}] [expr {$y + $size}]
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $size - 0.2}] [expr {$y + 0.2 + ($size - 0.4) * $contact}]
}

# bottom plates: one Metal5 strip a column, joined in the dummy rows
for {set j -1} {$j <= $columns} {incr j} {
    set x [expr {$j * $pitch}]
    rect m5 [expr {$x + 0.54}] -7.46 [expr {$x + 7.46}] 42.0
}
rect m5 -7.46 -7.46 391.46 -0.54
rect m5 -7.46 32.54 391.46 42.0

# dummy ring, top plates tied to the bottom plates through TopVia1 above the top row
for {set j -1} {$j <= $columns} {incr j} {
    set x [expr {$j * $pitch}]
    foreach i {-1 4} {
        set y [expr {$i * $pitch}]
        capacitor [expr {$x + 1.14}] [expr {$y + 1.14}] $half
    }
}
for {set i 0} {$i < 4} {incr i} {
    foreach j [list -1 $columns] {
        capacitor [expr {$j * $pitch + 1.14}] [expr {$i * $pitch + 1.14}] $half
    }
}
rect m6 -7.18 -6.86 391.18 -1.14
rect m6 -7.18 33.14 391.18 41.5
rect m6 -7.18 -6.86 -0.82 38.86
rect m6 384.82 -6.86 391.18 38.86
for {set x -4.31} {$x < 390} {set x [expr {$x + 16}]} {
    rect via5 $x 40.2 [expr {$x + 0.62}] 40.82
}

# real halves, each top plate reaching its group's TopMetal2 track through TopVia2
set nodes {}
foreach entry $placement {
    lassign $entry bank cell side near far
    set pair [lsearch -exact $placement $entry]
    foreach j [list $pair [expr {$columns - 1 - $pair}]] pattern [list $near $far] {
        set x [expr {$j * $pitch}]
        for {set i 0} {$i < 4} {incr i} {
            set y [expr {$i * $pitch}]
            rect m6 [expr {$x + 0.82}] [expr {$y + 1.14}] [expr {$x + 7.18}] [expr {$y + 6.86}]
            capacitor [expr {$x + 1.14}] [expr {$y + 1.14}] $half 0.5
            set group [string index $pattern $i]
            set track [expr {$group eq "A" ? $x + 2.0 : $x + 6.0}]
            rect via6 [expr {$track - 0.95}] [expr {$y + 4.75}] [expr {$track + 0.95}] [expr {$y + 6.65}]
            dict set tracks $j $group $track
        }
    }
}

# one track a group and column, down to the channel
set channel -16.0
set node 0
foreach entry $placement {
    lassign $entry bank cell side near far
    set pair [lsearch -exact $placement $entry]
    foreach group {A B} {
        set ends {}
        foreach j [list $pair [expr {$columns - 1 - $pair}]] {
            if {![dict exists $tracks $j $group]} continue
            set track [dict get $tracks $j $group]
            lappend ends $track
            rect m7 [expr {$track - 1.0}] -11.0 [expr {$track + 1.0}] 30.86
            pin b${bank}c${cell}${side}[string tolower $group] m7 \
                [expr {$track - 1.0}] 28.0 [expr {$track + 1.0}] 30.0
            rect via6 [expr {$track - 0.95}] -11.0 [expr {$track + 0.95}] -9.1
            rect m6 [expr {$track - 0.95}] -13.0 [expr {$track + 0.95}] -9.1
            rect via5 [expr {$track - 0.31}] -12.6 [expr {$track + 0.31}] -11.98
            rect m5 [expr {$track - 0.4}] -14.0 [expr {$track + 0.4}] -11.9
            rect via4 [expr {$track - 0.1}] -13.9 [expr {$track + 0.1}] -13.7
        }
        if {$ends eq {}} continue
        set y [expr {$channel - 0.8 * $node}]
        rect m3 [expr {[lindex $ends 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $ends end] + 0.2}] [expr {$y + 0.2}]
        foreach track $ends {
            rect via3 [expr {$track - 0.1}] [expr {$y - 0.1}] [expr {$track + 0.1}] [expr {$y + 0.1}]
            dict set stop $track $y
        }
        dict set channel_of $bank $cell $side $group $y
        incr node
    }
}

# switch rows: gate buses, devices, terminal buses, substrate tap
set left -2.0
set right 386.0
set rows {
    integrate -51.5 -59.7 4.0 -64.7 -67.7
    read -68.5 -73.1 2.0 -76.1 -77.9
    reset -78.7 -81.5 1.0 -83.5 -84.7
}
set terminals {integrate {n0p n0n n1p n1n} read {outp outn} reset {vcm}}
set gates {integrate 12 read 6 reset 3}
set first {integrate 0 read 12 reset 18}

foreach {kind bus top width terminal tap} $rows {
    for {set k 0} {$k < [dict get $gates $kind]} {incr k} {
        set y [expr {$bus - 0.6 * $k}]
        rect m3 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
        set phase [expr {[dict get $first $kind] + $k}]
        dict set gate_y ph$phase $y
    }
    set t 0
    foreach name [dict get $terminals $kind] {
        set y [expr {$terminal - 0.6 * $t}]
        set end [expr {$name in {outp outn} ? 424.0 : $right}]
        rect m3 $left [expr {$y - 0.15}] $end [expr {$y + 0.15}]
        dict set bus_y $name $y
        incr t
    }
    rect ptap -7.46 $tap $right [expr {$tap + 0.6}]
    rect ptapc -7.3 [expr {$tap + 0.15}] [expr {$right - 0.15}] [expr {$tap + 0.45}]
    rect m1 -7.46 [expr {$tap + 0.1}] $right [expr {$tap + 0.5}]
}

# two-finger switch with the group node on the middle contact
proc device_pair {cx top width gate terminal} {
    set bottom [expr {$top - $width}]
    set middle [expr {$bottom + $width / 2.0}]
    rect ndiff [expr {$cx - 0.66}] $bottom [expr {$cx + 0.66}] $top
    foreach g {-0.32 0.19} {
        rect poly [expr {$cx + $g}] [expr {$bottom - 0.18}] [expr {$cx + $g + 0.13}] [expr {$top + 0.2}]
        rect nfet [expr {$cx + $g}] $bottom [expr {$cx + $g + 0.13}] $top
    }
    rect poly [expr {$cx - 0.32}] [expr {$top + 0.2}] [expr {$cx + 0.32}] [expr {$top + 0.5}]
    rect pc [expr {$cx - 0.08}] [expr {$top + 0.27}] [expr {$cx + 0.08}] [expr {$top + 0.43}]
    rect m1 [expr {$cx - 0.13}] [expr {$top + 0.27}] [expr {$cx + 0.13}] [expr {$top + 0.75}]
    rect via1 [expr {$cx - 0.1}] [expr {$top + 0.5}] [expr {$cx + 0.1}] [expr {$top + 0.7}]
    rect m2 [expr {$cx - 0.1}] [expr {$top + 0.455}] [expr {$cx + 0.1}] [expr {$gate + 0.145}]
    rect via2 [expr {$cx - 0.1}] [expr {$gate - 0.1}] [expr {$cx + 0.1}] [expr {$gate + 0.1}]

    foreach c {-0.59 -0.08 0.43} {
        rect ndc [expr {$cx + $c}] [expr {$bottom + 0.07}] [expr {$cx + $c + 0.16}] [expr {$top - 0.07}]
    }
    rect m1 [expr {$cx - 0.13}] [expr {$bottom + 0.07}] [expr {$cx + 0.13}] [expr {$top - 0.07}]
    rect via1 [expr {$cx - 0.1}] [expr {$middle - 0.1}] [expr {$cx + 0.1}] [expr {$middle + 0.1}]
    rect m2 [expr {$cx - 0.1}] [expr {$middle - 0.145}] [expr {$cx + 0.1}] [expr {$middle + 0.595}]
    rect via2 [expr {$cx - 0.1}] [expr {$middle + 0.35}] [expr {$cx + 0.1}] [expr {$middle + 0.55}]
    rect m3 [expr {$cx - 0.15}] [expr {$middle - 0.15}] [expr {$cx + 0.15}] [expr {$middle + 0.6}]
    rect via3 [expr {$cx - 0.1}] [expr {$middle - 0.1}] [expr {$cx + 0.1}] [expr {$middle + 0.1}]

    # outer contacts joined below the device
    foreach c {-0.64 0.38} {
        rect m1 [expr {$cx + $c}] [expr {$bottom - 0.45}] [expr {$cx + $c + 0.26}] [expr {$top - 0.07}]
    }
    rect m1 [expr {$cx - 0.64}] [expr {$bottom - 0.45}] [expr {$cx + 0.64}] [expr {$bottom - 0.2}]
    rect via1 [expr {$cx - 0.1}] [expr {$bottom - 0.425}] [expr {$cx + 0.1}] [expr {$bottom - 0.225}]
    rect m2 [expr {$cx - 0.1}] [expr {$terminal - 0.145}] [expr {$cx + 0.1}] [expr {$bottom - 0.18}]
    rect via2 [expr {$cx - 0.1}] [expr {$terminal - 0.1}] [expr {$cx + 0.1}] [expr {$terminal + 0.1}]
    return $middle
}

# unit switches: integrate 8u, read 4u and reset 2u a unit, so a group's switches scale with it;
# the first two units of a cell side sit under its left column, the other two under its right
foreach entry $placement {
    lassign $entry bank cell side near far
    set pair [lsearch -exact $placement $entry]
    set units [concat [lrepeat [expr {$cell + 1}] A] [lrepeat [expr {3 - $cell}] B]]
    foreach j [list $pair [expr {$columns - 1 - $pair}]] slots [list [lrange $units 0 1] [lrange $units 2 3]] {
        set x [expr {$j * $pitch}]
        set lowest {}
        foreach group $slots cx [list [expr {$x + 2.0}] [expr {$x + 6.0}]] {
            set phases [list ph[expr {4 * $bank + $cell}] \
                ph[expr {$group eq "A" ? 12 + $bank : 15 + $bank}] ph[expr {18 + $bank}]]
            set ends [list n[expr {$cell % 2}]$side out$side vcm]
            foreach {kind bus top width terminal tap} $rows phase $phases name $ends {
                set middle [device_pair $cx $top $width [dict get $gate_y $phase] [dict get $bus_y $name]]
            }
            rect m4 [expr {$cx - 0.2}] [expr {$middle - 0.2}] [expr {$cx + 0.2}] -50.4
        }
        # group node from its channel track, strapped across when both slots share it
        set first_group [lindex $slots 0]
        set last_group [lindex $slots 1]
        foreach group [lsort -unique $slots] {
            set track [expr {$group eq "A" ? $x + 2.0 : $x + 6.0}]
            rect m4 [expr {$track - 0.2}] -50.8 [expr {$track + 0.2}] -13.6
        }
        if {$first_group eq $last_group} {
            rect m4 [expr {$x + 1.8}] -50.8 [expr {$x + 6.2}] -50.4
        }
    }
}

# node verticals that end at their channel track
foreach entry $placement {
    lassign $entry bank cell side near far
    set pair [lsearch -exact $placement $entry]
    set units [concat [lrepeat [expr {$cell + 1}] A] [lrepeat [expr {3 - $cell}] B]]
    foreach j [list $pair [expr {$columns - 1 - $pair}]] slots [list [lrange $units 0 1] [lrange $units 2 3]] {
        foreach group {A B} {
            if {![dict exists $tracks $j $group] || $group in $slots} continue
            set track [dict get $tracks $j $group]
            rect m4 [expr {$track - 0.2}] [expr {[dict get $stop $track] - 0.2}] [expr {$track + 0.2}] -13.6
        }
    }
}

# output hold capacitors, half the read capacitance, beside the array
rect m5 395.4 -6.6 419.64 43.64
rect m5 391.0 10.0 395.8 12.0
capacitor 396.0 -6.0 23.04
capacitor 396.0 20.0 23.04
rect m6 396.0 20.0 423.5 43.04
rect m6 421.5 -13.0 423.5 20.0
rect m6 406.0 -13.0 408.0 -6.0
foreach {name x} {outp 407.0 outn 422.5} {
    rect via5 [expr {$x - 0.31}] -12.6 [expr {$x + 0.31}] -11.98
    rect m5 [expr {$x - 0.4}] -14.0 [expr {$x + 0.4}] -11.9
    rect via4 [expr {$x - 0.1}] -13.9 [expr {$x + 0.1}] -13.7
    set y [dict get $bus_y $name]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] -13.6
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# ground: bottom plates down to the substrate taps at the left edge
foreach layer {m1 m2 m3 m4 m5} {
    rect $layer -7.46 -84.7 -5.46 -7.46
}
foreach {via y} {via4 -20.0 via3 -22.0 via2 -24.0 via1 -26.0} {
    rect $via -7.2 $y -5.7 [expr {$y + 1.0}]
}

foreach {layer area} $contacts {
    box {*}$area
    paint $layer
}

# ports, in the schematic's order
pin vss m5 -7.46 -30.0 -5.46 -29.0 1
pin vcm m3 $left [expr {[dict get $bus_y vcm] - 0.15}] [expr {$left + 1.0}] [expr {[dict get $bus_y vcm] + 0.15}] 2
set index 3
foreach name {n0p n0n n1p n1n outp outn} {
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
save $out/sinc_core.mag
gds write $out/sinc_core.gds
quit -noprompt
