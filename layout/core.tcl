cellname rename (UNNAMED) core
load core
snap internal
box 0 0 0 0

set top_cell core
source layout/draw.tcl

# PHASES
# Phases 0 to 3 (A to D) are I+, Q+, I- and Q-. Each lags the one before it
# by 90 degrees for the wanted signal, and both stages take each phase's
# capacitor from the next phase in this list.
set phases {ip qp in qn}
proc lag {phase} {
    return [expr {($phase + 1) % 4}]
}

# FLOOR PLAN (um)
set resistor_y 35.0
set resistor_pitch 1.89
proc top_track {slot} {
    global resistor_y
    return [expr {$resistor_y + 17.0 + 1.2 * $slot}]
}
proc bottom_track {slot} {
    global resistor_y
    return [expr {$resistor_y - 15.8 - 1.2 * $slot}]
}

# Track groups of four, each between two vss guard tracks so that the outer
# phases see the same neighbours as the inner ones. Stage 2 has six units a
# phase, so its inner nodes take two groups above the row and three below.
array set group_slot {in 1 n2 1 mid 6 out 11 n4 16 r1 1 n1 1 n3 6 n5 11}
set top_guards {0 5 10 15 20}
set bottom_guards {0 5 10 15}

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

# Every column is as wide as a C2 unit and 3 um of gap, which leaves room for
# each bottom plate's via and the m3 shield beside it. C1 units sit in the same
# columns with wider gaps.
set c1_half 9.43
set c1_half_height 8.7
set c2_half 11.205
set c2_half_height 10.475
set dummy_half 2.93
set column_pitch 25.41
set row_gap 1.3
set column_x {}
for {set column 0} {$column < 4} {incr column} {
    lappend column_x [expr {39.7 + $column * $column_pitch}]
}
set dummy_offset [expr {$c2_half + $column_pitch - 2 * $c2_half + $dummy_half}]
set left_dummy_x [expr {[lindex $column_x 0] - $dummy_offset}]
set right_dummy_x [expr {[lindex $column_x 3] + $dummy_offset}]
set dummy_row_y [expr {[top_track 20] + 4.0}]

# Rows of lines: C2 at 25.6 um, so that the m2 shields of the two C2 rows meet,
# and C1 at 20.8 um, which leaves room for an m5 guard strip between rows
set c2_row_y [expr {$dummy_row_y + 2.2 + $row_gap + $c2_half_height}]
set c2_row_y [list $c2_row_y [expr {$c2_row_y + 25.6}]]
set c1_row_y {}
for {set row 0} {$row < 4} {incr row} {
    lappend c1_row_y [expr {[lindex $c2_row_y 1] + 23.2 + 20.8 * $row}]
}
set top_dummy_y [expr {[lindex $c1_row_y 3] + $c1_half_height + $row_gap + 2.2}]
set line_offsets {-7.2 -2.4 2.4 7.2}

# The order of the four lines turns by one place from row to row, so that
# over the array every phase lies beside each of the others equally often.
proc line_y {row_y phase turn} {
    global line_offsets
    return [expr {$row_y + [lindex $line_offsets [expr {($phase + $turn) % 4}]]}]
}

# The C2 lines lie between m5 shields on vss instead, at the m5 pitch of 3.2 um
set c2_offsets {-9.6 -3.2 3.2 9.6}
proc c2_line_y {row_y phase} {
    global c2_offsets
    return [expr {$row_y + [lindex $c2_offsets $phase]}]
}

# Input spines sit 4 um apart, because the two-cut via4 onto each m5 line is
# 2.9 um long in m4 and must clear the m4 shields between the spines
proc input_spine_x {phase} {
    return [expr {2.0 + 4.0 * $phase}]
}
proc mid_spine_x {phase} {
    return [expr {139.2 + 2.0 * $phase}]
}
proc out_spine_x {phase} {
    return [expr {149.2 + 2.0 * $phase}]
}
set guard_spine_x {137.2 147.2 157.2}
set left_guard_x {-1.5 17.5}
set mid_end 146.7
set out_end 156.7

