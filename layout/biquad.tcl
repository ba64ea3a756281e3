cellname rename (UNNAMED) biquad_loop
load biquad_loop
snap internal
box 0 0 0 0

set top_cell biquad_loop
source layout/draw.tcl

# SIZES
# The same numbers as cells/biquad_loop.spice and its leaves
set input_scale 4.2
set input_degeneration 0.68
set loop_scale 1.4
set node1_load 5
set node2_load 1
set damping_length 24.55
set c1_side 21.21
set c2_side 27.6

# DEVICES
# Offsets from a generated transistor's origin, in um. With the gate contacts on
# top (nfet) the strips run from -w/2-0.155 to w/2-0.155, with them below (pfet)
# from -w/2+0.18 to w/2+0.18. The ring bar is the guard ring's m1 side.
proc mos {name type x y w l nf} {
    global devices
    switch $type {
        n {
            device $name $x $y sky130_fd_pr__nfet_01v8 w $w l $l nf $nf topc 1 botc 0 guard 1 viagb 100
            set strip_low [expr {$y - $w / 2.0 - 0.155}]
            set gate_y [expr {$y + $w / 2.0 + 0.17}]
            set ring_y [expr {$y - $w / 2.0 - 0.63}]
        }
        lvt {
            device $name $x $y sky130_fd_pr__nfet_01v8_lvt w $w l $l nf $nf topc 1 botc 0 guard 0
            set strip_low [expr {$y - $w / 2.0 - 0.155}]
            set gate_y [expr {$y + $w / 2.0 + 0.12}]
            set ring_y {}
        }
        lvt_below {
            device $name $x $y sky130_fd_pr__nfet_01v8_lvt w $w l $l nf $nf topc 0 botc 1 guard 0
            set strip_low [expr {$y - $w / 2.0 + 0.155}]
            set gate_y [expr {$y - $w / 2.0 - 0.12}]
            set ring_y {}
        }
        p {
            device $name $x $y sky130_fd_pr__pfet_01v8 w $w l $l nf $nf topc 0 botc 1 guard 1 viagt 100
            set strip_low [expr {$y - $w / 2.0 + 0.18}]
            set gate_y [expr {$y - $w / 2.0 - 0.19}]
            set ring_y [expr {$y + $w / 2.0 + 0.655}]
        }
    }
    set pitch [expr {$l + 0.29}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    dict set devices $name [dict create type $type x $x y $y w $w strips $strips \
        low $strip_low high [expr {$strip_low + $w}] gate $gate_y ring $ring_y]
}

proc info_of {name key} {
    global devices
    return [dict get $devices $name $key]
}

proc strip_x {name k} {
    return [lindex [info_of $name strips] $k]
}

# Joins the gate contacts of every finger in one m1 bar and returns its centre
proc gate_bar {name} {
    set strips [info_of $name strips]
    set y [info_of $name gate]
    set x [info_of $name x]
    set left [expr {min([lindex $strips 0] + 0.165, $x - 0.45)}]
    set right [expr {max([lindex $strips end] - 0.165, $x + 0.45)}]
    rect m1 $left [expr {$y - 0.165}] $right [expr {$y + 0.165}]
    return $y
}

# Two cuts inside a gate bar, because a via pad in m1 would reach the strips
proc gate_tap {x y} {
    rect via1 [expr {$x - 0.29}] [expr {$y - 0.13}] [expr {$x + 0.29}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.35}] [expr {$y - 0.19}] [expr {$x + 0.35}] [expr {$y + 0.19}]
}

# Sources run in m1 from their strip to the guard ring bar
proc strip_to_ring {name k} {
    set x [strip_x $name $k]
    set ring [info_of $name ring]
    if {[info_of $name type] eq "p"} {
        rect m1 [expr {$x - 0.115}] [info_of $name high] [expr {$x + 0.115}] [expr {$ring + 0.1}]
    } else {
        rect m1 [expr {$x - 0.115}] [expr {$ring - 0.1}] [expr {$x + 0.115}] [info_of $name low]
    }
}

# Odd strips are sources to the ring. Even strips are drains, each on an m2 row at the
# device's middle, returned.
proc drains_on_row {name} {
    set y [expr {([info_of $name low] + [info_of $name high]) / 2.0}]
    set last [expr {[llength [info_of $name strips]] - 1}]
    for {set k 0} {$k <= $last} {incr k} {
        if {$k % 2} {
            strip_to_ring $name $k
        } else {
            via [strip_x $name $k] $y m1 m2 v
        }
    }
    return $y
}

# A split device: odd strips are sources to the ring, and the drains alternate between the
# p row below the middle and the n row above it. Returns both rows.
proc split_drains {name offset} {
    set centre [expr {([info_of $name low] + [info_of $name high]) / 2.0}]
    set rows [list [expr {$centre - $offset}] [expr {$centre + $offset}]]
    set last [expr {[llength [info_of $name strips]] - 1}]
    for {set k 0} {$k <= $last} {incr k} {
        if {$k % 2} {
            strip_to_ring $name $k
        } else {
            via [strip_x $name $k] [lindex $rows [expr {($k / 2) % 2}]] m1 m2 v
        }
    }
    return $rows
}

