package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts fit.tcl]
configure {*}$argv

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc log_grid {start stop per_decade} {
    set points {}
    set count [expr {round(log10($stop / $start) * $per_decade)}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend points [expr {$start * pow(10.0, double($i) / $per_decade)}]
    }
    return $points
}

# A known network in the sequence domain, as the core run would see it at its pins.
set network {r1 12e3 c1 5.2e-12 r2 24e3 c2 1.2e-12 c_pin 0.2e-12 c_mid 0.5e-12 c_poly 0.17e-12}

proc synthetic_core {parameters sequence frequencies gain} {
    set outputs {}
    set admittances {}
    dict with parameters {}
    foreach f $frequencies {
        set omega [expr {2.0 * $fit::pi * $f}]
        set rho [dict get $fit::rotation $sequence]
        set bodies [dict merge {cb1 0.0 cb2 0.0} $parameters]
        lassign [fit::stage $omega [expr {1.0 / $r2}] $c2 $c_mid [fit::jw $omega $c_poly] $rho \
            [dict get $bodies cb2]] - input
        lassign [fit::stage $omega [expr {1.0 / $r1}] $c1 $c_pin $input $rho [dict get $bodies cb1]] - admittance
        lappend outputs [fit::scale [fit::polyphase_output $parameters $f $sequence] $gain]
        lappend admittances $admittance
    }
    return [dict create frequency $frequencies output $outputs admittance $admittances]
}

# COMPLEX ARITHMETIC

test complex-divide {known quotient} -body {
    fit::div {1.0 2.0} {3.0 -4.0}
} -result {-0.2 0.4}

test complex-divide-zero {division by zero fails} -body {
    fit::div {1.0 0.0} {0.0 0.0}
} -returnCodes error -match glob -result {*division by zero*}

test interpolate-midway {linear between points} -body {
    fit::interpolate {1.0 2.0 4.0} {{0.0 0.0} {2.0 -2.0} {6.0 2.0}} 3.0
} -result {4.0 0.0}

test interpolate-outside {outside the grid fails} -body {
    fit::interpolate {1.0 2.0} {{0.0 0.0} {1.0 1.0}} 2.5
} -returnCodes error -match glob -result {*outside the grid*}

test interpolate-falling {a grid that does not rise fails} -body {
    fit::interpolate {2.0 1.0} {{0.0 0.0} {1.0 1.0}} 1.5
} -returnCodes error -match glob -result {*do not rise*}

# NULLS

test nulls-two {two linear nulls between grid points} -body {
    set frequencies [log_grid 1e6 1e7 200]
    set responses {}
    foreach f $frequencies {
        lappend responses [fit::mul [list [expr {($f - 2.5e6) / 1e6}] 0.01] [list [expr {($f - 5.6e6) / 1e6}] 0.0]]
    }
    lassign [fit::nulls $frequencies $responses 2] low high
    list [near $low 2.5e6 1e-4] [near $high 5.6e6 1e-4]
} -result {1 1}

test nulls-order {deeper null first or second, rising order back} -body {
    set frequencies [log_grid 1e6 1e7 100]
    set result {}
    foreach depths {{0.001 0.1} {0.1 0.001}} {
        set responses {}
        foreach f $frequencies {
            set a [list [expr {($f - 2e6) / 1e6}] [lindex $depths 0]]
            set b [list [expr {($f - 6e6) / 1e6}] [lindex $depths 1]]
            lappend responses [fit::mul $a $b]
        }
        lappend result [lmap f [fit::nulls $frequencies $responses 2] {expr {round($f / 1e5)}}]
    }
    set result
} -result {{20 60} {20 60}}

test nulls-missing {one null where two are needed fails} -body {
    set frequencies [log_grid 1e6 1e7 50]
    set responses [lmap f $frequencies {list [expr {($f - 3e6) / 1e6}] 0.0}]
    fit::nulls $frequencies $responses 2
} -returnCodes error -match glob -result {*1 nulls found, 2 expected*}

