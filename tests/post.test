package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts post.tcl]
source [file join $root tests helpers.tcl]
configure {*}$argv
testConstraint ngspice [expr {[auto_execok ngspice] ne {} && [info exists ::env(PDK_ROOT)]}]

proc run_post {bench directory} {
    set output {}
    set code [catch {
        set channel [open |[list [info nameofexecutable] [file join $::root scripts post.tcl] $bench $directory 2>@1] r]
        set output [read $channel]
        close $channel
    }]
    return [list $code [string trim $output]]
}

# Each test that takes a directory removes it again in its -cleanup.
proc fresh_directory {name} {
    removeDirectory $name
    return [makeDirectory $name]
}

proc write_columns {path names args} {
    set channel [open $path w]
    puts $channel [join $names " "]
    foreach row [lindex $args 0] {
        puts $channel [join $row " "]
    }
    close $channel
}

# FAILING VALUES

test post-missing-directory {a bench with no data prints its failing value and exits non-zero} -body {
    run_post irr [file join [temporaryDirectory] nowhere]
} -match glob -result {1 {irr: cannot measure: *no file*irr_min_db = 0}}

test post-garbled {a garbled curve prints the failing value} -body {
    set directory [fresh_directory garbled]
    set rows {}
    foreach f [band] {
        lappend rows [list $f 1.0 [expr {$f == 4e6 ? "0.0x1" : 0.03}]]
    }
    write_columns [file join $directory irr.dat] {frequency wanted image} $rows
    run_post irr $directory
} -cleanup {
    removeDirectory garbled
} -match glob -result {1 {irr: cannot measure: *bad number*irr_min_db = 0}}

test post-irr-missing-5MHz {a curve missing its 5 MHz point prints the failing value} -body {
    set directory [fresh_directory short]
    set rows {}
    foreach f [lrange [band] 0 end-1] {
        lappend rows [list $f 1.0 0.03]
    }
    write_columns [file join $directory irr.dat] {frequency wanted image} $rows
    run_post irr $directory
} -cleanup {
    removeDirectory short
} -match glob -result {1 {*200 points*irr_min_db = 0}}

test post-irr-edge {rejection worst at 5 MHz is read at the edge} -body {
    set directory [fresh_directory edge]
    lassign [rejection_curve [band] 5e6 25.3] wanted image
    set rows {}
    foreach f [band] w $wanted i $image {
        lappend rows [list $f $w $i]
    }
    write_columns [file join $directory irr.dat] {frequency wanted image} $rows
    run_post irr $directory
} -cleanup {
    removeDirectory edge
} -result {0 {irr_min_db = 25.3
irr_min_mhz = 5}}

test post-unknown-bench {an unknown bench is refused} -body {
    run_post lvs [temporaryDirectory]
} -match glob -result {1 {post: unknown bench lvs*}}

# START-UP

proc startup_case {directory name final leftover} {
    set rows {}
    for {set i 0} {$i <= 400} {incr i} {
        set t [expr {$i * 1e-8}]
        set current [expr {$t < 1e-6 ? 0.0 : $final * (1 - exp(-($t - 1e-6) / 1e-7))}]
        set trigger [expr {$t < 1e-6 ? 0.0 : 1.8}]
        lappend rows [list $t $current $leftover $trigger]
    }
    write_columns [file join $directory startup_$name.dat] {time ibias isu trigger} $rows
}

proc startup_set {directory final leftover} {
    set rows {}
    for {set i 0} {$i <= 400} {incr i} {
        lappend rows [list [expr {$i * 1e-8}] 50e-6]
    }
    write_columns [file join $directory startup_ref.dat] {time ibias} $rows
    foreach name {enable ramp1 ramp20 glitch mode} {
        startup_case $directory $name $final $leftover
    }
}

test post-startup-good {settling to 5 percent of a first-order rise} -body {
    set directory [fresh_directory startup_good]
    startup_set $directory 50e-6 0.0
    lassign [run_post startup $directory] code output
    regexp {t_start_us = (\S+)} $output -> value
    list $code [format %.2f $value]
} -cleanup {
    removeDirectory startup_good
} -result {0 0.30}

test post-startup-left-on {a start-up device carrying 2 percent prints 1000} -body {
    set directory [fresh_directory startup_on]
    startup_set $directory 50e-6 1e-6
    lassign [run_post startup $directory] code output
    regexp {t_start_us = (\S+)} $output -> value
    list $code $value
} -cleanup {
    removeDirectory startup_on
} -result {0 1000}