# The kit's gate contact holds one cut at L = 0.5 um. The poly runs on above it
# to a contact of two cuts stacked along the finger, and the m1 goes up to top.
proc gate_column {name top} {
    set x [info_of $name x]
    set y [expr {[info_of $name y] + [info_of $name w] / 2.0}]
    rect poly [expr {$x - 0.25}] $y [expr {$x + 0.25}] [expr {$y + 1.45}]
    rect pc [expr {$x - 0.085}] [expr {$y + 0.6}] [expr {$x + 0.085}] [expr {$y + 1.11}]
    rect li [expr {$x - 0.085}] [expr {$y + 0.035}] [expr {$x + 0.085}] [expr {$y + 1.19}]
    rect mcon [expr {$x - 0.085}] [expr {$y + 0.59}] [expr {$x + 0.085}] [expr {$y + 1.12}]
    rect m1 [expr {$x - 0.23}] [expr {$y + 0.005}] [expr {$x + 0.23}] $top
}

# The same contact below a device whose gate contacts are at the bottom
proc gate_column_below {name bottom} {
    set x [info_of $name x]
    set y [expr {[info_of $name y] - [info_of $name w] / 2.0}]
    rect poly [expr {$x - 0.25}] [expr {$y - 1.45}] [expr {$x + 0.25}] $y
    rect pc [expr {$x - 0.085}] [expr {$y - 1.11}] [expr {$x + 0.085}] [expr {$y - 0.6}]
    rect li [expr {$x - 0.085}] [expr {$y - 1.19}] [expr {$x + 0.085}] [expr {$y - 0.035}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 1.12}] [expr {$x + 0.085}] [expr {$y - 0.59}]
    rect m1 [expr {$x - 0.23}] $bottom [expr {$x + 0.23}] [expr {$y - 0.005}]
}

# Resistor units of the 0p69 generator side by side, 1.17 um apart. Top and
# bottom are the centres of the m1 pads at the ends of each unit.
proc resistors {name x y length count} {
    global devices
    device $name $x $y sky130_fd_pr__res_high_po_0p69 l $length nx $count viagb 100 viagt 100
    set units {}
    for {set k 0} {$k < $count} {incr k} {
        lappend units [expr {$x + ($k - ($count - 1) / 2.0) * 1.17}]
    }
    set reach [expr {$length / 2.0 + 0.9975}]
    dict set devices $name [dict create x $x units $units top [expr {$y + $reach}] bottom [expr {$y - $reach}]]
}

proc unit_x {name k} {
    return [lindex [info_of $name units] $k]
}

# RISERS
# Every net that leaves a block rises in m3 to its own m2 track in the channel
# above the loads. Risers are collected here and drawn once the channel is placed.
set risers {}
proc riser {net x y} {
    global risers
    lappend risers [list $net $x $y]
}

# An m2 line between two points, named by its net
proc bus {name y x1 x2 {width 0.4}} {
    hwire m2 $y [expr {min($x1, $x2) - 0.2}] [expr {max($x1, $x2) + 0.2}] $width
}

# ROWS
set nbias_y 8.0
set vss_y 2.2

# TRANSCONDUCTOR
# Pair halves ABBA about the degeneration resistor (p_a n_a R n_b p_b), the
# split tail below and the split load above, each with its fingers
# interleaved p n p n, so every half and finger group has its centroid on the
# cell's axis. The p side is the mirror image of the n side.
proc gm_fingers {scale} {
    return [expr {int(floor(5 * $scale + 0.5))}]
}

proc gm_rows {scale degeneration} {
    set half_width [expr {5.0 * $scale}]
    set length [expr {58.2 * $degeneration / $scale}]
    set below [expr {max($length / 2.0 + 2.76, $half_width / 2.0 + 2.7)}]
    set above [expr {max($length / 2.0 + 2.76, $half_width / 2.0 + 3.6)}]
    return [list $below $above]
}

proc gm_width {scale} {
    set fingers [gm_fingers $scale]
    return [expr {2 * max($fingers * 1.29 + 0.7, 6.5)}]
}