# POLYPHASE

test peel-inverse {peel undoes a stage for both sequences} -body {
    set omega [expr {2.0 * $fit::pi * 4e6}]
    set result {}
    foreach sequence {wanted image} {
        set rho [dict get $fit::rotation $sequence]
        set load {2e-5 3e-5}
        lassign [fit::stage $omega 1e-4 5e-12 1e-13 $load $rho] transfer admittance
        lassign [fit::peel $omega $admittance 1e-4 5e-12 1e-13 $rho] back_transfer back_load
        lappend result [expr {[fit::magnitude [fit::sub $back_load $load]] < 1e-12}] \
            [expr {[fit::magnitude [fit::sub $back_transfer $transfer]] < 1e-9}]
    }
    set result
} -result {1 1 1 1}

test stage-image-null {a stage nulls the image at omega R C = 1 under any load} -body {
    set omega [expr {1.0 / (10e3 * 4e-12)}]
    list [expr {[fit::magnitude [lindex [fit::stage $omega 1e-4 4e-12 0 {1e-5 7e-5} {0.0 1.0}] 0]] < 1e-12}] \
        [expr {[fit::magnitude [lindex [fit::stage $omega 1e-4 4e-12 0 {1e-5 7e-5} {0.0 -1.0}] 0]] > 0.5}]
} -result {1 1}

test polyphase-known {fit returns the network that made the data} -body {
    set frequencies [log_grid 1e6 1e7 400]
    set image [synthetic_core $network image $frequencies 2.8]
    set wanted [synthetic_core $network wanted $frequencies 2.8]
    set fitted [fit::polyphase $image $wanted 3e6 5e6]
    set result {}
    foreach name {r1 c1 r2 c2 c_pin c_mid c_poly} {
        lappend result $name [near [dict get $fitted $name] [dict get $network $name] 0.01]
    }
    set result
} -result {r1 1 c1 1 r2 1 c2 1 c_pin 1 c_mid 1 c_poly 1}

test polyphase-zeros {zeros at 1 / (2 pi R C)} -body {
    set frequencies [log_grid 1e6 1e7 400]
    set fitted [fit::polyphase [synthetic_core $network image $frequencies 1.0] \
        [synthetic_core $network wanted $frequencies 1.0] 3e6 5e6]
    list [near [dict get $fitted zero_low] [expr {1.0 / (2 * $fit::pi * 12e3 * 5.2e-12)}] 1e-3] \
        [near [dict get $fitted zero_high] [expr {1.0 / (2 * $fit::pi * 24e3 * 1.2e-12)}] 1e-3]
} -result {1 1}

test polyphase-swapped {sequences swapped find no image zeros} -body {
    set frequencies [log_grid 1e6 1e7 100]
    fit::polyphase [synthetic_core $network wanted $frequencies 1.0] \
        [synthetic_core $network image $frequencies 1.0] 3e6 5e6
} -returnCodes error -match glob -result {*nulls found*}

test polyphase-order {the stage with the higher zero at the pins is found as such} -body {
    set frequencies [log_grid 1e6 1e7 400]
    set swapped {r1 12e3 c1 2.36e-12 r2 36e3 c2 1.72e-12 c_pin 0.2e-12 c_mid 0.5e-12 c_poly 0.17e-12}
    set fitted [fit::polyphase [synthetic_core $swapped image $frequencies 2.8] \
        [synthetic_core $swapped wanted $frequencies 2.8] 3e6 5e6]
    set result {}
    foreach name {r1 c1 r2 c2 c_pin c_mid c_poly} {
        lappend result $name [near [dict get $fitted $name] [dict get $swapped $name] 0.01]
    }
    set result
} -result {r1 1 c1 1 r2 1 c2 1 c_pin 1 c_mid 1 c_poly 1}

