package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
source [file join $root scripts corners.tcl]
configure {*}$argv

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Deletes before it writes, so it refuses to work in the project itself.
proc fresh_directory {name} {
    if {[file normalize [temporaryDirectory]] eq $::root} {
        error "give -tmpdir or run tests/all.tcl, to keep test folders out of the project"
    }
    set directory [file join [temporaryDirectory] $name]
    file delete -force $directory
    file mkdir $directory
    return $directory
}

proc table_md {rows} {
    set text "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
    foreach row $rows {
        lassign $row about limit worst where status
        append text "| $about | $limit | $worst | dB | $where | $worst | $worst | $status |\n"
    }
    return $text
}

# An out folder of signoff sim with one irr row over count samples at one corner.
proc sample_run {directory corner values} {
    set csv "row,where,value,unit,netlist\n"
    set number 0
    foreach value $values {
        incr number
        append csv "irr,$corner sample $number,$value,dB,schematic\n"
        write_file [file join $directory spec irr ${corner}_sample_$number run.sp] \
            "* run at $corner\n.option seed=[expr {100 + $number}] \n.temp 27\n"
    }
    write_file [file join $directory spec values.csv] $csv
    set worst [tcl::mathfunc::min {*}$values]
    set index [expr {[lsearch -exact $values $worst] + 1}]
    write_file [file join $directory spec table.md] \
        [table_md [list [list "image rejection" "at least 25" $worst "$corner sample $index" "met on the schematic"]]]
    write_file $directory.command "signoff sim signoff/x.toml irr --corner $corner --samples [llength $values]\n"
    write_file $directory.log "Not a sign-off. Schematic of bias, core; runs in $directory/spec\n"
}

# READING

test read_values-good {rows of values.csv} -body {
    set path [makeFile "row,where,value,unit,netlist\ngain,tt,17.5,dB,schematic\nnoise,tt,34.5,nV/rtHz,extracted\n" values.csv]
    lmap entry [corners::read_values $path] {list [dict get $entry row] [dict get $entry value] [dict get $entry netlist]}
} -cleanup {
    removeFile values.csv
} -result {{gain 17.5 schematic} {noise 34.5 extracted}}

test read_values-missing {a missing values.csv fails} -body {
    corners::read_values [file join [temporaryDirectory] absent.csv]
} -returnCodes error -match glob -result {*no file*}

test read_values-garbled {a bad number fails} -body {
    corners::read_values [makeFile "row,where,value,unit,netlist\ngain,tt,17.5x,dB,schematic\n" values.csv]
} -cleanup {
    removeFile values.csv
} -returnCodes error -match glob -result {*bad number*}

test read_values-header {another header fails} -body {
    corners::read_values [makeFile "row,value\ngain,17.5\n" values.csv]
} -cleanup {
    removeFile values.csv
} -returnCodes error -match glob -result {*header*}

test read_values-fields {a short line fails} -body {
    corners::read_values [makeFile "row,where,value,unit,netlist\ngain,tt,17.5,dB\n" values.csv]
} -cleanup {
    removeFile values.csv
} -returnCodes error -match glob -result {*4 fields*}

test read_status-header {a table without its header fails} -body {
    corners::read_status [makeFile "| a | b |\n|---|---|\n| 1 | 2 |\n" table.md]
} -cleanup {
    removeFile table.md
} -returnCodes error -match glob -result {*no table header*}

test figures-good {figures among messages} -body {
    set path [makeFile "im3: a tone is 99 mV\ntone_low_mv = 100.02\nim3_dbc = -52.6\n" post.log]
    corners::figures $path
} -cleanup {
    removeFile post.log
} -result {tone_low_mv 100.02 im3_dbc -52.6}

test figures-garbled {a figure that is no number fails} -body {
    corners::figures [makeFile "im3_dbc = -52.6dB\n" post.log]
} -cleanup {
    removeFile post.log
} -returnCodes error -match glob -result {*bad number*}

test figures-empty {a log with no figure fails} -body {
    corners::figures [makeFile "cannot measure\n" post.log]
} -cleanup {
    removeFile post.log
} -returnCodes error -match glob -result {*no figure*}

test verdicts-paired {rows of both files are paired in order} -setup {
    set directory [fresh_directory verdicts]
} -body {
    write_file [file join $directory values.csv] "row,where,value,unit,netlist\ngain,tt,17.2579,dB,schematic\nirr_nominal,tt,28.5888,dB,schematic\n"
    write_file [file join $directory table.md] [table_md {{gain "at least 6" 17.258 tt "met on the schematic"}
        {rejection "at least 25" 28.589 tt "missed on the schematic"}}]
    set verdicts [corners::verdicts $directory]
    list [dict get $verdicts gain limit] [dict get $verdicts irr_nominal status]
} -cleanup {
    file delete -force $directory
} -result {{at least 6} missed}

