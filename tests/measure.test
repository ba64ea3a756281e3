package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
configure {*}$argv

# TABLES

test read_table-good {header and columns} -body {
    set path [makeFile "  frequency  wanted  image\n 3e6 1.0 0.1\n 4e6 2.0 0.05\n" good.dat]
    set table [measure::read_table $path]
    list [measure::column $table wanted] [measure::column $table frequency]
} -cleanup {
    removeFile good.dat
} -result {{1.0 2.0} {3000000.0 4000000.0}}

test read_table-missing {missing file fails} -body {
    measure::read_table [file join [temporaryDirectory] absent.dat]
} -returnCodes error -match glob -result {*no file*}

test read_table-garbled {non-number fails} -body {
    measure::read_table [makeFile "frequency wanted\n3e6 1.0\n4e6 1.0x\n" garbled.dat]
} -cleanup {
    removeFile garbled.dat
} -returnCodes error -match glob -result {*bad number*}

test read_table-nan {nan fails} -body {
    measure::read_table [makeFile "frequency wanted\n3e6 1.0\n4e6 nan\n" nan.dat]
} -cleanup {
    removeFile nan.dat
} -returnCodes error -match glob -result {*bad number*}

test read_table-short-line {field count fails} -body {
    measure::read_table [makeFile "frequency wanted image\n3e6 1.0 0.2\n4e6 1.0\n" short.dat]
} -cleanup {
    removeFile short.dat
} -returnCodes error -match glob -result {*fields*}

test read_table-no-header {numbers in the header fail} -body {
    measure::read_table [makeFile "3e6 1.0\n4e6 1.0\n5e6 1.0\n" headless.dat]
} -cleanup {
    removeFile headless.dat
} -returnCodes error -match glob -result {*header*}

test read_table-complex {a complex column written twice fails} -body {
    measure::read_table [makeFile "frequency v(out) v(out)\n3e6 1.0 0.0\n4e6 1.0 0.1\n" complex.dat]
} -cleanup {
    removeFile complex.dat
} -returnCodes error -match glob -result {*repeats*}

test column-missing {unknown column fails} -body {
    measure::column [dict create frequency {1 2}] gain
} -returnCodes error -match glob -result {*no column gain*}

# SWEEP GRID

test check_grid-good {201 points from 3 to 5 MHz} -body {
    measure::check_grid [band] 3e6 5e6 201
} -result 1

test check_grid-missing-edge {a curve without its 5 MHz point fails} -body {
    measure::check_grid [lrange [band] 0 end-1] 3e6 5e6 201
} -returnCodes error -match glob -result {*200 points*}

test check_grid-log {a log sweep of 201 points fails} -body {
    set points {}
    for {set i 0} {$i < 201} {incr i} {
        lappend points [expr {3e6 * pow(5.0 / 3.0, $i / 200.0)}]
    }
    measure::check_grid $points 3e6 5e6 201
} -returnCodes error -match glob -result {*sweep point*}

# REJECTION AND RIPPLE

test rejection_min-at-3MHz {minimum exactly at the low edge} -body {
    set frequencies [band]
    lassign [rejection_curve $frequencies 3e6 26.0] wanted image
    lmap value [measure::rejection_min $frequencies $wanted $image] {format %.4g $value}
} -result {26 3e+06}

test rejection_min-at-5MHz {minimum exactly at the high edge} -body {
    set frequencies [band]
    lassign [rejection_curve $frequencies 5e6 24.5] wanted image
    lmap value [measure::rejection_min $frequencies $wanted $image] {format %.4g $value}
} -result {24.5 5e+06}

test rejection_min-order {the worst is found whichever comes first} -body {
    set a [measure::rejection_min {1 2} {10.0 10.0} {1.0 0.5}]
    set b [measure::rejection_min {1 2} {10.0 10.0} {0.5 1.0}]
    list [format %.3f [lindex $a 0]] [lindex $a 1] [format %.3f [lindex $b 0]] [lindex $b 1]
} -result {20.000 1 20.000 2}

