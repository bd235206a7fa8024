# switch_array layout: 255 switch units and a spare in a ring of dummies

set place 5.0
set grid 16
set ring [expr {$grid + 2}]
set line_pitch 0.50
set line_width 0.14
set line_base 0.78
set trunk_pitch 0.6
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Centre of a gate line above the bottom of its row
# Group 7 takes the lowest line, next to the poly contacts, so that its 128 drops are the shortest.
proc line_y {group} {
    global line_base line_pitch
    return [expr {$line_base + (7 - $group) * $line_pitch}]
}

# Row tap, shared vin contacts and the strip outline common to both cells
proc tap_and_strip {x0 x1} {
    global place
    rect nsd 0 0.08 $place 0.50
    rect nsc 0.3 0.205 [expr {$place - 0.3}] 0.375
    rect li 0 0.12 $place 0.46
    rect mcon 0.3 0.205 [expr {$place - 0.3}] 0.375
    rect pdiff $x0 1.13 $x1 4.43
}

# Live unit: four gates at minimum poly spacing, vin at the left end, vout at the right
proc unit {} {
    load switch_array_unit
    set x0 1.2
    tap_and_strip $x0 [expr {$x0 + 2.61}]
    for {set n 0} {$n < 4} {incr n} {
        set g [expr {$x0 + 0.29 + 0.56 * $n}]
        rect pfetlvt $g 1.13 [expr {$g + 0.35}] 4.43
        rect poly $g 0.96 [expr {$g + 0.35}] 1.13
        rect poly $g 4.43 [expr {$g + 0.35}] 4.56
    }
    rect poly 1.49 0.63 3.52 0.96
    rect pc 2.42 0.71 2.59 0.88
    rect li 2.42 0.63 2.59 0.96

    rect pdc 1.26 1.19 1.43 4.37
    rect li 1.26 0.12 1.43 4.45
    rect pdc 3.58 1.19 3.75 4.37
    rect li 3.58 1.11 3.75 4.89
    rect mcon 3.58 4.64 3.75 4.81
}

# Dummy and spare: every terminal contacted and tied to vin, so LVS drops each device
proc dummy {} {
    load switch_array_dummy
    set x0 1.075
    tap_and_strip $x0 [expr {$x0 + 2.85}]
    for {set n 0} {$n < 4} {incr n} {
        set g [expr {$x0 + 0.29 + 0.64 * $n}]
        rect pfetlvt $g 1.13 [expr {$g + 0.35}] 4.43
        rect poly $g 0.96 [expr {$g + 0.35}] 1.13
        rect poly $g 4.43 [expr {$g + 0.35}] 4.56
    }
    rect poly [expr {$x0 + 0.29}] 0.63 [expr {$x0 + 2.56}] 0.96
    for {set n 0} {$n < 5} {incr n} {
        set c [expr {$x0 + 0.06 + 0.64 * $n}]
        rect pdc $c 1.19 [expr {$c + 0.17}] 4.37
        rect li $c 0.12 [expr {$c + 0.17}] 4.45
    }
    rect pc [expr {$x0 + 1.34}] 0.71 [expr {$x0 + 1.51}] 0.88
}

# Group of each grid place, or -1 for the spare
# Group 7 - k takes the places where floor(i/2^k) + floor(j/2^k) is even, for k = 0 to 3.
# Each level is symmetric under (i, j) -> (15 - i, 15 - j). The sixteen places left over
# all have odd parities at every level, and they are shared out as symmetric pairs,
# farthest from the centre first: four pairs to group 3, two to group 2, one to group 1,
# and the innermost pair to group 0 and the spare.
proc group_map {} {
    global grid
    set left {}
    for {set i 0} {$i < $grid} {incr i} {
        for {set j 0} {$j < $grid} {incr j} {
            set group -2
            for {set k 0} {$k < 4} {incr k} {
                if {((($i >> $k) + ($j >> $k)) & 1) == 0} {
                    set group [expr {7 - $k}]
                    break
                }
            }
            set map($i,$j) $group
            if {$group < 0 && [expr {$i * $grid + $j}] < [expr {($grid - 1 - $i) * $grid + $grid - 1 - $j}]} {
                set distance [expr {hypot($i - 7.5, $j - 7.5)}]
                lappend left [list $distance $i $j]
            }
        }
    }
    set pairs [lsort -real -decreasing -index 0 $left]
    set shares {3 3 3 3 2 2 1 0}
    foreach pair $pairs group $shares {
        lassign $pair distance i j
        set map($i,$j) $group
        set map([expr {$grid - 1 - $i}],[expr {$grid - 1 - $j}]) [expr {$group ? $group : -1}]
    }
    return [array get map]
}

