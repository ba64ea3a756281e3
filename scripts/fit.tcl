# Model parameters from block runs. Complex numbers are {re im} lists.

namespace eval ::fit {
    variable pi [expr {acos(-1.0)}]
    # ratio of the next phase's voltage to this phase's (I+ Q+ I- Q-) for each sequence
    variable rotation {wanted {0.0 -1.0} image {0.0 1.0}}
}

# COMPLEX ARITHMETIC
proc ::fit::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc ::fit::sub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc ::fit::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc ::fit::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} {
        error "fit: division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc ::fit::scale {a k} {
    list [expr {[lindex $a 0] * $k}] [expr {[lindex $a 1] * $k}]
}

proc ::fit::conjugate {a} {
    list [lindex $a 0] [expr {-[lindex $a 1]}]
}

proc ::fit::magnitude {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# j omega x
proc ::fit::jw {omega x} {
    list 0.0 [expr {$omega * $x}]
}

proc ::fit::complex_column {table re im} {
    set result {}
    foreach a [measure::column $table $re] b [measure::column $table $im] {
        lappend result [list $a $b]
    }
    return $result
}

# Linear interpolation of complex values on a rising grid.
proc ::fit::interpolate {frequencies values f} {
    set count [llength $frequencies]
    if {$count != [llength $values] || $count < 2} {
        error "fit: grid and values differ in length or are too short"
    }
    for {set k 1} {$k < $count} {incr k} {
        set f0 [lindex $frequencies [expr {$k - 1}]]
        set f1 [lindex $frequencies $k]
        if {$f1 <= $f0} {
            error "fit: frequencies do not rise at $f1"
        }
        if {$f >= $f0 && $f <= $f1} {
            set t [expr {($f - $f0) / ($f1 - $f0)}]
            set a [lindex $values [expr {$k - 1}]]
            set b [lindex $values $k]
            return [add [scale $a [expr {1.0 - $t}]] [scale $b $t]]
        }
    }
    error "fit: $f Hz lies outside the grid"
}

# NULLS
# The deepest local minima of a response, each refined by a complex line through its
# neighbours, in rising frequency.
proc ::fit::nulls {frequencies responses count} {
    set n [llength $frequencies]
    if {$n != [llength $responses]} {
        error "fit: grid and response differ in length"
    }
    set minima {}
    for {set k 1} {$k < $n - 1} {incr k} {
        set here [magnitude [lindex $responses $k]]
        if {$here < [magnitude [lindex $responses [expr {$k - 1}]]]
                && $here < [magnitude [lindex $responses [expr {$k + 1}]]]} {
            lappend minima [list $here $k]
        }
    }
    if {[llength $minima] < $count} {
        error "fit: [llength $minima] nulls found, $count expected"
    }
    set found {}
    foreach minimum [lrange [lsort -real -index 0 $minima] 0 [expr {$count - 1}]] {
        set k [lindex $minimum 1]
        set below [lindex $frequencies [expr {$k - 1}]]
        set above [lindex $frequencies [expr {$k + 1}]]
        set slope [scale [sub [lindex $responses [expr {$k + 1}]] [lindex $responses [expr {$k - 1}]]] \
            [expr {1.0 / ($above - $below)}]]
        set h [lindex $responses $k]
        set t [expr {-[lindex [mul [conjugate $slope] $h] 0] / pow([magnitude $slope], 2)}]
        set f [expr {min(max([lindex $frequencies $k] + $t, $below), $above)}]
        lappend found $f
    }
    return [lsort -real $found]
}

# POLYPHASE STAGE
# One stage in the sequence domain: conductance G to its own input, C to the next phase's
# input, c_input from its input to ground. Given the load on its output it returns the
# transfer and the input admittance. The resistor's body capacitance to ground, drawn as a T
# (two halves of the resistor with the body at the middle), makes the resistor a two-port:
# y_self at either end, y_through across. With no body both are G.
proc ::fit::resistor {omega conductance body} {
    set g [list [expr {2.0 * $conductance}] 0.0]
    set yb [jw $omega $body]
    set y_self [div [mul $g [add $yb $g]] [add $yb [scale $g 2.0]]]
    set y_through [div [mul $g $g] [add $yb [scale $g 2.0]]]
    return [list $y_self $y_through]
}

proc ::fit::stage {omega conductance capacitance c_input load rotation {body 0.0}} {
    lassign [resistor $omega $conductance $body] y_self y_through
    set wc [jw $omega $capacitance]
    set transfer [div [add $y_through [mul $rotation $wc]] [add [add $y_self $wc] $load]]
    set through [sub $y_self [mul $y_through $transfer]]
    set across [mul $wc [sub {1.0 0.0} [div $transfer $rotation]]]
    set admittance [add [add $through $across] [jw $omega $c_input]]
    return [list $transfer $admittance]
}

# The inverse of a stage without body: the load that gives a measured input admittance.
proc ::fit::peel {omega admittance conductance capacitance c_input rotation} {
    set g [list $conductance 0.0]
    set wc [jw $omega $capacitance]
    set numerator [sub [add [add $g $wc] [jw $omega $c_input]] $admittance]
    set transfer [div $numerator [add $g [div $wc $rotation]]]
    set load [sub [div [add $g [mul $rotation $wc]] $transfer] [add $g $wc]]
    return [list $transfer $load]
}

# Both stages from the core driven at its pins. Each stage nulls the image where
# omega R C = 1, whatever loads it, and there the stage's output is at ground, so at the null
# of the stage at the pins the input admittance shows that stage alone. The stages may come in
# either order, and both choices give networks that are the same at the pins and the output,
# but only the right one has no negative capacitance to ground. The lower null is tried first.
# A resistor's body capacitance leaves each null a finite depth, so each body is then set to
# give its null the depth of the runs.
proc ::fit::polyphase {image wanted band_start band_stop} {
    lassign [nulls [dict get $image frequency] [dict get $image output] 2] zero_low zero_high
    set reasons {}
    foreach {first second} [list $zero_low $zero_high $zero_high $zero_low] {
        if {[catch {polyphase_stages $image $wanted $first $second $band_start $band_stop} network]} {
            lappend reasons $network
            continue
        }
        set negative [lmap name {c_pin c_mid c_poly} {expr {[dict get $network $name] < 0 ? $name : [continue]}}]
        if {[llength $negative] == 0} {
            set network [polyphase_bodies $network $image $wanted $first $second]
            return [dict merge $network [dict create zero_low $zero_low zero_high $zero_high]]
        }
        lappend reasons "with the stage at the pins nulling at [format %.4g $first] Hz,\
            [join $negative { and }] fall below zero"
    }
    error "fit: no order of the polyphase stages fits ([join $reasons {; }])"
}

# Image over wanted at the output, complex, as measured and as the network gives it.
proc ::fit::residual_measured {image wanted f} {
    set frequencies [dict get $image frequency]
    div [interpolate $frequencies [dict get $image output] $f] \
        [interpolate [dict get $wanted frequency] [dict get $wanted output] $f]
}

proc ::fit::residual_model {network f} {
    div [polyphase_output $network $f image] [polyphase_output $network $f wanted]
}

# Each body in turn so that the network's residual at its stage's null has the measured
# magnitude. The residual is near linear in the body, r0 + b x, so x comes from a quadratic;
# where no x reaches the depth, the one nearest it. Three rounds. The stages keep the values
# fitted without bodies: fitted again with them, the wanted admittance moves capacitance from
# the output node into the second body and the gain at 4 MHz rises 0.5 dB above the runs'.
proc ::fit::polyphase_bodies {network image wanted first second} {
    set bodies {cb1 0.0 cb2 0.0}
    set targets [lmap f [list $first $second] {magnitude [residual_measured $image $wanted $f]}]
    for {set round 0} {$round < 3} {incr round} {
        foreach name {cb1 cb2} f [list $first $second] capacitance {c1 c2} target $targets {
            set trial [dict merge $network $bodies]
            set r0 [residual_model $trial $f]
            set probe [expr {0.01 * [dict get $network $capacitance]}]
            dict set trial $name [expr {[dict get $bodies $name] + $probe}]
            set slope [scale [sub [residual_model $trial $f] $r0] [expr {1.0 / $probe}]]
            set bb [expr {pow([magnitude $slope], 2)}]
            set half [lindex [mul $r0 [conjugate $slope]] 0]
            set constant [expr {pow([magnitude $r0], 2) - $target * $target}]
            set discriminant [expr {$half * $half - $bb * $constant}]
            if {$discriminant >= 0} {
                set step [expr {(-$half + sqrt($discriminant)) / $bb}]
            } else {
                set step [expr {-$half / $bb}]
            }
            dict set bodies $name [expr {max(0.0, [dict get $bodies $name] + $step)}]
        }
    }
    return [dict merge $network $bodies]
}

# The network with the stage at the pins nulling at first and the other at second.
proc ::fit::polyphase_stages {image wanted first second band_start band_stop} {
    variable pi
    variable rotation
    set image_rotation [dict get $rotation image]
    set wanted_rotation [dict get $rotation wanted]
    set frequencies [dict get $image frequency]

    set omega [expr {2.0 * $pi * $first}]
    set y [interpolate $frequencies [dict get $image admittance] $first]
    set g1 [lindex $y 0]
    set c1 [expr {$g1 / $omega}]
    set c_pin [expr {[lindex $y 1] / $omega - $c1}]

    set omega [expr {2.0 * $pi * $second}]
    set y [interpolate $frequencies [dict get $image admittance] $second]
    set load [lindex [peel $omega $y $g1 $c1 $c_pin $image_rotation] 1]
    set g2 [lindex $load 0]
    set c2 [expr {$g2 / $omega}]
    set c_mid [expr {[lindex $load 1] / $omega - $c2}]

    set sum 0.0
    set count 0
    foreach f [dict get $wanted frequency] y [dict get $wanted admittance] {
        if {$f < $band_start || $f > $band_stop} {
            continue
        }
        set omega [expr {2.0 * $pi * $f}]
        set load [lindex [peel $omega $y $g1 $c1 $c_pin $wanted_rotation] 1]
        set load [lindex [peel $omega $load $g2 $c2 $c_mid $wanted_rotation] 1]
        set sum [expr {$sum + [lindex $load 1] / $omega}]
        incr count
    }
    if {$count == 0} {
        error "fit: no wanted point between $band_start and $band_stop Hz"
    }
    if {$g1 <= 0 || $g2 <= 0} {
        error "fit: a stage conductance is not positive ($g1, $g2)"
    }
    return [dict create r1 [expr {1.0 / $g1}] c1 $c1 r2 [expr {1.0 / $g2}] c2 $c2 \
        c_pin $c_pin c_mid $c_mid c_poly [expr {$sum / $count}]]
}

# Differential output of the polyphase for one sequence, pins driven at unit difference.
# A network without bodies has cb1 and cb2 at zero.
proc ::fit::polyphase_output {parameters frequency sequence} {
    variable pi
    variable rotation
    set rho [dict get $rotation $sequence]
    set omega [expr {2.0 * $pi * $frequency}]
    set parameters [dict merge {cb1 0.0 cb2 0.0} $parameters]
    dict with parameters {}
    set load [jw $omega $c_poly]
    lassign [stage $omega [expr {1.0 / $r2}] $c2 $c_mid $load $rho $cb2] second input
    lassign [stage $omega [expr {1.0 / $r1}] $c1 $c_pin $input $rho $cb1] first
    return [mul $first $second]
}

# SUMMER
# Gains from one channel at a time below the zeros, load and output capacitance from a
# differential test current.
proc ::fit::summer {gain_i gain_q output_impedance frequency vdd output_cm} {
    variable pi
    set y [div {1.0 0.0} $output_impedance]
    if {[lindex $y 0] <= 0} {
        error "fit: summer output conductance is not positive"
    }
    set r_load [expr {0.5 / [lindex $y 0]}]
    set c_sum [expr {2.0 * [lindex $y 1] / (2.0 * $pi * $frequency)}]
    return [dict create r_load $r_load c_sum $c_sum \
        gm_i [expr {$gain_i / $r_load}] gm_q [expr {$gain_q / $r_load}] \
        i_summer [expr {2.0 * ($vdd - $output_cm) / $r_load}]]
}

# LINEAR LEAST SQUARES
proc ::fit::solve {matrix vector} {
    set n [llength $vector]
    for {set i 0} {$i < $n} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $vector $i]]
    }
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $col]) < 1e-300} {
            error "fit: singular least-squares system"
        }
        set swap [lindex $matrix $col]
        lset matrix $col [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set row 0} {$row < $n} {incr row} {
            if {$row == $col} {
                continue
            }
            set factor [expr {[lindex $matrix $row $col] / [lindex $matrix $col $col]}]
            for {set k $col} {$k <= $n} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $col $k]}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        lappend result [expr {[lindex $matrix $i $n] / [lindex $matrix $i $i]}]
    }
    return $result
}