proc gm_cell {name x0 scale degeneration nets load_y} {
    global nbias_y
    set fingers [gm_fingers $scale]
    set tail_width [expr {25.0 * $scale / $fingers}]
    set load_width [expr {16.0 * $scale / $fingers}]
    set half_width [expr {5.0 * $scale}]
    set length [expr {58.2 * $degeneration / $scale}]
    lassign [gm_rows $scale $degeneration] below above
    set pair_y [expr {$nbias_y + 1.2 + $below}]
    set in_p [expr {$x0 - 6.0}]
    set out_n [expr {$x0 - 3.6}]
    set src_p [expr {$x0 - 1.2}]
    set src_n [expr {$x0 + 1.2}]
    set out_p [expr {$x0 + 3.6}]
    set in_n [expr {$x0 + 6.0}]

    # tail, even strips are drains of p and n in turn, odd strips sources
    set tail ${name}_tail
    mos $tail n $x0 [expr {$nbias_y - $tail_width / 2.0 - 0.17}] $tail_width 1 [expr {2 * $fingers}]
    lassign [split_drains $tail 0.8] tail_p_y tail_n_y
    set left [expr {min([strip_x $tail 0], $src_p)}]
    set right [expr {max([strip_x $tail end], $src_n)}]
    bus src_p $tail_p_y $left $right
    bus src_n $tail_n_y $left $right
    gate_bar $tail
    for {set k 1} {$k < 2 * $fingers} {incr k 4} {
        gate_tap [expr {[strip_x $tail $k] + 0.645}] $nbias_y
    }

    # degeneration resistor between the halves
    set resistor ${name}_rdeg
    resistors $resistor $x0 $pair_y $length 1
    via $x0 [info_of $resistor top] m1 m2 v
    hwire m2 [info_of $resistor top] $src_p $x0 0.4
    via $x0 [info_of $resistor bottom] m1 m2 v
    hwire m2 [info_of $resistor bottom] $x0 $src_n 0.4

    # pair halves: drains on the outer strip, sources on the inner one
    set drain_y [expr {$pair_y - 0.155}]
    set source_p_y [expr {$pair_y - $half_width / 2.0 - 0.955}]
    set source_n_y [expr {$source_p_y - 0.9}]
    set gate_p_y [expr {$pair_y + $half_width / 2.0 + 1.9}]
    set gate_n_y [expr {$gate_p_y + 1.0}]
    foreach half {p_a n_a n_b p_b} offset {-4.8 -2.4 2.4 4.8} {
        set device ${name}_pair_$half
        mos $device lvt [expr {$x0 + $offset}] $pair_y $half_width 0.5 1
        set outer [expr {$offset < 0 ? 0 : 1}]
        set inner [expr {1 - $outer}]
        set side [string index $half 0]
        if {$side eq "p"} {
            via [strip_x $device $outer] [expr {$drain_y - 0.55}] m1 m2 v
            set source_y $source_p_y
            set gate_y $gate_p_y
        } else {
            via [strip_x $device $outer] [expr {$drain_y + 0.55}] m1 m2 v
            set source_y $source_n_y
            set gate_y $gate_n_y
        }
        set x [strip_x $device $inner]
        rect m1 [expr {$x - 0.115}] [expr {$source_y - 0.35}] [expr {$x + 0.115}] [info_of $device low]
        via $x $source_y m1 m2 v
        gate_column $device [expr {$gate_y + 0.35}]
        via [expr {$x0 + $offset}] $gate_y m1 m2 v
    }
    bus outn [expr {$drain_y - 0.55}] [expr {$x0 - 5.2}] [expr {$x0 + 5.2}]
    bus outp [expr {$drain_y + 0.55}] [expr {$x0 - 5.2}] [expr {$x0 + 5.2}]
    bus src_p $source_p_y [expr {$x0 - 4.4}] [expr {$x0 + 4.4}]
    bus src_n $source_n_y [expr {$x0 - 2.0}] [expr {$x0 + 2.0}]
    bus in_p $gate_p_y $in_p [expr {$x0 + 4.8}]
    bus in_n $gate_n_y [expr {$x0 - 2.4}] $in_n

    # load, strips as in the tail
    set load ${name}_load
    mos $load p $x0 $load_y $load_width 0.5 [expr {2 * $fingers}]
    lassign [split_drains $load 0.55] load_p_y load_n_y
    set left [expr {min([strip_x $load 0], $out_n)}]
    set right [expr {max([strip_x $load end], $out_p)}]
    bus outp $load_p_y $left $right
    bus outn $load_n_y $left $right
    set pgate_y [gate_bar $load]
    gate_tap $x0 $pgate_y

    # risers
    via $src_p $tail_p_y m2 m3 v
    via $src_p $source_p_y m2 m3 v
    via $src_p [info_of $resistor top] m2 m3 v
    vwire m3 $src_p [expr {$tail_p_y - 0.45}] [expr {[info_of $resistor top] + 0.45}] 0.4
    via $src_n $tail_n_y m2 m3 v
    via $src_n $source_n_y m2 m3 v
    via $src_n [info_of $resistor bottom] m2 m3 v
    vwire m3 $src_n [expr {$tail_n_y - 0.45}] [expr {max($source_n_y, [info_of $resistor bottom]) + 0.45}] 0.4
    via $out_n [expr {$drain_y - 0.55}] m2 m3 v
    via $out_n $load_n_y m2 m3 v
    via $out_p [expr {$drain_y + 0.55}] m2 m3 v
    via $out_p $load_p_y m2 m3 v
    via $in_p $gate_p_y m2 m3 v
    via $in_n $gate_n_y m2 m3 v
    via $x0 $pgate_y m2 m3
    foreach net {in_p out_n out_p in_n} x [list $in_p $out_n $out_p $in_n] \
            y [list $gate_p_y [expr {$drain_y - 0.55}] [expr {$drain_y + 0.55}] $gate_n_y] {
        riser [dict get $nets $net] $x $y
    }
    riser [dict get $nets pgate] $x0 $pgate_y
}

