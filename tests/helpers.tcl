# SYNTHETIC SIGNALS

proc band {} {
    set points {}
    for {set i 0} {$i <= 200} {incr i} {
        lappend points [expr {3e6 + $i * 1e4}]
    }
    return $points
}

# Rejection rising quadratically away from its minimum at fmin.
proc rejection_curve {frequencies fmin value} {
    set wanted {}
    set image {}
    foreach f $frequencies {
        set rejection [expr {$value + 10.0 * (($f - $fmin) / 1e6) ** 2}]
        lappend wanted 2.0
        lappend image [expr {2.0 * pow(10.0, -$rejection / 20.0)}]
    }
    return [list $wanted $image]
}

proc sampled {expression step stop} {
    set times {}
    set values {}
    set count [expr {round($stop / $step)}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        lappend values [apply [list t $expression] $t]
    }
    return [list $times $values]
}

proc two_tones {a1 a2 f1 f2 step stop} {
    set w [expr {2 * acos(-1)}]
    sampled "expr {$a1 * sin($w * $f1 * \$t) + $a2 * cos($w * $f2 * \$t + 0.3)}" $step $stop
}

# y = x + a3 x^3 with two equal tones at the input.
proc cubic_two_tone {amplitude a3 f1 f2 step stop} {
    set w [expr {2 * acos(-1)}]
    sampled "set x \[expr {$amplitude * (sin($w * $f1 * \$t) + sin($w * $f2 * \$t))}\]
             expr {\$x + $a3 * \$x ** 3}" $step $stop
}

proc im3_with_products {low high} {
    set w [expr {2 * acos(-1)}]
    lassign [sampled "expr {0.1 * sin($w * 3.8e6 * \$t) + 0.1 * sin($w * 4.2e6 * \$t)
                            + $low * sin($w * 3.4e6 * \$t) + $high * sin($w * 4.6e6 * \$t)}" 1e-9 5e-6] times values
    lindex [measure::im3 $times $values 3.8e6 4.2e6 0 5e-6] 0
}

# Loop gain of real poles and a pure delay, 20 points a decade.
proc loop_gain {poles gain delay fstart fstop} {
    set w [expr {2 * acos(-1)}]
    set frequencies {}
    set real {}
    set imaginary {}
    set decades [expr {log10($fstop / $fstart)}]
    for {set i 0} {$i <= round(20 * $decades)} {incr i} {
        set f [expr {$fstart * pow(10.0, $i / 20.0)}]
        set re $gain
        set im 0.0
        foreach pole $poles {
            set p [lindex $pole 1]
            set x [expr {$f / $p}]
            set denominator [expr {1.0 + $x * $x}]
            lassign [list [expr {($re + $im * $x) / $denominator}] [expr {($im - $re * $x) / $denominator}]] re im
        }
        set angle [expr {-$w * $f * $delay}]
        lassign [list [expr {$re * cos($angle) - $im * sin($angle)}] [expr {$re * sin($angle) + $im * cos($angle)}]] re im
        lappend frequencies $f
        lappend real $re
        lappend imaginary $im
    }
    return [list $frequencies $real $imaginary]
}

# A zero at DC and two poles at 1 MHz: 0.1 at 10 kHz, 5 at 1 MHz, through 0 dB again near 10 MHz.
proc rising_loop_gain {fstart fstop} {
    lassign [loop_gain {{pole 1e6} {pole 1e6}} 1 0 $fstart $fstop] frequencies real imaginary
    set rotated_real {}
    set rotated_imaginary {}
    foreach f $frequencies re $real im $imaginary {
        set x [expr {$f / 1e5}]
        lappend rotated_real [expr {-$im * $x}]
        lappend rotated_imaginary [expr {$re * $x}]
    }
    return [list $frequencies $rotated_real $rotated_imaginary]
}