# Rows scaled to unit length before the normal equations, so that conductances and
# capacitances weigh alike.
proc ::fit::least_squares {rows values} {
    set n [llength [lindex $rows 0]]
    set scales [lrepeat $n 0.0]
    foreach row $rows {
        for {set i 0} {$i < $n} {incr i} {
            lset scales $i [expr {max([lindex $scales $i], abs([lindex $row $i]))}]
        }
    }
    set normal {}
    for {set i 0} {$i < $n} {incr i} {
        lappend normal [lrepeat $n 0.0]
    }
    set right [lrepeat $n 0.0]
    foreach row $rows value $values {
        for {set i 0} {$i < $n} {incr i} {
            set a [expr {[lindex $row $i] / [lindex $scales $i]}]
            lset right $i [expr {[lindex $right $i] + $a * $value}]
            for {set k 0} {$k < $n} {incr k} {
                set b [expr {[lindex $row $k] / [lindex $scales $k]}]
                lset normal $i $k [expr {[lindex $normal $i $k] + $a * $b}]
            }
        }
    }
    set result {}
    foreach x [solve $normal $right] s $scales {
        lappend result [expr {$x / $s}]
    }
    return $result
}

# BIQUAD
# Node 1 (the output) and node 2 from the biquad driven at unit differential input, at two
# output loads per side. Node 1: jw (c_out + load) v1 + g_damp v1 + gm_loop v2 = gm_in.
# Node 2: (jw c_int + g_int) v2 = gm_loop v1, both loop cells being the same.
proc ::fit::biquad {runs} {
    variable pi
    set rows {}
    set values {}
    foreach run $runs {
        set load [dict get $run load]
        foreach f [dict get $run frequency] v1 [dict get $run output] v2 [dict get $run internal] {
            set omega [expr {2.0 * $pi * $f}]
            set wv1 [mul [jw $omega 1.0] $v1]
            set right [scale $wv1 [expr {-$load}]]
            foreach part {0 1} {
                lappend rows [list [lindex $wv1 $part] [lindex $v1 $part] [lindex $v2 $part] \
                    [expr {$part == 0 ? -1.0 : 0.0}]]
                lappend values [lindex $right $part]
            }
        }
    }
    lassign [least_squares $rows $values] c_out g_damp gm_loop gm_in

    set rows {}
    set values {}
    foreach run $runs {
        foreach f [dict get $run frequency] v1 [dict get $run output] v2 [dict get $run internal] {
            set omega [expr {2.0 * $pi * $f}]
            set wv2 [mul [jw $omega 1.0] $v2]
            set right [scale $v1 $gm_loop]
            foreach part {0 1} {
                lappend rows [list [lindex $wv2 $part] [lindex $v2 $part]]
                lappend values [lindex $right $part]
            }
        }
    }
    lassign [least_squares $rows $values] c_int g_int
    foreach {name value} [list c_out $c_out c_int $c_int gm_loop $gm_loop gm_in $gm_in] {
        if {$value <= 0} {
            error "fit: biquad $name is not positive ($value)"
        }
    }
    return [dict create c_out $c_out g_damp $g_damp gm_loop $gm_loop gm_in $gm_in \
        c_int $c_int g_int $g_int]
}