# Summer, from left to right: the I tail, the eight pair halves, the Q tail
set summer_y [expr {$resistor_y - 1.0}]
set tail_x {101.5 149.6}
set drop_x [expr {[lindex $tail_x 0] - 10.5}]
set bottom_drop_x [expr {[lindex $tail_x 0] - 9.675}]
set region_end [expr {$drop_x + 0.5}]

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

set unit_length 24.47
set interleave {0 1 2 3 3 2 1 0}
set stage2_order [concat $interleave $interleave $interleave]
set r1_x [resistor_row xr1 24.5 $unit_length $interleave]
set r2_x [resistor_row xr2 60.85 $unit_length $stage2_order]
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

# Stage 2: a to f in series from the middle node to the output
set stage2_nodes {mid n1 n2 n3 n4 n5 out}
for {set k 0} {$k < 24} {incr k} {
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
        tie $x [top_track $top_guard] m1 m2
        vwire m1 $x [expr {[bottom_track $bottom_guard] - 0.19}] [expr {$resistor_y - $reach}] 0.2
        tie $x [bottom_track $bottom_guard] m1 m2
    }
}
stub_shields $r1_x $row_length(xr1) 10 5
stub_shields $r2_x $row_length(xr2) 20 15

# TRACKS
# Each group of four runs the full width of its row, so every phase has the
# same length and crosses the same stubs.
for {set phase 0} {$phase < 4} {incr phase} {
    hwire m2 [top_track [expr {$group_slot(in) + $phase}]] 1.0 32.0 0.4
    hwire m2 [top_track [expr {$group_slot(n2) + $phase}]] 37.0 86.5 0.4
    hwire m2 [top_track [expr {$group_slot(n4) + $phase}]] 37.0 86.5 0.4
    hwire m2 [top_track [expr {$group_slot(mid) + $phase}]] 14.5 $mid_end 0.4
    hwire m2 [top_track [expr {$group_slot(out) + $phase}]] 36.0 $out_end 0.4
    hwire m2 [bottom_track [expr {$group_slot(r1) + $phase}]] 15.0 34.0 0.4
    foreach group {n1 n3 n5} {
        hwire m2 [bottom_track [expr {$group_slot($group) + $phase}]] 37.0 86.5 0.4
    }
}
foreach slot $top_guards x1 {-2.8 -2.8 14.5 36.0 36.0} x2 [list $region_end 147.5 157.5 157.5 $region_end] {
    hwire m2 [top_track $slot] $x1 $x2 0.4
}
foreach slot $bottom_guards x1 {15.0 15.0 37.0 37.0} {
    hwire m2 [bottom_track $slot] $x1 [expr {$bottom_drop_x + 0.5}] 0.4
}

# Track shields, tied to the vss drops and guard spines that they cross
set right_ties [lrange $guard_spine_x 0 1]
foreach first {1 6 11 16} x1 {-2.8 14.5 36.0 36.0} x2 [list $region_end 147.5 157.5 $region_end] \
        ties [list [list $drop_x] [concat $drop_x $right_ties] [concat $drop_x $guard_spine_x] [list $drop_x]] {
    foreach slot [shield_slots $first] {
        hwire m2 [top_track $slot] $x1 $x2 $shield_width
        foreach x $ties {
            tie $x [top_track $slot] m2 m3
        }
    }
}
foreach first {1 6 11} x1 {15.0 37.0 37.0} {
    foreach slot [shield_slots $first] {
        hwire m2 [bottom_track $slot] $x1 [expr {$bottom_drop_x + 0.5}] $shield_width
        tie $bottom_drop_x [bottom_track $slot] m2 m3
    }
}

# CAPACITOR ARRAY
# C1 is a Latin square: every phase has one unit in each row and column,
# and its four units are symmetric about the centre of the array. Every two
# phases also lie side by side twice along the rows and twice along the
# columns.
set c1_pattern {
    {0 1 2 3}
    {1 3 0 2}
    {2 0 3 1}
    {3 2 1 0}
}
# C2 keeps each differential pair mirrored about the centre line, and the
# second row is the first turned over, so each phase's two units are
# symmetric about the centre of the C2 rows
set c2_pattern {
    {1 0 2 3}
    {3 2 0 1}
}