test polyphase-no-order {a network that no order fits without negative capacitance fails} -body {
    set frequencies [log_grid 1e6 1e7 400]
    set odd {r1 12e3 c1 5.2e-12 r2 24e3 c2 1.2e-12 c_pin -0.4e-12 c_mid 0.5e-12 c_poly 0.17e-12}
    fit::polyphase [synthetic_core $odd image $frequencies 1.0] [synthetic_core $odd wanted $frequencies 1.0] 3e6 5e6
} -returnCodes error -match glob -result {fit: no order of the polyphase stages fits*c_pin*}

test polyphase-bodies {resistor bodies are found from the depth of the nulls} -body {
    set frequencies [log_grid 1e6 1e7 400]
    set bodied [dict merge $network {cb1 12e-15 cb2 95e-15}]
    set fitted [fit::polyphase [synthetic_core $bodied image $frequencies 2.8] \
        [synthetic_core $bodied wanted $frequencies 2.8] 3e6 5e6]
    set result {}
    foreach name {cb1 cb2} {
        lappend result $name [near [dict get $fitted $name] [dict get $bodied $name] 0.05]
    }
    set result
} -result {cb1 1 cb2 1}

test polyphase-no-bodies {a network without bodies is fitted with bodies near zero} -body {
    set frequencies [log_grid 1e6 1e7 400]
    set fitted [fit::polyphase [synthetic_core $network image $frequencies 2.8] \
        [synthetic_core $network wanted $frequencies 2.8] 3e6 5e6]
    expr {[dict get $fitted cb1] < 1e-3 * [dict get $network c1] && [dict get $fitted cb2] < 1e-3 * [dict get $network c2]}
} -result 1

test stage-body-depth {a body leaves the null about cb / 8 C deep} -body {
    set omega [expr {1.0 / (1e4 * 4e-12)}]
    set transfer [lindex [fit::stage $omega 1e-4 4e-12 0 {1e-5 7e-5} {0.0 1.0} 0.4e-12] 0]
    set open [lindex [fit::stage $omega 1e-4 4e-12 0 {1e-5 7e-5} {0.0 -1.0} 0.4e-12] 0]
    expr {[fit::magnitude $transfer] > 1e-3 && [fit::magnitude $transfer] < 0.1 * [fit::magnitude $open]}
} -result 1

test polyphase-rejection {model rejection of the fitted network, about 28.6 dB at 4 MHz} -body {
    set wanted [fit::magnitude [fit::polyphase_output $network 4e6 wanted]]
    set image [fit::magnitude [fit::polyphase_output $network 4e6 image]]
    expr {round(20.0 * log10($wanted / $image))}
} -result 29

# SUMMER

test summer-known {load, capacitance and transconductances} -body {
    set r 9.4e3
    set c 50e-15
    set omega [expr {2.0 * $fit::pi * 4e6}]
    set impedance [fit::div [list [expr {2.0 * $r}] 0.0] [list 1.0 [expr {$omega * $r * $c}]]]
    set summer [fit::summer 2.8 2.6 $impedance 4e6 1.8 1.4]
    list [near [dict get $summer r_load] $r 1e-9] [near [dict get $summer c_sum] $c 1e-9] \
        [near [dict get $summer gm_i] [expr {2.8 / $r}] 1e-9] [near [dict get $summer gm_q] [expr {2.6 / $r}] 1e-9] \
        [near [dict get $summer i_summer] [expr {0.8 / $r}] 1e-9]
} -result {1 1 1 1 1}

test summer-negative {a negative output conductance fails} -body {
    fit::summer 2.8 2.8 {-100.0 0.0} 4e6 1.8 1.4
} -returnCodes error -match glob -result {*not positive*}

# BIQUAD

set loop {c_out 1.3e-12 g_damp 80e-6 gm_loop 57e-6 gm_in 170e-6 c_int 2.35e-12 g_int 5e-6}

