cellname rename (UNNAMED) bias_core
load bias_core
snap internal
box 0 0 0 0

set top_cell bias_core
source layout/draw.tcl

# DEVICE GEOMETRY
# Every MOSFET has gate contacts at both ends, so its diffusion is centred on
# its origin. Strip k of a device lies between fingers k-1 and k.
proc strip_x {x l nf k} {
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

proc gate_y {y w side type} {
    set offset [expr {$type eq "n" ? 0.275 : 0.32}]
    return [expr {$y + $side * ($w / 2.0 + $offset)}]
}

proc mos {name x y generator w l {nf 1}} {
    device $name $x $y $generator w $w l $l nf $nf guard 0
}

# Guard rings of the kit's own drawing (p tap, or n tap with its well) on the
# centre line of the box, with m1 over every side
proc guard_ring {type x1 y1 x2 y2} {
    box [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    if {$type eq "p"} {
        sky130::subconn_guard_draw
    } else {
        sky130::nwell_draw
    }
    foreach {ax1 ay1 ax2 ay2} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2  $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        if {$ax1 == $ax2} {
            rect m1 [expr {$ax1 - 0.115}] [expr {$ay1 - 0.115}] [expr {$ax1 + 0.115}] [expr {$ay2 + 0.115}]
            rect mcon [expr {$ax1 - 0.085}] [expr {$ay1 + 0.3}] [expr {$ax1 + 0.085}] [expr {$ay2 - 0.3}]
        } else {
            rect m1 [expr {$ax1 - 0.115}] [expr {$ay1 - 0.115}] [expr {$ax2 + 0.115}] [expr {$ay1 + 0.115}]
            rect mcon [expr {$ax1 + 0.3}] [expr {$ay1 - 0.085}] [expr {$ax2 - 0.3}] [expr {$ay1 + 0.085}]
        }
    }
}

# SMALL DEVICES
# One finger, source on the left strip and drain on the right. The source
# steps out and runs to the ring in m1. The drain steps out to a via, and
# the gate is taken from its contact on the ring side.
set small_offset 0.6
proc small {name x y generator w l type ring_y gate_via_y {drain 1}} {
    global small_offset
    mos $name $x $y $generator $w $l
    set half [expr {$w / 2.0}]
    set left [strip_x $x $l 1 0]
    set right [strip_x $x $l 1 1]

    rect m1 [expr {$left - 0.65}] [expr {$y - $half}] [expr {$left + 0.115}] [expr {$y + $half}]
    vwire m1 [expr {$left - 0.5}] [expr {min($y, $ring_y)}] [expr {max($y, $ring_y)}] 0.3

    if {$drain} {
        set drain_x [expr {$right + $small_offset}]
        rect m1 [expr {$right - 0.115}] [expr {$y - $half}] $drain_x [expr {$y + $half}]
        via $drain_x $y m1 m2 v
    }

    set side [expr {$gate_via_y > $y ? 1 : -1}]
    set pad [gate_y $y $w $side $type]
    set reach [expr {max($l / 2.0 - 0.02, 0.145)}]
    rect m1 [expr {$x - $reach}] [expr {min($pad, $gate_via_y)}] [expr {$x + $reach}] [expr {max($pad, $gate_via_y)}]
    via $x $gate_via_y m1 m2

    # The unused contact of a short gate is below the m1 minimum area
    set far [gate_y $y $w [expr {-$side}] $type]
    set reach [expr {max($reach, 0.2)}]
    rect m1 [expr {$x - $reach}] [expr {$far - 0.115}] [expr {$x + $reach}] [expr {$far + 0.115}]
}

# One side of the three enable inverters. Each drain runs in m1 to a wider pad at its place
# in inverter_drain_x, where the chain's m2 lands.
proc inverter_devices {type generator widths l y ring_y gate_via_y pad_half} {
    global inverter_x inverter_drain_x
    foreach stage {1 2 3} x $inverter_x drain $inverter_drain_x w $widths {
        small xinv${stage}_$type $x $y $generator $w $l $type $ring_y $gate_via_y 0
        set right [strip_x $x $l 1 1]
        rect m1 [expr {$right - 0.115}] [expr {$y - $pad_half}] $drain [expr {$y + $pad_half}]
        via $drain $y m1 m2 v
    }
}

proc drain_x {x l} {
    global small_offset
    return [expr {[strip_x $x $l 1 1] + $small_offset}]
}

# FLOOR PLAN (um)
set pitch 2.2
set array_x 3.0
set array_y 10.0
set row_y [list [expr {$array_y + 3.2}] [expr {$array_y - 3.2}]]
set column_x {}
for {set column 0} {$column < 7} {incr column} {
    lappend column_x [expr {$array_x + $pitch * $column}]
}
set ref_x [lindex $column_x 3]
set cascode_x 19.2
set pair_x 24.0
set pair_y 10.155
set nfet_ring {0.8 0.0 25.8 23.0}

# Tracks over the array rows, in m2
set fold_y [expr {$array_y + 4.6}]
set source_y [expr {$array_y + 3.4}]
set row1_vss_y [expr {$array_y + 2.2}]
set row2_vss_y [expr {$array_y - 2.2}]
set kick_y [expr {$array_y - 3.4}]
set tail_y [expr {$array_y - 4.6}]

# Small nfets above the array, small pfets below the mirror
set small_n_y 19.9
set small_n_gate_y 18.3
set enb_n_y 17.4
set small_p_y 32.0
set small_p_gate_y 30.4
set inverter_x {2.2 4.6 7.0}
set inverter_drain_x {3.15 5.55 7.95}
set off_kick_x 9.355
set start_x 12.635
set off_nbias_x 15.915
set off_vcn_x 18.445
set diode_x 21.725
set off_loop_x 9.4

# Channel tracks between the nfet ring and the well, in m2
set vcm_ref_track 24.2
set kick_track 25.0
set enb_track 25.8

# Mirror and well
set mirror_x 27.7
set mirror_y 39.6
set nwell_ring {0.8 29.6 54.6 46.6}
set mirror_c_y [expr {$mirror_y - 3.6}]
set mirror_b_y [expr {$mirror_y - 1.2}]
set mirror_a_y [expr {$mirror_y + 1.2}]
set mirror_vdd_y [expr {$mirror_y + 3.6}]

# Vertical runs in m3
set nbias_x [drain_x $off_nbias_x 0.5]
set loop_drive_x [strip_x $cascode_x 1 1 1]
set vcn_x 21.0
set vcm_ref_x [strip_x $pair_x 0.5 1 1]
set vcm_ref_via_y 17.0
set pullup_x 26.0

# Resistor rows
set resistor_pitch 1.89
set rb_x 32.995
set rb_first_x [expr {$rb_x - 1.5 * $resistor_pitch}]
# The Rb row hangs from its top heads on the source track
set rb_head_top 15.075
set rb_length 10.45
set rb_y [expr {$rb_head_top - $rb_length / 2.0 - 2.05}]
set replica_x 46.195
set replica_y 13.0
set replica_length 20.5
set replica_vdd_y 24.9

# REFERENCE ARRAY
# The unit reference sits between the four K devices in the upper row, and the
# four replica sinks and the start-up sense unit fill the lower row the same
# way. Every unit faces the same way, and a dummy closes each end of a row.
set upper {dummy k1 k2 ref k3 k4 dummy}
set lower {dummy rep_sink_1 rep_sink_2 sense rep_sink_3 rep_sink_4 dummy}
foreach row {0 1} names [list $upper $lower] {
    set y [lindex $row_y $row]
    foreach x $column_x name $names column {0 1 2 3 4 5 6} {
        if {$name eq "dummy"} {
            set name dummy_${row}_$column
        }
        mos x$name $x $y sky130_fd_pr__nfet_01v8 5 1
    }
}

# Gates meet in one m1 band between the rows, and the reference's drain
# reaches down to it
set band_left [expr {[lindex $column_x 1] - 0.48}]
set nbias_exit_x [expr {[lindex $column_x 5] + 1.0}]
rect m1 $band_left [expr {$array_y - 0.54}] $nbias_exit_x [expr {$array_y + 0.54}]
rect m1 [expr {$ref_x + 0.53}] [expr {$array_y + 0.3}] [expr {$ref_x + 0.76}] [expr {$array_y + 0.8}]
via $nbias_exit_x $array_y m1 m2

foreach column {1 2 4 5} {
    set x [lindex $column_x $column]
    via [expr {$x - 0.645}] $source_y m1 m2 v
    via [expr {$x + 0.645}] $fold_y m1 m2 v
    via [expr {$x - 0.645}] $row2_vss_y m1 m2 v
    via [expr {$x + 0.645}] $tail_y m1 m2 v
}
via [expr {$ref_x - 0.645}] $row1_vss_y m1 m2 v
via [expr {$ref_x - 0.645}] $row2_vss_y m1 m2 v
via [expr {$ref_x + 0.645}] $kick_y m1 m2 v

# Both strips and the outer gate contact of each dummy on the row's vss track
foreach row {0 1} side {1 -1} vss_y [list $row1_vss_y $row2_vss_y] {
    set y [lindex $row_y $row]
    foreach column {0 6} {
        set x [lindex $column_x $column]
        set pad [gate_y $y 5 $side n]
        set strip_end [expr {$y + $side * 2.4}]
        rect m1 [expr {$x - 0.76}] [expr {min($pad, $strip_end) - 0.115}] [expr {$x + 0.76}] [expr {max($pad, $strip_end) + 0.115}]
        tie [expr {$x - 0.645}] $vss_y m1 m2
        tie [expr {$x + 0.645}] $vss_y m1 m2
    }
}

set first_left [expr {[lindex $column_x 1] - 0.645}]
set row_end [expr {[lindex $column_x 6] + 0.845}]
hwire m2 $source_y [expr {$first_left - 0.2}] $rb_first_x 0.3
hwire m2 $fold_y [expr {$first_left + 1.09}] [expr {$cascode_x - 0.445}] 0.3
hwire m2 $tail_y [expr {$first_left + 1.09}] [expr {$pair_x - 0.2}] 0.3
hwire m2 $row1_vss_y [lindex $nfet_ring 0] $row_end 0.3
hwire m2 $row2_vss_y [lindex $nfet_ring 0] $row_end 0.3
foreach y [list $row1_vss_y $row2_vss_y] {
    via [lindex $nfet_ring 0] $y m1 m2 v
}

# CASCODE
mos xcascode $cascode_x $array_y sky130_fd_pr__nfet_01v8 10 1
via [strip_x $cascode_x 1 1 0] $fold_y m1 m2 v
via $loop_drive_x [expr {$array_y + 1.0}] m1 m3 v
set cascode_gate_y [expr {[gate_y $array_y 10 1 n] + 0.3}]
via $cascode_x $cascode_gate_y m1 m2

# REPLICA PAIR
# The kit's gate contact holds one cut at L = 0.5 um. The poly runs on above
# it to a second contact of two cuts stacked along the finger.
mos xrep_pair $pair_x $pair_y sky130_fd_pr__nfet_01v8_lvt 18 0.5
via [strip_x $pair_x 0.5 1 0] $tail_y m1 m2 v
via $vcm_ref_x $vcm_ref_via_y m1 m3 v
set pad [gate_y $pair_y 18 1 n]
rect poly [expr {$pair_x - 0.25}] [expr {$pad - 0.12}] [expr {$pair_x + 0.25}] [expr {$pad + 1.33}]
rect pc [expr {$pair_x - 0.085}] [expr {$pad + 0.48}] [expr {$pair_x + 0.085}] [expr {$pad + 0.99}]
rect li [expr {$pair_x - 0.085}] [expr {$pad - 0.085}] [expr {$pair_x + 0.085}] [expr {$pad + 1.07}]
rect mcon [expr {$pair_x - 0.085}] [expr {$pad + 0.47}] [expr {$pair_x + 0.085}] [expr {$pad + 1.0}]
rect m1 [expr {$pair_x - 0.23}] [expr {$pad - 0.115}] [expr {$pair_x + 0.23}] [expr {$pad + 1.4}]
set pair_gate_via_y [expr {$pad + 1.0}]
via $pair_x $pair_gate_via_y m1 m2 v

# SMALL NFETS
set ring_top [lindex $nfet_ring 3]
inverter_devices n sky130_fd_pr__nfet_01v8 {0.42 1 1} 0.15 $small_n_y $ring_top $small_n_gate_y 0.21
small xoff_kick $off_kick_x $small_n_y sky130_fd_pr__nfet_01v8 0.42 0.5 n $ring_top $small_n_gate_y
small xstart $start_x $small_n_y sky130_fd_pr__nfet_01v8 0.42 2 n $ring_top $small_n_gate_y
small xoff_nbias $off_nbias_x $small_n_y sky130_fd_pr__nfet_01v8 2 0.5 n $ring_top $small_n_gate_y
small xoff_vcn $off_vcn_x $small_n_y sky130_fd_pr__nfet_01v8 0.42 0.5 n $ring_top $small_n_gate_y
small xcn_diode $diode_x $small_n_y sky130_fd_pr__nfet_01v8 0.42 2 n $ring_top $small_n_gate_y 0

# The diode's drain joins its far gate contact in m1
set right [strip_x $diode_x 2 1 1]
rect m1 [expr {$right - 0.25}] $small_n_y [expr {$right + 0.115}] [expr {[gate_y $small_n_y 0.42 1 n] + 0.115}]

# Inverter chain and the power-down gates on enb
foreach from [lrange $inverter_drain_x 0 1] to [lrange $inverter_x 1 2] {
    vwire m2 $from $small_n_gate_y $small_n_y 0.3
    hwire m2 $small_n_gate_y $from $to 0.3
}
set enb_drain [lindex $inverter_drain_x 2]
vwire m2 $enb_drain $enb_n_y $small_n_y 0.3
hwire m2 $enb_n_y $enb_drain $off_vcn_x 0.3
foreach x [list $off_kick_x $off_nbias_x $off_vcn_x] {
    vwire m2 $x $enb_n_y $small_n_gate_y 0.3
}

# kick from the power-down switch to the start-up gate
set kick_x [drain_x $off_kick_x 0.5]
hwire m2 $small_n_y $kick_x $start_x 0.3
vwire m2 $start_x $small_n_gate_y $small_n_y 0.3

# vcn from the cascode gate to the diode, the switch and the replica pair
vwire m2 $cascode_x $cascode_gate_y $small_n_y 0.3
hwire m2 $small_n_y $cascode_x $pair_x 0.3
vwire m2 $diode_x $small_n_gate_y $small_n_y 0.3
rect m2 [expr {$pair_x - 0.19}] [expr {$small_n_y - 0.15}] [expr {$pair_x + 0.19}] $pair_gate_via_y

guard_ring p {*}$nfet_ring

# RESISTOR ROWS
# Rb is four units in series between dummies, source at the top of the first.
# The replica's four units are the summer's load unit, drawn alike, vdd at the
# top of the first and vcm_ref at the top of the last.
proc resistor_row {name center_x center_y length} {
    global resistor_pitch
    device $name $center_x $center_y sky130_fd_pr__res_high_po_1p41 \
        l $length nx 6 viagl 100 viagr 100
    set positions {}
    for {set k 0} {$k < 6} {incr k} {
        lappend positions [expr {$center_x + ($k - 2.5) * $resistor_pitch}]
    }
    set reach [expr {$length / 2.0 + 2.05}]

    # end dummies on the ring
    foreach k {0 5} side {-1 1} {
        set x [lindex $positions $k]
        foreach sign {1 -1} {
            set y1 [expr {$center_y + $sign * ($reach - 2.105)}]
            set y2 [expr {$center_y + $sign * $reach}]
            rect m1 [expr {$x + $side * 1.2}] $y1 [expr {$x + $side * 0.6}] $y2
        }
    }
    return $positions
}

# Heads of neighbouring units joined in m1 at the given end (1 top, -1 bottom)
proc join_heads {positions center_y length from end} {
    set reach [expr {$length / 2.0 + 2.05}]
    set outer [expr {$center_y + $end * ($reach - 0.2)}]
    set inner [expr {$center_y + $end * ($reach - 1.0)}]
    rect m1 [lindex $positions $from] $inner [lindex $positions [expr {$from + 1}]] $outer
}

set rb_units [resistor_row xrb $rb_x $rb_y $rb_length]
foreach from {1 2 3 4} end {-1 1 -1 1} {
    join_heads $rb_units $rb_y $rb_length $from $end
}
via $rb_first_x $source_y m1 m2 v

set replica_units [resistor_row xrep $replica_x $replica_y $replica_length]
foreach from {1 2 3} end {-1 1 -1} {
    join_heads $replica_units $replica_y $replica_length $from $end
}
via [lindex $replica_units 1] $replica_vdd_y m1 m3 v
vwire m3 [lindex $replica_units 1] $replica_vdd_y [lindex $nwell_ring 1] 0.3
via [lindex $replica_units 1] [lindex $nwell_ring 1] m1 m3
via [lindex $replica_units 4] $vcm_ref_track m1 m2 v

# vss between the three rings
set strap_y 2.0
set rb_ring [list [expr {$rb_x - 5.995}] [expr {$rb_x + 5.995}]]
set replica_ring [list [expr {$replica_x - 5.995}] [expr {$replica_x + 5.995}]]
hwire m2 $strap_y [lindex $nfet_ring 2] [lindex $replica_ring 1] 0.4
foreach x [concat [lindex $nfet_ring 2] $rb_ring $replica_ring] {
    via $x $strap_y m1 m2 v
}

# SMALL PFETS
set ring_bottom [lindex $nwell_ring 1]
inverter_devices p sky130_fd_pr__pfet_01v8 {0.84 2 2} 0.35 $small_p_y $ring_bottom $small_p_gate_y 0.42
small xoff_loop $off_loop_x $small_p_y sky130_fd_pr__pfet_01v8 1 0.35 p $ring_bottom $small_p_gate_y
small xpullup $pullup_x $small_p_y sky130_fd_pr__pfet_01v8 0.55 20 p $ring_bottom $small_p_gate_y

# Inverter chain, and en on to the loop switch
vwire m2 [lindex $inverter_drain_x 0] $small_p_gate_y $small_p_y 0.3
hwire m2 $small_p_gate_y [lindex $inverter_drain_x 0] [lindex $inverter_x 1] 0.3
vwire m2 [lindex $inverter_drain_x 1] $small_p_gate_y $small_p_y 0.3
hwire m2 $small_p_gate_y [lindex $inverter_drain_x 1] $off_loop_x 0.3

# MIRROR
# One row of twelve 10 um fingers: A A B B C C B B A A between two dummies,
# A on nbias, B on loop_drive and C the cascode feed on vcn. Sources share
# the strips between the pairs.
mos xmirror $mirror_x $mirror_y sky130_fd_pr__pfet_01v8 10 4 12
set strip_net {vdd vdd a vdd b vdd c vdd b vdd a vdd vdd}
array set strip_track [list vdd $mirror_vdd_y a $mirror_a_y b $mirror_b_y c $mirror_c_y]
for {set k 0} {$k < 13} {incr k} {
    via [strip_x $mirror_x 4 12 $k] $strip_track([lindex $strip_net $k]) m1 m2 v
}
foreach y [list $mirror_a_y $mirror_b_y $mirror_c_y] {
    hwire m2 $y [expr {[strip_x $mirror_x 4 12 2] - 0.2}] [expr {[strip_x $mirror_x 4 12 10] + 0.2}] 0.3
}
hwire m2 $mirror_vdd_y [lindex $nwell_ring 0] [lindex $nwell_ring 2] 0.3
foreach x [list [lindex $nwell_ring 0] [lindex $nwell_ring 2]] {
    via $x $mirror_vdd_y m1 m2 v
}

# Gates of the ten active fingers meet in one m1 bar along their upper
# contacts. The dummies' lower contacts go to their outer source strips.
set bar_y [gate_y $mirror_y 10 1 p]
hwire m1 $bar_y [expr {[strip_x $mirror_x 4 12 1] + 0.165}] [expr {[strip_x $mirror_x 4 12 11] - 0.165}] 0.23
set dummy_pad [gate_y $mirror_y 10 -1 p]
foreach k {0 12} side {1 -1} {
    set x [strip_x $mirror_x 4 12 $k]
    rect m1 [expr {$x - 0.115}] [expr {$dummy_pad - 0.115}] [expr {$x + 0.115}] [expr {$mirror_y - 4.9}]
    rect m1 [expr {$x - $side * 0.115}] [expr {$dummy_pad - 0.115}] [expr {$x + $side * 0.3}] [expr {$dummy_pad + 0.115}]
}

guard_ring n {*}$nwell_ring

# VERTICAL RUNS
# Each net that crosses between the nfets and the well runs straight in m3.
set loop_load_x [drain_x $off_loop_x 0.35]
set loop_load_y [expr {$bar_y + 0.2}]
via $loop_load_x $loop_load_y m1 m3
vwire m3 $loop_load_x $small_p_y $loop_load_y 0.3
via $loop_load_x $small_p_y m2 m3 v

foreach x $inverter_x {
    via $x $small_n_gate_y m2 m3 v
    via $x $small_p_gate_y m2 m3 v
}
set enable_x [lindex $inverter_x 0]
vwire m3 $enable_x $small_n_gate_y $small_p_gate_y 0.3
foreach x $inverter_drain_x {
    via $x $small_n_y m2 m3 v
    via $x $small_p_y m2 m3 v
    vwire m3 $x $small_n_y $small_p_y 0.3
}

# enb on to the pull-up gate
via $enb_drain $enb_track m2 m3 v
via $pullup_x $small_p_gate_y m2 m3 v
vwire m3 $pullup_x $enb_track $small_p_gate_y 0.3
via $pullup_x $enb_track m2 m3 v
hwire m2 $enb_track $enb_drain $pullup_x 0.3

# kick from the sense unit, the switch and the start-up gate to the pull-up
hwire m2 $kick_y [expr {$ref_x + 0.445}] [expr {$kick_x + 0.2}] 0.3
via $kick_x $kick_y m2 m3 v
via $kick_x $small_n_y m2 m3 v
via $kick_x $kick_track m2 m3 v
vwire m3 $kick_x $kick_y $kick_track 0.3
set pullup_drain [drain_x $pullup_x 20]
via $pullup_drain $small_p_y m2 m3 v
via $pullup_drain $kick_track m2 m3 v
vwire m3 $pullup_drain $kick_track $small_p_y 0.3
hwire m2 $kick_track $kick_x $pullup_drain 0.3

# nbias from the reference to the power-down switch and mirror side A
hwire m2 $array_y $nbias_exit_x $nbias_x 0.3
via $nbias_x $array_y m2 m3 v
via $nbias_x $small_n_y m2 m3 v
via $nbias_x $mirror_a_y m2 m3 v
vwire m3 $nbias_x $array_y $mirror_a_y 0.3

# loop_drive from the cascode drain to mirror side B
via $loop_drive_x $mirror_b_y m2 m3 v
vwire m3 $loop_drive_x [expr {$array_y + 1.0}] $mirror_b_y 0.3

# vcn from the cascode gate to the feed fingers
via $vcn_x $small_n_y m2 m3 v
via $vcn_x $mirror_c_y m2 m3 v
vwire m3 $vcn_x $small_n_y $mirror_c_y 0.3

# vcm_ref from the replica pair to the last replica unit
via $vcm_ref_x $vcm_ref_track m2 m3 v
vwire m3 $vcm_ref_x $vcm_ref_via_y $vcm_ref_track 0.3
hwire m2 $vcm_ref_track $vcm_ref_x [lindex $replica_units 4] 0.3

# PORTS
set label_y 27.4
label_at enable m3 $enable_x $label_y
label_at en m3 [lindex $inverter_drain_x 1] $label_y
label_at enb m3 [lindex $inverter_drain_x 2] $label_y
label_at nbias m3 $nbias_x $label_y
label_at loop_drive m3 $loop_drive_x $label_y
label_at loop_load m3 $loop_load_x [expr {$mirror_y + 2.4}]
label_at vcm_ref m2 [expr {$vcm_ref_x + 2.0}] $vcm_ref_track
label_at inject m2 [drain_x $start_x 2] $small_n_y
label_at vdd m1 [expr {[lindex $nwell_ring 0] + 10.0}] [lindex $nwell_ring 3]
label_at vss m1 [expr {[lindex $nfet_ring 0] + 10.0}] [lindex $nfet_ring 1]

# The layout build fails unless this count is zero
puts "bias_core: $single_cuts single via cuts on signal nets, $signal_vias signal vias"

select top cell
gds write build/bias_core.gds
quit -noprompt