# Each top plate is contacted by a strip one tenth of the unit wide (ccov 10).
# With the full m4 cover, extraction put 4.4% of each capacitor again in
# parallel with it, which moved both zeros down and cost 2 dB of rejection at
# the hot res-high crossing.

# The bottom plate is reached by an m3 tongue on its right edge, because
# no via2 may sit under the capm.
proc capacitor_lines {top_y y half column} {
    via [expr {$column - 0.73}] $top_y m4 m5
    set x [expr {$column + $half + 0.45}]
    rect m3 [expr {$column + $half - 0.2}] [expr {$y - 0.45}] [expr {$x + 0.25}] [expr {$y + 0.45}]
    via $x $y m2 m3 v
}

set lines_left [expr {$left_dummy_x + $dummy_half + 1.1}]
for {set row 0} {$row < 4} {incr row} {
    set y [lindex $c1_row_y $row]
    for {set column 0} {$column < 4} {incr column} {
        set phase [lindex $c1_pattern $row $column]
        set x [lindex $column_x $column]
        device xc1_[lindex $phases $phase]_$row $x $y sky130_fd_pr__cap_mim_m3_1 w 17.0 l 17.0 ccov 10
        capacitor_lines [line_y $y [lag $phase] $row] [line_y $y $phase $row] $c1_half $x
    }
    foreach offset $line_offsets {
        hwire m5 [expr {$y + $offset}] 0.5 $right_dummy_x 1.6
        hwire m2 [expr {$y + $offset}] $lines_left $mid_end 0.4
    }

    # m2 shields between and beside the lines, tied to the first guard spine
    foreach offset {-9.6 -4.8 0.0 4.8 9.6} {
        hwire m2 [expr {$y + $offset}] $lines_left $mid_end 0.4
        tie [lindex $guard_spine_x 0] [expr {$y + $offset}] m2 m3
    }
}

foreach y $c2_row_y pattern $c2_pattern row {0 1} {
    for {set column 0} {$column < 4} {incr column} {
        set phase [lindex $pattern $column]
        set x [lindex $column_x $column]
        device xc2_[lindex $phases $phase]_$row $x $y sky130_fd_pr__cap_mim_m3_1 w 20.55 l 20.55 ccov 10
        capacitor_lines [c2_line_y $y [lag $phase]] [c2_line_y $y $phase] $c2_half $x
    }
    foreach offset $c2_offsets {
        hwire m5 [expr {$y + $offset}] $lines_left $mid_end 1.6
        hwire m2 [expr {$y + $offset}] $lines_left $out_end 0.4
    }

    # C2 shields, the m5 ones tied to the guard strips by a strap at the left end
    foreach offset {-12.8 -6.4 0.0 6.4 12.8} {
        hwire m2 [expr {$y + $offset}] $lines_left $out_end 0.4
        tie [lindex $guard_spine_x 0] [expr {$y + $offset}] m2 m3
    }
    foreach offset {-6.4 0.0 6.4} {
        hwire m5 [expr {$y + $offset}] [expr {$lines_left - 2.0}] $mid_end 1.6
    }
    rect m5 [expr {$lines_left - 5.6}] [expr {$y - 12.0}] [expr {$lines_left - 1.6}] [expr {$y + 12.0}]
}

# Neighbouring bottom plates belong to different phases, so an m3 shield on
# vss stands between every two columns over the whole array. The shields
# join the m3 of the top and bottom dummies.
for {set column 0} {$column < 3} {incr column} {
    set x [expr {[lindex $column_x $column] + $column_pitch / 2.0}]
    vwire m3 $x $dummy_row_y $top_dummy_y 0.3
}

