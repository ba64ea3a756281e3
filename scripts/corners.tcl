# Tables of the crossing, review and mismatch runs, from what signoff sim leaves in its out folders.
# Usage: tclsh scripts/corners.tcl TABLE ARGUMENTS..., printing reStructuredText on stdout.

namespace eval ::corners {
    variable unmeasured 0
    # model bench figures: name, words, scale, decimals
    variable model_figures {
        zero_low_mhz       "lower image zero (MHz)"                   1 3
        zero_high_mhz      "upper image zero (MHz)"                   1 3
        summer_gain_i      "core gain, I alone below the zeros"       1 4
        summer_gain_q      "core gain, Q alone below the zeros"       1 4
        centre_mhz         "biquad centre (MHz)"                      1 3
        q                  "biquad Q"                                 1 3
        peak_gain_db       "biquad peak gain (dB)"                    1 2
        im3_biquad_dbc     "biquad IM3, 2 x 100 mV out (dBc)"         1 1
        k3                 "third-order coefficient k3 (1/V2)"        1 4
        g3_out             "cubic conductance of node 1 (uA/V3)"      1e6 2
        im3_summer_dbc     "core IM3, 2 x 50 mV at the summer (dBc)"  1 1
        k3_summer          "summer pairs' k3_summer (1/V2)"            1 3
        irr_model_db       "image rejection, model (dB)"              1 2
        irr_transistor_db  "image rejection, transistors (dB)"        1 2
        irr_delta_db       "difference (dB)"                          1 3
        irr_curve_delta_db "largest difference over the curve (dB)"  1 3
        gain_model_db      "gain at 4 MHz, model (dB)"                1 2
        gain_transistor_db "gain at 4 MHz, transistors (dB)"          1 2
        gain_delta_db      "difference (dB)"                          1 3
        im3_model_dbc      "IM3, 2 x 100 mV out, model (dBc)"         1 2
        im3_transistor_dbc "IM3, 2 x 100 mV out, transistors (dBc)"   1 2
        im3_delta_db       "difference (dB)"                          1 2
    }
    # clip of both rejection curves, as in scripts/model.tcl
    variable model_ceiling_db 50.0
    variable drawn {core}
    # headroom groups, first match wins
    variable headroom_groups {
        "summer tails"                     {hr_core_summer_tail_*}
        "summer pairs"                     {hr_core_summer_pair_*}
        "gm_cell tails"                    {hr_biquad_loop_gm_*_tail_*}
        "gm_cell pfet loads"               {hr_biquad_loop_gm_*_load_*}
        "gm_cell pairs"                    {hr_biquad_loop_gm_*_pair_*}
        "cmfb tails"                       {hr_biquad_loop_cmfb_*_tail_*}
        "cmfb sense and reference pairs"   {hr_biquad_loop_cmfb_*_sense_* hr_biquad_loop_cmfb_*_ref_*}
        "cmfb replica, shift and sink"     {hr_biquad_loop_cmfb_*_replica_* hr_biquad_loop_cmfb_*_shift_* hr_biquad_loop_cmfb_*_sink_*}
        "bias reference and mirrors"       {hr_bias_core_ref_* hr_bias_core_k?_* hr_bias_core_cascode_* hr_bias_core_cn_* hr_bias_core_mirror_*}
        "bias replica"                     {hr_bias_core_rep_*}
        "start-up (sense in triode, start off)" {hr_bias_core_sense_* hr_bias_core_start_* hr_bias_core_pullup_*}
    }
    # blocker runs under the table's root: run, bench, channel
    variable blocker_runs {
        narrow blocker       "4 MHz"
        wide   blocker_wide  "50 MHz"
    }
    variable sequences {-1 wanted 1 image}
}

# READING

proc ::corners::read_lines {path} {
    if {![file readable $path]} {
        error "corners: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split [string trim $text] \n]
}

proc ::corners::number {text where} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text]
            || [string match -nocase *inf* $text]} {
        error "corners: $where has a bad number '$text'"
    }
    return [expr {double($text)}]
}

