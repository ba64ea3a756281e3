# Figures of one bench from the data files that its deck wrote.
# Usage: tclsh scripts/post.tcl BENCH [DIRECTORY]; the directory defaults to $SIGNOFF_DIR.

source [file join [file dirname [info script]] measure.tcl]

namespace eval ::post {
    # failing values printed when a bench cannot measure
    variable failing {
        irr {irr_min_db 0}
        gain {gain_db 0 ripple_db 1000}
        noise {vn_nv 1000}
        im3 {im3_dbc 0}
        wake {wake_us 1000 cm_overshoot_pct 1000}
        powerdown {idd_off_ua 1000}
        idd {idd_ma 1000}
        function {rejection_db 0 gain_db 0}
        stability {pm_int1_deg -180 pm_int2_deg -180 pm_rep1_deg -180 pm_rep2_deg -180 pm_bias_deg -180}
        startup {t_start_us 1000}
        mode_change {mode_change_us 1000}
        headroom {im3_dbc 0}
        noise_shares {vn_nv 1000}
        blocker {margin_mv -1000}
    }
    # block of each noise generator, first match wins
    variable noise_blocks {
        source           xbench.xsource.*
        switches         xbench.xdut.xin_narrow.*
        wide_switches    xbench.xdut.xin_wide.*
        polyphase        xbench.xdut.xcore.xpolyphase.*
        summer           xbench.xdut.xcore.xsummer.*
        core             xbench.xdut.xcore.*
        wide_polyphase   xbench.xdut.xwide_core.xpolyphase.*
        wide_summer      xbench.xdut.xwide_core.xsummer.*
        gm_in            xbench.xdut.xbiquad.xloop.xgm_in.*
        gm_fb            xbench.xdut.xbiquad.xloop.xgm_fb.*
        gm_2             xbench.xdut.xbiquad.xloop.xgm_2.*
        damping          xbench.xdut.xbiquad.xloop.xrd_*
        cmfb_1           xbench.xdut.xbiquad.xloop.xcmfb_1.*
        cmfb_2           xbench.xdut.xbiquad.xloop.xcmfb_2.*
        biquad           xbench.xdut.xbiquad.*
        wide_gm_in       xbench.xdut.xwide_biquad.xloop.xgm_in.*
        wide_gm_fb       xbench.xdut.xwide_biquad.xloop.xgm_fb.*
        wide_gm_2        xbench.xdut.xwide_biquad.xloop.xgm_2.*
        wide_damping     xbench.xdut.xwide_biquad.xloop.xrd_*
        wide_cmfb_1      xbench.xdut.xwide_biquad.xloop.xcmfb_1.*
        wide_cmfb_2      xbench.xdut.xwide_biquad.xloop.xcmfb_2.*
        wide_biquad      xbench.xdut.xwide_biquad.*
        output_switches  xbench.xdut.xout_*
        tail_lines       xbench.xdut.xtails.*
        bias             xbench.xdut.xbias.*
        other            *
    }
    # loops that the stability bench opens
    variable loops {int1 int2 rep1 rep2 bias}
    variable band_points 201
    # band, centre, tones and biased blocks of each channel; a bench named NAME_wide runs NAME on the wide one
    variable channels {
        narrow {band_start 3e6 band_stop 5e6 centre 4e6 im3_tones {3.8e6 4.2e6}
            function_tones {3.5e6 4.5e6} loop_prefix {}
            biased_blocks {xbench.xdut.xcore.xsummer xbench.xdut.xbiquad.xloop}}
        wide {band_start 40e6 band_stop 60e6 centre 50e6 im3_tones {47.5e6 52.5e6}
            function_tones {43.75e6 56.25e6} loop_prefix wide_
            biased_blocks {xbench.xdut.xwide_core.xsummer xbench.xdut.xwide_biquad.xloop}}
    }
    variable band_start
    variable band_stop
    variable centre
    variable im3_tones
    variable function_tones
    variable loop_prefix
    variable biased_blocks
}

proc ::post::channel {name} {
    variable channels
    dict for {key value} [dict get $channels $name] {
        variable $key
        set $key $value
    }
}