# m5 guard strips on vss above and below every row of lines. Each is tied to
# the m4 guard spines at the left.
set c2_low [lindex $c2_row_y 0]
set c2_high [lindex $c2_row_y 1]
set strips [list [list [expr {$c2_low - 13.6}] [expr {$c2_low - 12.0}]]]
lappend strips [list [expr {$c2_low + 12.0}] [expr {$c2_high - 12.0}]]
lappend strips [list [expr {$c2_high + 12.0}] [expr {[lindex $c1_row_y 0] - 9.6}]]
foreach lower [lrange $c1_row_y 0 end-1] upper [lrange $c1_row_y 1 end] {
    lappend strips [list [expr {$lower + 9.6}] [expr {$upper - 9.6}]]
}
lappend strips [list [expr {[lindex $c1_row_y end] + 9.6}] [expr {[lindex $c1_row_y end] + 11.2}]]
set strip_right [expr {$mid_end + 0.3}]
foreach strip $strips {
    rect m5 -2.2 [lindex $strip 0] $strip_right [lindex $strip 1]
    set y [expr {([lindex $strip 0] + [lindex $strip 1]) / 2.0}]
    foreach x $left_guard_x {
        tie $x $y m4 m5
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
    dummy xdummy_bottom_$column $x $dummy_row_y 20.55 4
    dummy xdummy_top_$column $x $top_dummy_y 17.0 4
}
foreach side {left right} x [list $left_dummy_x $right_dummy_x] {
    foreach y $c2_row_y row {0 1} {
        dummy xdummy_${side}_c2_$row $x $y 4 20.55
    }
    foreach y $c1_row_y row {0 1 2 3} {
        dummy xdummy_${side}_$row $x $y 4 17.0
    }
}

# Bottom plates of the dummies joined in m3, a bar along each side and each
# dummy row, and to the first guard spine at both dummy rows
set left_edge [expr {$left_dummy_x - $dummy_half}]
set right_edge [expr {$right_dummy_x + $dummy_half}]
foreach x [list $left_dummy_x $right_dummy_x] {
    rect m3 [expr {$x - $dummy_half}] $dummy_row_y [expr {$x + $dummy_half}] $top_dummy_y
}
foreach y [list $dummy_row_y $top_dummy_y] {
    rect m3 $left_edge [expr {$y - 2.2}] $right_edge [expr {$y + 2.2}]
    rect m3 $right_edge [expr {$y - 1.0}] [lindex $guard_spine_x 0] [expr {$y + 1.0}]
}

# SPINES
# Inputs come down the left side in m4, middle and output nodes down the
# right side in m3. Each spine starts at the first track of its group, so
# all four of a group have the same length.
set c1_top [expr {[lindex $c1_row_y 3] + 8.0}]
set c2_top [expr {$c2_high + 10.4}]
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
    foreach y $c2_row_y {
        via $x [c2_line_y $y $phase] m3 m5
    }
    foreach y $c1_row_y row {0 1 2 3} {
        via $x [line_y $y $phase $row] m2 m3
    }

    set x [out_spine_x $phase]
    vwire m3 $x [expr {[top_track $group_slot(out)] - 0.4}] $c2_top 0.8
    via $x [top_track [expr {$group_slot(out) + $phase}]] m2 m3
    foreach y $c2_row_y {
        via $x [c2_line_y $y $phase] m2 m3
    }
}

# Spine shields on vss between and beside the spines of every group
foreach k {0 1 2 3 4} {
    set x [expr {4.0 * $k}]
    vwire m4 $x [expr {[top_track 0] - 0.25}] $c1_top 0.4
    tie $x [top_track 0] m2 m4

    set x [expr {138.2 + 2.0 * $k}]
    vwire m3 $x [expr {[top_track 5] - 0.25}] $c1_top $shield_width
    tie $x [top_track 5] m2 m3

    set x [expr {148.2 + 2.0 * $k}]
    vwire m3 $x [expr {[top_track 10] - 0.25}] $c2_top $shield_width
    tie $x [top_track 10] m2 m3
}

# Guard spines on vss beside each group, tied to the guard tracks
set top_guard_strip [expr {[lindex $c1_row_y 3] + 10.4}]
foreach x $left_guard_x {
    vwire m4 $x [expr {[top_track 0] - 0.7}] [expr {$top_guard_strip + 0.7}] 1.4
    tie $x [top_track 0] m2 m4
}
foreach x $guard_spine_x top [list $top_dummy_y $c1_top [expr {$c2_high + 11.4}]] first {5 5 10} {
    vwire m3 $x [expr {[top_track $first] - 0.4}] $top 0.8
    foreach slot {5 10 15} {
        if {$slot >= $first} {
            tie $x [top_track $slot] m2 m3
        }
    }
}