# spec/values.csv: one row a figure, as dicts of row, where, value, unit and netlist.
proc ::corners::read_values {path} {
    set lines [read_lines $path]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "corners: $path does not start with the header row,where,value,unit,netlist"
    }
    set result {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "corners: $path line $line_number has [llength $fields] fields, expected 5"
        }
        lassign $fields row where value unit netlist
        lappend result [dict create row $row where $where value [number $value "$path line $line_number"] \
                            unit $unit netlist $netlist]
    }
    return $result
}

# spec/table.md: limit, worst, where and status of each row, in the order of values.csv.
proc ::corners::read_status {path} {
    set lines [read_lines $path]
    if {![string match {| Row | Limit | Worst | Unit | Where |*| Status |} [lindex $lines 0]]} {
        error "corners: $path has no table header"
    }
    set result {}
    foreach line [lrange $lines 2 end] {
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[llength $cells] != 8} {
            error "corners: $path has a row of [llength $cells] cells: $line"
        }
        lassign $cells about limit worst unit where least greatest status
        lappend result [dict create limit $limit worst [number $worst $path] where $where status $status]
    }
    return $result
}

# The netlist is named once above each table, so the status keeps only the verdict.
proc ::corners::plain_status {status} {
    regsub { on the (schematic|layout)} $status {} status
    return $status
}

# The two files name a row differently (values.csv by name, table.md by its words), so
# they are paired in order and each pair is checked on its worst value and its place.
proc ::corners::verdicts {folder} {
    set values [read_values [file join $folder values.csv]]
    set statuses [read_status [file join $folder table.md]]
    set rows {}
    foreach entry $values {
        dict lappend rows [dict get $entry row] $entry
    }
    if {[dict size $rows] != [llength $statuses]} {
        error "corners: $folder holds [dict size $rows] rows in values.csv and [llength $statuses] in table.md"
    }
    set result [dict create]
    foreach row [dict keys $rows] status $statuses {
        set match {}
        foreach entry [dict get $rows $row] {
            set value [dict get $entry value]
            if {[dict get $entry where] eq [dict get $status where]
                    && abs($value - [dict get $status worst]) <= 1e-3 * abs($value) + 1e-12} {
                set match $entry
            }
        }
        if {$match eq {}} {
            error "corners: row $row of values.csv does not hold the worst value of table.md ([dict get $status worst] at [dict get $status where])"
        }
        dict set result $row [dict merge $match [dict create limit [dict get $status limit] \
                                  status [plain_status [dict get $status status]] entries [dict get $rows $row]]]
    }
    return $result
}

# Figures that a post script printed as "name = number"; other lines are messages.
proc ::corners::figures {path} {
    set result [dict create]
    foreach line [read_lines $path] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name [number $value "$path figure $name"]
        }
    }
    if {[dict size $result] == 0} {
        error "corners: $path holds no figure"
    }
    return $result
}