# Power-down switch on the vdd row. Its drain leaves through a jog across the
# ring, because a via pad on the strip would reach the source strip
proc switch_device {name x vdd_y en_y} {
    set switch_y [expr {$vdd_y - 1.155}]
    set drain_y [expr {$vdd_y - 1.1}]
    mos $name p $x $switch_y 1 0.15 1
    strip_to_ring $name 0
    rect m1 [expr {$x + 0.105}] [expr {$drain_y - 0.2}] [expr {$x + 1.64}] [expr {$drain_y + 0.2}]
    via [expr {$x + 1.45}] $drain_y m1 m2 v
    rect m1 [expr {$x - 0.19}] [expr {$en_y - 0.35}] [expr {$x + 0.19}] [expr {$switch_y - 0.6}]
    via $x $en_y m1 m2 v
    return $drain_y
}

# COMMON-MODE FEEDBACK
# The sense and reference devices form a cross-coupled quad. sense_p and
# ref_n on top with their gates up, ref_p and sense_n below with their gates
# down, so the two sense devices share a centroid with the two references.
# Each pair's degeneration resistors stand beside it, and their tops lie level
# with the gap between the rows, where the quad's sources come out.
set cmfb_offsets {tail_p -8.6 out_p -5.4 vdd -0.5 sum 0.5 vcm 5.4 shield 6.15 out_n 6.9 tail_n 8.6 column 11.0}
set shields {}

proc cmfb_top {load} {
    global nbias_y
    set width [expr {2.0 * $load}]
    set length [expr {60.0 / $load}]
    return [expr {max($nbias_y + 1.2 + $length + 3.76, $nbias_y + 5.355 + $width)}]
}

proc cmfb_height {load} {
    set width [expr {2.0 * $load}]
    set quad [expr {[cmfb_top $load] + 4.655 + $width}]
    set shift [expr {4.0 * $load}]
    set column [expr {$::nbias_y + 1.5 + $shift + 2.6 + 2 * (4.0 * $load + 1.4) + 20.0 / $load + 6.5}]
    return [expr {max($quad, $column)}]
}