# SUMMER
set half_x {}
for {set k 0} {$k < 8} {incr k} {
    lappend half_x [expr {115.0 + 3.0 * $k}]
}
# Cross-coupled ABBA: each gate's two halves straddle its partner's
set half_gate {0 2 2 0 1 3 3 1}
set half_name {i_p_a i_n_a i_n_b i_p_b q_p_a q_n_a q_n_b q_p_b}
set out_p_y [expr {$summer_y - 11.4}]
set out_n_y [expr {$summer_y - 12.6}]
set source_y [expr {$summer_y + 0.6}]
set drain_y [expr {$summer_y - 8.0}]
set strap_y [expr {$summer_y - 10.0}]
set nbias_y [expr {$summer_y + 2.675}]
set gate_top [expr {$summer_y + 10.2}]

foreach x $half_x gate $half_gate name $half_name {
    device xpair_$name $x $summer_y sky130_fd_pr__nfet_01v8_lvt w 18 l 0.5 nf 1 topc 1 botc 0 guard 0

    # The kit's gate contact holds one cut at L = 0.5 um. The poly runs on
    # above it to a second contact of two cuts stacked along the finger.
    rect poly [expr {$x - 0.25}] [expr {$summer_y + 9.0}] [expr {$x + 0.25}] [expr {$summer_y + 10.45}]
    rect pc [expr {$x - 0.085}] [expr {$summer_y + 9.6}] [expr {$x + 0.085}] [expr {$summer_y + 10.11}]
    rect li [expr {$x - 0.085}] [expr {$summer_y + 9.035}] [expr {$x + 0.085}] [expr {$summer_y + 10.19}]
    rect mcon [expr {$x - 0.085}] [expr {$summer_y + 9.59}] [expr {$x + 0.085}] [expr {$summer_y + 10.12}]
    rect m1 [expr {$x - 0.23}] [expr {$summer_y + 9.005}] [expr {$x + 0.23}] $gate_top

    # source on the left strip, drain on the right
    via [expr {$x - 0.395}] $source_y m1 m2 v
    set drain_x [expr {$x + 0.395}]
    via $drain_x $drain_y m1 m2 v

    # positive inputs drive outn, negative inputs drive outp
    if {$gate == 0 || $gate == 1} {
        set out_y $out_n_y
    } else {
        set out_y $out_p_y
    }
    vwire m2 $drain_x [expr {$out_y - 0.2}] $drain_y 0.3
    via $drain_x $out_y m2 m3

    vwire m1 $x [expr {$gate_top - 0.3}] [expr {[top_track [expr {$group_slot(out) + 3}]] + 0.19}] 0.3
    via $x [top_track [expr {$group_slot(out) + $gate}]] m1 m2
}

# Tap columns under m1 shields on vss stand beside every half, because the
# halves have no guard ring of their own. The shields run on up between the
# gate wires to the guard track above the outputs.
set column_x_list [lmap x $half_x {expr {$x - 1.5}}]
lappend column_x_list [expr {[lindex $half_x end] + 1.5}]
foreach x $column_x_list {
    rect psd [expr {$x - 0.085}] [expr {$summer_y - 9.12}] [expr {$x + 0.085}] [expr {$summer_y + 8.92}]
    rect psc [expr {$x - 0.085}] [expr {$summer_y - 9.0}] [expr {$x + 0.085}] [expr {$summer_y + 8.8}]
    rect li [expr {$x - 0.085}] [expr {$summer_y - 9.08}] [expr {$x + 0.085}] [expr {$summer_y + 8.88}]
    rect mcon [expr {$x - 0.085}] [expr {$summer_y - 9.0}] [expr {$x + 0.085}] [expr {$summer_y + 8.8}]
    vwire m1 $x [expr {$strap_y - 0.2}] [expr {[top_track 15] + 0.19}] $shield_width
    tie $x [top_track 15] m1 m2
}