test netlist_of-section {a section run with the core extracted is named so} -body {
    corners::netlist_of [makeFile "row gain, met on the schematic: 17 dB\nNot a sign-off. Schematic of bias, gm_cell, cmfb; runs in x/spec\n" run.log]
} -cleanup {
    removeFile run.log
} -result {extracted core with the schematic bias, gm_cell, cmfb}

test netlist_of-schematic {a run that lists the core as schematic is a schematic run} -body {
    corners::netlist_of [makeFile "Not a sign-off. Schematic of bias, core, gm_cell, cmfb; runs in x/spec\n" run.log]
} -cleanup {
    removeFile run.log
} -result schematic

test netlist_of-extracted {a run of extracted netlists alone} -body {
    corners::netlist_of [makeFile "Not a sign-off. Extracted netlists; runs in x/spec\n" run.log]
} -cleanup {
    removeFile run.log
} -result {extracted layout}

test netlist_of-configured {a run with every listed block drawn is an extracted run} -body {
    corners::netlist_of [makeFile "Not a sign-off. Configured netlists; runs in x/spec\n" run.log]
} -cleanup {
    removeFile run.log
} -result {extracted layout}

test netlist_of-silent {a log that does not say which netlist ran fails} -body {
    corners::netlist_of [makeFile "row irr, met: 28.5 dB\n" run.log]
} -cleanup {
    removeFile run.log
} -returnCodes error -match glob -result {*does not say which netlist ran*}

test verdicts-mismatch {a table.md worst that is not in values.csv fails} -setup {
    set directory [fresh_directory verdicts]
} -body {
    write_file [file join $directory values.csv] "row,where,value,unit,netlist\ngain,tt,17.2579,dB,schematic\nirr_nominal,tt,28.5888,dB,schematic\n"
    write_file [file join $directory table.md] [table_md {{rejection "at least 25" 28.589 tt "met"}
        {gain "at least 6" 17.258 tt "met"}}]
    corners::verdicts $directory
} -cleanup {
    file delete -force $directory
} -returnCodes error -match glob -result {*does not hold the worst value*}

test spec_figures-include {rows of the included file and of the configuration} -setup {
    set directory [fresh_directory config]
} -body {
    write_file [file join $directory limits.toml] "kind = \"models\"\n\[\[corner\]\]\nname = \"tt\"\n\[\[spec\]\]\nname = \"gain\"\nfigure = \"gain.gain_db\"\nmin = 6\n"
    write_file [file join $directory own.toml] "include = \"limits.toml\"\n\[\[bench\]\]\nname = \"irr\"\n\[\[spec\]\]\nname = \"irr_nominal\"\nfigure = \"irr.irr_min_db\"\n"
    corners::spec_figures own.toml $directory
} -cleanup {
    file delete -force $directory
} -result {gain gain.gain_db irr_nominal irr.irr_min_db}

# STATISTICS

test statistics-known {mean, sample deviation and worst of four values} -body {
    set result [corners::statistics {28.0 30.0 26.0 29.0}]
    list [format %.4f [dict get $result mean]] [format %.4f [dict get $result sigma]] \
        [dict get $result worst] [dict get $result worst_index]
} -result {28.2500 1.7078 26.0 2}

test statistics-worst-first {the worst found as the first value} -body {
    set result [corners::statistics {25.5 28.0 30.0}]
    list [dict get $result worst] [dict get $result worst_index]
} -result {25.5 0}

test statistics-worst-last {the worst found as the last value} -body {
    set result [corners::statistics {30.0 28.0 25.5}]
    list [dict get $result worst] [dict get $result worst_index]
} -result {25.5 2}

test statistics-one {a single value has no deviation and fails} -body {
    corners::statistics {28.0}
} -returnCodes error -match glob -result {*at least two*}

test count_below-edges {a value on the limit is not under it} -body {
    list [corners::count_below {24.9 25.0 27.99 28.0 30.0} 25] [corners::count_below {24.9 25.0 27.99 28.0 30.0} 28]
} -result {1 3}

test samples-missing {a sample with no figure is listed as missing} -body {
    corners::samples [list [dict create where "tt sample 1" value 28.0] [dict create where "tt sample 3" value 27.0]] tt 3
} -result {{1 3} {28.0 27.0} 2}