test post-startup-high {a final current 10 percent above the reference prints 1000} -body {
    set directory [fresh_directory startup_high]
    startup_set $directory 55e-6 0.0
    lassign [run_post startup $directory] code output
    regexp {t_start_us = (\S+)} $output -> value
    list $code $value
} -cleanup {
    removeDirectory startup_high
} -result {0 1000}

# WAKE

# Linear between {time value} breakpoints, held flat outside them.
proc piecewise {points t} {
    lassign $points t0 v0
    if {$t <= $t0} {
        return $v0
    }
    foreach {t1 v1} [lrange $points 2 end] {
        if {$t <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        lassign [list $t1 $v1] t0 v0
    }
    return $v0
}

# Without breakpoints the common mode rises from 1.0 to 1.2 V with the envelope.
proc wake_data {directory amplitude expected {common_mode {}} {columns {time vout vcm enable}}} {
    set rows {}
    set w [expr {2 * acos(-1) * 4e6}]
    for {set i 0} {$i <= 11000} {incr i} {
        set t [expr {$i * 1e-9}]
        set on [expr {$t < 1e-6 ? 0.0 : 1.0 - exp(-($t - 1e-6) / 1e-7)}]
        set vcm [expr {$common_mode eq {} ? 1.0 + 0.2 * $on : [piecewise $common_mode $t]}]
        set row [dict create time $t vout [expr {$amplitude * $on * sin($w * $t)}] vcm $vcm \
                     enable [expr {$t < 1e-6 ? 0.0 : 1.8}]]
        lappend rows [lmap name $columns {dict get $row $name}]
    }
    write_columns [file join $directory wake.dat] $columns $rows
    write_columns [file join $directory wake_ac.dat] {frequency amplitude} [list [list 4e6 $expected]]
}

proc figures {output names} {
    lmap name $names {
        if {![regexp "$name = (\\S+)" $output -> value]} {
            return "no $name in: $output"
        }
        format %.3f $value
    }
}

test post-wake-good {first-order envelope, 0.37 us through a one-period window} -body {
    set directory [fresh_directory wake_good]
    wake_data $directory 0.1 0.1
    lassign [run_post wake $directory] code output
    regexp {wake_us = (\S+)} $output -> value
    list $code [expr {$value > 0.33 && $value < 0.38}]
} -cleanup {
    removeDirectory wake_good
} -result {0 1}

test post-wake-dead {a settled amplitude far from the .ac value prints 1000} -body {
    set directory [fresh_directory wake_dead]
    wake_data $directory 0.001 0.1
    lassign [run_post wake $directory] code output
    regexp {wake_us = (\S+)} $output -> value
    list $code $value
} -cleanup {
    removeDirectory wake_dead
} -result {0 1000}

# WAKE COMMON-MODE OVERSHOOT

test post-wake-overshoot {a 0.25 V spike on a 1.2 V rising step is 20.83 percent} -body {
    set directory [fresh_directory wake_overshoot]
    wake_data $directory 0.1 0.1 {1e-6 0.2 1.02e-6 1.65 1.05e-6 1.4}
    lassign [run_post wake $directory] code output
    list $code [figures $output {cm_before_v cm_peak_v cm_long_v cm_overshoot_pct}]
} -cleanup {
    removeDirectory wake_overshoot
} -result {0 {0.200 1.650 1.400 20.833}}

test post-wake-overshoot-falling {a falling step overshoots downward, after a larger bump upward} -body {
    set directory [fresh_directory wake_falling]
    wake_data $directory 0.1 0.1 {1e-6 1.6 1.01e-6 1.9 1.03e-6 0.15 1.05e-6 0.4}
    lassign [run_post wake $directory] code output
    list $code [figures $output {cm_peak_v cm_overshoot_pct}]
} -cleanup {
    removeDirectory wake_falling
} -result {0 {0.150 20.833}}

test post-wake-overshoot-wrong-side {a larger dip below the start of a rising step is not counted} -body {
    set directory [fresh_directory wake_dip]
    wake_data $directory 0.1 0.1 {1e-6 0.2 1.01e-6 -0.3 1.03e-6 1.52 1.05e-6 1.4}
    lassign [run_post wake $directory] code output
    list $code [figures $output {cm_peak_v cm_overshoot_pct}]
} -cleanup {
    removeDirectory wake_dip
} -result {0 {1.520 10.000}}

test post-wake-no-step {a common mode that never moves prints failing values} -body {
    set directory [fresh_directory wake_flat]
    wake_data $directory 0.1 0.1 {1e-6 1.2 2e-6 1.22}
    run_post wake $directory
} -cleanup {
    removeDirectory wake_flat
} -match glob -result {1 {*step of 0.02 is smaller than 0.05*wake_us = 1000
cm_overshoot_pct = 1000}}

test post-wake-no-common-mode {a wake table without its vcm column prints failing values} -body {
    set directory [fresh_directory wake_no_vcm]
    wake_data $directory 0.1 0.1 {} {time vout enable}
    run_post wake $directory
} -cleanup {
    removeDirectory wake_no_vcm
} -match glob -result {1 {*no column vcm*wake_us = 1000
cm_overshoot_pct = 1000}}

test post-wake-garbled-common-mode {a garbled common-mode sample prints failing values} -body {
    set directory [fresh_directory wake_garbled]
    wake_data $directory 0.1 0.1 {1e-6 0.2 1.02e-6 1.65 1.05e-6 1.4}
    set path [file join $directory wake.dat]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    set row [lindex $lines 1021]
    lset lines 1021 [lreplace $row 2 2 1.65x]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    run_post wake $directory
} -cleanup {
    removeDirectory wake_garbled
} -match glob -result {1 {*bad number '1.65x'*wake_us = 1000
cm_overshoot_pct = 1000}}

# STABILITY

# One pole at 1 kHz with a gain of 1000 crosses near 1 MHz, and each delay takes
# 360 degrees per microsecond off the 90.1-degree margin there.
proc stability_set {directory delays} {
    foreach {loop delay} $delays {
        lassign [loop_gain {{pole 1e3}} 1e3 $delay 1e4 1e10] frequencies real imaginary
        set rows {}
        foreach f $frequencies re $real im $imaginary {
            lappend rows [list $f $re $im]
        }
        write_columns [file join $directory $loop.dat] {frequency loop_re loop_im} $rows
    }
}

proc margins {output} {
    lmap {- loop value} [regexp -all -inline {pm_(\w+)_deg = (\S+)} $output] {
        list $loop [format %.1f $value]
    }
}

test post-stability-good {each loop file gives its own margin under its own name} -body {
    set directory [fresh_directory stability_good]
    stability_set $directory {int1 0 int2 60e-9 rep1 120e-9 rep2 30e-9 bias 90e-9}
    lassign [run_post stability $directory] code output
    list $code [margins $output]
} -cleanup {
    removeDirectory stability_good
} -result {0 {{int1 90.1} {int2 68.5} {rep1 46.9} {rep2 79.3} {bias 57.7}}}

test post-stability-missing {a missing loop file leaves only failing values} -body {
    set directory [fresh_directory stability_missing]
    stability_set $directory {int1 0 int2 60e-9 rep1 120e-9 rep2 30e-9}
    run_post stability $directory
} -cleanup {
    removeDirectory stability_missing
} -match glob -result {1 {stability: cannot measure: *bias.dat*pm_int1_deg = -180
pm_int2_deg = -180
pm_rep1_deg = -180
pm_rep2_deg = -180
pm_bias_deg = -180}}

test post-stability-garbled {a garbled loop gain sample prints failing values} -body {
    set directory [fresh_directory stability_garbled]
    stability_set $directory {int1 0 int2 60e-9 rep1 120e-9 rep2 30e-9 bias 90e-9}
    set path [file join $directory rep2.dat]
    set channel [open $path r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    lset lines 50 [lreplace [lindex $lines 50] 2 2 0.5x]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    lassign [run_post stability $directory] code output
    list $code [margins $output]
} -cleanup {
    removeDirectory stability_garbled
} -result {1 {{int1 -180.0} {int2 -180.0} {rep1 -180.0} {rep2 -180.0} {bias -180.0}}}

test post-stability-starts-low {a loop gain that starts below 0 dB prints -180 for that loop alone} -body {
    set directory [fresh_directory stability_low]
    stability_set $directory {int1 0 int2 60e-9 rep1 120e-9 rep2 30e-9 bias 90e-9}
    lassign [rising_loop_gain 1e4 1e10] frequencies real imaginary
    set rows {}
    foreach f $frequencies re $real im $imaginary {
        lappend rows [list $f $re $im]
    }
    write_columns [file join $directory rep1.dat] {frequency loop_re loop_im} $rows
    lassign [run_post stability $directory] code output
    list $code [margins $output]
} -cleanup {
    removeDirectory stability_low
} -result {0 {{int1 90.1} {int2 68.5} {rep1 -180.0} {rep2 79.3} {bias 57.7}}}

# NOISE NORMALISATION ON THE PASSIVE NETWORK

# INPUT NOISE

proc noise_files {directory onoise gain_i gain_q} {
    set noise {}
    set gains {}
    foreach f [band] {
        lappend noise [list $f $onoise]
        lappend gains [list $f $gain_i $gain_q]
    }
    write_columns [file join $directory noise.dat] {frequency onoise} $noise
    write_columns [file join $directory noise_gain.dat] {frequency gain_i gain_q} $gains
}

test post-noise-unequal-gains {5 nV/rtHz over channel gains of 3 and 4 is 1 nV/rtHz, in both orders} -body {
    set directory [fresh_directory noise_unequal]
    set result {}
    foreach gains {{3.0 4.0} {4.0 3.0}} {
        noise_files $directory 5e-9 {*}$gains
        lassign [run_post noise $directory] code output
        lappend result $code [figures $output {vn_nv gain_i_db gain_q_db onoise_nv}]
    }
    set result
} -cleanup {
    removeDirectory noise_unequal
} -result {0 {1.000 9.542 12.041 5.000} 0 {1.000 12.041 9.542 5.000}}

test noise_block-drawn {a generator of the extracted biquad falls in its block, a schematic cell's in its own} -body {
    list [post::noise_block onoise.m.xbench.xdut.xbiquad.xloop.xgm_in.xpair_p] \
         [post::noise_block onoise.m.xbench.xdut.xbiquad.xloop.x41] \
         [post::noise_block onoise_r.xbench.xdut.xbiquad.xloop.x7] \
         [post::noise_block onoise.m.xbench.xdut.xbias.xcore.x3] \
         [post::noise_block onoise.m.xbench.xdut.xcore.x12]
} -result {gm_in biquad biquad bias core}

test post-noise-no-gains {a noise run without its gain file prints the failing value} -body {
    set directory [fresh_directory noise_no_gains]
    noise_files $directory 5e-9 3.0 4.0
    file delete [file join $directory noise_gain.dat]
    run_post noise $directory
} -cleanup {
    removeDirectory noise_no_gains
} -match glob -result {1 {noise: cannot measure: *no file*vn_nv = 1000}}

test post-noise-one-gain {a gain file with one quadrature gain and no channel gains fails} -body {
    set directory [fresh_directory noise_one_gain]
    noise_files $directory 5e-9 3.0 4.0
    write_columns [file join $directory noise_gain.dat] {frequency gain} [lmap f [band] {list $f 5.0}]
    run_post noise $directory
} -cleanup {
    removeDirectory noise_one_gain
} -match glob -result {1 {noise: cannot measure: *no column gain_i*vn_nv = 1000}}

test post-noise-garbled {a garbled output density prints the failing value} -body {
    set directory [fresh_directory noise_garbled]
    noise_files $directory 5e-9x 3.0 4.0
    run_post noise $directory
} -cleanup {
    removeDirectory noise_garbled
} -match glob -result {1 {noise: cannot measure: *bad number '5e-9x'*vn_nv = 1000}}

# Runs a deck of tests/cases in a fresh directory, with @WORD@ marks replaced.
proc run_case {name deck {words {}}} {
    set directory [fresh_directory $name]
    set channel [open [file join $::root tests cases $deck] r]
    set text [string map [concat [list @PDK_ROOT@ $::env(PDK_ROOT) @ROOT@ $::root] $words] [read $channel]]
    close $channel
    set channel [open [file join $directory deck.sp] w]
    puts $channel $text
    close $channel
    exec sh -c "cd '$directory' && ngspice -b deck.sp > ngspice.log 2>&1"
    return $directory
}

proc first_row_at {path frequency} {
    set table [measure::read_table $path]
    lmap name [lrange [dict keys $table] 1 end] {
        measure::value_at [measure::column $table frequency] [measure::column $table $name] $frequency
    }
}

# 4kT times 8 kOhm at 27 C, with ngspice's Boltzmann constant
set source_density_nv [expr {1e9 * sqrt(4 * 1.38064852e-23 * 300.15 * 8000)}]

test post-noise-source {a noiseless network returns the 11.516 nV/rtHz of one channel's 8 kOhm, unequal gains in both orders} -constraints ngspice -body {
    set result {}
    foreach gains {{1 0.5} {0.5 1}} {
        set directory [run_case noise_source noise_source.sp [list @GAIN_I@ [lindex $gains 0] @GAIN_Q@ [lindex $gains 1]]]
        lassign [run_post noise $directory] code output
        lassign [figures $output {vn_nv gain_i_db gain_q_db}] - gain_i gain_q
        regexp {vn_nv = (\S+)} $output -> vn
        lappend result $code [expr {abs($vn / $source_density_nv - 1) < 1e-4}] [expr {$gain_i > $gain_q}]
    }
    set result
} -cleanup {
    removeDirectory noise_source
} -result {0 1 1 0 1 0}

# Over 3 to 5 MHz the polyphase passes the wanted sequence with twice one channel's gain, so the
# figure is sqrt(2) above the one referred to the quadrature gain, less what the image still passes.
test post-noise-passive {the polyphase alone reads sqrt(2/(1 + image^2/wanted^2)) times its quadrature-referred figure} -constraints ngspice -body {
    set directory [run_case noise_passive noise_passive.sp]
    lassign [run_post noise $directory] code output
    regexp {vn_nv = (\S+)} $output -> vn
    lassign [first_row_at [file join $directory noise_sequences.dat] 4e6] wanted image
    set onoise [expr {1e9 * [lindex [first_row_at [file join $directory noise.dat] 4e6] 0]}]
    set quadrature_referred [expr {$onoise / $wanted}]
    set expected [expr {$quadrature_referred * sqrt(2.0 / (1.0 + ($image / $wanted) ** 2))}]
    list $code [expr {abs($vn / $expected - 1) < 1e-5}] [format %.3f [expr {$vn / $quadrature_referred}]] \
        [expr {$vn > 25 && $vn < 40}]
} -cleanup {
    removeDirectory noise_passive
} -result {0 1 1.413 1}

# KNOWN ANSWERS OF THE FIGURES

# A grid of 201 points from start to stop, as the benches sweep.
proc grid {start stop} {
    lmap i [lsearch -all [lrepeat 201 x] x] {expr {$start + $i * ($stop - $start) / 200.0}}
}

# Gain 2.5 at the centre, a peak of 4.0 at peak, falling to 2.0 at the band edges.
proc gain_data {directory start stop centre peak} {
    set rows {}
    foreach f [grid $start $stop] {
        if {$f <= $peak} {
            set gain [expr {abs($f - $centre) < 1e-3 ? 2.5 : $f < $centre
                            ? 2.0 + 0.5 * ($f - $start) / ($centre - $start)
                            : 2.5 + 1.5 * ($f - $centre) / ($peak - $centre)}]
        } else {
            set gain [expr {4.0 - 2.0 * ($f - $peak) / ($stop - $peak)}]
        }
        lappend rows [list $f $gain]
    }
    write_columns [file join $directory gain.dat] {frequency gain} $rows
}

test post-gain-centre {the gain is read at 4 MHz, not at a grid edge or at its peak of 4.5 MHz} -body {
    set directory [fresh_directory gain_centre]
    gain_data $directory 3e6 5e6 4e6 4.5e6
    lassign [run_post gain $directory] code output
    list $code [figures $output {gain_db ripple_db}]
} -cleanup {
    removeDirectory gain_centre
} -result {0 {7.959 4.082}}

test post-gain-wide {gain_wide reads the 40 to 60 MHz grid at 50 MHz} -body {
    set directory [fresh_directory gain_wide]
    gain_data $directory 40e6 60e6 50e6 55e6
    lassign [run_post gain_wide $directory] code output
    list $code [figures $output {gain_db ripple_db}]
} -cleanup {
    removeDirectory gain_wide
} -result {0 {7.959 4.082}}

test post-gain-wrong-grid {a 3 to 5 MHz curve under gain_wide prints failing values} -body {
    set directory [fresh_directory gain_wrong_grid]
    gain_data $directory 3e6 5e6 4e6 4.5e6
    run_post gain_wide $directory
} -cleanup {
    removeDirectory gain_wrong_grid
} -match glob -result {1 {*sweep point 0*gain_db = 0
ripple_db = 1000}}

# Tones of 100 mV with their two products at the output, and a tenth of the tones with far smaller
# products at the summer.
proc im3_data {directory f1 f2 span step low high} {
    set w [expr {2 * acos(-1)}]
    set f3 [expr {2 * $f1 - $f2}]
    set f4 [expr {2 * $f2 - $f1}]
    set rows {}
    set count [expr {round($span / $step)}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        set tones [expr {0.1 * sin($w * $f1 * $t) + 0.1 * cos($w * $f2 * $t)}]
        set vout [expr {$tones + $low * sin($w * $f3 * $t + 0.4) + $high * sin($w * $f4 * $t + 1.1)}]
        set vsum [expr {0.1 * $tones + 1e-6 * sin($w * $f3 * $t) + 3e-6 * sin($w * $f4 * $t)}]
        lappend rows [list $t $vout $vsum]
    }
    write_columns [file join $directory im3.dat] {time vout vsum} $rows
}

test post-im3-section {the section's products at the output, not the summer's, the upper one worse} -body {
    set directory [fresh_directory im3_upper]
    im3_data $directory 3.8e6 4.2e6 5e-6 1e-9 1e-3 2e-3
    lassign [run_post im3 $directory] code output
    list $code [figures $output {tone_low_mv tone_high_mv im3_dbc im3_summer_dbc}]
} -cleanup {
    removeDirectory im3_upper
} -result {0 {100.000 100.000 -33.979 -70.458}}

test post-im3-lower {the lower product worse, the other order} -body {
    set directory [fresh_directory im3_lower]
    im3_data $directory 3.8e6 4.2e6 5e-6 1e-9 2e-3 1e-3
    lassign [run_post im3 $directory] code output
    list $code [figures $output {im3_dbc}]
} -cleanup {
    removeDirectory im3_lower
} -result {0 -33.979}

test post-im3-wide {im3_wide reads the products at 42.5 and 57.5 MHz} -body {
    set directory [fresh_directory im3_wide]
    im3_data $directory 47.5e6 52.5e6 0.8e-6 0.1e-9 5e-4 2.5e-3
    lassign [run_post im3_wide $directory] code output
    list $code [figures $output {im3_dbc}]
} -cleanup {
    removeDirectory im3_wide
} -result {0 -32.041}

test post-im3-off-level {a tone 0.2 dB off 100 mV prints 0} -body {
    set directory [fresh_directory im3_level]
    im3_data $directory 3.8e6 4.2e6 5e-6 1e-9 1e-3 2e-3
    set path [file join $directory im3.dat]
    set table [measure::read_table $path]
    set rows {}
    foreach t [dict get $table time] v [dict get $table vout] s [dict get $table vsum] {
        lappend rows [list $t [expr {1.0233 * $v}] $s]
    }
    write_columns $path {time vout vsum} $rows
    lassign [run_post im3 $directory] code output
    list $code [figures $output {im3_dbc}]
} -cleanup {
    removeDirectory im3_level
} -result {0 0.000}

# Wanted tone 10 mV at the input and 100 mV out, image tone 20 mV in and 0.6 mV out.
proc function_data {directory wanted image span step {wanted_in 0.01} {image_in 0.02}} {
    set w [expr {2 * acos(-1)}]
    set rows {}
    set count [expr {round($span / $step)}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        set vin [expr {$wanted_in * sin($w * $wanted * $t) + $image_in * sin($w * $image * $t)}]
        set vout [expr {10.0 * $wanted_in * sin($w * $wanted * $t + 1.0)
                        + 0.03 * $image_in * sin($w * $image * $t - 0.5)}]
        lappend rows [list $t $vout $vin]
    }
    write_columns [file join $directory function.dat] {time vout vin} $rows
}

test post-function {gain 20 dB, image gain -30.46 dB, rejection 50.46 dB} -body {
    set directory [fresh_directory function_known]
    function_data $directory 3.5e6 4.5e6 4e-6 1e-9
    lassign [run_post function $directory] code output
    list $code [figures $output {gain_db image_gain_db rejection_db}]
} -cleanup {
    removeDirectory function_known
} -result {0 {20.000 -30.458 50.458}}

test post-function-swapped-levels {the larger input tone on the wanted side reads the same} -body {
    set directory [fresh_directory function_swapped]
    function_data $directory 3.5e6 4.5e6 4e-6 1e-9 0.02 0.01
    lassign [run_post function $directory] code output
    list $code [figures $output {gain_db image_gain_db rejection_db}]
} -cleanup {
    removeDirectory function_swapped
} -result {0 {20.000 -30.458 50.458}}

test post-function-wide {function_wide reads 43.75 and 56.25 MHz} -body {
    set directory [fresh_directory function_wide]
    function_data $directory 43.75e6 56.25e6 0.96e-6 0.1e-9
    lassign [run_post function_wide $directory] code output
    list $code [figures $output {rejection_db}]
} -cleanup {
    removeDirectory function_wide
} -result {0 50.458}

# Supply current of 1 mA that falls to settle for the last microsecond.
proc supply_data {path settled} {
    set rows {}
    for {set i 0} {$i <= 400} {incr i} {
        set t [expr {$i * 1e-8}]
        lappend rows [list $t [expr {$t < 2.9e-6 ? 1e-3 : $settled}]]
    }
    write_columns $path {time idd} $rows
}

test post-idd-settled {the supply current is the mean of the last microsecond} -body {
    set directory [fresh_directory idd_settled]
    supply_data [file join $directory idd.dat] 0.65e-3
    lassign [run_post idd $directory] code output
    list $code [figures $output {idd_ma}]
} -cleanup {
    removeDirectory idd_settled
} -result {0 0.650}

test post-powerdown-larger {the larger of both states of wide, in both orders} -body {
    set directory [fresh_directory powerdown_states]
    supply_data [file join $directory idd.dat] 0.3e-6
    supply_data [file join $directory idd_wide.dat] 0.5e-6
    lassign [run_post powerdown $directory] code first
    supply_data [file join $directory idd.dat] 0.7e-6
    lassign [run_post powerdown $directory] code second
    list $code [figures $first {idd_off_ua}] [figures $second {idd_off_ua}]
} -cleanup {
    removeDirectory powerdown_states
} -result {0 0.500 0.700}

test post-powerdown-one-state {a power-down run without its wide state prints the failing value} -body {
    set directory [fresh_directory powerdown_one]
    supply_data [file join $directory idd.dat] 0.3e-6
    run_post powerdown $directory
} -cleanup {
    removeDirectory powerdown_one
} -match glob -result {1 {*no file*idd_wide.dat*idd_off_ua = 1000}}

# An incoming channel whose tone rises with time constant tau after the trigger at 5 us.
proc mode_data {directory name frequency tau} {
    set rows {}
    set w [expr {2 * acos(-1) * $frequency}]
    for {set i 0} {$i <= 11000} {incr i} {
        set t [expr {$i * 1e-9}]
        set on [expr {$t < 5e-6 ? 0.0 : 1.0 - exp(-($t - 5e-6) / $tau)}]
        lappend rows [list $t [expr {0.1 * $on * sin($w * $t)}] 1.4 [expr {$t < 5e-6 ? 0.0 : 1.8}]]
    }
    write_columns [file join $directory mode_$name.dat] {time vout vcm trigger} $rows
    write_columns [file join $directory mode_${name}_ac.dat] {frequency amplitude} [list [list $frequency 0.1]]
}

test post-mode-change-worse {the slower incoming channel is printed, in both orders} -body {
    set directory [fresh_directory mode_change]
    mode_data $directory wide 50e6 1e-7
    mode_data $directory narrow 4e6 2e-7
    lassign [run_post mode_change $directory] code first
    mode_data $directory wide 50e6 3e-7
    lassign [run_post mode_change $directory] code second
    list $code [figures $first {wide_us narrow_us mode_change_us}] [figures $second {mode_change_us}]
} -cleanup {
    removeDirectory mode_change
} -result {0 {0.234 0.574 0.574} 0.675}

test post-stability-wide {stability_wide reads the wide biquad's loop files beside the 4 MHz ones, and the bias loop} -body {
    set directory [fresh_directory stability_wide]
    stability_set $directory {int1 0 int2 0 rep1 0 rep2 0}
    stability_set $directory {wide_int1 30e-9 wide_int2 60e-9 wide_rep1 120e-9 wide_rep2 0 bias 90e-9}
    lassign [run_post stability_wide $directory] code output
    list $code [margins $output]
} -cleanup {
    removeDirectory stability_wide
} -result {0 {{int1 79.3} {int2 68.5} {rep1 46.9} {rep2 90.1} {bias 57.7}}}

# BLOCKER

# One tone over whole periods at the input and output, a tail whose VDS swings 50 mV about
# 0.3 V on a VDSAT of 0.1 V, and a pfet load whose |VDS| swings 0.2 V about 0.25 V on a
# |VDSAT| of 0.15 V. Offsets move each device's VDS. One device is saved in each block given.
proc blocker_data {directory blocks {tail_offset 0.0} {load_offset 0.0} {frequency 10e6} {stop 1e-6} {step 1e-9}} {
    lassign $blocks summer loop
    set tail "@m.xbench.xdut.$summer.xtail_i_1.msky130_fd_pr__nfet_01v8"
    set load "@m.xbench.xdut.$loop.xgm_in.xload_p.msky130_fd_pr__pfet_01v8"
    set w [expr {2 * acos(-1) * $frequency}]
    set rows {}
    set device_rows {}
    set count [expr {round($stop / $step)}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {2e-6 + $i * $step}]
        lappend rows [list $t [expr {0.15 * sin($w * $t)}] [expr {0.5 * sin($w * $t + 0.3)}] $frequency]
        lappend device_rows [list $t [expr {0.3 + $tail_offset + 0.05 * sin($w * $t)}] 0.1 \
                                 [expr {-(0.25 + $load_offset + 0.2 * sin($w * $t))}] -0.15 $t]
    }
    write_columns [file join $directory blocker.dat] {time vin vout frequency} $rows
    write_columns [file join $directory blocker_devices.dat] \
        [list time "$tail\[vds\]" "$tail\[vdsat\]" "$load\[vds\]" "$load\[vdsat\]" time] $device_rows
}

test least_margin-both-orders {the least of unequal margins is found whichever comes first} -body {
    list [post::least_margin {a 0.20 b -0.05 c 0.10}] [post::least_margin {c 0.10 b -0.05 a 0.20}] \
        [post::least_margin {b 0.30 a 0.25}]
} -result {{b -0.05} {b -0.05} {a 0.25}}

test least_margin-empty {no margin at all fails} -body {
    post::least_margin {}
} -returnCodes error -match glob -result {*no margin*}

test post-blocker-known {150 mV in, 500 mV out, the load 100 mV out of saturation and the tail 150 mV in} -body {
    set directory [fresh_directory blocker_known]
    blocker_data $directory {xcore.xsummer xbiquad.xloop}
    lassign [run_post blocker $directory] code output
    list $code [figures $output {tone_mhz level_mv output_mv hr_core_summer_tail_i_1_mv hr_biquad_loop_gm_in_load_p_mv margin_mv}] \
        [regexp -inline {least margin in \S+} $output]
} -cleanup {
    removeDirectory blocker_known
} -result {0 {10.000 150.000 500.000 150.000 -100.000 -100.000} {{least margin in biquad_loop_gm_in_load_p}}}

test post-blocker-tail-worse {the tail is picked when its margin is the smaller, the other order} -body {
    set directory [fresh_directory blocker_tail]
    blocker_data $directory {xcore.xsummer xbiquad.xloop} -0.2 0.3
    lassign [run_post blocker $directory] code output
    list $code [figures $output {hr_core_summer_tail_i_1_mv hr_biquad_loop_gm_in_load_p_mv margin_mv}] \
        [regexp -inline {least margin in \S+} $output]
} -cleanup {
    removeDirectory blocker_tail
} -result {0 {-50.000 200.000 -50.000} {{least margin in core_summer_tail_i_1}}}

test post-blocker-wide {blocker_wide takes the wide summer and loop at 80 MHz} -body {
    set directory [fresh_directory blocker_wide]
    blocker_data $directory {xwide_core.xsummer xwide_biquad.xloop} 0.0 0.0 80e6 0.4e-6 0.125e-9
    lassign [run_post blocker_wide $directory] code output
    list $code [figures $output {tone_mhz level_mv hr_wide_biquad_loop_gm_in_load_p_mv margin_mv}]
} -cleanup {
    removeDirectory blocker_wide
} -result {0 {80.000 150.000 -100.000 -100.000}}

test post-blocker-other-channel {the 4 MHz channel's devices under blocker_wide print the failing value} -body {
    set directory [fresh_directory blocker_other]
    blocker_data $directory {xcore.xsummer xbiquad.xloop}
    run_post blocker_wide $directory
} -cleanup {
    removeDirectory blocker_other
} -match glob -result {1 {*in no biased block*margin_mv = -1000}}

test post-blocker-one-block {a run saving the loop alone prints the failing value} -body {
    set directory [fresh_directory blocker_one]
    blocker_data $directory {xbiquad.xloop xbiquad.xloop}
    run_post blocker $directory
} -cleanup {
    removeDirectory blocker_one
} -match glob -result {1 {*no device of xbench.xdut.xcore.xsummer*margin_mv = -1000}}

test post-blocker-part-period {a window of 9.5 periods prints the failing value} -body {
    set directory [fresh_directory blocker_part]
    blocker_data $directory {xcore.xsummer xbiquad.xloop} 0.0 0.0 9.5e6
    run_post blocker $directory
} -cleanup {
    removeDirectory blocker_part
} -match glob -result {1 {*periods*margin_mv = -1000}}

test post-blocker-no-devices {a run without its device file prints the failing value} -body {
    set directory [fresh_directory blocker_missing]
    blocker_data $directory {xcore.xsummer xbiquad.xloop}
    file delete [file join $directory blocker_devices.dat]
    run_post blocker $directory
} -cleanup {
    removeDirectory blocker_missing
} -match glob -result {1 {*no file*margin_mv = -1000}}

test post-blocker-garbled {a garbled VDSAT sample prints the failing value} -body {
    set directory [fresh_directory blocker_garbled]
    blocker_data $directory {xcore.xsummer xbiquad.xloop}
    set path [file join $directory blocker_devices.dat]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set fields [lindex $lines 40]
    lset lines 40 [join [lreplace [regexp -all -inline {\S+} $fields] 4 4 nan] " "]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    run_post blocker $directory
} -cleanup {
    removeDirectory blocker_garbled
} -match glob -result {1 {*bad number*margin_mv = -1000}}

cleanupTests