proc synthetic_biquad {parameters load} {
    set frequencies {}
    set outputs {}
    set internals {}
    for {set i 0} {$i < 56} {incr i} {
        set f [expr {1e6 + $i * 0.2e6}]
        lassign [fit::biquad_nodes $parameters $load $f {1.0 0.0}] v1 v2
        lappend frequencies $f
        lappend outputs $v1
        lappend internals $v2
    }
    return [dict create load $load frequency $frequencies output $outputs internal $internals]
}

test biquad-known {least squares return the loop that made the data} -body {
    set fitted [fit::biquad [list [synthetic_biquad $loop 1e-12] [synthetic_biquad $loop 2e-12]]]
    set result {}
    foreach name {c_out g_damp gm_loop gm_in c_int g_int} {
        lappend result $name [near [dict get $fitted $name] [dict get $loop $name] 1e-6]
    }
    set result
} -result {c_out 1 g_damp 1 gm_loop 1 gm_in 1 c_int 1 g_int 1}

test biquad-one-load {one load leaves the scale open and fails} -body {
    fit::biquad [list [synthetic_biquad $loop 1e-12] [synthetic_biquad $loop 1e-12]]
} -returnCodes error -match glob -result {fit: *}

test band-pass-known {centre, Q and peak of the loop} -body {
    set run [synthetic_biquad $loop 1e-12]
    set shape [fit::band_pass [dict get $run frequency] [dict get $run output]]
    set c1 [expr {1.3e-12 + 1e-12}]
    set q [expr {sqrt((57e-6 * 57e-6 + 80e-6 * 5e-6) * $c1 * 2.35e-12) / ($c1 * 5e-6 + 2.35e-12 * 80e-6)}]
    set f0 [expr {sqrt((57e-6 * 57e-6 + 80e-6 * 5e-6) / ($c1 * 2.35e-12)) / (2 * $fit::pi)}]
    list [near [dict get $shape centre] $f0 0.01] [near [dict get $shape q] $q 0.02] \
        [expr {abs([dict get $shape peak_db] - 20.0 * log10(170e-6 * 2.35e-12 / ($c1 * 5e-6 + 2.35e-12 * 80e-6))) < 0.1}]
} -result {1 1 1}

test band-pass-edge {a response that peaks at the grid edge fails} -body {
    fit::band_pass {1e6 2e6 3e6} {{1.0 0.0} {2.0 0.0} {3.0 0.0}}
} -returnCodes error -match glob -result {*edge of the grid*}

# THIRD ORDER

test im3-single-cell {one resistive-loaded cell gives 3/4 k3 a b} -body {
    set cell {c_out 0.0 g_damp 1.0 gm_loop 0.0 gm_in 1.0 c_int 1e-12 g_int 1.0 k3 1.0 g3_out 0.0}
    fit::biquad_im3 $cell 0.0 3.8e6 {0.1 0.0} 4.2e6 {0.1 0.0}
} -match regexp -result {^-42\.49}

# 100 mV out across 2 S, and (3/4) 4 (0.1)^3 / 2 = 1.5 mV of product.
test im3-node-cubic {a cubic conductance on a resistive node gives 3/4 g3 v^2 over its conductance} -body {
    set cell {c_out 0.0 g_damp 2.0 gm_loop 0.0 gm_in 2.0 c_int 1e-12 g_int 1.0 k3 0.0 g3_out 4.0}
    format %.3f [fit::biquad_im3 $cell 0.0 3.8e6 {0.1 0.0} 4.2e6 {0.1 0.0}]
} -result -36.478

test im3-no-cubic {a card without g3_out fails} -body {
    fit::biquad_im3 [dict remove [dict merge $loop {k3 0.1 g3_out 0.0}] g3_out] 1e-12 3.8e6 {0.05 0.0} 4.2e6 {0.05 0.0}
} -returnCodes error -match glob -result {*no g3_out*}

