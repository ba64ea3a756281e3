package provide cutwater::measure 1.0

namespace eval ::measure {
    namespace export *
    variable pi [expr {acos(-1.0)}]
}

# TABLES

# Reads a file written by ngspice's wrdata with wr_singlescale and wr_vecnames.
# Returns a dict from column name to a list of numbers. With repeated_scale set, a later
# copy of the first column (what "wrdata all" writes) is dropped if it equals the first.
proc ::measure::read_table {path {repeated_scale 0}} {
    if {![file readable $path]} {
        error "measure: no file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        error "measure: $path holds no data row"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    set dropped -1
    if {$repeated_scale} {
        set dropped [lsearch -exact -start 1 $names [lindex $names 0]]
    }
    set columns [expr {$dropped > 0 ? [lreplace $names $dropped $dropped] : $names}]
    if {$width < 2} {
        error "measure: $path has no data column"
    }
    set table [dict create]
    foreach name $columns {
        if {[dict exists $table $name]} {
            error "measure: $path repeats column $name"
        }
        if {[string is double -strict $name]} {
            error "measure: $path has no header line"
        }
        dict set table $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "measure: $path line [expr {$row + 1}] has [llength $fields] fields, expected $width"
        }
        if {$dropped > 0} {
            if {[lindex $fields $dropped] != [lindex $fields 0]} {
                error "measure: $path line [expr {$row + 1}] has a second [lindex $names 0] column that differs"
            }
            set fields [lreplace $fields $dropped $dropped]
        }
        foreach name $columns value $fields {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "measure: $path line [expr {$row + 1}] has a bad number '$value'"
            }
            dict lappend table $name [expr {double($value)}]
        }
        incr row
    }
    return $table
}