test samples-outside {a sample beyond the count asked fails} -body {
    corners::samples [list [dict create where "tt sample 1" value 28.0] [dict create where "tt sample 3" value 27.0]] tt 2
} -returnCodes error -match glob -result {*outside 1 to 2*}

test samples-twice {a sample given twice fails} -body {
    corners::samples [list [dict create where "tt sample 1" value 28.0] [dict create where "tt sample 1" value 27.0]] tt 1
} -returnCodes error -match glob -result {*twice*}

test samples-order {samples come back in their own order, other corners left out} -body {
    corners::samples [list [dict create where "tt sample 2" value 27.0] [dict create where "ff_hot sample 1" value 20.0] \
                          [dict create where "tt sample 1" value 28.0] [dict create where "tt" value 29.0]] tt 2
} -result {{1 2} {28.0 27.0} {}}

test samples_table-known {a mismatch record with its worst sample, seed and counts} -setup {
    set directory [fresh_directory montecarlo]
} -body {
    sample_run [file join $directory tt] tt {28.6 24.8 27.9 28.3}
    sample_run [file join $directory ff_hot] ff_hot {28.1 28.5 28.4 28.2}
    corners::samples_table montecarlo $directory irr 4 {25 28} tt ff_hot
} -cleanup {
    file delete -force $directory
} -match glob -result {*schematic*   \* - tt
     - 4
     - 27.40
     - 1.757
     - 24.80 (2, 102)
     - 1
     - 2
     - met
   \* - ff_hot
     - 4
     - 28.30
     - 0.183
     - 28.10 (1, 101)
     - 0
     - 0
     - met}

test samples_table-short {a run with fewer samples than asked is recorded, the missing one under every threshold} -setup {
    set directory [fresh_directory montecarlo]
    set corners::unmeasured 0
} -body {
    sample_run [file join $directory tt] tt {28.6 27.9 28.3}
    set text [corners::samples_table montecarlo $directory irr 4 {25 28} tt]
    list $corners::unmeasured [lrange [split $text \n] end-7 end]
} -cleanup {
    file delete -force $directory
    set corners::unmeasured 0
} -result {1 {{   * - tt} {     - 4} {     - 28.27} {     - 0.351} {     - no figure (samples 4)} {     - 1} {     - 2} {     - met, 1 runs without a figure}}}

test seed_of-deck {the seed of a sample is read from its deck} -setup {
    set directory [fresh_directory seeds]
} -body {
    write_file [file join $directory irr tt_sample_7 run.sp] "* run at tt\n.option seed=7 \n"
    write_file [file join $directory irr tt_sample_17 run.sp] "* run at tt\n.option seed=17 \n"
    list [corners::seed_of $directory tt 7] [corners::seed_of $directory tt 17] [corners::seed_of $directory tt 8]
} -cleanup {
    file delete -force $directory
} -result {7 17 {seed unknown}}

test seed_of-no-seed {a deck without a seed line fails} -setup {
    set directory [fresh_directory seeds]
} -body {
    write_file [file join $directory irr tt_sample_7 run.sp] "* run at tt\n"
    corners::seed_of $directory tt 7
} -cleanup {
    file delete -force $directory
} -returnCodes error -match glob -result {*no seed*}

# HEADROOM

test headroom-known {least margin over time, pfet signs taken as magnitudes} -body {
    set table [dict create time {0 1 2} \
        {@m.x1.mn[vds]} {0.30 0.25 0.35} {@m.x1.mn[vdsat]} {0.10 0.10 0.12} \
        {@m.x2.mp[vds]} {-0.50 -0.40 -0.45} {@m.x2.mp[vdsat]} {-0.20 -0.20 -0.30}]
    lmap {path margin} [measure::headroom $table] {list $path [format %.3f $margin]}
} -result {{x1.mn 0.150} {x2.mp 0.150}}

test headroom-triode {a device in triode reads negative} -body {
    format %.3f [dict get [measure::headroom [dict create time {0 1} {@m.x1.mn[vds]} {0.05 0.04} {@m.x1.mn[vdsat]} {0.10 0.10}]] x1.mn]
} -result -0.060

test headroom-no-vdsat {a device without its vdsat fails} -body {
    measure::headroom [dict create time {0 1} {@m.x1.mn[vds]} {0.3 0.3}]
} -returnCodes error -match glob -result {*no column*vdsat*}