test im3-scales-with-k3 {twice k3, 6 dB more} -body {
    set a [fit::biquad_im3 [dict merge $loop {k3 0.1 g3_out 0.0}] 1e-12 3.8e6 {0.05 0.0} 4.2e6 {0.05 0.0}]
    set b [fit::biquad_im3 [dict merge $loop {k3 0.2 g3_out 0.0}] 1e-12 3.8e6 {0.05 0.0} 4.2e6 {0.05 0.0}]
    expr {abs($b - $a - 20.0 * log10(2.0)) < 1e-9}
} -result 1

test im3-worse-product {the worse of the two products, whichever it is} -body {
    set result {}
    foreach factor {0.4 2.5} {
        set tilted [dict merge $loop [list c_out [expr {1.3e-12 * $factor}] c_int [expr {2.35e-12 * $factor}] \
            k3 0.2 g3_out 0.0]]
        set low [fit::ratio_db {*}[fit::biquad_product $tilted 1e-12 3.8e6 {0.05 0.0} 4.2e6 {0.05 0.0}]]
        set high [fit::ratio_db {*}[fit::biquad_product $tilted 1e-12 4.2e6 {0.05 0.0} 3.8e6 {0.05 0.0}]]
        set worst [fit::biquad_im3 $tilted 1e-12 3.8e6 {0.05 0.0} 4.2e6 {0.05 0.0}]
        lappend result [expr {$worst == max($low, $high)}] [expr {$low > $high}]
    }
    set result
} -result {1 0 1 1}