# Node voltages of the biquad for input v at one frequency and load, with currents j1 and
# j2 injected into nodes 1 and 2.
proc ::fit::biquad_nodes {parameters load frequency input {j1 {0.0 0.0}} {j2 {0.0 0.0}}} {
    variable pi
    set omega [expr {2.0 * $pi * $frequency}]
    dict with parameters {}
    set y1 [add [jw $omega [expr {$c_out + $load}]] [list $g_damp 0.0]]
    set y2 [add [jw $omega $c_int] [list $g_int 0.0]]
    set loop [list $gm_loop 0.0]
    set drive [add [scale $input $gm_in] $j1]
    set drive [sub $drive [div [mul $loop $j2] $y2]]
    set v1 [div $drive [add $y1 [div [mul $loop $loop] $y2]]]
    set v2 [div [add [mul $loop $v1] $j2] $y2]
    return [list $v1 $v2]
}

# Output of the biquad at 2 f1 - f2 and at f1, for input tones u1 at f1 and u2 at f2 and an
# input u3 already at 2 f1 - f2. Each transconductor gives -k3 (3/4) x1^2 conj(x2) there, and
# the cubic conductance g3_out of node 1 draws (3/4) g3_out v1^2 conj(v2). The linear loop
# carries both to the output.
proc ::fit::biquad_product {parameters load f1 u1 f2 u2 {u3 {0.0 0.0}}} {
    foreach name {k3 g3_out} {
        if {![dict exists $parameters $name]} {
            error "fit: no $name for the biquad's third order"
        }
    }
    lassign [biquad_nodes $parameters $load $f1 $u1] v1_1 v2_1
    lassign [biquad_nodes $parameters $load $f2 $u2] v1_2 v2_2
    set cube [expr {-0.75 * [dict get $parameters k3]}]
    set product_in [scale [mul [mul $u1 $u1] [conjugate $u2]] [expr {$cube * [dict get $parameters gm_in]}]]
    set product_fb [scale [mul [mul $v2_1 $v2_1] [conjugate $v2_2]] [expr {$cube * [dict get $parameters gm_loop]}]]
    set product_2 [scale [mul [mul $v1_1 $v1_1] [conjugate $v1_2]] [expr {$cube * [dict get $parameters gm_loop]}]]
    set product_out [scale [mul [mul $v1_1 $v1_1] [conjugate $v1_2]] [expr {-0.75 * [dict get $parameters g3_out]}]]
    set f3 [expr {2.0 * $f1 - $f2}]
    set j1 [add [sub $product_in $product_fb] $product_out]
    set v3 [lindex [biquad_nodes $parameters $load $f3 $u3 $j1 $product_2] 0]
    return [list $v3 $v1_1]
}