# The figure of each [[spec]] row in a configuration and the files it includes.
proc ::corners::spec_figures {config {root .}} {
    set result [dict create]
    set in_spec 0
    set name {}
    foreach line [read_lines [file join $root $config]] {
        set line [string trim $line]
        if {[regexp {^\[\[?([a-z_]+)\]\]?$} $line -> section]} {
            set in_spec [expr {$section eq "spec"}]
            set name {}
        } elseif {[regexp {^include\s*=\s*(.+)$} $line -> included]} {
            foreach path [regexp -all -inline {"[^"]+"} $included] {
                set result [dict merge $result [spec_figures [string trim $path \"] $root]]
            }
        } elseif {$in_spec && [regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
        } elseif {$in_spec && [regexp {^figure\s*=\s*"([^"]+)"} $line -> figure]} {
            if {$name eq {}} {
                error "corners: $config gives a figure before the row's name"
            }
            dict set result $name $figure
        }
    }
    return $result
}

# STATISTICS

# Mean, sample standard deviation and the least value with its position (from 0).
proc ::corners::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "corners: statistics need at least two values, got $count"
    }
    set sum 0.0
    set least {}
    set index 0
    foreach value $values {
        set sum [expr {$sum + $value}]
        if {$least eq {} || $value < $least} {
            set least $value
            set at $index
        }
        incr index
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [dict create count $count mean $mean sigma [expr {sqrt($squares / ($count - 1))}] \
                worst $least worst_index $at]
}

proc ::corners::count_below {values limit} {
    set count 0
    foreach value $values {
        if {$value < $limit} {
            incr count
        }
    }
    return $count
}

# Sample figures of one row at one corner, as {numbers values missing} in sample order.
# A sample from 1 to count with no figure (a run that signoff voided) is listed as missing.
proc ::corners::samples {entries corner count} {
    set found [dict create]
    foreach entry $entries {
        if {![regexp "^[string map {. \\.} $corner] sample (\\d+)$" [dict get $entry where] -> number]} {
            continue
        }
        if {[dict exists $found $number]} {
            error "corners: sample $number of $corner appears twice"
        }
        if {$number < 1 || $number > $count} {
            error "corners: sample $number of $corner is outside 1 to $count"
        }
        dict set found $number [dict get $entry value]
    }
    set numbers {}
    set values {}
    set missing {}
    for {set number 1} {$number <= $count} {incr number} {
        if {[dict exists $found $number]} {
            lappend numbers $number
            lappend values [dict get $found $number]
        } else {
            lappend missing $number
        }
    }
    return [list $numbers $values $missing]
}

# Groups of hr_*_mv figures, each as {least device}; a figure in no group fails.
proc ::corners::headroom_minima {figures} {
    variable headroom_groups
    set result [dict create]
    dict for {name value} $figures {
        if {![string match hr_*_mv $name]} {
            continue
        }
        set group {}
        foreach {candidate patterns} $headroom_groups {
            foreach pattern $patterns {
                if {[string match $pattern $name]} {
                    set group $candidate
                    break
                }
            }
            if {$group ne {}} {
                break
            }
        }
        if {$group eq {}} {
            error "corners: headroom figure $name is in no group"
        }
        set device [string range $name 3 end-3]
        if {![dict exists $result $group] || $value < [lindex [dict get $result $group] 0]} {
            dict set result $group [list $value $device]
        }
    }
    if {[dict size $result] == 0} {
        error "corners: no headroom figure"
    }
    return $result
}

# OUTPUT

proc ::corners::list_table {header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        if {[llength $row] != [llength $header]} {
            error "corners: table row of [llength $row] cells under [llength $header] headings"
        }
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return [join $lines \n]
}

proc ::corners::command_of {path} {
    return [string trim [join [read_lines $path] " "]]
}

proc ::corners::generated {target} {
    return ".. Generated by 'make $target' (scripts/corners.tcl); rerun it rather than edit this file."
}

# signoff marks a run "schematic" while any listed cell is simulated from its schematic, and its
# last line names those cells. The netlist is described from that line, so a run of the section
# with the drawn core extracted does not read as a schematic run.
proc ::corners::netlist_of {log} {
    variable drawn
    foreach line [read_lines $log] {
        if {[string match "Not a sign-off. Extracted netlists;*" $line]
                || [string match "Not a sign-off. Configured netlists;*" $line]} {
            return "extracted layout"
        }
        if {[regexp {^Not a sign-off\. Schematic of ([^;]+);} $line -> listed]} {
            set schematic [lmap cell [split $listed ,] {string trim $cell}]
            set extracted [lmap cell $drawn {expr {$cell in $schematic ? [continue] : $cell}}]
            if {[llength $extracted] == 0} {
                return "schematic"
            }
            return "extracted [join $extracted {, }] with the schematic [join $schematic {, }]"
        }
    }
    error "corners: $log does not say which netlist ran"
}

proc ::corners::format_value {value} {
    return [format %.4g $value]
}

# TABLES

# Every row judged at each crossing, one signoff sim run a case under ROOT/CASE.
proc ::corners::crossings {config root skip args} {
    set figures [spec_figures $config]
    variable unmeasured 0
    set rows {}
    set commands {}
    set kinds {}
    foreach case $args {
        lappend commands [command_of [file join $root $case.command]]
        set folder [file join $root $case spec]
        set verdicts [verdicts $folder]
        set judged {}
        dict for {row verdict} $verdicts {
            if {![dict exists $figures $row]} {
                error "corners: row $row is in no \[\[spec\]\] of $config"
            }
            lassign [split [dict get $figures $row] .] bench figure
            lappend judged $bench
            if {$row in $skip} {
                continue
            }
            lappend rows [list $case $bench $row "[format_value [dict get $verdict value]] [dict get $verdict unit]" \
                              [dict get $verdict limit] [dict get $verdict status]]
        }
        lappend kinds [netlist_of [file join $root $case.log]]

        # a bench that ran and left no judged figure
        foreach bench [lsort [lmap path [glob -nocomplain -type d -directory $folder *] {file tail $path}]] {
            if {$bench ni $judged} {
                lappend rows [list $case $bench - "no figure" - "not measured, see its run.log"]
                set unmeasured 1
            }
        }
    }
    set text [list [generated crossings] "" "Runs, on the [join [lsort -unique $kinds] { and }]:" ""]
    foreach command $commands {
        lappend text "- ``$command``"
    }
    lappend text "" [list_table {Case Bench Row Figure Limit Status} $rows]
    return [join $text \n]
}

# Mismatch samples of one row at each corner, one signoff sim run a corner under ROOT/CORNER.
proc ::corners::samples_table {target root row count thresholds args} {
    set rows {}
    set commands {}
    set kinds {}
    set header [list Corner Samples Mean "Std dev" "Worst (sample, seed)"]
    foreach threshold $thresholds {
        lappend header "Under $threshold"
    }
    lappend header Status
    foreach corner $args {
        set folder [file join $root $corner spec]
        lappend commands [command_of [file join $root $corner.command]]
        set verdicts [verdicts $folder]
        if {![dict exists $verdicts $row]} {
            error "corners: $folder has no row $row"
        }
        set verdict [dict get $verdicts $row]
        set entries [dict get $verdict entries]
        lassign [samples $entries $corner $count] numbers values missing
        set statistics [statistics $values]
        set worst_sample [lindex $numbers [dict get $statistics worst_index]]
        set seed [seed_of $folder $corner $worst_sample]
        set worst "[format %.2f [dict get $statistics worst]] ($worst_sample, $seed)"
        set status [dict get $verdict status]

        # a run without a figure counts under every threshold
        if {[llength $missing]} {
            variable unmeasured 1
            set worst "no figure (samples [join $missing {, }])"
            append status ", [llength $missing] runs without a figure"
        }
        set line [list $corner $count [format %.2f [dict get $statistics mean]] \
                      [format %.3f [dict get $statistics sigma]] $worst]
        foreach threshold $thresholds {
            lappend line [expr {[count_below $values $threshold] + [llength $missing]}]
        }
        lappend line $status
        lappend rows $line
        lappend kinds [netlist_of [file join $root $corner.log]]
    }
    set text [list [generated $target] "" "Runs, on the [join [lsort -unique $kinds] { and }], figures in [dict get $verdict unit]:" ""]
    foreach command $commands {
        lappend text "- ``$command``"
    }
    lappend text "" [list_table $header $rows]
    return [join $text \n]
}

# Seed of one sample, from the deck that signoff wrote for it. A command bench leaves no
# deck, and its seed is then given as unknown rather than guessed.
proc ::corners::seed_of {folder corner sample} {
    set decks [glob -nocomplain -directory $folder */${corner}_sample_$sample/run.sp]
    if {[llength $decks] == 0} {
        return "seed unknown"
    }
    if {[llength $decks] > 1} {
        error "corners: [llength $decks] decks for $corner sample $sample under $folder"
    }
    foreach line [read_lines [lindex $decks 0]] {
        if {[regexp {^\.option seed=(\d+)} $line -> seed]} {
            return $seed
        }
    }
    error "corners: no seed in [lindex $decks 0]"
}

# Input noise of each block at each corner, from the noise_shares bench under ROOT.
# Noise shares of one channel's bench (noise_shares, or noise_shares_wide at 50 MHz).
proc ::corners::noise_table {bench root args} {
    set columns {}
    set blocks {}
    foreach corner $args {
        set figures [figures [file join $root spec $bench $corner post.log]]
        dict set columns $corner $figures
        foreach name [dict keys $figures] {
            if {[regexp {^vn_(\w+)_nv$} $name -> block] && $block ni $blocks} {
                lappend blocks $block
            }
        }
    }
    set rows {}
    foreach block [concat $blocks {{}}] {
        set line [list [expr {$block eq {} ? "total" : $block}]]
        foreach corner $args {
            set figures [dict get $columns $corner]
            if {$block eq {}} {
                lappend line "[format %.1f [dict get $figures vn_nv]] (100%)"
                continue
            }
            if {![dict exists $figures vn_${block}_nv] || ![dict exists $figures share_${block}_pct]} {
                error "corners: $corner has no noise figure for $block"
            }
            lappend line "[format %.1f [dict get $figures vn_${block}_nv]] ([format %.1f [dict get $figures share_${block}_pct]]%)"
        }
        lappend rows $line
    }
    set verdicts [verdicts [file join $root spec]]
    if {![dict exists $verdicts ${bench}_total]} {
        error "corners: the noise run has no ${bench}_total row"
    }
    set kinds [netlist_of $root.log]
    set centre [expr {$bench eq "noise_shares_wide" ? "50 MHz" : "4 MHz"}]
    set text [list [generated findings] "" "Run, on the $kinds: ``[command_of $root.command]``" "" \
                  "Input-referred nV/rtHz at $centre and share of the noise power." ""]
    lappend text [list_table [concat Block $args] $rows]
    return [join $text \n]
}

# Least VDS - VDSAT of each group at each corner, then gain and IM3 there.
proc ::corners::headroom_table {root args} {
    variable headroom_groups
    set verdicts [verdicts [file join $root rows spec]]
    set minima [dict create]
    foreach corner $args {
        dict set minima $corner [headroom_minima [figures [file join $root margins spec headroom $corner post.log]]]
    }
    set rows {}
    foreach {group patterns} $headroom_groups {
        set line [list $group]
        foreach corner $args {
            if {![dict exists $minima $corner $group]} {
                error "corners: $corner has no headroom figure for $group"
            }
            lassign [dict get $minima $corner $group] value device
            lappend line "[format %.0f $value] ($device)"
        }
        lappend rows $line
    }
    foreach row {gain im3} {
        if {![dict exists $verdicts $row]} {
            error "corners: the headroom run has no $row row"
        }
        set line [list "$row ([dict get $verdicts $row unit], [dict get $verdicts $row limit])"]
        foreach corner $args {
            set value {}
            foreach entry [dict get $verdicts $row entries] {
                if {[dict get $entry where] eq $corner} {
                    set value [dict get $entry value]
                }
            }
            if {$value eq {}} {
                error "corners: no $row figure at $corner"
            }
            lappend line [format %.2f $value]
        }
        lappend rows $line
    }
    set margins_command [command_of [file join $root margins.command]]
    if {[lsearch -exact $margins_command --schematic] < 0} {
        error "corners: the headroom run must name its devices as the schematic does (--schematic)"
    }
    set kinds [netlist_of [file join $root rows.log]]
    set text [list [generated findings] "" "Runs, headroom on the schematic and gain and IM3 on the $kinds:" "" \
                  "- ``$margins_command``" "- ``[command_of [file join $root rows.command]]``" "" \
                  "Least VDS - VDSAT in mV over the IM3 waveform, with the device that sets it." ""]
    lappend text [list_table [concat Group $args] $rows]
    return [join $text \n]
}

# BLOCKERS

# Corner and swept parameters of one run folder, CORNER_level_mv_25.0_sequence_-1.0_tone_mhz_10.0.
proc ::corners::blocker_case {name corners} {
    set corner {}
    foreach candidate $corners {
        if {($name eq $candidate || [string first ${candidate}_ $name] == 0)
                && [string length $candidate] > [string length $corner]} {
            set corner $candidate
        }
    }
    if {$corner eq {}} {
        error "corners: run $name is at none of the corners $corners"
    }
    set result [dict create corner $corner]
    set rest [string range $name [string length $corner] end]
    while {$rest ne {}} {
        if {![regexp {^_(level_mv|sequence|tone_mhz)_(-?[0-9.]+(?:e[-+]?[0-9]+)?)(.*)$} $rest -> key value rest]} {
            error "corners: run $name has an unknown parameter at '$rest'"
        }
        dict set result $key [number $value "run $name"]
    }
    foreach key {level_mv sequence tone_mhz} {
        if {![dict exists $result $key]} {
            error "corners: run $name does not name its $key"
        }
    }
    return $result
}

# Least margin of one blocker run and the device that sets it, or {} where the run left no
# device figure. The printed least margin and level must agree with the devices and the folder.
proc ::corners::blocker_margin {log case} {
    if {[catch {figures $log} figures]} {
        return {}
    }
    set margins [dict filter $figures key hr_*_mv]
    if {[dict size $margins] == 0 || ![dict exists $figures margin_mv]} {
        return {}
    }
    set least {}
    dict for {name value} $margins {
        if {$least eq {} || $value < [lindex $least 0]} {
            set least [list $value [string range $name 3 end-3]]
        }
    }
    if {abs([dict get $figures margin_mv] - [lindex $least 0]) > 0.01} {
        error "corners: $log prints margin_mv [dict get $figures margin_mv] against a least device margin of [lindex $least 0]"
    }
    foreach {figure key tolerance} {level_mv level_mv 0.01 tone_mhz tone_mhz 1e-6} {
        if {![dict exists $figures $figure]} {
            error "corners: $log has no $figure"
        }
        set expected [dict get $case $key]
        if {abs([dict get $figures $figure] - $expected) > $tolerance * abs($expected)} {
            error "corners: $log reads $figure [dict get $figures $figure] in a run at $expected"
        }
    }
    return $least
}

# Least VDS - VDSAT of each channel's biased devices at each blocker level, and the largest
# level up to which every listed level keeps them all in saturation. ROOT holds one run a
# channel (narrow, wide) with its .command and .log.
proc ::corners::blockers_table {root args} {
    variable blocker_runs
    variable sequences
    set commands {}
    set kinds {}
    set results [dict create]
    set levels {}
    foreach {run bench channel} $blocker_runs {
        set command [command_of [file join $root $run.command]]
        if {[lsearch -exact $command --schematic] < 0} {
            error "corners: the blocker runs must name their devices as the schematic does (--schematic)"
        }
        lappend commands $command
        lappend kinds [netlist_of [file join $root $run.log]]
        set folders [glob -nocomplain -type d -directory [file join $root $run spec $bench] *]
        if {[llength $folders] == 0} {
            error "corners: no run of $bench under [file join $root $run]"
        }
        foreach folder $folders {
            set case [blocker_case [file tail $folder] $args]
            set sequence [format %g [dict get $case sequence]]
            if {![dict exists $sequences $sequence]} {
                error "corners: [file tail $folder] has sequence $sequence, not -1 or 1"
            }
            set key [list $channel [dict get $case tone_mhz] [dict get $sequences $sequence] [dict get $case corner]]
            set level [dict get $case level_mv]
            if {[dict exists $results $key $level]} {
                error "corners: two runs of $key at $level mV"
            }
            dict set results $key $level [blocker_margin [file join $folder post.log] $case]
            if {$level ni $levels} {
                lappend levels $level
            }
        }
    }
    set levels [lsort -real $levels]

    # rows by channel, tone, sequence, corner
    set keys {}
    foreach {run bench channel} $blocker_runs {
        set tones [lsort -real -unique [lmap key [dict keys $results] {
            expr {[lindex $key 0] eq $channel ? [lindex $key 1] : [continue]}}]]
        foreach tone $tones {
            foreach sequence {wanted image} {
                foreach corner $args {
                    set key [list $channel $tone $sequence $corner]
                    if {![dict exists $results $key]} {
                        error "corners: no run of the $channel channel at [format %g $tone] MHz, $sequence sequence, $corner"
                    }
                    lappend keys $key
                }
            }
        }
    }
    set rows {}
    foreach key $keys {
        lassign $key channel tone sequence corner
        set line [list $channel [format %g $tone] $sequence $corner]
        set largest {}
        set device {}
        set open 1
        foreach level $levels {
            set result {}
            if {[dict exists $results $key $level]} {
                set result [dict get $results $key $level]
            }
            if {$result eq {}} {
                variable unmeasured 1
                lappend line "no figure"
                if {$open} {
                    set largest "no figure"
                    set device -
                    set open 0
                }
                continue
            }
            lassign $result margin name
            lappend line [format %.0f $margin]
            if {$open && $margin >= 0} {
                set largest [format %g $level]
                set device $name
            } elseif {$open} {
                set open 0
                set device $name
            }
        }
        if {$largest eq {}} {
            set largest "under [format %g [lindex $levels 0]]"
        }
        lappend line $largest "$device[expr {$open ? " (least margin)" : ""}]"
        lappend rows $line
    }
    set header [concat {Channel "Tone (MHz)" Sequence Corner} [lmap level $levels {format "%g mV" $level}] \
                    {"Largest level (mV)" "Device"}]
    set text [list [generated blockers] "" "Runs, on the [join [lsort -unique $kinds] { and }]:" ""]
    foreach command $commands {
        lappend text "- ``$command``"
    }
    lappend text "" "Least VDS - VDSAT in mV over the biased devices of the channel's summer and biquad loop,\
                     at each peak level of the tone per channel at the input. The largest level is the highest\
                     listed one up to which every listed level keeps every device in saturation. The device is\
                     the first to leave saturation, or the one with the least margin at the highest level where\
                     none does." ""
    lappend text [list_table $header $rows]
    return [join $text \n]
}

# Model card written by the model bench: ".model NAME KIND" and one "+ name=value" a line.
proc ::corners::card {path} {
    set lines [read_lines $path]
    if {![regexp {^\.model\s+\S+\s+\S+$} [lindex $lines 0]]} {
        error "corners: $path does not start with a .model line"
    }
    set result [dict create]
    foreach line [lrange $lines 1 end] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\+\s*(\w+)=(\S+)$} $line -> name value]} {
            error "corners: $path has an unparsed line '$line'"
        }
        dict set result $name [number $value "$path parameter $name"]
    }
    if {[dict size $result] == 0} {
        error "corners: $path holds no parameter"
    }
    return $result
}