proc ::measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no column $name (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# Checks a linear sweep: exactly count points from first to last, both included.
proc ::measure::check_grid {axis first last count} {
    if {[llength $axis] != $count} {
        error "measure: sweep has [llength $axis] points, expected $count"
    }
    set step [expr {($last - $first) / ($count - 1.0)}]
    set index 0
    foreach value $axis {
        set expected [expr {$first + $index * $step}]
        if {abs($value - $expected) > 1e-3 * abs($step)} {
            error "measure: sweep point $index is $value, expected $expected"
        }
        incr index
    }
    return 1
}

proc ::measure::db {ratio} {
    if {$ratio <= 0} {
        error "measure: cannot take dB of $ratio"
    }
    return [expr {20.0 * log10($ratio)}]
}

# FREQUENCY RESPONSE

proc ::measure::value_at {axis values at} {
    foreach x $axis y $values {
        if {abs($x - $at) <= 1e-6 * abs($at)} {
            return $y
        }
    }
    error "measure: no point at $at"
}

# Worst ratio of wanted to image magnitude over the sweep, as {dB frequency}.
proc ::measure::rejection_min {frequencies wanted image} {
    if {[llength $wanted] != [llength $frequencies] || [llength $image] != [llength $frequencies]} {
        error "measure: wanted, image and frequency lists differ in length"
    }
    set worst {}
    foreach f $frequencies w $wanted i $image {
        set ratio [db [expr {abs($w) / abs($i)}]]
        if {$worst eq {} || $ratio < [lindex $worst 0]} {
            set worst [list $ratio $f]
        }
    }
    return $worst
}

# Largest departure in dB of a magnitude curve from its value at the reference frequency.
proc ::measure::ripple_db {frequencies magnitudes reference} {
    set centre [value_at $frequencies $magnitudes $reference]
    set worst 0.0
    foreach m $magnitudes {
        set departure [expr {abs([db [expr {abs($m) / abs($centre)}]])}]
        if {$departure > $worst} {
            set worst $departure
        }
    }
    return $worst
}

# Input-referred density per channel. The I and Q sources carry uncorrelated noise of equal
# density, which adds in power at the output, so the output density is divided by the root sum of
# squares of the gains from each channel alone.
proc ::measure::input_noise {output_density gain_i gain_q} {
    foreach value [list $output_density $gain_i $gain_q] {
        if {![string is double -strict $value] || $value <= 0} {
            error "measure: noise density $output_density or gains $gain_i and $gain_q are not all positive"
        }
    }
    return [expr {$output_density / hypot($gain_i, $gain_q)}]
}

# TIME DOMAIN

# Samples from t0 on, checked to be evenly spaced, as {step values}.
proc ::measure::window {times values t0 t1} {
    if {[llength $times] != [llength $values]} {
        error "measure: time and value lists differ in length"
    }
    set picked {}
    set first {}
    set previous {}
    set step {}
    foreach t $times v $values {
        if {$t < $t0 - 1e-15 || $t >= $t1 - 1e-15} {
            continue
        }
        if {$first eq {}} {
            set first $t
        } elseif {$step eq {}} {
            set step [expr {$t - $previous}]
        } elseif {abs($t - $previous - $step) > 1e-3 * $step} {
            error "measure: samples are not evenly spaced near $t"
        }
        set previous $t
        lappend picked $v
    }
    if {[llength $picked] < 8} {
        error "measure: window $t0 to $t1 holds [llength $picked] samples"
    }
    if {abs($first - $t0) > $step || abs($previous + $step - $t1) > $step} {
        error "measure: samples do not cover $t0 to $t1"
    }
    return [list $step $picked]
}

# Peak amplitude and phase of one frequency over a window of whole periods.
proc ::measure::tone {times values frequency t0 t1} {
    variable pi
    set periods [expr {($t1 - $t0) * $frequency}]
    if {abs($periods - round($periods)) > 1e-3} {
        error "measure: window holds $periods periods of $frequency Hz"
    }
    lassign [window $times $values $t0 $t1] step samples
    set in_phase 0.0
    set quadrature 0.0
    set index 0
    foreach v $samples {
        set angle [expr {2.0 * $pi * $frequency * ($t0 + $index * $step)}]
        set in_phase [expr {$in_phase + $v * cos($angle)}]
        set quadrature [expr {$quadrature + $v * sin($angle)}]
        incr index
    }
    set count [llength $samples]
    set a [expr {2.0 * $in_phase / $count}]
    set b [expr {2.0 * $quadrature / $count}]
    return [list [expr {hypot($a, $b)}] [expr {atan2(-$b, $a)}]]
}

proc ::measure::average {times values t0 t1} {
    lassign [window $times $values $t0 $t1] step samples
    set sum 0.0
    foreach v $samples {
        set sum [expr {$sum + $v}]
    }
    return [expr {$sum / [llength $samples]}]
}

# Two-tone intermodulation: the worse third-order product against its nearer tone, in dBc.
proc ::measure::im3 {times values f1 f2 t0 t1} {
    if {$f1 >= $f2} {
        error "measure: tones must be given low then high"
    }
    set low [lindex [tone $times $values $f1 $t0 $t1] 0]
    set high [lindex [tone $times $values $f2 $t0 $t1] 0]
    set product_low [lindex [tone $times $values [expr {2 * $f1 - $f2}] $t0 $t1] 0]
    set product_high [lindex [tone $times $values [expr {2 * $f2 - $f1}] $t0 $t1] 0]
    set worst [expr {max([db [expr {$product_low / $low}]], [db [expr {$product_high / $high}]])}]
    return [list $worst $low $high]
}

# Amplitude of one frequency over the period that ends at each sample, from the first whole period on.
proc ::measure::envelope {times values frequency} {
    variable pi
    set count [llength $times]
    if {$count != [llength $values] || $count < 16} {
        error "measure: envelope needs matching lists of at least 16 samples"
    }
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1.0)}]
    set span [expr {1.0 / ($frequency * $step)}]
    set length [expr {round($span)}]
    if {abs($span - $length) > 1e-3 * $span} {
        error "measure: step $step does not divide the period of $frequency Hz"
    }
    set cosines {}
    set sines {}
    for {set index 0} {$index < $count} {incr index} {
        set t [lindex $times $index]
        if {$index > 0 && abs($t - [lindex $times [expr {$index - 1}]] - $step) > 1e-3 * $step} {
            error "measure: samples are not evenly spaced near $t"
        }
        set angle [expr {2.0 * $pi * $frequency * $t}]
        set v [lindex $values $index]
        lappend cosines [expr {$v * cos($angle)}]
        lappend sines [expr {$v * sin($angle)}]
    }
    set sum_cos 0.0
    set sum_sin 0.0
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set sum_cos [expr {$sum_cos + [lindex $cosines $index]}]
        set sum_sin [expr {$sum_sin + [lindex $sines $index]}]
        if {$index >= $length} {
            set old [expr {$index - $length}]
            set sum_cos [expr {$sum_cos - [lindex $cosines $old]}]
            set sum_sin [expr {$sum_sin - [lindex $sines $old]}]
        }
        if {$index >= $length - 1} {
            lappend result [lindex $times $index] [expr {2.0 * hypot($sum_cos, $sum_sin) / $length}]
        }
    }
    return $result
}

# Time after which a signal stays within low..high for good, given as a flat time value list.
# Returns the start time where it never leaves; fails where it ends outside.
proc ::measure::settle_time {pairs low high} {
    if {[llength $pairs] < 4 || [llength $pairs] % 2} {
        error "measure: settle_time needs time and value pairs"
    }
    if {$low > $high} {
        error "measure: band $low to $high is empty"
    }
    set last_outside {}
    set entry [lindex $pairs 0]
    foreach {t v} $pairs {
        if {$v < $low || $v > $high} {
            set last_outside $t
            set entry {}
        } elseif {$entry eq {}} {
            set entry $t
        }
    }
    if {$entry eq {}} {
        error "measure: signal ends outside $low to $high"
    }
    return $entry
}