proc ::fit::ratio_db {product tone} {
    expr {20.0 * log10([magnitude $product] / [magnitude $tone])}
}

# Third-order intermodulation of the biquad in dBc, the worse product against its nearer tone,
# for input tones a and b (complex) at fa < fb.
proc ::fit::biquad_im3 {parameters load fa a fb b} {
    set low [ratio_db {*}[biquad_product $parameters $load $fa $a $fb $b]]
    set high [ratio_db {*}[biquad_product $parameters $load $fb $b $fa $a]]
    return [expr {max($low, $high)}]
}

# Complex amplitude of one tone over a window of whole periods, as v = Re(A exp(j w t)).
proc ::fit::phasor {times values frequency t0 t1} {
    lassign [measure::tone $times $values $frequency $t0 $t1] amplitude phase
    list [expr {$amplitude * cos($phase)}] [expr {$amplitude * sin($phase)}]
}

# k3 and g3_out from the biquad's output with two tones at fa < fb. Both products are
# compared as complex amplitudes, because their phase against the tones tells the
# transconductors' cubic from that of node 1. The input tones are the output tones taken
# back through the linear loop. Least squares, neither coefficient below zero.
proc ::fit::biquad_third_order {parameters load fa fb times values t0 t1} {
    set tone_a [phasor $times $values $fa $t0 $t1]
    set tone_b [phasor $times $values $fb $t0 $t1]
    set a [div $tone_a [lindex [biquad_nodes $parameters $load $fa {1.0 0.0}] 0]]
    set b [div $tone_b [lindex [biquad_nodes $parameters $load $fb {1.0 0.0}] 0]]
    set unit_k3 [dict replace $parameters k3 1.0 g3_out 0.0]
    set unit_g3 [dict replace $parameters k3 0.0 g3_out 1.0]
    set rows {}
    set values_measured {}
    foreach {f1 u1 f2 u2} [list $fa $a $fb $b $fb $b $fa $a] {
        set measured [phasor $times $values [expr {2.0 * $f1 - $f2}] $t0 $t1]
        set by_k3 [lindex [biquad_product $unit_k3 $load $f1 $u1 $f2 $u2] 0]
        set by_g3 [lindex [biquad_product $unit_g3 $load $f1 $u1 $f2 $u2] 0]
        foreach part {0 1} {
            lappend rows [list [lindex $by_k3 $part] [lindex $by_g3 $part]]
            lappend values_measured [lindex $measured $part]
        }
    }
    lassign [non_negative $rows $values_measured] k3 g3_out
    return [dict create k3 $k3 g3_out $g3_out]
}