# Output of the loop for input tones of 50 mV, sampled at 1 ns from 7 to 12 us with both
# products as the model gives them, each scaled by sign.
proc loop_output {parameters sign} {
    set load 1e-12
    set a {0.05 0.0}
    set b {0.0 -0.05}
    set parts {}
    foreach {f1 u1 f2 u2} [list 3.8e6 $a 4.2e6 $b 4.2e6 $b 3.8e6 $a] {
        lassign [fit::biquad_product $parameters $load $f1 $u1 $f2 $u2] product tone
        lappend parts $f1 $tone [expr {2.0 * $f1 - $f2}] [fit::scale $product $sign]
    }
    set times {}
    set values {}
    for {set i 0} {$i <= 5000} {incr i} {
        set t [expr {7e-6 + $i * 1e-9}]
        set v 0.0
        foreach {f phasor} $parts {
            set angle [expr {2.0 * $fit::pi * $f * $t}]
            set v [expr {$v + [lindex $phasor 0] * cos($angle) - [lindex $phasor 1] * sin($angle)}]
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

test third-order-known {k3 and g3_out back from the products they give} -body {
    set true [dict merge $loop {k3 0.05 g3_out 1.5e-5}]
    lassign [loop_output $true 1.0] times values
    set fitted [fit::biquad_third_order $loop 1e-12 3.8e6 4.2e6 $times $values 7e-6 12e-6]
    list [near [dict get $fitted k3] 0.05 1e-3] [near [dict get $fitted g3_out] 1.5e-5 1e-3]
} -result {1 1}

test third-order-apart {each term alone is found alone, not mistaken for the other} -body {
    set result {}
    foreach {k3 g3} {0.05 0.0 0.0 1.5e-5} {
        lassign [loop_output [dict merge $loop [list k3 $k3 g3_out $g3]] 1.0] times values
        set fitted [fit::biquad_third_order $loop 1e-12 3.8e6 4.2e6 $times $values 7e-6 12e-6]
        lappend result [format %.4f [dict get $fitted k3]] [format %.3g [expr {1e6 * [dict get $fitted g3_out]}]]
    }
    set result
} -result {0.0500 0 0.0000 15}

test third-order-expanding {products of the wrong sign fit no term above zero} -body {
    lassign [loop_output [dict merge $loop {k3 0.05 g3_out 1.5e-5}] -1.0] times values
    fit::biquad_third_order $loop 1e-12 3.8e6 4.2e6 $times $values 7e-6 12e-6
} -returnCodes error -match glob -result {*no third-order term above zero*}

test non-negative-free {a solution with no negative is the free one} -body {
    lmap x [fit::non_negative {{1.0 0.0} {0.0 1.0} {1.0 1.0}} {2.0 3.0 5.0}] {format %.6f $x}
} -result {2.000000 3.000000}

# The free solution is 2 and -3. With the second at zero the first is 0.5 (residual 13.5),
# with the first at zero the second would be -2 and is held at zero (residual 14).
test non-negative-held {a negative unknown is held at zero and the other refitted, in either place} -body {
    list [lmap x [fit::non_negative {{1.0 0.0} {0.0 1.0} {1.0 1.0}} {2.0 -3.0 -1.0}] {format %.6f $x}] \
         [lmap x [fit::non_negative {{0.0 1.0} {1.0 0.0} {1.0 1.0}} {2.0 -3.0 -1.0}] {format %.6f $x}]
} -result {{0.500000 0.000000} {0.000000 0.500000}}

test summer-third-order-known {(3/4) k3 a b back to k3} -body {
    format %.4f [fit::summer_third_order -60.0 0.01 0.01]
} -result 13.3333

test summer-third-order-unequal {unequal tones in both orders give one k3} -body {
    list [format %.4f [fit::summer_third_order -60.0 0.02 0.005]] [format %.4f [fit::summer_third_order -60.0 0.005 0.02]]
} -result {13.3333 13.3333}

test summer-third-order-zero {a tone of no amplitude fails} -body {
    fit::summer_third_order -60.0 0.0 0.01
} -returnCodes error -match glob -result {*must be positive*}

test section-im3-biquad-alone {with a linear summer the section gives the biquad's own IM3} -body {
    set section [dict merge $network $loop {r_load 9.4e3 gm_i 3e-4 gm_q 2.9e-4 c_sum 1e-13 k3_summer 0.0 k3 0.2 g3_out 1e-5}]
    set inputs {}
    foreach f {3.8e6 4.2e6} {
        set unit_sum [lindex [fit::summer_output $section $f] 0]
        set unit_out [lindex [fit::biquad_nodes $section 1e-12 $f $unit_sum] 0]
        lappend inputs [fit::scale $unit_sum [expr {0.1 / [fit::magnitude $unit_out]}]]
    }
    set expected [fit::biquad_im3 $section 1e-12 3.8e6 [lindex $inputs 0] 4.2e6 [lindex $inputs 1]]
    expr {abs([fit::section_im3 $section 1e-12 3.8e6 4.2e6 0.1 0.1] - $expected) < 1e-9}
} -result 1

test section-im3-rises {a summer cubic adds to the biquad's} -body {
    set section [dict merge $network $loop {r_load 9.4e3 gm_i 3e-4 gm_q 3e-4 c_sum 1e-13 k3_summer 0.0 k3 0.2 g3_out 0.0}]
    set alone [fit::section_im3 $section 1e-12 3.8e6 4.2e6 0.1 0.1]
    dict set section k3_summer 10.0
    expr {[fit::section_im3 $section 1e-12 3.8e6 4.2e6 0.1 0.1] > $alone + 1.0}
} -result 1

# LEAST SQUARES

test solve-known {a 3 by 3 system} -body {
    lmap x [fit::solve {{2.0 1.0 0.0} {1.0 3.0 1.0} {0.0 1.0 4.0}} {3.0 5.0 5.0}] {format %.6f $x}
} -result {1.000000 1.000000 1.000000}

test solve-singular {a singular system fails} -body {
    fit::solve {{1.0 2.0} {2.0 4.0}} {1.0 2.0}
} -returnCodes error -match glob -result {*singular*}

cleanupTests