proc cmfb {name x0 load nets vdd_y} {
    global nbias_y cmfb_offsets shields
    set width [expr {2.0 * $load}]
    set length [expr {60.0 / $load}]
    set column [expr {$x0 + [dict get $cmfb_offsets column]}]
    foreach {key offset} $cmfb_offsets {
        set at($key) [expr {$x0 + $offset}]
    }

    # tail: interleaved like the transconductors' tails
    set tail ${name}_tail
    mos $tail n $x0 [expr {$nbias_y - 2.67}] 5 1 [expr {2 * $load}]
    lassign [split_drains $tail 0.8] tail_p_y tail_n_y
    bus tail_p $tail_p_y $at(tail_p) [strip_x $tail end]
    bus tail_n $tail_n_y [strip_x $tail 0] $at(tail_n)
    gate_bar $tail
    for {set k 1} {$k < 2 * $load} {incr k 4} {
        gate_tap [expr {[strip_x $tail $k] + 0.645}] $nbias_y
    }

    # quad
    set top [cmfb_top $load]
    set gap_low [expr {$top - 0.5}]
    set gap_high [expr {$top + 0.5}]
    set lower_y [expr {$top - 1.255 - $width / 2.0}]
    set upper_y [expr {$top + 1.255 + $width / 2.0}]
    mos ${name}_sense_p lvt [expr {$x0 - 1.6}] $upper_y $width 0.5 1
    mos ${name}_ref_n lvt [expr {$x0 + 1.6}] $upper_y $width 0.5 1
    mos ${name}_ref_p lvt_below [expr {$x0 - 1.6}] $lower_y $width 0.5 1
    mos ${name}_sense_n lvt_below [expr {$x0 + 1.6}] $lower_y $width 0.5 1

    # sources out into the gap, on to the resistor tops
    foreach device {sense_p ref_n} k {0 1} {
        set x [strip_x ${name}_$device $k]
        rect m1 [expr {$x - 0.115}] [expr {$gap_high - 0.35}] [expr {$x + 0.115}] [info_of ${name}_$device low]
        via $x $gap_high m1 m2 v
    }
    foreach device {ref_p sense_n} k {0 1} {
        set x [strip_x ${name}_$device $k]
        rect m1 [expr {$x - 0.115}] [info_of ${name}_$device high] [expr {$x + 0.115}] [expr {$gap_low + 0.35}]
        via $x $gap_low m1 m2 v
    }

    # drains: sense to vdd, reference to sum
    set upper_centre [expr {$upper_y - 0.155}]
    set lower_centre [expr {$lower_y + 0.155}]
    via [strip_x ${name}_sense_p 1] $upper_centre m1 m2 v
    hwire m2 $upper_centre [strip_x ${name}_sense_p 1] $at(vdd) 0.4
    via [strip_x ${name}_ref_n 0] $upper_centre m1 m2 v
    hwire m2 $upper_centre $at(sum) [strip_x ${name}_ref_n 0] 0.4
    via [strip_x ${name}_ref_p 1] [expr {$lower_centre - 0.5}] m1 m2 v
    hwire m2 [expr {$lower_centre - 0.5}] [strip_x ${name}_ref_p 1] $at(sum) 0.4
    via [strip_x ${name}_sense_n 0] [expr {$lower_centre + 0.5}] m1 m2 v
    hwire m2 [expr {$lower_centre + 0.5}] $at(vdd) [strip_x ${name}_sense_n 0] 0.4
    via $at(vdd) [expr {$lower_centre + 0.5}] m2 m3 v
    via $at(sum) [expr {$lower_centre - 0.5}] m2 m3 v
    via $at(vdd) $upper_centre m2 m3 v
    via $at(sum) $upper_centre m2 m3 v

    # gates: outp and vcm_ref above, vcm_ref and outn below
    set gate_1 [expr {$upper_y + $width / 2.0 + 1.9}]
    set gate_2 [expr {$gate_1 + 1.0}]
    set gate_3 [expr {$lower_y - $width / 2.0 - 1.9}]
    set gate_4 [expr {$gate_3 - 1.0}]
    gate_column ${name}_sense_p [expr {$gate_1 + 0.35}]
    via [expr {$x0 - 1.6}] $gate_1 m1 m2 v
    gate_column ${name}_ref_n [expr {$gate_2 + 0.35}]
    via [expr {$x0 + 1.6}] $gate_2 m1 m2 v
    gate_column_below ${name}_ref_p [expr {$gate_3 - 0.35}]
    via [expr {$x0 - 1.6}] $gate_3 m1 m2 v
    gate_column_below ${name}_sense_n [expr {$gate_4 - 0.35}]
    via [expr {$x0 + 1.6}] $gate_4 m1 m2 v
    bus out_p $gate_1 $at(out_p) [expr {$x0 - 1.6}]
    bus vcm $gate_2 [expr {$x0 + 1.6}] $at(vcm)
    bus vcm $gate_3 [expr {$x0 - 1.6}] $at(vcm)
    bus out_n $gate_4 [expr {$x0 + 1.6}] $at(out_n)
    via $at(out_p) $gate_1 m2 m3 v
    via $at(vcm) $gate_2 m2 m3 v
    via $at(vcm) $gate_3 m2 m3 v
    via $at(out_n) $gate_4 m2 m3 v
    vwire m3 $at(vcm) [expr {$gate_3 - 0.45}] [expr {$gate_2 + 0.45}] 0.4

    # The vcm_ref and out_n risers run side by side up to the channel, so a vss line in m3
    # parts them. It is drawn up to the capacitors' sheet once the sheet is placed.
    lappend shields [list vss $at(shield) [expr {$gate_4 - 0.45}]]
    riser [dict get $nets outp] $at(out_p) $gate_1
    riser [dict get $nets vcm_ref] $at(vcm) $gate_2
    riser [dict get $nets outn] $at(out_n) $gate_4

    # degeneration resistors, pa and pb on the left, nb and na on the right
    set resistor_y [expr {$top - $length / 2.0 - 0.9975}]
    resistors ${name}_rdeg_p [expr {$x0 - 8.6}] $resistor_y $length 2
    resistors ${name}_rdeg_n [expr {$x0 + 8.6}] $resistor_y $length 2
    foreach group {p n} outer {0 1} inner {1 0} side {-1 1} {
        set resistor ${name}_rdeg_$group
        set outer_x [unit_x $resistor $outer]
        set inner_x [unit_x $resistor $inner]
        via $outer_x $gap_high m1 m2 v
        via $inner_x $gap_low m1 m2 v
        hwire m2 $gap_high $outer_x [strip_x ${name}_[expr {$group eq "p" ? "sense_p" : "ref_n"}] $outer] 0.4
        hwire m2 $gap_low $inner_x [strip_x ${name}_[expr {$group eq "p" ? "ref_p" : "sense_n"}] $outer] 0.4
        set bottom [info_of $resistor bottom]
        rect m1 [expr {min($outer_x, $inner_x) - 0.295}] [expr {$bottom - 0.35}] [expr {max($outer_x, $inner_x) + 0.295}] [expr {$bottom + 0.35}]
        set x [info_of $resistor x]
        via $x $bottom m1 m3 v
        set tail_y [expr {$group eq "p" ? $tail_p_y : $tail_n_y}]
        via $x $tail_y m2 m3 v
        vwire m3 $x [expr {$tail_y - 0.45}] [expr {$bottom + 0.45}] 0.4
    }

    # sink and shift on the right, with pgate rising between them and the resistors
    set pgate_x [expr {$column + 0.5}]
    set sink_half [expr {$load * 1.29 / 2.0 + 0.655}]
    set sink_x [expr {$column + 1.5 + $sink_half}]
    set sink ${name}_sink
    mos $sink n $sink_x [expr {$nbias_y - 2.67}] 5 1 $load
    set sink_y [drains_on_row $sink]
    bus pgate $sink_y $pgate_x [strip_x $sink end]
    gate_bar $sink
    gate_tap [expr {[strip_x $sink 0] + 0.645}] $nbias_y
    via $pgate_x $sink_y m2 m3 v

    set shift_width [expr {4.0 * $load}]
    set shift ${name}_shift
    mos $shift lvt $sink_x [expr {$nbias_y + 1.5 + 0.155 + $shift_width / 2.0}] $shift_width 0.5 1
    set shift_y [expr {[info_of $shift y] - 0.155}]
    via [strip_x $shift 0] $shift_y m1 m2 v
    hwire m2 $shift_y $pgate_x [strip_x $shift 0] 0.4
    via $pgate_x $shift_y m2 m3 v
    set gate_y [expr {[info_of $shift y] + $shift_width / 2.0 + 1.9}]
    gate_column $shift [expr {$gate_y + 0.35}]
    via $sink_x $gate_y m1 m2 v
    label_at [dict get $nets sum_load] m2 $sink_x $gate_y

    # compensation: two MIM units on vdd, the resistor above them to sum
    set capacitor_x [expr {$column + 7.0}]
    set capacitor_length [expr {4.0 * $load}]
    set first_y [expr {$gate_y + 1.35 + $capacitor_length / 2.0 + 0.2}]
    set second_y [expr {$first_y + $capacitor_length + 1.4}]
    device ${name}_comp_a $capacitor_x $first_y sky130_fd_pr__cap_mim_m3_1 w 8 l $capacitor_length
    device ${name}_comp_b $capacitor_x $second_y sky130_fd_pr__cap_mim_m3_1 w 8 l $capacitor_length
    rect m3 [expr {$capacitor_x - 4.93}] $first_y [expr {$capacitor_x + 4.93}] $second_y
    set drain_x [strip_x $shift 1]
    via $drain_x $shift_y m1 m3 v
    vwire m3 $drain_x [expr {$shift_y - 0.45}] $first_y 0.5

    set rcomp_length [expr {20.0 / $load}]
    set rcomp ${name}_rcomp
    set rcomp_x [expr {$capacitor_x - 2.0}]
    resistors $rcomp $rcomp_x [expr {$second_y + $capacitor_length / 2.0 + 1.2 + $rcomp_length / 2.0 + 2.76}] $rcomp_length 1
    via $rcomp_x [info_of $rcomp bottom] m1 m4 v
    vwire m4 $rcomp_x [expr {$first_y - $capacitor_length / 2.0 + 0.5}] [info_of $rcomp bottom] 0.8
    set sum_x [expr {$capacitor_x - 3.5}]
    via $rcomp_x [info_of $rcomp top] m1 m2 v
    hwire m2 [info_of $rcomp top] $sum_x $rcomp_x 0.4
    via $sum_x [info_of $rcomp top] m2 m3 v

    # the vdd row: replica in the middle, then preset and off
    set replica ${name}_replica
    mos $replica p $x0 [expr {$vdd_y - 2.255}] 3.2 0.5 $load
    set replica_y [drains_on_row $replica]
    set pgate_y [gate_bar $replica]
    gate_tap $x0 $pgate_y
    hwire m2 $pgate_y $x0 $pgate_x 0.4
    via $pgate_x $pgate_y m2 m3 v
    vwire m3 $pgate_x [expr {$sink_y - 0.45}] [expr {$vdd_y - 0.65}] 0.4
    label_at [dict get $nets pgate] m3 $pgate_x [expr {$vdd_y - 1.5}]

    set en_y [expr {$vdd_y - 3.0}]
    set en_x [expr {$column + 2.0}]
    set preset_x [expr {$x0 + 7.6}]
    set off_x [expr {$x0 + 11.2}]
    set drain_y [switch_device ${name}_off $off_x $vdd_y $en_y]
    hwire m2 $drain_y [expr {$off_x + 1.45}] $pgate_x 0.4
    via $pgate_x $drain_y m2 m3 v
    switch_device ${name}_preset $preset_x $vdd_y $en_y
    vwire m2 [expr {$preset_x + 1.45}] $replica_y $drain_y 0.4
    bus en $en_y $preset_x $en_x
    via $en_x $en_y m2 m3 v
    riser [dict get $nets en] $en_x $en_y

    bus sum $replica_y [strip_x $replica 0] $sum_x
    via $at(sum) $replica_y m2 m3 v
    vwire m3 $at(sum) [expr {$lower_centre - 0.95}] [expr {$replica_y + 0.45}] 0.4
    via $sum_x $replica_y m2 m3 v
    vwire m3 $sum_x [expr {[info_of $rcomp top] - 0.45}] [expr {$replica_y + 0.45}] 0.4
    label_at [dict get $nets sum_drive] m3 $at(sum) [expr {$replica_y - 1.5}]

    via $at(vdd) $vdd_y m1 m3
    vwire m3 $at(vdd) [expr {$lower_centre + 0.05}] $vdd_y 0.4

    # compensation MIMs reach vdd at the ring bar of the vdd row
    set strap_x [expr {$capacitor_x + 3.5}]
    vwire m3 $strap_x $second_y $vdd_y 0.8
    via $strap_x $vdd_y m1 m3
}