foreach x $tail_x name {i q} {
    device xtail_$name $x $summer_y sky130_fd_pr__nfet_01v8 w 5 l 1 nf 16 topc 1 botc 0 guard 1 viagb 100 viagt 100
    rect m1 [expr {$x - 10.155}] [expr {$summer_y + 2.505}] [expr {$x + 10.155}] [expr {$summer_y + 2.835}]

    # The gate strip is too close to the fingers for a via pad in m1, and
    # the strip itself covers the two cuts.
    rect via1 [expr {$x - 0.29}] [expr {$nbias_y - 0.13}] [expr {$x + 0.29}] [expr {$nbias_y + 0.13}]
    rect m2 [expr {$x - 0.35}] [expr {$nbias_y - 0.19}] [expr {$x + 0.35}] [expr {$nbias_y + 0.19}]

    # even strips are sources on the guard ring, odd ones drains on the tail node
    for {set strip 0} {$strip < 17} {incr strip} {
        set strip_x [expr {$x - 10.32 + 1.29 * $strip}]
        if {$strip % 2 == 0} {
            rect m1 [expr {$strip_x - 0.115}] [expr {$summer_y - 3.1}] [expr {$strip_x + 0.115}] [expr {$summer_y - 2.6}]
        } else {
            via $strip_x $source_y m1 m2 v
        }
    }
}
hwire m2 $source_y [expr {[lindex $tail_x 0] - 10.6}] [expr {[lindex $half_x 3] - 0.2}] 0.4
hwire m2 $source_y [expr {[lindex $half_x 4] - 0.6}] [expr {[lindex $tail_x 1] + 10.6}] 0.4
hwire m2 $nbias_y [lindex $tail_x 0] [lindex $tail_x 1] 0.3

# The tail rings and the tap columns meet in an m1 strap under the halves
foreach x [list [expr {[lindex $tail_x 0] + 10.5}] [expr {[lindex $tail_x 1] - 10.5}]] {
    vwire m1 $x [expr {$strap_y - 0.2}] [expr {$summer_y - 3.1}] 0.4
}
hwire m1 $strap_y [expr {[lindex $tail_x 0] + 10.3}] [expr {[lindex $tail_x 1] - 10.3}] 0.4

# LOADS
# Two units side by side between dummies, vdd at the top
set load_x 166.2
set load_y [expr {$summer_y + 3.0}]
set load_length 20.5
set saved_y $resistor_y
set resistor_y $load_y
set load_units [resistor_row xload $load_x $load_length {0 1}]
tie_dummies $load_units $row_length(xload)
set vdd_y [expr {$load_y + $load_length / 2.0 + 3.25}]
foreach k {1 2} out_y [list $out_p_y $out_n_y] {
    set x [lindex $load_units $k]
    set top [pad_y top $row_length(xload)]
    vwire m1 $x $top [expr {$vdd_y + 0.19}] 0.5
    via $x $vdd_y m1 m2
    set bottom [pad_y bottom $row_length(xload)]
    via $x $bottom m1 m2 v
    vwire m2 $x $bottom [expr {$out_y + 0.2}] 0.4
    via $x $out_y m2 m3 v
}
set resistor_y $saved_y
hwire m2 $vdd_y [expr {[lindex $load_units 0] - 1.0}] [expr {[lindex $load_units 3] + 1.0}] 0.4
hwire m3 $out_p_y [expr {[lindex $half_x 0] - 0.5}] [expr {[lindex $load_units 1] + 0.4}] 0.5
hwire m3 $out_n_y [expr {[lindex $half_x 0] - 0.5}] [expr {[lindex $load_units 2] + 0.4}] 0.5

# VSS
# The dummy capacitors reach the tail's guard ring through one m3 drop
tie $drop_x [expr {$summer_y + 3.13}] m1 m3
vwire m3 $drop_x [expr {$summer_y + 2.9}] [expr {$dummy_row_y + 1.0}] 0.5
foreach slot $top_guards {
    tie $drop_x [top_track $slot] m2 m3
}

# A second drop takes the bottom guard tracks to the same ring
tie $bottom_drop_x [expr {$summer_y - 3.13}] m1 m3
vwire m3 $bottom_drop_x [expr {[bottom_track 15] - 0.3}] [expr {$summer_y - 2.9}] 0.5
foreach slot $bottom_guards {
    tie $bottom_drop_x [bottom_track $slot] m2 m3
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

# The layout build fails unless this count is zero
puts "core: $single_cuts single via cuts on signal nets, $signal_vias signal vias"

select top cell
gds write build/core.gds
quit -noprompt