# Overshoot of a step that runs from level before to level settled, as {percent extreme}.
# The extreme is the furthest sample in the direction of the step, so a dip below the start of a
# rising step is not counted. The percentage is the excursion beyond settled over the step size.
proc ::measure::overshoot {values before settled minimum_step} {
    if {[llength $values] < 2} {
        error "measure: overshoot needs at least two samples"
    }
    set step [expr {$settled - $before}]
    if {abs($step) < $minimum_step} {
        error "measure: step of [format %.4g $step] is smaller than $minimum_step"
    }
    set sign [expr {$step > 0 ? 1.0 : -1.0}]
    set extreme [lindex $values 0]
    foreach v $values {
        if {$sign * $v > $sign * $extreme} {
            set extreme $v
        }
    }
    set excess [expr {max(0.0, $sign * ($extreme - $settled))}]
    return [list [expr {100.0 * $excess / abs($step)}] $extreme]
}

# LOOP GAIN

# Phase margin from a loop gain sweep: the unwrapped phase at the first fall through 0 dB, plus 180 degrees.
# Returns {margin crossover}; a loop gain that never falls through 0 dB gives an empty list.
# So does one that starts below 0 dB, because its first crossing is a rise and its phase has no
# reference. A break that leaves another loop holding the node at low frequency reads that way.
proc ::measure::phase_margin {frequencies real imaginary} {
    variable pi
    set count [llength $frequencies]
    if {$count < 2 || [llength $real] != $count || [llength $imaginary] != $count} {
        error "measure: loop gain lists differ in length or are too short"
    }
    set previous_phase {}
    set previous_magnitude {}
    set previous_frequency {}
    set unwrapped {}
    foreach f $frequencies re $real im $imaginary {
        set magnitude [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$unwrapped eq {}} {
            if {$magnitude < 1.0} {
                return {}
            }
            set unwrapped $phase
        } else {
            set delta [expr {$phase - $previous_phase}]
            while {$delta > 180.0} { set delta [expr {$delta - 360.0}] }
            while {$delta < -180.0} { set delta [expr {$delta + 360.0}] }
            set last_unwrapped $unwrapped
            set unwrapped [expr {$unwrapped + $delta}]
            if {$previous_magnitude >= 1.0 && $magnitude < 1.0} {
                set fraction [expr {log($previous_magnitude) / (log($previous_magnitude) - log($magnitude))}]
                set crossing_phase [expr {$last_unwrapped + $fraction * $delta}]
                set crossover [expr {$previous_frequency * pow($f / $previous_frequency, $fraction)}]
                return [list [expr {180.0 + $crossing_phase}] $crossover]
            }
        }
        set previous_phase $phase
        set previous_magnitude $magnitude
        set previous_frequency $f
    }
    return {}
}

# HEADROOM

# Least |VDS| - |VDSAT| of each device over a transient, from the columns @m.PATH[vds] and
# @m.PATH[vdsat] that ngspice saves. Returns a dict from PATH to the least margin in volts.
proc ::measure::headroom {table} {
    set margins [dict create]
    foreach name [dict keys $table] {
        if {![regexp {^@m\.(.+)\[vds\]$} $name -> path]} {
            continue
        }
        set saturation [column $table "@m.$path\[vdsat\]"]
        set least {}
        foreach vds [column $table $name] vdsat $saturation {
            if {$vds eq {} || $vdsat eq {}} {
                error "measure: vds and vdsat of $path differ in length"
            }
            set margin [expr {abs($vds) - abs($vdsat)}]
            if {$least eq {} || $margin < $least} {
                set least $margin
            }
        }
        dict set margins $path $least
    }
    if {[dict size $margins] == 0} {
        error "measure: no device vds column"
    }
    return $margins
}

# NOISE GENERATORS

# Output density of each noise generator at one point of a .noise sweep written with a
# summary at every point. A column that extends another column's name by a dot or an
# underscore is a part of that generator (its 1/f or thermal share) and is left out.
proc ::measure::noise_generators {table frequency} {
    set names [lsort [lsearch -all -inline -regexp [dict keys $table] {^onoise[._]}]]
    set names [lsearch -all -inline -not -exact $names onoise_spectrum]
    set frequencies [column $table frequency]
    set generators [dict create]
    foreach name $names {
        set part 0
        foreach other $names {
            if {$other ne $name && ([string first "$other." $name] == 0 || [string first "${other}_" $name] == 0)} {
                set part 1
                break
            }
        }
        if {!$part} {
            dict set generators $name [value_at $frequencies [column $table $name] $frequency]
        }
    }
    if {[dict size $generators] == 0} {
        error "measure: no noise generator columns"
    }
    return $generators
}
