cellname rename (UNNAMED) core
load core
snap internal
box 0 0 0 0

# PLACEMENT AND PAINT
proc iu {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    box [iu [expr {min($x1, $x2)}]] [iu [expr {min($y1, $y2)}]] \
        [iu [expr {max($x1, $x2)}]] [iu [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Vias with their landing pads, from the lower metal to the upper one
proc via {x y from to} {
    set levels {m1 m2 m3 m4 m5}
    set cuts {via1 via2 via3 via4}
    set cut_size {0.26 0.28 0.32 1.18}
    set lower_pad {0.38 0.40 0.50 1.30}
    set upper_pad {0.38 0.50 0.50 1.60}    ;# m3 pads meet the 0.24 um2 minimum area
    for {set level [lsearch $levels $from]} {$level < [lsearch $levels $to]} {incr level} {
        square [lindex $levels $level] $x $y [lindex $lower_pad $level]
        square [lindex $levels [expr {$level + 1}]] $x $y [lindex $upper_pad $level]
        square [lindex $cuts $level] $x $y [lindex $cut_size $level]
    }
}

proc label_at {name layer x y} {
    box [iu [expr {$x - 0.1}]] [iu [expr {$y - 0.1}]] [iu [expr {$x + 0.1}]] [iu [expr {$y + 0.1}]]
    label $name c $layer
}

# A generated device placed with its own origin at (x, y)
proc device {name x y generator args} {
    box 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    set def [instance list celldef $name]
    load $def
    select top cell
    set extent [box values]
    load core
    select cell $name
    move to [expr {[iu $x] + [lindex $extent 0]}] [expr {[iu $y] + [lindex $extent 1]}]
    select clear
}

# PHASES
# Phases 0 to 3 (A to D) are I+, Q+, I- and Q-. Each lags the one before it
# by 90 degrees for the wanted signal, and both stages take each phase's
# capacitor from the next phase in this list.
set phases {ip qp in qn}
proc lag {phase} {
    return [expr {($phase + 1) % 4}]
}

# FLOOR PLAN (um)
set resistor_y 26.0
set resistor_pitch 1.89
proc top_track {slot} {
    return [expr {43.0 + 1.2 * $slot}]
}
proc bottom_track {slot} {
    return [expr {10.2 - 1.2 * $slot}]
}

# Track groups of four, each between two vss guard tracks so that the outer
# phases see the same neighbours as the inner ones
array set group_slot {in 1 n2 1 mid 6 out 11 r1 1 n1 1 n3 6}
set top_guards {0 5 10 15}
set bottom_guards {0 5 10}

# Shields on vss at the half slots put vss at 0.6 um on both sides of every
# phase track, so no phase track lies beside another phase
set shield_width 0.3
proc shield_slots {first} {
    set slots {}
    for {set k 0} {$k < 5} {incr k} {
        lappend slots [expr {$first - 0.5 + $k}]
    }
    return $slots
}

set c1_half 13.54
set c2_half 13.0
set dummy_half 2.93
set column_gap 2.5                ;# room for each bottom plate's via beside its capm
set row_gap 1.3
set column_x {}
for {set column 0} {$column < 4} {incr column} {
    lappend column_x [expr {35.7 + $column * (2 * $c1_half + $column_gap)}]
}
set left_dummy_x [expr {[lindex $column_x 0] - $c1_half - $row_gap - $dummy_half}]
set right_dummy_x [expr {[lindex $column_x 3] + $c1_half + $column_gap + $dummy_half}]
set dummy_row_y 65.0
set c2_row_y [expr {$dummy_row_y + 2.2 + $row_gap + 12.27}]
set c1_row_y {}
for {set row 0} {$row < 4} {incr row} {
    lappend c1_row_y [expr {$c2_row_y + 12.27 + $row_gap + 12.81 + $row * (25.62 + $row_gap)}]
}
set top_dummy_y [expr {[lindex $c1_row_y 3] + 12.81 + $row_gap + 2.2}]
set line_offsets {-7.2 -2.4 2.4 7.2}

# The order of the four lines turns by one place from row to row, so that
# over the array every phase lies beside each of the others equally often.
proc line_y {row_y phase turn} {
    global line_offsets
    return [expr {$row_y + [lindex $line_offsets [expr {($phase + $turn) % 4}]]}]
}

# A single row cannot turn, so the C2 lines lie between m5 shields on vss
# instead, at the m5 pitch of 3.2 um
set c2_offsets {-9.6 -3.2 3.2 9.6}
proc c2_line_y {phase} {
    global c2_row_y c2_offsets
    return [expr {$c2_row_y + [lindex $c2_offsets $phase]}]
}

proc input_spine_x {phase} {
    return [expr {2.0 + 3.0 * $phase}]
}
proc mid_spine_x {phase} {
    return [expr {149.5 + 2.0 * $phase}]
}
proc out_spine_x {phase} {
    return [expr {159.5 + 2.0 * $phase}]
}
set guard_spine_x {147.5 157.5 167.5}

# RESISTOR ROWS
# Units are interleaved ABCD DCBA so that every phase has its centroid at
# the middle of the row; the end units are dummies shorted to the guard ring.
proc resistor_row {name center_x generator_length order} {
    global resistor_y resistor_pitch row_length
    set row_length($name) $generator_length
    set count [expr {[llength $order] + 2}]
    device $name $center_x $resistor_y sky130_fd_pr__res_high_po_1p41 \
        l $generator_length nx $count viagl 100 viagr 100
    set half [expr {($count - 1) / 2.0}]
    set positions {}
    for {set k 0} {$k < $count} {incr k} {
        lappend positions [expr {$center_x + ($k - $half) * $resistor_pitch}]
    }
    return $positions
}

proc pad_y {end length} {
    global resistor_y
    set reach [expr {$length / 2.0 + 2.05}]
    if {$end eq "top"} {
        return [expr {$resistor_y + $reach - 1.0}]
    }
    return [expr {$resistor_y - $reach + 1.0}]
}

proc tie_dummies {positions length} {
    global resistor_y
    set reach [expr {$length / 2.0 + 2.05}]
    foreach k [list 0 end] side {-1 1} {
        set x [lindex $positions $k]
        set outer [expr {$x + $side * 1.2}]
        set inner [expr {$x + $side * 0.6}]
        foreach sign {1 -1} {
            set y1 [expr {$resistor_y + $sign * ($reach - 2.105)}]
            set y2 [expr {$resistor_y + $sign * $reach}]
            rect m1 $outer $y1 $inner $y2
        }
    }
}

# Every stub runs across its whole group, so each one crosses the same tracks
proc stub {x end row group phase} {
    global group_slot row_length
    set from [pad_y $end $row_length($row)]
    set first $group_slot($group)
    set last [expr {$first + 3}]
    if {$end eq "top"} {
        set ends [list $from [expr {[top_track $first] - 0.19}] [expr {[top_track $last] + 0.19}]]
        set to [top_track [expr {$first + $phase}]]
    } else {
        set ends [list $from [expr {[bottom_track $first] + 0.19}] [expr {[bottom_track $last] - 0.19}]]
        set to [bottom_track [expr {$first + $phase}]]
    }
    vwire m1 $x [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] 0.5
    via $x $to m1 m2
}

set interleave {0 1 2 3 3 2 1 0}
set r1_x [resistor_row xr1 24.5 24.85 $interleave]
set r2_x [resistor_row xr2 53.3 24.85 [concat $interleave $interleave]]
tie_dummies $r1_x $row_length(xr1)
tie_dummies $r2_x $row_length(xr2)

# Stage 1: a from the input down to r1, b from r1 up to the middle node
array set seen {}
for {set k 0} {$k < 8} {incr k} {
    set phase [lindex $interleave $k]
    set x [lindex $r1_x [expr {$k + 1}]]
    if {![info exists seen(r1,$phase)]} {
        set seen(r1,$phase) 1
        stub $x top xr1 in $phase
        stub $x bottom xr1 r1 $phase
    } else {
        stub $x bottom xr1 r1 $phase
        stub $x top xr1 mid $phase
    }
}

# Stage 2: a, b, c, d in series from the middle node to the output
set stage2_order [concat $interleave $interleave]
set stage2_nodes {mid n1 n2 n3 out}
for {set k 0} {$k < 16} {incr k} {
    set phase [lindex $stage2_order $k]
    set x [lindex $r2_x [expr {$k + 1}]]
    if {![info exists seen(r2,$phase)]} {
        set seen(r2,$phase) 0
    }
    set index $seen(r2,$phase)
    set sides [expr {$index % 2 ? {bottom top} : {top bottom}}]
    stub $x [lindex $sides 0] xr2 [lindex $stage2_nodes $index] $phase
    stub $x [lindex $sides 1] xr2 [lindex $stage2_nodes [expr {$index + 1}]] $phase
    incr seen(r2,$phase)
}

# Stub shields on vss between every two units and outside the end ones, from
# the pads to the guard track beyond the farthest group, where they are tied.
# They are 0.2 um wide to pass between the 0.58 um gaps of the pads.
proc stub_shields {positions length top_guard bottom_guard} {
    global resistor_y
    set reach [expr {$length / 2.0 + 2.05 - 2.105}]
    foreach left [lrange $positions 0 end-1] right [lrange $positions 1 end] {
        set x [expr {($left + $right) / 2.0}]
        vwire m1 $x [expr {$resistor_y + $reach}] [expr {[top_track $top_guard] + 0.19}] 0.2
        via $x [top_track $top_guard] m1 m2
        vwire m1 $x [expr {[bottom_track $bottom_guard] - 0.19}] [expr {$resistor_y - $reach}] 0.2
        via $x [bottom_track $bottom_guard] m1 m2
    }
}
stub_shields $r1_x $row_length(xr1) 10 5
stub_shields $r2_x $row_length(xr2) 15 10

# TRACKS
# Each group of four runs the full width of its row, so every phase has the
# same length and crosses the same stubs.
for {set phase 0} {$phase < 4} {incr phase} {
    hwire m2 [top_track [expr {$group_slot(in) + $phase}]] 1.0 32.0 0.4
    hwire m2 [top_track [expr {$group_slot(n2) + $phase}]] 37.0 70.0 0.4
    hwire m2 [top_track [expr {$group_slot(mid) + $phase}]] 14.5 157.0 0.4
    hwire m2 [top_track [expr {$group_slot(out) + $phase}]] 36.0 167.0 0.4
    hwire m2 [bottom_track [expr {$group_slot(r1) + $phase}]] 15.0 34.0 0.4
    hwire m2 [bottom_track [expr {$group_slot(n1) + $phase}]] 37.0 70.0 0.4
    hwire m2 [bottom_track [expr {$group_slot(n3) + $phase}]] 37.0 70.0 0.4
}
foreach slot $top_guards x1 {-1.8 -1.8 14.5 36.0} x2 {77.0 157.8 167.8 167.8} {
    hwire m2 [top_track $slot] $x1 $x2 0.4
}
foreach slot $bottom_guards x1 {15.0 15.0 37.0} {
    hwire m2 [bottom_track $slot] $x1 77.3 0.4
}

# Track shields, tied to the vss drops and guard spines that they cross
foreach first {1 6 11} x1 {-1.8 14.5 36.0} x2 {77.0 157.8 167.8} ties {{76.5} {76.5 147.5 157.5} {76.5 147.5 157.5 167.5}} {
    foreach slot [shield_slots $first] {
        hwire m2 [top_track $slot] $x1 $x2 $shield_width
        foreach x $ties {
            via $x [top_track $slot] m2 m3
        }
    }
}
foreach first {1 6} x1 {15.0 37.0} {
    foreach slot [shield_slots $first] {
        hwire m2 [bottom_track $slot] $x1 77.3 $shield_width
        via 77.0 [bottom_track $slot] m2 m3
    }
}

# CAPACITOR ARRAY
# C1 is a Latin square: every phase has one unit in each row and column,
# and its four units are symmetric about the centre of the array. Every two
# phases also lie side by side twice along the rows and twice along the
# columns, because the row and column gaps differ.
set c1_pattern {
    {0 1 2 3}
    {1 3 0 2}
    {2 0 3 1}
    {3 2 1 0}
}
# C2 keeps each differential pair mirrored about the centre line
set c2_pattern {1 0 2 3}

# Each top plate is contacted by a strip one tenth of the unit wide (ccov 10).
# With the full m4 cover, extraction put 4.4% of each capacitor again in
# parallel with it, which moved both zeros down and cost 2 dB of rejection at
# the hot res-high crossing.

# The bottom plate is reached by an m3 tongue on its right edge, because
# no via2 may sit under the capm.
proc capacitor_lines {top_y y half column} {
    via [expr {$column - 0.73}] $top_y m4 m5
    set x [expr {$column + $half + 0.45}]
    rect m3 [expr {$column + $half - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via $x $y m2 m3
}

# Shields on vss between and beside the m2 lines of a row, tied to the first
# guard spine
proc line_shields {row_y right} {
    global guard_spine_x
    foreach offset {-9.6 -4.8 0.0 4.8 9.6} {
        hwire m2 [expr {$row_y + $offset}] 22.0 $right 0.4
        via [lindex $guard_spine_x 0] [expr {$row_y + $offset}] m2 m3
    }
}

for {set row 0} {$row < 4} {incr row} {
    set y [lindex $c1_row_y $row]
    for {set column 0} {$column < 4} {incr column} {
        set phase [lindex $c1_pattern $row $column]
        set x [lindex $column_x $column]
        device xc1_[lindex $phases $phase]_$row $x $y sky130_fd_pr__cap_mim_m3_1 w 25.22 l 25.22 ccov 10
        capacitor_lines [line_y $y [lag $phase] $row] [line_y $y $phase $row] $c1_half $x
    }
    foreach offset $line_offsets {
        hwire m5 [expr {$y + $offset}] 0.5 138.3 1.6
        hwire m2 [expr {$y + $offset}] 22.0 157.0 0.4
    }
    line_shields $y 157.0
}

for {set column 0} {$column < 4} {incr column} {
    set phase [lindex $c2_pattern $column]
    set x [lindex $column_x $column]
    device xc2_[lindex $phases $phase] $x $c2_row_y sky130_fd_pr__cap_mim_m3_1 w 24.14 l 24.14 ccov 10
    capacitor_lines [c2_line_y [lag $phase]] [c2_line_y $phase] $c2_half $x
}
foreach offset $c2_offsets {
    hwire m5 [expr {$c2_row_y + $offset}] 22.0 157.0 1.6
    hwire m2 [expr {$c2_row_y + $offset}] 22.0 167.0 0.4
}

# C2 shields, the m5 ones tied to the guard strips by a strap at the left end
foreach offset {-12.8 -6.4 0.0 6.4 12.8} {
    hwire m2 [expr {$c2_row_y + $offset}] 22.0 167.0 0.4
    via [lindex $guard_spine_x 0] [expr {$c2_row_y + $offset}] m2 m3
}
foreach offset {-6.4 0.0 6.4} {
    hwire m5 [expr {$c2_row_y + $offset}] 20.0 157.0 1.6
}
rect m5 16.4 [expr {$c2_row_y - 12.0}] 20.4 [expr {$c2_row_y + 12.0}]

# The mirrored C2 order puts B, A, C and D side by side, so an m3 shield on
# vss stands between each two bottom plates. It joins the bottom dummies' m3.
for {set column 0} {$column < 3} {incr column} {
    set x [expr {([lindex $column_x $column] + [lindex $column_x [expr {$column + 1}]]) / 2.0}]
    vwire m3 $x [expr {$dummy_row_y - 2.0}] [expr {$c2_row_y + 12.27}] 0.3
}

# Guard lines on vss above and below every row of lines, m5 ones shared
# between rows because of the m5 spacing
set rows [concat [list $c2_row_y] $c1_row_y]
set strips [list [list [expr {$c2_row_y - 13.6}] [expr {$c2_row_y - 12.0}]]]
lappend strips [list [expr {$c2_row_y + 12.0}] [expr {[lindex $c1_row_y 0] - 11.2}]]
foreach lower [lrange $c1_row_y 0 end-1] upper [lrange $c1_row_y 1 end] {
    lappend strips [list [expr {$lower + 11.2}] [expr {$upper - 11.2}]]
}
lappend strips [list [expr {[lindex $rows end] + 11.2}] [expr {[lindex $rows end] + 12.8}]]
foreach strip $strips {
    rect m5 -1.8 [lindex $strip 0] 157.0 [lindex $strip 1]
}
foreach y $rows {
    foreach sign {-1 1} {
        if {$y != $c2_row_y} {
            hwire m2 [expr {$y + $sign * 12.0}] 22.0 157.0 0.4
            via [lindex $guard_spine_x 0] [expr {$y + $sign * 12.0}] m2 m3
        }
        via [expr {$left_dummy_x - 0.7}] [expr {$y + $sign * 10.5}] m4 m5
    }
}

# DUMMY CAPACITORS
# Each dummy has its top plate strapped to its bottom plate tab, and all of
# them sit on vss through their bottom plates.
proc dummy {name x y w l} {
    device $name $x $y sky130_fd_pr__cap_mim_m3_1 w $w l $l
    rect m4 [expr {$x + $w / 2.0 - 1.0}] [expr {$y - 0.5}] [expr {$x + $w / 2.0 + 0.95}] [expr {$y + 0.5}]
}

for {set column 0} {$column < 4} {incr column} {
    set x [lindex $column_x $column]
    dummy xdummy_bottom_$column $x $dummy_row_y 25.22 4
    dummy xdummy_top_$column $x $top_dummy_y 25.22 4
}
foreach side {left right} x [list $left_dummy_x $right_dummy_x] {
    dummy xdummy_${side}_c2 $x $c2_row_y 4 24.14
    for {set row 0} {$row < 4} {incr row} {
        dummy xdummy_${side}_$row $x [lindex $c1_row_y $row] 4 25.22
    }
}

# Bottom plates of the dummies joined in m3
for {set column 0} {$column < 3} {incr column} {
    set x1 [expr {[lindex $column_x $column] + $c1_half - 0.1}]
    set x2 [expr {[lindex $column_x [expr {$column + 1}]] - $c1_half + 0.1}]
    foreach y [list $dummy_row_y $top_dummy_y] {
        rect m3 $x1 [expr {$y - 2.2}] $x2 [expr {$y + 2.2}]
    }
}
foreach x [list $left_dummy_x $right_dummy_x] {
    foreach lower [lrange $rows 0 end-1] upper [lrange $rows 1 end] {
        rect m3 [expr {$x - $dummy_half}] [expr {$lower + 10.0}] [expr {$x + $dummy_half}] [expr {$upper - 10.0}]
    }
}
# Corners are joined by an L of m3 that keeps clear of the signal capm
set c2_bottom [expr {$c2_row_y - 12.27}]
set c1_top_edge [expr {[lindex $c1_row_y 3] + 12.81}]
foreach corner_y [list $dummy_row_y $top_dummy_y] side_y [list [expr {$c2_bottom + 0.5}] [expr {$c1_top_edge - 0.5}]] {
    set left_edge [expr {$left_dummy_x - $dummy_half}]
    set right_edge [expr {$right_dummy_x + $dummy_half}]
    rect m3 $left_edge [expr {$corner_y - 2.2}] [expr {[lindex $column_x 0] - $c1_half + 0.2}] [expr {$corner_y + 2.2}]
    rect m3 $left_edge $corner_y [expr {$left_dummy_x + 1.5}] $side_y
    rect m3 [expr {[lindex $column_x 3] + $c1_half - 0.2}] [expr {$corner_y - 2.2}] $right_edge [expr {$corner_y + 2.2}]
    rect m3 [expr {$right_dummy_x - 1.5}] $corner_y $right_edge $side_y
    rect m3 $right_edge [expr {$corner_y - 1.0}] [lindex $guard_spine_x 0] [expr {$corner_y + 1.0}]
}

# SPINES
# Inputs come down the left side in m4, middle and output nodes down the
# right side in m3. Each spine starts at the first track of its group, so
# all four of a group have the same length.
set c1_top [expr {[lindex $c1_row_y 3] + 8.0}]
for {set phase 0} {$phase < 4} {incr phase} {
    set x [input_spine_x $phase]
    vwire m4 $x [expr {[top_track $group_slot(in)] - 0.7}] $c1_top 1.4
    via $x [top_track [expr {$group_slot(in) + $phase}]] m2 m4
    foreach y $c1_row_y row {0 1 2 3} {
        via $x [line_y $y $phase $row] m4 m5
    }

    set x [mid_spine_x $phase]
    vwire m3 $x [expr {[top_track $group_slot(mid)] - 0.4}] $c1_top 0.8
    via $x [top_track [expr {$group_slot(mid) + $phase}]] m2 m3
    via $x [c2_line_y $phase] m3 m5
    foreach y $c1_row_y row {0 1 2 3} {
        via $x [line_y $y $phase $row] m2 m3
    }

    set x [out_spine_x $phase]
    vwire m3 $x [expr {[top_track $group_slot(out)] - 0.4}] [expr {$c2_row_y + 10.4}] 0.8
    via $x [top_track [expr {$group_slot(out) + $phase}]] m2 m3
    via $x [c2_line_y $phase] m2 m3
}

# Spine shields on vss between and beside the spines of every group
foreach k {0 1 2 3 4} {
    set x [expr {0.5 + 3.0 * $k}]
    vwire m4 $x [expr {[top_track 0] - 0.25}] $c1_top 0.4
    via $x [top_track 0] m2 m4

    set x [expr {148.5 + 2.0 * $k}]
    vwire m3 $x [expr {[top_track 5] - 0.25}] $c1_top $shield_width
    via $x [top_track 5] m2 m3

    set x [expr {158.5 + 2.0 * $k}]
    vwire m3 $x [expr {[top_track 10] - 0.25}] [expr {$c2_row_y + 10.4}] $shield_width
    via $x [top_track 10] m2 m3
}

# Guard spines on vss beside each group, tied to the guard tracks
set top_guard_strip [expr {[lindex $c1_row_y 3] + 12.0}]
foreach x {-1.0 14.0} {
    vwire m4 $x [expr {[top_track 0] - 0.7}] [expr {$top_guard_strip + 0.7}] 1.4
    via $x [top_track 0] m2 m4
    via $x $top_guard_strip m4 m5
}
foreach x $guard_spine_x top [list $top_dummy_y $c1_top [expr {$c2_row_y + 11.4}]] first {5 5 10} {
    vwire m3 $x [expr {[top_track $first] - 0.4}] $top 0.8
    foreach slot $top_guards {
        if {$slot >= $first} {
            via $x [top_track $slot] m2 m3
        }
    }
}

# SUMMER
set summer_y 30.0
set tail_x {82.0 120.2}
set half_x {90.6 93.6 96.6 99.6 102.6 105.6 108.6 111.6}
# Cross-coupled ABBA: each gate's two halves straddle its partner's
set half_gate {0 2 2 0 1 3 3 1}
set half_name {i_p_a i_n_a i_n_b i_p_b q_p_a q_n_a q_n_b q_p_b}
set out_p_y [expr {$summer_y - 5.0}]
set out_n_y [expr {$summer_y - 6.2}]
set source_y [expr {$summer_y + 0.6}]
set nbias_y [expr {$summer_y + 2.67}]

foreach x $half_x gate $half_gate name $half_name {
    device xpair_$name $x $summer_y sky130_fd_pr__nfet_01v8_lvt w 3 l 0.5 nf 1 topc 1 botc 0 guard 1
    # source on the left strip, drain on the right
    rect m1 [expr {$x - 0.555}] [expr {$source_y - 0.19}] [expr {$x - 0.235}] [expr {$source_y + 0.19}]
    via [expr {$x - 0.395}] $source_y m1 m2
    set drain_x [expr {$x + 0.395}]
    set drain_y [expr {$summer_y - 1.2}]
    rect m1 [expr {$drain_x - 0.16}] [expr {$drain_y - 0.19}] [expr {$drain_x + 0.16}] [expr {$drain_y + 0.19}]
    via $drain_x $drain_y m1 m2
    # positive inputs drive outn, negative inputs drive outp
    if {$gate == 0 || $gate == 1} {
        set out_y $out_n_y
    } else {
        set out_y $out_p_y
    }
    vwire m2 $drain_x [expr {$out_y - 0.2}] $drain_y 0.3
    via $drain_x $out_y m2 m3
    set gate_y [expr {$summer_y + 1.62}]
    vwire m1 $x $gate_y [expr {[top_track [expr {$group_slot(out) + 3}]] + 0.19}] 0.3
    via $x [top_track [expr {$group_slot(out) + $gate}]] m1 m2
}

# Gate shields on vss between and beside the gate wires
set gate_shield_x [lmap x $half_x {expr {$x - 1.5}}]
lappend gate_shield_x [expr {[lindex $half_x end] + 1.5}]
foreach x $gate_shield_x {
    vwire m1 $x [expr {$summer_y + 1.5}] [expr {[top_track 15] + 0.19}] $shield_width
    via $x [top_track 15] m1 m2
}

foreach x $tail_x name {i q} {
    device xtail_$name $x $summer_y sky130_fd_pr__nfet_01v8 w 5 l 1 nf 8 topc 1 botc 0 guard 1 viagb 100 viagt 100
    rect m1 [expr {$x - 4.995}] [expr {$summer_y + 2.505}] [expr {$x + 4.995}] [expr {$summer_y + 2.835}]
    # the gate strip is too close to the fingers for a full via pad
    square via1 $x $nbias_y 0.26
    square m2 $x $nbias_y 0.38
    for {set strip 0} {$strip < 9} {incr strip} {
        set strip_x [expr {$x - 5.16 + 1.29 * $strip}]
        if {$strip % 2 == 0} {
            rect m1 [expr {$strip_x - 0.115}] [expr {$summer_y - 3.1}] [expr {$strip_x + 0.115}] [expr {$summer_y - 2.6}]
        } else {
            rect m1 [expr {$strip_x - 0.16}] [expr {$source_y - 0.19}] [expr {$strip_x + 0.16}] [expr {$source_y + 0.19}]
            via $strip_x $source_y m1 m2
        }
    }
}
hwire m2 $source_y [expr {[lindex $tail_x 0] - 4.0}] [expr {[lindex $half_x 3] - 0.2}] 0.4
hwire m2 $source_y [expr {[lindex $half_x 4] - 0.6}] [expr {[lindex $tail_x 1] + 4.0}] 0.4
hwire m2 $nbias_y [lindex $tail_x 0] [lindex $tail_x 1] 0.3
hwire m1 [expr {$summer_y - 3.13}] [lindex $tail_x 0] [lindex $tail_x 1] 0.23

# LOADS
# Two units side by side between dummies, vdd at the top
set load_x 173.0
set load_y 25.0
set saved_y $resistor_y
set resistor_y $load_y
set load_units [resistor_row xload $load_x 42.21 {0 1}]
tie_dummies $load_units $row_length(xload)
set vdd_y [expr {$load_y + 42.21 / 2.0 + 3.25}]
foreach k {1 2} out_y [list $out_p_y $out_n_y] {
    set x [lindex $load_units $k]
    set top [pad_y top $row_length(xload)]
    vwire m1 $x $top [expr {$vdd_y + 0.19}] 0.5
    via $x $vdd_y m1 m2
    set bottom [pad_y bottom $row_length(xload)]
    via $x $bottom m1 m2
    vwire m2 $x $bottom [expr {$out_y + 0.2}] 0.4
    via $x $out_y m2 m3
}
set resistor_y $saved_y
hwire m2 $vdd_y [expr {[lindex $load_units 0] - 1.0}] [expr {[lindex $load_units 3] + 1.0}] 0.4
hwire m3 $out_p_y [expr {[lindex $half_x 0] - 0.5}] [expr {[lindex $load_units 1] + 0.4}] 0.5
hwire m3 $out_n_y [expr {[lindex $half_x 0] - 0.5}] [expr {[lindex $load_units 2] + 0.4}] 0.5

# VSS
# The dummy capacitors reach the tail's guard ring through one m3 drop
set drop_x [expr {[lindex $tail_x 0] - 5.5}]
via $drop_x [expr {$summer_y + 3.13}] m1 m3
vwire m3 $drop_x [expr {$summer_y + 2.9}] [expr {$dummy_row_y + 1.0}] 0.5
foreach slot $top_guards {
    via $drop_x [top_track $slot] m2 m3
}

# A second drop takes the bottom guard tracks to the same ring
set bottom_drop_x [expr {[lindex $tail_x 0] - 5.0}]
via $bottom_drop_x [expr {$summer_y - 3.13}] m1 m3
vwire m3 $bottom_drop_x [expr {[bottom_track 10] - 0.3}] [expr {$summer_y - 2.9}] 0.5
foreach slot $bottom_guards {
    via $bottom_drop_x [bottom_track $slot] m2 m3
}

# PORTS
foreach phase {0 1 2 3} name {inp_i inp_q inn_i inn_q} {
    label_at $name m4 [input_spine_x $phase] [expr {[top_track 15] + 1.0}]
}
label_at outp m3 [expr {[lindex $half_x 0] + 2.0}] $out_p_y
label_at outn m3 [expr {[lindex $half_x 0] + 2.0}] $out_n_y
label_at nbias m2 [expr {([lindex $tail_x 0] + [lindex $tail_x 1]) / 2.0}] $nbias_y
label_at vdd m2 [lindex $load_units 1] $vdd_y
label_at vss m1 [lindex $tail_x 0] [expr {$summer_y - 3.13}]

select top cell
gds write build/core.gds
quit -noprompt