test headroom_minima-both-orders {the tighter device is found whichever comes first} -body {
    set a [corners::headroom_minima {hr_core_summer_tail_i_mv 191.4 hr_core_summer_tail_q_mv 120.0}]
    set b [corners::headroom_minima {hr_core_summer_tail_i_mv 120.0 hr_core_summer_tail_q_mv 191.4}]
    list [dict get $a "summer tails"] [dict get $b "summer tails"]
} -result {{120.0 core_summer_tail_q} {120.0 core_summer_tail_i}}

test headroom_minima-unknown {a device in no group fails} -body {
    corners::headroom_minima {hr_core_summer_tail_i_mv 191.4 hr_core_new_device_mv 80.0}
} -returnCodes error -match glob -result {*in no group*}

# NOISE GENERATORS

test read_table-repeated-scale {the second copy of the scale that wrdata all writes is dropped} -body {
    set path [makeFile "frequency frequency onoise.m.x1.mn\n3e6 3e6 1e-9\n4e6 4e6 2e-9\n" wide.dat]
    measure::read_table $path 1
} -cleanup {
    removeFile wide.dat
} -result {frequency {3000000.0 4000000.0} onoise.m.x1.mn {1e-9 2e-9}}

test read_table-repeated-scale-differs {a second scale column that differs fails} -body {
    measure::read_table [makeFile "frequency frequency onoise.m.x1.mn\n3e6 3e6 1e-9\n4e6 5e6 2e-9\n" wide.dat] 1
} -cleanup {
    removeFile wide.dat
} -returnCodes error -match glob -result {*differs*}

test noise_generators-parts {the 1/f and thermal parts of a generator are left out} -body {
    set table [dict create frequency {3e6 4e6} onoise_spectrum {5e-9 5e-9} \
        onoise.m.x1.mn {3e-9 3e-9} onoise.m.x1.mn.id {2.9e-9 2.9e-9} onoise.m.x1.mn.1overf {1e-10 1e-10} \
        onoise_r.x2.r0 {4e-9 4e-9} onoise_r.x2.r0_thermal {4e-9 4e-9} onoise_r.x2.r0_1overf {0 0}]
    measure::noise_generators $table 4e6
} -result {onoise.m.x1.mn 3e-9 onoise_r.x2.r0 4e-9}

test post-noise-shares {shares of two blocks, 3 and 4 nV/rtHz at the output over channel gains of 1.2 and 1.6} -setup {
    set directory [fresh_directory shares]
} -body {
    set gain "frequency gain_i gain_q\n"
    set noise "frequency onoise\n"
    set devices "frequency frequency onoise_spectrum onoise.m.xbench.xdut.xcore.xsummer.xtail_i.mn onoise.m.xbench.xdut.xcore.xsummer.xtail_i.mn.id onoise_r.xbench.xsource.rp_i onoise_r.xbench.xsource.rp_i_thermal\n"
    for {set i 0} {$i <= 200} {incr i} {
        set f [expr {3e6 + $i * 1e4}]
        append gain "$f 1.2 1.6\n"
        append noise "$f 5e-9\n"
        append devices "$f $f 5e-9 3e-9 3e-9 4e-9 4e-9\n"
    }
    write_file [file join $directory noise_gain.dat] $gain
    write_file [file join $directory noise.dat] $noise
    write_file [file join $directory noise_devices.dat] $devices
    set channel [open |[list [info nameofexecutable] [file join $root scripts post.tcl] noise_shares $directory 2>@1] r]
    set output [read $channel]
    close $channel
    lsearch -all -inline -regexp [split [string trim $output] \n] {^(vn_|share_)}
} -cleanup {
    file delete -force $directory
} -result {{vn_nv = 2.5} {vn_source_nv = 2} {share_source_pct = 64} {vn_summer_nv = 1.5} {share_summer_pct = 36}}

test post-noise-shares-missed {generators that do not add up to the total fail} -setup {
    set directory [fresh_directory shares]
} -body {
    set gain "frequency gain_i gain_q\n"
    set noise "frequency onoise\n"
    set devices "frequency frequency onoise_spectrum onoise.m.xbench.xdut.xcore.xsummer.xtail_i.mn\n"
    for {set i 0} {$i <= 200} {incr i} {
        set f [expr {3e6 + $i * 1e4}]
        append gain "$f 1.2 1.6\n"
        append noise "$f 5e-9\n"
        append devices "$f $f 5e-9 3e-9\n"
    }
    write_file [file join $directory noise_gain.dat] $gain
    write_file [file join $directory noise.dat] $noise
    write_file [file join $directory noise_devices.dat] $devices
    set channel [open |[list [info nameofexecutable] [file join $root scripts post.tcl] noise_shares $directory 2>@1] r]
    set output [read $channel]
    set code [catch {close $channel}]
    list $code [string match {*add up*vn_nv = 1000*} $output]
} -cleanup {
    file delete -force $directory
} -result {1 1}