# Least squares with every unknown at zero or above, for two unknowns: the free solution if
# it has no negative, else the better of the two with one unknown held at zero.
proc ::fit::non_negative {rows values} {
    set free [least_squares $rows $values]
    if {[tcl::mathfunc::min {*}$free] >= 0.0} {
        return $free
    }
    if {[llength $free] != 2} {
        error "fit: a bounded fit of [llength $free] unknowns is not written"
    }
    set best {}
    foreach keep {0 1} {
        set dot 0.0
        set norm 0.0
        foreach row $rows value $values {
            set a [lindex $row $keep]
            set dot [expr {$dot + $a * $value}]
            set norm [expr {$norm + $a * $a}]
        }
        if {$norm == 0.0} {
            continue
        }
        set x [expr {max(0.0, $dot / $norm)}]
        set residual 0.0
        foreach row $rows value $values {
            set residual [expr {$residual + ($value - $x * [lindex $row $keep]) ** 2}]
        }
        if {$best eq {} || $residual < [lindex $best 0]} {
            set solution [lrepeat 2 0.0]
            lset solution $keep $x
            set best [list $residual $solution]
        }
    }
    if {$best eq {} || [tcl::mathfunc::max {*}[lindex $best 1]] <= 0.0} {
        error "fit: no third-order term above zero fits the products"
    }
    return [lindex $best 1]
}