# FLOOR PLAN
# From left to right: cmfb_2, gm_2, gm_in, gm_fb, cmfb_1. The two loop cells
# have the same orientation, and each stands between the input cell and a cmfb.
set gap 1.5
set cmfb_left 10.6
set cmfb_right 23.0
set loop_width [gm_width $loop_scale]
# The input cell's slot also holds the damping pair, 12 um right of its axis
set input_width [expr {max([gm_width $input_scale], 29.0)}]
set cmfb_2_x [expr {$cmfb_left + 1.5}]
set gm_2_x [expr {$cmfb_2_x + $cmfb_right + $gap + $loop_width / 2.0}]
set gm_in_x [expr {$gm_2_x + ($loop_width + $input_width) / 2.0 + $gap}]
set gm_fb_x [expr {$gm_in_x + ($loop_width + $input_width) / 2.0 + $gap}]
set cmfb_1_x [expr {$gm_fb_x + $loop_width / 2.0 + $gap + $cmfb_left}]
set right_edge [expr {$cmfb_1_x + $cmfb_right + 1.5}]

# The vdd row sits above the tallest block
set tallest [expr {max([cmfb_height $node1_load], [cmfb_height $node2_load])}]
foreach {scale degeneration} [list $loop_scale 1 $input_scale $input_degeneration] {
    lassign [gm_rows $scale $degeneration] below above
    set tallest [expr {max($tallest, $nbias_y + 1.2 + $below + $above)}]
}
set vdd_y [expr {$tallest + 5.0}]
set load_y [expr {$vdd_y - 2.255}]

