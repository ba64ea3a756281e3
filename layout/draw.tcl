# PLACEMENT AND PAINT
proc iu {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    box [iu [expr {min($x1, $x2)}]] [iu [expr {min($y1, $y2)}]] \
        [iu [expr {max($x1, $x2)}]] [iu [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# VIAS
# Each level is cut size, border and spacing of the kit's squares rule, then
# the pad beyond the contact area on the lower and upper metal. Magic cuts a
# contact area into as many squares as fit, so the count follows from its size.
set levels {m1 m2 m3 m4 m5}
array set cut_rule {
    via1 {0.15 0.055 0.17 0.06 0.06}
    via2 {0.20 0.04 0.20 0.06 0.11}
    via3 {0.20 0.06 0.20 0.09 0.09}
    via4 {0.80 0.19 0.80 0.06 0.21}
}
set signal_vias 0
set single_cuts 0

proc cuts_in {length size border spacing} {
    return [expr {int(floor(($length - 2 * $border + $spacing) / ($size + $spacing) + 1e-6))}]
}

# Stacks contact areas of the given number of cuts from one metal to another,
# in a row along x (h) or y (v), and returns the fewest cuts of any level.
proc stack {x y from to along count} {
    global levels cut_rule
    set fewest 1000
    for {set level [lsearch $levels $from]} {$level < [lsearch $levels $to]} {incr level} {
        set cut via[expr {$level + 1}]
        lassign $cut_rule($cut) size border spacing lower upper
        set long [expr {2 * $border + $count * $size + ($count - 1) * $spacing}]
        set short [expr {2 * $border + $size}]
        if {$along eq "h"} {
            set dx [expr {$long / 2.0}]
            set dy [expr {$short / 2.0}]
        } else {
            set dx [expr {$short / 2.0}]
            set dy [expr {$long / 2.0}]
        }
        foreach layer [list [lindex $levels $level] [lindex $levels [expr {$level + 1}]]] pad [list $lower $upper] {
            rect $layer [expr {$x - $dx - $pad}] [expr {$y - $dy - $pad}] [expr {$x + $dx + $pad}] [expr {$y + $dy + $pad}]
        }
        rect $cut [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
        set cuts [expr {[cuts_in [expr {2 * $dx}] $size $border $spacing] * [cuts_in [expr {2 * $dy}] $size $border $spacing]}]
        set fewest [expr {min($fewest, $cuts)}]
    }
    return $fewest
}

# Signal connections get two cuts at every level
proc via {x y from to {along h}} {
    global signal_vias single_cuts
    incr signal_vias
    if {[stack $x $y $from $to $along 2] < 2} {
        incr single_cuts
    }
}

# Shields, guards and dummies on vss
proc tie {x y from to} {
    stack $x $y $from $to h 1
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
    global top_cell
    load $top_cell
    select cell $name
    move to [expr {[iu $x] + [lindex $extent 0]}] [expr {[iu $y] + [lindex $extent 1]}]
    select clear
}