# TABLES

proc headroom_run {directory command} {
    write_file [file join $directory rows spec values.csv] \
        "row,where,value,unit,netlist\ngain,tt,17.5,dB,schematic\nim3,tt,-51.2,dBc,schematic\n"
    write_file [file join $directory rows spec table.md] [table_md {{gain "at least 6" 17.5 tt "met on the schematic"}
        {im3 "at most -36" -51.2 tt "met on the schematic"}}]
    set log "im3_dbc = -51.2\n"
    foreach {name value} {core_summer_tail_i 159 core_summer_tail_q 150 core_summer_pair_i_p_a 990
            biquad_loop_gm_in_tail_p 542 biquad_loop_gm_in_load_p 143 biquad_loop_gm_2_load_n 102
            biquad_loop_gm_in_pair_n 439 biquad_loop_cmfb_1_tail_n 530 biquad_loop_cmfb_1_ref_n 506
            biquad_loop_cmfb_2_replica 289 bias_core_k1 111 bias_core_cascode 79 bias_core_rep_sink 156
            bias_core_sense -85} {
        append log "hr_${name}_mv = $value\n"
    }
    write_file [file join $directory margins spec headroom tt post.log] $log
    write_file [file join $directory margins.command] $command
    write_file [file join $directory rows.command] "signoff sim x.toml gain im3 --corner tt\n"
    write_file [file join $directory rows.log] "Not a sign-off. Schematic of bias; runs in rows/spec\n"
}

test headroom_table-known {least margin of each group with its device, then gain and IM3} -setup {
    set directory [fresh_directory headroom]
} -body {
    headroom_run $directory "signoff sim x.toml headroom --corner tt --schematic"
    set lines [split [corners::headroom_table $directory tt] \n]
    lmap index [lsearch -all $lines {   \* - *}] {
        list [string range [lindex $lines $index] 7 end] [string range [lindex $lines [expr {$index + 1}]] 7 end]
    }
} -cleanup {
    file delete -force $directory
} -result {{Group tt} {{summer tails} {150 (core_summer_tail_q)}} {{summer pairs} {990 (core_summer_pair_i_p_a)}} {{gm_cell tails} {542 (biquad_loop_gm_in_tail_p)}} {{gm_cell pfet loads} {102 (biquad_loop_gm_2_load_n)}} {{gm_cell pairs} {439 (biquad_loop_gm_in_pair_n)}} {{cmfb tails} {530 (biquad_loop_cmfb_1_tail_n)}} {{cmfb sense and reference pairs} {506 (biquad_loop_cmfb_1_ref_n)}} {{cmfb replica, shift and sink} {289 (biquad_loop_cmfb_2_replica)}} {{bias reference and mirrors} {79 (bias_core_cascode)}} {{bias replica} {156 (bias_core_rep_sink)}} {{start-up (sense in triode, start off)} {-85 (bias_core_sense)}} {{gain (dB, at least 6)} 17.50} {{im3 (dBc, at most -36)} -51.20}}

test headroom_table-extracted {a headroom run without --schematic fails} -setup {
    set directory [fresh_directory headroom]
} -body {
    headroom_run $directory "signoff sim x.toml headroom --corner tt"
    corners::headroom_table $directory tt
} -cleanup {
    file delete -force $directory
} -returnCodes error -match glob -result {*--schematic*}

# One signoff sim run of a blocker bench under ROOT/RUN: cases of {corner sequence tone level
# margins}, margins as device and mV pairs. A case without margins leaves the failing value alone.
proc blocker_run {directory run bench command cases} {
    write_file [file join $directory $run.command] "$command\n"
    write_file [file join $directory $run.log] "Not a sign-off. Schematic of core, bias_core, biquad_loop; runs in $run/spec\n"
    foreach case $cases {
        lassign $case corner sequence tone level margins
        set name [format "%s_level_mv_%.1f_sequence_%.1f_tone_mhz_%.1f" $corner $level $sequence $tone]
        if {[llength $margins] == 0} {
            write_file [file join $directory $run spec $bench $name post.log] "margin_mv = -1000\n"
            continue
        }
        set log "tone_mhz = $tone\nlevel_mv = [expr {0.9998 * $level}]\noutput_mv = 300\n"
        set least {}
        foreach {device margin} $margins {
            append log "hr_${device}_mv = $margin\n"
            if {$least eq {} || $margin < $least} {
                set least $margin
            }
        }
        append log "margin_mv = $least\n"
        write_file [file join $directory $run spec $bench $name post.log] $log
    }
}