# BLOCKS
gm_cell xgm_2 $gm_2_x $loop_scale 1 {in_p outp in_n outn out_p mid_p out_n mid_n pgate pg2_load} $load_y
gm_cell xgm_in $gm_in_x $input_scale $input_degeneration {in_p inp in_n inn out_p outp out_n outn pgate pg1_load} $load_y
gm_cell xgm_fb $gm_fb_x $loop_scale 1 {in_p mid_p in_n mid_n out_p outn out_n outp pgate pg1_load} $load_y
cmfb xcmfb_2 $cmfb_2_x $node2_load {outp mid_p outn mid_n vcm_ref vcm_ref en en pgate pg2_drive sum_drive sum2_drive sum_load sum2_load} $vdd_y
cmfb xcmfb_1 $cmfb_1_x $node1_load {outp outp outn outn vcm_ref vcm_ref en en pgate pg1_drive sum_drive sum1_drive sum_load sum1_load} $vdd_y

# DAMPING
# Two units side by side under the input cell's load, joined at the bottom
# (damp), each top on one output
set damping_x [expr {$gm_in_x + 12.0}]
set damping_y [expr {$vdd_y - 6.0 - $damping_length / 2.0 - 2.76}]
resistors xrd $damping_x $damping_y $damping_length 2
set bottom [info_of xrd bottom]
rect m1 [expr {[unit_x xrd 0] - 0.295}] [expr {$bottom - 0.35}] [expr {[unit_x xrd 1] + 0.295}] [expr {$bottom + 0.35}]
foreach k {0 1} net {outp outn} side {-1 1} {
    set x [unit_x xrd $k]
    set riser_x [expr {$damping_x + $side * 1.8}]
    via $x [info_of xrd top] m1 m2 v
    hwire m2 [info_of xrd top] $x $riser_x 0.4
    via $riser_x [info_of xrd top] m2 m3 v
    riser $net $riser_x [info_of xrd top]
}

# RAILS
# Each rail widens away from the devices, vss down to the cell's edge and vdd under the two
# lowest tracks, to about 9 and 7 Ohm end to end.
rect m1 0.0 0.0 $right_edge [expr {$vss_y + 0.2}]
hwire m2 $nbias_y 0.0 $right_edge 0.3
rect m1 0.0 [expr {$vdd_y - 0.2}] $right_edge [expr {$vdd_y + 2.6}]


# CHANNEL
# A vss track shields vcm_ref from the signal tracks
set tracks {pg2_load pg1_load en vcm_ref shield mid_n mid_p outn outp}
set track_y [expr {$vdd_y + 1.5}]
foreach net $tracks {
    set track($net) $track_y
    set track_y [expr {$track_y + 1.0}]
}