proc ::post::emit {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc ::post::table {directory name} {
    return [measure::read_table [file join $directory $name]]
}

# FREQUENCY-DOMAIN BENCHES

proc ::post::band_curve {table columns} {
    variable band_start
    variable band_stop
    variable band_points
    set frequencies [measure::column $table frequency]
    measure::check_grid $frequencies $band_start $band_stop $band_points
    set result [list $frequencies]
    foreach name $columns {
        lappend result [measure::column $table $name]
    }
    return $result
}

proc ::post::irr {directory} {
    lassign [band_curve [table $directory irr.dat] {wanted image}] frequencies wanted image
    lassign [measure::rejection_min $frequencies $wanted $image] worst at
    emit irr_min_db $worst
    emit irr_min_mhz [expr {$at / 1e6}]
}

proc ::post::gain {directory} {
    variable centre
    lassign [band_curve [table $directory gain.dat] {gain}] frequencies gain
    emit gain_db [measure::db [measure::value_at $frequencies $gain $centre]]
    emit ripple_db [measure::ripple_db $frequencies $gain $centre]
}

# Only the output density is taken from .noise, whose own input-referred figure uses the gain
# from vdiff_i alone. Each channel's gain comes from its own .ac run.
proc ::post::noise {directory} {
    variable centre
    lassign [band_curve [table $directory noise.dat] {onoise}] frequencies onoise
    lassign [band_curve [table $directory noise_gain.dat] {gain_i gain_q}] gain_frequencies gain_i gain_q
    set output [measure::value_at $frequencies $onoise $centre]
    set single_i [measure::value_at $gain_frequencies $gain_i $centre]
    set single_q [measure::value_at $gain_frequencies $gain_q $centre]
    set input [measure::input_noise $output $single_i $single_q]
    emit vn_nv [expr {1e9 * $input}]
    emit gain_i_db [measure::db $single_i]
    emit gain_q_db [measure::db $single_q]
    emit onoise_nv [expr {1e9 * $output}]
    return [expr {$output / $input}]
}

# Share of each block in the input noise at 4 MHz. Every generator's output density is
# referred to the input like vn_nv.
proc ::post::noise_block {generator} {
    variable noise_blocks
    regsub {^onoise(\.m\.|_r\.)} $generator {} path
    foreach {block pattern} $noise_blocks {
        if {[string match $pattern $path]} {
            return $block
        }
    }
}

proc ::post::noise_shares {directory} {
    variable centre
    set reference [noise $directory]
    set table [measure::read_table [file join $directory noise_devices.dat] 1]
    lassign [band_curve $table {onoise_spectrum}] frequencies total_curve
    set generators [measure::noise_generators $table $centre]
    set total [measure::value_at $frequencies $total_curve $centre]

    set powers [dict create]
    set sum 0.0
    dict for {generator density} $generators {
        set block [noise_block $generator]
        if {![dict exists $powers $block]} {
            dict set powers $block 0.0
        }
        dict set powers $block [expr {[dict get $powers $block] + $density ** 2}]
        set sum [expr {$sum + $density ** 2}]
    }
    # The generators must add up to the total, or some were missed or counted twice.
    if {abs(sqrt($sum) / $total - 1.0) > 0.01} {
        error "noise generators add up to [format %.4g [expr {sqrt($sum)}]] V/rtHz against a total of [format %.4g $total]"
    }
    variable noise_blocks
    foreach {block pattern} $noise_blocks {
        if {![dict exists $powers $block]} {
            continue
        }
        set power [dict get $powers $block]
        emit vn_${block}_nv [expr {1e9 * sqrt($power) / $reference}]
        emit share_${block}_pct [expr {100.0 * $power / $sum}]
    }
}

# A device's instance path without the bench levels, the leading x of each level and the
# kit's model instance at the end.
proc ::post::device_name {path} {
    regsub {^xbench\.xdut\.} $path {} name
    return [join [lmap level [lrange [split $name .] 0 end-1] {string range $level 1 end}] _]
}

# Least VDS - VDSAT of every saved device over the IM3 waveform, by device name.
proc ::post::headroom {directory} {
    im3 $directory
    set margins [measure::headroom [measure::read_table [file join $directory headroom.dat] 1]]
    dict for {path margin} $margins {
        emit hr_[device_name $path]_mv [expr {1e3 * $margin}]
    }
}

# The least of a dict of margins, as {name margin}. The first of equal margins is kept.
proc ::post::least_margin {margins} {
    if {[dict size $margins] == 0} {
        error "post: no margin to compare"
    }
    set least {}
    dict for {name margin} $margins {
        if {$least eq {} || $margin < [lindex $least 1]} {
            set least [list $name $margin]
        }
    }
    return $least
}

# One out-of-channel tone: its level at the input and the output, and VDS - VDSAT of each
# saved device over the window. Every device must sit in a biased block of the bench's own
# channel and every such block must have one, so a deck saving the other channel fails.
proc ::post::blocker {directory} {
    variable biased_blocks
    set table [table $directory blocker.dat]
    set times [measure::column $table time]
    lassign [span $times] t0 t1
    set frequencies [lsort -unique -real [measure::column $table frequency]]
    if {[llength $frequencies] != 1} {
        error "post: the tone frequency column is not constant"
    }
    set frequency [lindex $frequencies 0]
    set level [lindex [measure::tone $times [measure::column $table vin] $frequency $t0 $t1] 0]
    set output [lindex [measure::tone $times [measure::column $table vout] $frequency $t0 $t1] 0]

    set margins [dict create]
    set found [dict create]
    dict for {path margin} [measure::headroom [measure::read_table [file join $directory blocker_devices.dat] 1]] {
        set block {}
        foreach candidate $biased_blocks {
            if {[string match $candidate.* $path]} {
                set block $candidate
            }
        }
        if {$block eq {}} {
            error "post: device $path is in no biased block of the channel"
        }
        dict set found $block 1
        dict set margins [device_name $path] $margin
    }
    foreach block $biased_blocks {
        if {![dict exists $found $block]} {
            error "post: no device of $block was saved"
        }
    }
    lassign [least_margin $margins] device least

    emit tone_mhz [expr {$frequency / 1e6}]
    emit level_mv [expr {1e3 * $level}]
    emit output_mv [expr {1e3 * $output}]
    dict for {name margin} $margins {
        emit hr_${name}_mv [expr {1e3 * $margin}]
    }
    puts "least margin in $device"
    emit margin_mv [expr {1e3 * $least}]
}

# Every loop file is read before any figure is printed, so a missing one leaves only failing values.
proc ::post::stability {directory} {
    variable loops
    variable loop_prefix
    set results {}
    foreach loop $loops {
        set table [table $directory [expr {$loop eq "bias" ? "" : $loop_prefix}]$loop.dat]
        lappend results $loop [measure::phase_margin [measure::column $table frequency] \
                                   [measure::column $table loop_re] [measure::column $table loop_im]]
    }
    foreach {loop result} $results {
        if {$result eq {}} {
            emit pm_${loop}_deg -180
            puts stderr "stability: loop $loop has no 0 dB crossing"
            continue
        }
        lassign $result margin crossover
        emit pm_${loop}_deg $margin
        emit crossover_${loop}_mhz [expr {$crossover / 1e6}]
    }
}

# TIME-DOMAIN BENCHES

proc ::post::span {times} {
    return [list [lindex $times 0] [lindex $times end]]
}

proc ::post::im3 {directory} {
    variable im3_tones
    set table [table $directory im3.dat]
    set times [measure::column $table time]
    lassign [span $times] t0 t1
    lassign [measure::im3 $times [measure::column $table vout] {*}$im3_tones $t0 $t1] worst low high
    lassign [measure::im3 $times [measure::column $table vsum] {*}$im3_tones $t0 $t1] summer
    emit tone_low_mv [expr {1e3 * $low}]
    emit tone_high_mv [expr {1e3 * $high}]
    emit im3_summer_dbc $summer
    foreach level [list $low $high] {
        if {abs([measure::db [expr {$level / 0.1}]]) > 0.1} {
            puts stderr "im3: a tone is [format %.1f [expr {1e3 * $level}]] mV, more than 0.1 dB off 100 mV"
            emit im3_dbc 0
            return
        }
    }
    emit im3_dbc $worst
}

proc ::post::function {directory} {
    variable function_tones
    lassign $function_tones wanted image
    set table [table $directory function.dat]
    set times [measure::column $table time]
    lassign [span $times] t0 t1
    set output [measure::column $table vout]
    set input [measure::column $table vin]
    set wanted_in [lindex [measure::tone $times $input $wanted $t0 $t1] 0]
    set image_in [lindex [measure::tone $times $input $image $t0 $t1] 0]
    set wanted_out [lindex [measure::tone $times $output $wanted $t0 $t1] 0]
    set image_out [lindex [measure::tone $times $output $image $t0 $t1] 0]
    emit gain_db [measure::db [expr {$wanted_out / $wanted_in}]]
    emit image_gain_db [measure::db [expr {$image_out / $image_in}]]
    emit rejection_db [measure::db [expr {($wanted_out / $wanted_in) / ($image_out / $image_in)}]]
}

# Time of the last rising crossing of level.
proc ::post::last_rise {times values level} {
    set found {}
    set previous_t {}
    set previous_v {}
    foreach t $times v $values {
        if {$previous_v ne {} && $previous_v < $level && $v >= $level} {
            set found [expr {$previous_t + ($level - $previous_v) / ($v - $previous_v) * ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_v $v
    }
    if {$found eq {}} {
        error "post: signal never rises through $level"
    }
    return $found
}

# Settling of a tone and the output common mode after a trigger rises, in the wake bench's terms.
# Prints each figure with prefix and returns the settling time in us, or 1000 where the settled
# amplitude or common mode is off. The common-mode overshoot is taken only where asked.
proc ::post::settling {table expected frequency prefix {with_overshoot 0}} {
    set times [measure::column $table time]
    set trigger [measure::column $table trigger]
    set edge [last_rise $times $trigger [expr {0.5 * [lindex $trigger end]}]]
    set end [lindex $times end]

    # settled and long-settle references
    set vout [measure::column $table vout]
    set vcm [measure::column $table vcm]
    set settled [lindex [measure::tone $times $vout $frequency [expr {$edge + 3e-6}] [expr {$edge + 5e-6}]] 0]
    set cm_settled [measure::average $times $vcm [expr {$edge + 3e-6}] [expr {$edge + 5e-6}]]
    set cm_long [measure::average $times $vcm [expr {$end - 2e-6}] $end]
    emit ${prefix}settled_mv [expr {1e3 * $settled}]
    emit ${prefix}expected_mv [expr {1e3 * $expected}]
    emit ${prefix}cm_long_v $cm_long

    # common-mode overshoot
    # The step runs from the level held over the 0.2 us before the trigger to the long settle. A
    # step under 50 mV means the section never slept or never woke, and gives no ratio.
    if {$with_overshoot} {
        set cm_before [measure::average $times $vcm [expr {$edge - 0.2e-6}] $edge]
        set awake {}
        foreach t $times v $vcm {
            if {$t >= $edge} {
                lappend awake $v
            }
        }
        lassign [measure::overshoot $awake $cm_before $cm_long 0.05] overshoot peak
        emit ${prefix}cm_before_v $cm_before
        emit ${prefix}cm_peak_v $peak
        emit ${prefix}cm_overshoot_pct $overshoot
    }
    if {abs([measure::db [expr {$settled / $expected}]]) > 0.5} {
        puts stderr "${prefix}settling: settled amplitude is more than 0.5 dB off the .ac amplitude"
        return 1000
    }
    if {abs($cm_settled - $cm_long) > 0.02} {
        puts stderr "${prefix}settling: common mode 3 us after the trigger is more than 20 mV off its long settle"
        return 1000
    }

    # last exit from each band
    set envelope [measure::envelope $times $vout $frequency]
    set ratio [expr {pow(10.0, 1.0 / 20.0)}]
    set t_amplitude [expr {[measure::settle_time $envelope [expr {$settled / $ratio}] [expr {$settled * $ratio}]] - $edge}]
    set pairs {}
    foreach t $times v $vcm {
        lappend pairs $t $v
    }
    set t_cm [expr {[measure::settle_time $pairs [expr {$cm_long - 0.02}] [expr {$cm_long + 0.02}]] - $edge}]
    emit ${prefix}t_amplitude_us [expr {1e6 * $t_amplitude}]
    emit ${prefix}t_cm_us [expr {1e6 * $t_cm}]
    return [expr {1e6 * max($t_amplitude, $t_cm, 0.0)}]
}

proc ::post::expected {directory name frequency} {
    set table [table $directory $name]
    return [measure::value_at [measure::column $table frequency] [measure::column $table amplitude] $frequency]
}

proc ::post::wake {directory} {
    variable centre
    set table [table $directory wake.dat]
    dict set table trigger [measure::column $table enable]
    emit wake_us [settling $table [expected $directory wake_ac.dat $centre] $centre {} 1]
}

# Each channel coming in after wide changes, its nodes starting at vss. The worse time is printed.
proc ::post::mode_change {directory} {
    variable channels
    set worst 0.0
    foreach name {wide narrow} {
        set frequency [dict get $channels $name centre]
        set time [settling [table $directory mode_$name.dat] \
                      [expected $directory mode_${name}_ac.dat $frequency] $frequency ${name}_]
        emit ${name}_us $time
        set worst [expr {max($worst, $time)}]
    }
    emit mode_change_us $worst
}

# Mean supply current over the last microsecond of a current file.
proc ::post::supply {directory file} {
    set table [table $directory $file]
    set times [measure::column $table time]
    set end [lindex $times end]
    return [measure::average $times [measure::column $table idd] [expr {$end - 1e-6}] $end]
}

# Both states of wide, since the switch gates follow it with enable low. The larger is printed.
proc ::post::powerdown {directory} {
    set worst 0.0
    foreach {name file} {narrow idd.dat wide idd_wide.dat} {
        set current [expr {1e6 * [supply $directory $file]}]
        emit idd_off_${name}_ua $current
        set worst [expr {max($worst, $current)}]
    }
    emit idd_off_ua $worst
}

proc ::post::idd {directory} {
    emit idd_ma [expr {1e3 * [supply $directory idd.dat]}]
}

# Start-up: each case's final current against the reference taken with the start-up device cut off.
proc ::post::startup {directory} {
    set reference_table [table $directory startup_ref.dat]
    set times [measure::column $reference_table time]
    set end [lindex $times end]
    set reference [measure::average $times [measure::column $reference_table ibias] [expr {$end - 1e-6}] $end]
    if {$reference <= 0} {
        error "post: reference current $reference is not positive"
    }
    emit reference_ua [expr {1e6 * $reference}]
    set worst 0.0
    set failed 0
    foreach case {enable ramp1 ramp20 glitch mode} {
        set table [table $directory startup_$case.dat]
        set times [measure::column $table time]
        set end [lindex $times end]
        set current [measure::column $table ibias]
        set final [measure::average $times $current [expr {$end - 1e-6}] $end]
        set leftover [measure::average $times [measure::column $table isu] [expr {$end - 1e-6}] $end]
        set trigger [measure::column $table trigger]
        set threshold [expr {($case in {ramp1 ramp20} ? 0.99 : 0.5) * [lindex $trigger end]}]
        set edge [last_rise $times $trigger $threshold]
        emit ${case}_final_ratio [expr {$final / $reference}]
        emit ${case}_startup_pct [expr {100.0 * abs($leftover) / $reference}]
        if {$final < 0.95 * $reference || $final > 1.05 * $reference} {
            puts stderr "startup: $case settles at [format %.3f [expr {$final / $reference}]] of the reference"
            set failed 1
            continue
        }
        if {abs($leftover) > 0.01 * $reference} {
            puts stderr "startup: $case leaves the start-up device carrying [format %.2f [expr {100.0 * abs($leftover) / $reference}]] % of the reference"
            set failed 1
            continue
        }
        set pairs {}
        foreach t $times v $current {
            lappend pairs $t $v
        }
        set settle [expr {[measure::settle_time $pairs [expr {0.95 * $final}] [expr {1.05 * $final}]] - $edge}]
        emit ${case}_us [expr {1e6 * max($settle, 0.0)}]
        set worst [expr {max($worst, $settle)}]
    }
    emit t_start_us [expr {$failed ? 1000 : 1e6 * $worst}]
}

proc ::post::main {arguments} {
    variable failing
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        puts stderr "usage: post.tcl BENCH ?DIRECTORY?"
        return 2
    }
    lassign $arguments bench directory
    channel narrow
    if {[regexp {^(.*)_wide$} $bench -> narrow_bench] && [dict exists $failing $narrow_bench]} {
        channel wide
        set bench $narrow_bench
    }
    if {![dict exists $failing $bench]} {
        puts stderr "post: unknown bench $bench"
        return 2
    }
    if {$directory eq {}} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            puts stderr "post: no directory and no SIGNOFF_DIR"
            dict for {name value} [dict get $failing $bench] { emit $name $value }
            return 1
        }
        set directory $::env(SIGNOFF_DIR)
    }
    if {[catch {$bench $directory} message]} {
        puts stderr "$bench: cannot measure: $message"
        dict for {name value} [dict get $failing $bench] { emit $name $value }
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [::post::main $argv]
}