test rejection_min-swapped {wanted and image swapped read as negative rejection} -body {
    format %.2f [lindex [measure::rejection_min {1} {0.1} {1.0}] 0]
} -result -20.00

test ripple-both-orders {largest departure either side of 4 MHz} -body {
    set up [measure::ripple_db {3e6 4e6 5e6} [list [expr {pow(10, 1.2 / 20)}] 1.0 [expr {pow(10, -1.7 / 20)}]] 4e6]
    set down [measure::ripple_db {3e6 4e6 5e6} [list [expr {pow(10, -1.7 / 20)}] 1.0 [expr {pow(10, 1.2 / 20)}]] 4e6]
    list [format %.3f $up] [format %.3f $down]
} -result {1.700 1.700}

test ripple-no-centre {a curve without a 4 MHz point fails} -body {
    measure::ripple_db {3e6 5e6} {1.0 1.0} 4e6
} -returnCodes error -match glob -result {*no point*}

test value_at-gain {gain at 4 MHz, a factor of two apart} -body {
    format %.3f [measure::db [measure::value_at {3e6 4e6 5e6} {1.0 2.0 1.0} 4e6]]
} -result 6.021

# INPUT NOISE

test input_noise-unequal-gains {gains of 3 and 4 refer 5 nV/rtHz to 1 nV/rtHz, in both orders} -body {
    list [format %.6g [measure::input_noise 5e-9 3.0 4.0]] [format %.6g [measure::input_noise 5e-9 4.0 3.0]]
} -result {1e-09 1e-09}

test input_noise-equal-gains {equal gains divide by sqrt(2) times one gain, neither the sum nor one gain} -body {
    set vn [measure::input_noise 1e-8 2.0 2.0]
    list [expr {abs($vn / (1e-8 / (2.0 * sqrt(2))) - 1) < 1e-9}] \
        [expr {abs($vn / 2.5e-9 - 1) < 0.1}] [expr {abs($vn / 5e-9 - 1) < 0.1}]
} -result {1 0 0}

test input_noise-zero-gain {a channel without gain fails} -body {
    measure::input_noise 5e-9 3.0 0.0
} -returnCodes error -match glob -result {*not all positive*}

test input_noise-negative-density {a negative density fails} -body {
    measure::input_noise -5e-9 3.0 4.0
} -returnCodes error -match glob -result {*not all positive*}

test input_noise-garbled {a gain that is not a number fails} -body {
    measure::input_noise 5e-9 3.0 4.0x
} -returnCodes error -match glob -result {*not all positive*}

# TONES AND INTERMODULATION

test tone-amplitudes {two tones in a coherent window} -body {
    lassign [two_tones 0.1 0.05 3.8e6 4.2e6 1e-9 5e-6] times values
    list [format %.5f [lindex [measure::tone $times $values 3.8e6 0 5e-6] 0]] \
        [format %.5f [lindex [measure::tone $times $values 4.2e6 0 5e-6] 0]]
} -result {0.10000 0.05000}

test tone-incoherent {a window of broken periods fails} -body {
    lassign [two_tones 0.1 0.05 3.8e6 4.2e6 1e-9 5e-6] times values
    measure::tone $times $values 3.8e6 0 4.9e-6
} -returnCodes error -match glob -result {*periods*}

test tone-uneven {unevenly spaced samples fail} -body {
    lassign [two_tones 0.1 0.05 3.8e6 4.2e6 1e-9 5e-6] times values
    lset times 100 [expr {[lindex $times 100] + 3e-10}]
    measure::tone $times $values 3.8e6 0 5e-6
} -returnCodes error -match glob -result {*evenly*}

test im3-cubic {synthetic cubic stage against the closed form within 0.1 dB} -body {
    set a3 -2.0
    set amplitude 0.1
    lassign [cubic_two_tone $amplitude $a3 3.8e6 4.2e6 1e-9 5e-6] times values
    lassign [measure::im3 $times $values 3.8e6 4.2e6 0 5e-6] measured
    set product [expr {0.75 * abs($a3) * $amplitude ** 3}]
    set fundamental [expr {$amplitude + 2.25 * $a3 * $amplitude ** 3}]
    set expected [expr {20 * log10($product / $fundamental)}]
    list [expr {abs($measured - $expected) < 0.1}] [format %.1f $expected]
} -result {1 -36.1}