proc blocker_set {directory {narrow_command {signoff sim x.toml blocker --schematic --at tone_mhz=10}}} {
    blocker_run $directory narrow blocker $narrow_command {
        {ss_cold -1 10 25 {core_summer_tail_i_1 120 biquad_loop_gm_in_load_p 180}}
        {ss_cold -1 10 50 {core_summer_tail_i_1 40 biquad_loop_gm_in_load_p 60}}
        {ss_cold -1 10 100 {core_summer_tail_i_1 30 biquad_loop_gm_in_load_p -20}}
        {ss_cold 1 10 25 {biquad_loop_gm_2_load_n 150 core_summer_tail_q_3 170}}
        {ss_cold 1 10 50 {biquad_loop_gm_2_load_n 100 core_summer_tail_q_3 90}}
        {ss_cold 1 10 100 {biquad_loop_gm_2_load_n 60 core_summer_tail_q_3 75}}
    }
    blocker_run $directory wide blocker_wide "signoff sim x.toml blocker_wide --schematic" {
        {ss_cold -1 25 25 {wide_biquad_loop_gm_2_load_n -5}}
        {ss_cold -1 25 50 {wide_biquad_loop_gm_2_load_n -40}}
        {ss_cold -1 25 100 {wide_biquad_loop_gm_2_load_n -90}}
        {ss_cold 1 25 25 {wide_biquad_loop_gm_in_load_p 80}}
        {ss_cold 1 25 50 {}}
        {ss_cold 1 25 100 {wide_biquad_loop_gm_in_load_p -10}}
    }
}

proc table_rows {text} {
    set lines [split $text \n]
    lmap index [lsearch -all $lines {   \* - *}] {
        set row [list [string range [lindex $lines $index] 7 end]]
        for {set next [expr {$index + 1}]} {[string match {     - *} [lindex $lines $next]]} {incr next} {
            lappend row [string range [lindex $lines $next] 7 end]
        }
        set row
    }
}

test blocker_case-corners {the longest corner that prefixes the run is taken, with each parameter} -body {
    corners::blocker_case ss_rc_low_1v98_level_mv_150.0_sequence_-1.0_tone_mhz_80.0 {ss_rc_low ss_rc_low_1v98}
} -result {corner ss_rc_low_1v98 level_mv 150.0 sequence -1.0 tone_mhz 80.0}

test blocker_case-no-tone {a run that does not name its tone fails} -body {
    corners::blocker_case ss_cold_level_mv_150.0_sequence_-1.0 {ss_cold}
} -returnCodes error -match glob -result {*tone_mhz*}

test blockers_table-known {margins at each level, the largest level in saturation and the device that leaves first} -setup {
    set directory [fresh_directory blockers]
    set corners::unmeasured 0
} -body {
    blocker_set $directory
    list [table_rows [corners::blockers_table $directory ss_cold]] $corners::unmeasured
} -cleanup {
    file delete -force $directory
} -result {{{Channel {Tone (MHz)} Sequence Corner {25 mV} {50 mV} {100 mV} {Largest level (mV)} Device} {{4 MHz} 10 wanted ss_cold 120 40 -20 50 biquad_loop_gm_in_load_p} {{4 MHz} 10 image ss_cold 150 90 60 100 {biquad_loop_gm_2_load_n (least margin)}} {{50 MHz} 25 wanted ss_cold -5 -40 -90 {under 25} wide_biquad_loop_gm_2_load_n} {{50 MHz} 25 image ss_cold 80 {no figure} -10 {no figure} -}} 1}

test blockers_table-extracted {a blocker run without --schematic fails} -setup {
    set directory [fresh_directory blockers]
} -body {
    blocker_set $directory "signoff sim x.toml blocker --at tone_mhz=10"
    corners::blockers_table $directory ss_cold
} -cleanup {
    file delete -force $directory
} -returnCodes error -match glob -result {*--schematic*}

test blockers_table-missing-corner {a corner with no run fails} -setup {
    set directory [fresh_directory blockers]
} -body {
    blocker_set $directory
    corners::blockers_table $directory ss_cold ss_85c_1v62
} -cleanup {
    file delete -force $directory
} -returnCodes error -match glob -result {*no run of the 4 MHz channel at 10 MHz, wanted sequence, ss_85c_1v62}