# k3 of the summer's pairs from the core's intermodulation with tones a and b (amplitudes) at
# each pair's input. Both pairs see the same sequence, so the products add as the tones do and
# the ratio is (3/4) k3 a b.
proc ::fit::summer_third_order {im3_dbc a b} {
    if {$a <= 0 || $b <= 0} {
        error "fit: tone amplitudes must be positive"
    }
    return [expr {pow(10.0, $im3_dbc / 20.0) / (0.75 * $a * $b)}]
}

# SECTION
# Summer output for a pair-I input x at one frequency, the Q pair taking rho x as the wanted
# sequence gives it, into the loads and their capacitance.
proc ::fit::steer {parameters frequency x} {
    variable pi
    variable rotation
    set rho [dict get $rotation wanted]
    set omega [expr {2.0 * $pi * $frequency}]
    dict with parameters {}
    set steered [add [scale $x $gm_i] [scale [mul $rho $x] $gm_q]]
    return [div [scale $steered $r_load] [list 1.0 [expr {$omega * $r_load * $c_sum}]]]
}

# Differential summer output for unit differential drive of the wanted sequence at the pins,
# with the polyphase outputs v_I (and v_Q = rho v_I) beside it.
proc ::fit::summer_output {parameters frequency} {
    set v_i [polyphase_output $parameters $frequency wanted]
    return [list [steer $parameters $frequency $v_i] $v_i]
}