test im3-worst-both-orders {the worse product is taken, low or high} -body {
    set low_worse [im3_with_products 0.004 0.001]
    set high_worse [im3_with_products 0.001 0.004]
    list [format %.2f $low_worse] [format %.2f $high_worse]
} -result {-27.96 -27.96}

test im3-order {tones given high then low fail} -body {
    measure::im3 {0 1} {0 0} 4.2e6 3.8e6 0 1
} -returnCodes error -match glob -result {*low then high*}

# TIME-DOMAIN HELPERS

test average-window {mean of a ramp over a window} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 100} {incr i} {
        lappend times [expr {$i * 1e-8}]
        lappend values [expr {$i < 50 ? 1.0 : 3.0}]
    }
    format %.3f [measure::average $times $values 5e-7 1e-6]
} -result 3.000

test settle-step {last exit from a band} -body {
    set pairs {0 0.0 1 0.5 2 1.2 3 0.98 4 1.01 5 1.0}
    measure::settle_time $pairs 0.97 1.03
} -result 3

test settle-never-left {a signal always inside settles at its start} -body {
    measure::settle_time {0 1.0 1 1.0} 0.9 1.1
} -result 0

test settle-ends-outside {a signal that ends outside fails} -body {
    measure::settle_time {0 1.0 1 1.0 2 2.0} 0.9 1.1
} -returnCodes error -match glob -result {*ends outside*}

test envelope-step {envelope of a tone switched on at 1 us} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 3000} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend times $t
        lappend values [expr {$t < 1e-6 ? 0.0 : 0.2 * sin(2 * acos(-1) * 4e6 * $t)}]
    }
    set envelope [measure::envelope $times $values 4e6]
    set settled [measure::settle_time $envelope [expr {0.2 / 1.122}] [expr {0.2 * 1.122}]]
    list [format %.3f [lindex $envelope end]] [expr {$settled > 1.2e-6 && $settled <= 1.25e-6}]
} -result {0.200 1}

# PHASE MARGIN

test phase_margin-one-pole {one pole and a 60 ns delay, crossing at 1 MHz} -body {
    lassign [loop_gain {{pole 1e3}} 1e3 60e-9 1e2 1e9] frequencies real imaginary
    lassign [measure::phase_margin $frequencies $real $imaginary] margin crossover
    list [format %.0f $margin] [format %.2g $crossover]
} -result {68 1e+06}

test phase_margin-unwrapped {three poles whose phase passes -180 before crossover} -body {
    lassign [loop_gain {{pole 1e5} {pole 1e5} {pole 1e5}} 1e8 0 1e3 1e9] frequencies real imaginary
    set margin [lindex [measure::phase_margin $frequencies $real $imaginary] 0]
    expr {$margin < -50 && $margin > -100}
} -result 1

test phase_margin-none {a loop gain below 0 dB everywhere has no margin} -body {
    lassign [loop_gain {{pole 1e5}} 0.5 0 1e3 1e9] frequencies real imaginary
    measure::phase_margin $frequencies $real $imaginary
} -result {}

test phase_margin-starts-low {a loop gain that rises through 0 dB before it falls has no margin} -body {
    lassign [rising_loop_gain 1e4 1e10] frequencies real imaginary
    measure::phase_margin $frequencies $real $imaginary
} -result {}

test phase_margin-sign {an inverted loop gain reads 180 degrees apart} -body {
    lassign [loop_gain {{pole 1e3}} 1e3 0 1e2 1e9] frequencies real imaginary
    set normal [lindex [measure::phase_margin $frequencies $real $imaginary] 0]
    set inverted [lindex [measure::phase_margin $frequencies [lmap x $real {expr {-$x}}] [lmap x $imaginary {expr {-$x}}]] 0]
    list [format %.0f $normal] [format %.0f [expr {abs($normal - $inverted)}]]
} -result {90 180}

cleanupTests