proc place_cell {cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

unit
dummy
array set map [group_map]

load switch_array
set top [expr {$ring * $place}]

# Units and the dummy ring
for {set c 0} {$c < $ring} {incr c} {
    for {set r 0} {$r < $ring} {incr r} {
        set x [expr {$c * $place}]
        set y [expr {$r * $place}]
        set i [expr {$c - 1}]
        set j [expr {$r - 1}]
        if {$i < 0 || $j < 0 || $i >= $grid || $j >= $grid || $map($i,$j) < 0} {
            place_cell switch_array_dummy $x $y
            continue
        }
        place_cell switch_array_unit $x $y
        set group $map($i,$j)
        set yl [expr {$y + [line_y $group]}]
        rect li [expr {$x + 2.42}] [expr {$y + 0.63}] [expr {$x + 2.59}] [expr {$yl + 0.085}]
        rect m1 [expr {$x + 2.36}] [expr {$yl - 0.115}] [expr {$x + 2.65}] [expr {$yl + 0.115}]
        rect mcon [expr {$x + 2.42}] [expr {$yl - 0.085}] [expr {$x + 2.59}] [expr {$yl + 0.085}]
        set reach($r,$group) [expr {$x + 2.65}]
        if {![info exists last($group)] || $yl > $last($group)} {
            set last($group) $yl
        }
    }
}

# Row rails and gate lines
# A row's gate line stops at the last unit of its group in that row, and a row
# with no unit of the group has no line for it, to keep the gate loads small.
for {set r 0} {$r < $ring} {incr r} {
    set y [expr {$r * $place}]
    rect m1 0 [expr {$y + 0.10}] $top [expr {$y + 0.50}]
    if {$r == 0 || $r == $ring - 1} continue
    rect m1 $place [expr {$y + 4.57}] [expr {$top - $place}] [expr {$y + 4.95}]
    for {set k 0} {$k < 8} {incr k} {
        if {![info exists reach($r,$k)]} continue
        set yl [expr {$y + [line_y $k]}]
        set xt [expr {-$trunk_pitch * ($k + 1)}]
        rect m1 [expr {$xt - 0.1}] [expr {$yl - $line_width / 2}] $reach($r,$k) [expr {$yl + $line_width / 2}]
        rect m1 [expr {$xt - 0.1}] [expr {$yl - 0.13}] [expr {$xt + 0.4}] [expr {$yl + 0.13}]
        rect via1 [expr {$xt + 0.02}] [expr {$yl - 0.13}] [expr {$xt + 0.28}] [expr {$yl + 0.13}]
    }
}

# Straps: vin from the top edge, vout from the bottom edge
set bus 2.0
for {set c 1} {$c <= $grid} {incr c} {
    set x [expr {$c * $place}]
    rect m2 [expr {$x + 0.3}] 0.05 [expr {$x + 2.2}] [expr {$top + 0.3 + $bus}]
    rect m2 [expr {$x + 2.8}] [expr {-0.3 - $bus}] [expr {$x + 4.7}] [expr {$top - $place + 4.95}]
    for {set r 0} {$r < $ring} {incr r} {
        set y [expr {$r * $place}]
        rect via1 [expr {$x + 0.4}] [expr {$y + 0.16}] [expr {$x + 2.1}] [expr {$y + 0.44}]
        if {$r == 0 || $r == $ring - 1} continue
        rect via1 [expr {$x + 2.9}] [expr {$y + 4.63}] [expr {$x + 4.6}] [expr {$y + 4.89}]
    }
}
rect m2 0 [expr {$top + 0.3}] $top [expr {$top + 0.3 + $bus}]
rect m2 0 [expr {-0.3 - $bus}] $top -0.3

# Gate trunks at the left edge
for {set k 0} {$k < 8} {incr k} {
    set xt [expr {-$trunk_pitch * ($k + 1)}]
    rect m2 $xt [expr {-0.3 - $bus}] [expr {$xt + 0.3}] [expr {$last($k) + 0.23}]
}

# One well on vin for the whole array
rect nwell -0.3 -0.3 [expr {$top + 0.3}] [expr {$top + 0.3}]

# Ports
proc pin {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}
for {set k 0} {$k < 8} {incr k} {
    set xt [expr {-$trunk_pitch * ($k + 1)}]
    pin gate$k metal2 $xt [expr {-0.3 - $bus}] [expr {$xt + 0.3}] [expr {-0.3 - $bus + 0.5}] [expr {$k + 1}]
}
pin vin metal2 0 [expr {$top + 0.3}] $top [expr {$top + 0.3 + $bus}] 9
pin vout metal2 0 [expr {-0.3 - $bus}] $top -0.3 10

file mkdir $out
gds write $out/switch_array.gds
quit -noprompt