# IM3 of the whole model in dBc for given output tones (amplitudes) at fa < fb, with the
# summer's products carried through the biquad beside the biquad's own. Both pairs see the
# same sequence, so their products at 2 f1 - f2 combine as a pair-I input would.
proc ::fit::section_im3 {parameters load fa fb tone_a tone_b} {
    set drives {}
    foreach f [list $fa $fb] tone [list $tone_a $tone_b] {
        lassign [summer_output $parameters $f] unit_sum unit_pair
        set unit_out [lindex [biquad_nodes $parameters $load $f $unit_sum] 0]
        set pin [expr {$tone / [magnitude $unit_out]}]
        lappend drives [list $f [scale $unit_sum $pin] [scale $unit_pair $pin]]
    }
    set cube [expr {-0.75 * [dict get $parameters k3_summer]}]
    set worst -1000.0
    foreach {first second} [list [lindex $drives 0] [lindex $drives 1] [lindex $drives 1] [lindex $drives 0]] {
        lassign $first f1 s1 a1
        lassign $second f2 s2 a2
        set f3 [expr {2.0 * $f1 - $f2}]
        set s3 [steer $parameters $f3 [scale [mul [mul $a1 $a1] [conjugate $a2]] $cube]]
        set product [biquad_product $parameters $load $f1 $s1 $f2 $s2 $s3]
        set worst [expr {max($worst, [ratio_db {*}$product])}]
    }
    return $worst
}

# CENTRE, Q AND PEAK
# From a band-pass response on a rising grid: the peak by a parabola in dB, the -3 dB edges
# by linear interpolation.
proc ::fit::band_pass {frequencies responses} {
    set gains {}
    foreach h $responses {
        lappend gains [expr {20.0 * log10([magnitude $h])}]
    }
    set n [llength $gains]
    set k 0
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $gains $i] > [lindex $gains $k]} {
            set k $i
        }
    }
    if {$k == 0 || $k == $n - 1} {
        error "fit: the response peaks at the edge of the grid"
    }
    lassign [lrange $gains [expr {$k - 1}] [expr {$k + 1}]] g0 g1 g2
    lassign [lrange $frequencies [expr {$k - 1}] [expr {$k + 1}]] f0 f1 f2
    set step [expr {$f1 - $f0}]
    set curvature [expr {$g0 - 2.0 * $g1 + $g2}]
    set shift [expr {$curvature == 0.0 ? 0.0 : 0.5 * ($g0 - $g2) / $curvature}]
    set centre [expr {$f1 + $shift * $step}]
    set peak [expr {$g1 - 0.25 * ($g0 - $g2) * $shift}]
    set edges {}
    foreach direction {-1 1} {
        set i $k
        while {1} {
            set next [expr {$i + $direction}]
            if {$next < 0 || $next >= $n} {
                error "fit: the response does not fall 3 dB inside the grid"
            }
            if {[lindex $gains $next] <= $peak - 3.0103} {
                set ga [lindex $gains $i]
                set gb [lindex $gains $next]
                set t [expr {($ga - ($peak - 3.0103)) / ($ga - $gb)}]
                lappend edges [expr {[lindex $frequencies $i] + $t * ([lindex $frequencies $next] - [lindex $frequencies $i])}]
                break
            }
            set i $next
        }
    }
    lassign $edges low high
    return [dict create centre $centre peak_db $peak q [expr {$centre / ($high - $low)}]]
}