# Rejection curve of an irr deck's output (frequency, wanted, image): frequencies and dB.
proc ::corners::rejection_curve {path} {
    set lines [read_lines $path]
    if {[join [lindex $lines 0]] ne "frequency wanted image"} {
        error "corners: $path does not start with the header frequency wanted image"
    }
    set frequencies {}
    set curve {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 3} {
            error "corners: $path has a line of [llength $line] fields: $line"
        }
        lassign [lmap field $line {number $field $path}] frequency wanted image
        if {$wanted <= 0.0 || $image <= 0.0} {
            error "corners: $path has no rejection at $frequency Hz"
        }
        lappend frequencies $frequency
        lappend curve [expr {20.0 * log10($wanted / $image)}]
    }
    if {[llength $curve] == 0} {
        error "corners: $path holds no point"
    }
    return [list $frequencies $curve]
}

# Highest point of a curve and its frequency, the first of equals.
proc ::corners::highest {frequencies curve} {
    set best 0
    for {set index 1} {$index < [llength $curve]} {incr index} {
        if {[lindex $curve $index] > [lindex $curve $best]} {
            set best $index
        }
    }
    return [list [lindex $curve $best] [lindex $frequencies $best]]
}

# Where the model's and the transistors' curves of one corner lie furthest apart, both clipped
# as the bench clips them, and the highest point of each. The distance must equal the printed
# irr_curve_delta_db, so a table is never written from curves that the bench did not read.
proc ::corners::model_curves {folder printed} {
    variable model_ceiling_db
    lassign [rejection_curve [file join $folder model irr.dat]] frequencies model
    lassign [rejection_curve [file join $folder transistors irr.dat]] others transistors
    if {$frequencies ne $others} {
        error "corners: the model's and the transistors' irr.dat in $folder differ in their grids"
    }
    set worst 0.0
    set at [lindex $frequencies 0]
    foreach frequency $frequencies a $model b $transistors {
        set distance [expr {abs(min($a, $model_ceiling_db) - min($b, $model_ceiling_db))}]
        if {$distance > $worst} {
            set worst $distance
            set at $frequency
        }
    }
    if {abs($worst - $printed) > 1e-4 + 1e-4 * $printed} {
        error "corners: the curves in $folder differ by $worst dB, the bench printed $printed"
    }
    return [concat $at [highest $frequencies $transistors] [highest $frequencies $model]]
}