test blockers_table-wrong-least {a printed least margin that no device holds fails} -setup {
    set directory [fresh_directory blockers]
} -body {
    blocker_set $directory
    set path [file join [glob [file join $directory narrow spec blocker ss_cold_level_mv_50.0_sequence_1.0_*]] post.log]
    set channel [open $path a]
    puts $channel "margin_mv = 95"
    close $channel
    corners::blockers_table $directory ss_cold
} -cleanup {
    file delete -force $directory
} -returnCodes error -match glob -result {*margin_mv 95*}

test blockers_table-level-mismatch {a level figure 2 percent off its run's level fails} -setup {
    set directory [fresh_directory blockers]
} -body {
    blocker_set $directory
    set path [file join [glob [file join $directory wide spec blocker_wide ss_cold_level_mv_100.0_sequence_1.0_*]] post.log]
    set channel [open $path a]
    puts $channel "level_mv = 102"
    close $channel
    corners::blockers_table $directory ss_cold
} -cleanup {
    file delete -force $directory
} -returnCodes error -match glob -result {*reads level_mv 102*}

test crossings-unmeasured {every judged row is listed, and a bench that left no row is marked} -setup {
    set directory [fresh_directory crossings]
    set corners::unmeasured 0
} -body {
    write_file [file join $directory own.toml] "\[\[spec\]\]\nname = \"gain\"\nfigure = \"gain.gain_db\"\n\[\[spec\]\]\nname = \"function_tt\"\nfigure = \"function.rejection_db\"\n"
    write_file [file join $directory runs hot spec values.csv] \
        "row,where,value,unit,netlist\ngain,hot,17.26,dB,schematic\nfunction_tt,hot,39.3,dB,schematic\n"
    write_file [file join $directory runs hot spec table.md] [table_md {{gain "at least 6" 17.26 hot "met on the schematic"}
        {function "at least 25" 39.3 hot "met on the schematic"}}]
    file mkdir [file join $directory runs hot spec gain hot] [file join $directory runs hot spec function hot] \
        [file join $directory runs hot spec wake hot]
    write_file [file join $directory runs hot.command] "signoff sim own.toml gain function wake --corner hot\n"
    write_file [file join $directory runs hot.log] "Not a sign-off. Schematic of bias, gm_cell; runs in runs/hot/spec\n"
    set text [corners::crossings [file join $directory own.toml] [file join $directory runs] function_tt hot]
    list $corners::unmeasured [lrange [split $text \n] end-11 end]
} -cleanup {
    file delete -force $directory
    set corners::unmeasured 0
} -result {1 {{   * - hot} {     - gain} {     - gain} {     - 17.26 dB} {     - at least 6} {     - met} {   * - hot} {     - wake} {     - -} {     - no figure} {     - -} {     - not measured, see its run.log}}}

# MODEL RECORD

# An irr.dat with wanted at 1 and the rejection in dB at 3, 4 and 5 MHz.
proc irr_file {path rejection} {
    set text " frequency       wanted          image\n"
    foreach frequency {3e6 4e6 5e6} db $rejection {
        append text " $frequency 1.0 [expr {pow(10.0, -$db / 20.0)}]\n"
    }
    write_file $path $text
}

# Every figure printed as the corner's place plus 1.5, so irr_curve_delta_db is 1.5 at the
# first corner. The transistors' curve lies that far under the model's at 4 MHz, and the
# two differ by 7 dB at 5 MHz above the 50 dB clip.
proc model_run {directory corners {skip {}}} {
    foreach corner $corners {
        set log ""
        set figure [expr {[lsearch -exact $corners $corner] + 1.5}]
        foreach {name -} $corners::model_figures {
            if {$name ne $skip} {
                append log "$name = $figure\n"
            }
        }
        set folder [file join $directory spec model $corner]
        write_file [file join $folder command.log] "fitting done\n$log"
        write_file [file join $folder cutwater_fit.spice] \
            ".model cutwater_fit cutwater_image\n+ r1=1.2e4\n+ k3=[expr {[lsearch -exact $corners $corner] + 0.25}]\n"
        irr_file [file join $folder model irr.dat] {30.0 40.0 55.0}
        irr_file [file join $folder transistors irr.dat] [list 30.0 [expr {40.0 - $figure}] 62.0]
    }
    write_file $directory.command "signoff sim signoff/x.toml model --corner [join $corners ,] --samples 0\n"
    write_file $directory.log "Not a sign-off. Schematic of gm_cell, cmfb, bias; runs in $directory/spec\n"
    write_file $directory.commit "abc1234\n"
}