# INTEGRATING CAPACITORS
# Two rows of four above the channel, C1 below C2, each row p_a n_a n_b p_b so
# that p and n sit side by side and share a centroid. Every bottom plate lies
# on one m3 sheet on vss. Top plates drop to their tracks in m4, C2 through the
# gaps between the C1 units.
set column_pitch 31.5
set c1_y [expr {$track_y + 1.5 + $c1_side / 2.0 + 0.2}]
set c2_y [expr {$c1_y + $c1_side / 2.0 + 1.8 + $c2_side / 2.0 + 0.2}]

# A drop lands on its track with an m3 pad, so it takes the nearest place in
# its window that keeps 1.3 um from every riser
proc clear_of_risers {x low high} {
    global risers shields
    for {set step 0} {$step < 200} {incr step} {
        set candidate [expr {$x + ($step % 2 ? 1 : -1) * 0.1 * (($step + 1) / 2)}]
        if {$candidate < $low || $candidate > $high} {
            continue
        }
        set clear 1
        foreach entry [concat $risers $shields] {
            if {abs([lindex $entry 1] - $candidate) < 1.3} {
                set clear 0
                break
            }
        }
        if {$clear} {
            return $candidate
        }
    }
    error "no place for a drop near $x"
}

# The array moves sideways until every drop finds a place
proc drop_places {array_x} {
    global column_pitch
    set places {}
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$array_x + $k * $column_pitch}]
        lappend places [clear_of_risers [expr {$x - 3.0}] [expr {$x - 11.5}] [expr {$x + 10.1}]]
        lappend places [clear_of_risers [expr {$x - 13.5}] [expr {$x - 14.4}] [expr {$x - 12.7}]]
    }
    return $places
}
set array_x [expr {$gm_in_x - 1.5 * $column_pitch}]
while {[catch {drop_places $array_x} places]} {
    set array_x [expr {$array_x + 0.5}]
}

foreach node {p_a n_a n_b p_b} k {0 1 2 3} {
    set x [expr {$array_x + $k * $column_pitch}]
    set side [string index $node 0]
    device xc1_$node $x $c1_y sky130_fd_pr__cap_mim_m3_1 w $c1_side l $c1_side
    set drop_x [lindex $places [expr {2 * $k}]]
    set net [expr {$side eq "p" ? "outp" : "outn"}]
    vwire m4 $drop_x [expr {$track($net) - 0.5}] [expr {$c1_y - $c1_side / 2.0 + 1.0}] 0.8
    via $drop_x $track($net) m2 m4
    lappend drops $net $drop_x

    device xc2_$node $x $c2_y sky130_fd_pr__cap_mim_m3_1 w $c2_side l $c2_side
    set drop_x [lindex $places [expr {2 * $k + 1}]]
    set net [expr {$side eq "p" ? "mid_p" : "mid_n"}]
    vwire m4 $drop_x [expr {$track($net) - 0.5}] [expr {$c2_y - $c2_side / 2.0 + 1.0}] 0.8
    via $drop_x $track($net) m2 m4
    lappend drops $net $drop_x
}
set sheet_low [expr {$c1_y - $c1_side / 2.0 - 0.2}]
set sheet_high [expr {$c2_y + $c2_side / 2.0 + 0.2}]
rect m3 0.2 $sheet_low [expr {$right_edge - 0.2}] $sheet_high

# The sheet reaches the vss rail down both edges, and the shields reach the sheet
foreach x [list 0.6 [expr {$right_edge - 0.6}]] {
    tie $x $vss_y m1 m3
    vwire m3 $x $vss_y $sheet_low 0.8
    tie $x $track(shield) m2 m3
}
hwire m2 $track(shield) 0.6 [expr {$right_edge - 0.6}] 0.4
foreach entry $shields {
    lassign $entry net x bottom
    vwire m3 $x $bottom [expr {$sheet_low + 0.2}] 0.3
}

# TRACKS
array set span {}
foreach entry $risers {
    lassign $entry net x y
    if {[info exists track($net)]} {
        set top $track($net)
        via $x $top m2 m3 v
        lappend span($net) $x
    } else {
        set top [expr {$vdd_y + 1.5}]
        label_at $net m3 $x $top
    }
    vwire m3 $x [expr {$y - 0.45}] [expr {$top + 0.45}] 0.4
}
foreach {net x} $drops {
    lappend span($net) $x
}
foreach net [lsearch -all -inline -not $tracks shield] {
    set xs [lsort -real $span($net)]
    hwire m2 $track($net) [expr {[lindex $xs 0] - 0.4}] [expr {[lindex $xs end] + 0.4}] 0.4
}

# PORTS
foreach net {outp outn pg1_load pg2_load en vcm_ref} {
    label_at $net m2 [expr {[lindex [lsort -real $span($net)] 0] - 0.2}] $track($net)
}
label_at vdd m1 0.5 $vdd_y
label_at vss m1 0.5 $vss_y
label_at nbias m2 0.5 $nbias_y

# The layout build fails unless this count is zero
puts "biquad_loop: $single_cuts single via cuts on signal nets, $signal_vias signal vias"

select top cell
gds write build/biquad_loop.gds
quit -noprompt