# Fitted figures and parameters of the model bench, from one signoff sim run over CORNERS whose
# out folder is RUN, with RUN.command, RUN.log and RUN.commit beside it.
proc ::corners::model_table {run args} {
    variable model_figures
    set commit [string trim [join [read_lines $run.commit]]]
    if {$commit eq ""} {
        error "corners: $run.commit names no commit"
    }
    set figures [dict create]
    set cards [dict create]
    set curves [dict create]
    foreach corner $args {
        set folder [file join $run spec model $corner]
        dict set figures $corner [figures [file join $folder command.log]]
        dict set cards $corner [card [file join $folder cutwater_fit.spice]]
        if {![dict exists $figures $corner irr_curve_delta_db]} {
            error "corners: the model run at $corner printed no irr_curve_delta_db"
        }
        dict set curves $corner [model_curves $folder [dict get $figures $corner irr_curve_delta_db]]
    }
    set rows {}
    foreach {name words scale digits} $model_figures {
        set line [list $words]
        foreach corner $args {
            if {![dict exists $figures $corner $name]} {
                error "corners: the model run at $corner printed no $name"
            }
            lappend line [format %.${digits}f [expr {[dict get $figures $corner $name] * $scale}]]
        }
        lappend rows $line
        if {$name ne "irr_curve_delta_db"} {
            continue
        }

        # curve rows
        foreach index {0 1 2 3 4} words {"at (MHz)" "highest rejection on the grid, transistors (dB)" "at (MHz)"
                                         "highest rejection on the grid, model (dB)" "at (MHz)"} {
            set line [list $words]
            foreach corner $args {
                set value [lindex [dict get $curves $corner] $index]
                if {$index % 2} {
                    lappend line [format %.1f $value]
                } else {
                    lappend line [format %.2f [expr {1e-6 * $value}]]
                }
            }
            lappend rows $line
        }
    }
    set parameters {}
    foreach name [dict keys [dict get $cards [lindex $args 0]]] {
        set line [list "``$name``"]
        foreach corner $args {
            if {![dict exists $cards $corner $name]} {
                error "corners: the card at $corner has no $name"
            }
            lappend line [format %.4g [dict get $cards $corner $name]]
        }
        lappend parameters $line
    }
    set kinds [netlist_of $run.log]
    set text [list [generated fit] "" "Run at commit $commit, on the $kinds:" "" "- ``[command_of $run.command]``" "" \
                  "Figures of the block runs and of the model against the transistors." ""]
    lappend text [list_table [concat Figure $args] $rows] "" "Parameters of the model card (SI units, k3 in 1/V\\ :sup:`2`, g3_out in A/V\\ :sup:`3`)." ""
    lappend text [list_table [concat Parameter $args] $parameters]
    return [join $text \n]
}

proc ::corners::main {arguments} {
    set usage "usage: corners.tcl crossings CONFIG ROOT SKIP CASE... | samples TARGET ROOT ROW COUNT THRESHOLDS CORNER...\
               | noise BENCH ROOT CORNER... | headroom ROOT CORNER... | blockers ROOT CORNER... | model RUN CORNER..."
    set arguments [lassign $arguments table]
    switch -- $table {
        crossings { set minimum 4 }
        samples { set minimum 6 }
        noise { set minimum 3 }
        headroom - blockers - model { set minimum 2 }
        default {
            puts stderr $usage
            return 2
        }
    }
    if {[llength $arguments] < $minimum} {
        puts stderr $usage
        return 2
    }
    if {[catch {
        switch -- $table {
            crossings { set text [crossings {*}$arguments] }
            samples { set text [samples_table {*}$arguments] }
            noise { set text [noise_table {*}$arguments] }
            headroom { set text [headroom_table {*}$arguments] }
            blockers { set text [blockers_table {*}$arguments] }
            model { set text [model_table {*}$arguments] }
        }
    } message]} {
        puts stderr $message
        return 1
    }
    puts $text
    variable unmeasured
    return [expr {$unmeasured ? 3 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [::corners::main $argv]
}