test card-known {parameters of a model card} -body {
    corners::card [makeFile ".model cutwater_fit cutwater_image\n+ r1=1.2e4\n+ c1=5.1e-12\n" card.spice]
} -cleanup {
    removeFile card.spice
} -result {r1 12000.0 c1 5.1e-12}

test card-garbled {a line that is no parameter fails} -body {
    corners::card [makeFile ".model cutwater_fit cutwater_image\n+ r1=1.2e4\nr1 a b 1k\n" card.spice]
} -cleanup {
    removeFile card.spice
} -returnCodes error -match glob -result {*unparsed line*}

test card-header {a file that is no model card fails} -body {
    corners::card [makeFile "+ r1=1.2e4\n" card.spice]
} -cleanup {
    removeFile card.spice
} -returnCodes error -match glob -result {*.model line*}

test model_table-known {figures and parameters by corner, with the run named} -setup {
    set directory [fresh_directory model_record]
    model_run $directory {tt ss_cold}
} -body {
    set text [corners::model_table $directory tt ss_cold]
    list [string match "*Run at commit abc1234, on the extracted core with the schematic gm_cell, cmfb, bias*" $text] \
        [regexp {biquad Q\n     - 1.500\n     - 2.500} $text] \
        [regexp {``k3``\n     - 0.25\n     - 1.25} $text] [string match "*--corner tt,ss_cold*" $text] \
        [regexp {over the curve \(dB\)\n     - 1.500\n     - 2.500\n   \* - at \(MHz\)\n     - 4.00\n     - 4.00\n} $text] \
        [regexp {transistors \(dB\)\n     - 62.0\n     - 62.0\n   \* - at \(MHz\)\n     - 5.00\n} $text] \
        [regexp {grid, model \(dB\)\n     - 55.0\n     - 55.0\n   \* - at \(MHz\)\n     - 5.00\n} $text]
} -cleanup {
    file delete -force $directory $directory.command $directory.log $directory.commit
} -result {1 1 1 1 1 1 1}

test model_table-no-commit {a run without its commit fails} -setup {
    set directory [fresh_directory model_record]
    model_run $directory {tt}
    file delete $directory.commit
} -body {
    corners::model_table $directory tt
} -cleanup {
    file delete -force $directory $directory.command $directory.log
} -returnCodes error -match glob -result {*no file*model_record.commit}

test model_table-empty-commit {a commit file without a commit fails} -setup {
    set directory [fresh_directory model_record]
    model_run $directory {tt}
    write_file $directory.commit "\n"
} -body {
    corners::model_table $directory tt
} -cleanup {
    file delete -force $directory $directory.command $directory.log $directory.commit
} -returnCodes error -match glob -result {*names no commit}

# The transistors' curve 1 dB further down at 4 MHz than the printed 1.5 dB.
test model_table-curves-apart {curves that do not give the printed difference fail} -setup {
    set directory [fresh_directory model_record]
    model_run $directory {tt}
    irr_file [file join $directory spec model tt transistors irr.dat] {30.0 37.5 62.0}
} -body {
    corners::model_table $directory tt
} -cleanup {
    file delete -force $directory $directory.command $directory.log $directory.commit
} -returnCodes error -match glob -result {*differ by 2.5* dB, the bench printed 1.5}

test model_table-no-curve {a corner without the model's irr.dat fails} -setup {
    set directory [fresh_directory model_record]
    model_run $directory {tt}
    file delete [file join $directory spec model tt model irr.dat]
} -body {
    corners::model_table $directory tt
} -cleanup {
    file delete -force $directory $directory.command $directory.log $directory.commit
} -returnCodes error -match glob -result {*no file*model*irr.dat}

test model_table-missing-figure {a corner without one of the figures fails} -setup {
    set directory [fresh_directory model_record]
    model_run $directory {tt} q
} -body {
    corners::model_table $directory tt
} -cleanup {
    file delete -force $directory $directory.command $directory.log $directory.commit
} -returnCodes error -match glob -result {*printed no q*}

test model_table-missing-corner {a corner that did not run fails} -setup {
    set directory [fresh_directory model_record]
    model_run $directory {tt}
} -body {
    corners::model_table $directory tt ff_hot
} -cleanup {
    file delete -force $directory $directory.command $directory.log $directory.commit
} -returnCodes error -match glob -result {*no file*ff_hot*command.log}

cleanupTests
