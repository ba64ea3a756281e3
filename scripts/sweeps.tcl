# Usage: tclsh scripts/sweeps.tcl mixer FIT OUT | im3 FIT OUT | tables ROOT DOCUMENT CSV_FOLDER
# FIT is a corner's folder of the model bench, holding header.spice and cutwater_fit.spice.

namespace eval ::sweeps {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable pi [expr {acos(-1.0)}]
    variable corners {tt ss_cold ff_hot}
    variable irr_limit 25                       ;# the specification's irr limit, dB
    variable im3_limit -36                      ;# the specification's im3 limit, dBc
    variable agreement_limit 1.5                ;# the specification's model agreement, dB
    variable levels {0.02 0.05 0.1 0.2 0.3}     ;# output per tone, V peak differential
    variable im3_level 0.1
    variable load 1e-12                         ;# output load per side in the fixture
    # points held against the transistors, as {gain_error_db phase_error_deg}
    variable compared {{0.0 0.0} {1.0 0.0} {-1.0 0.0} {0.0 5.0} {0.0 -5.0}}
    # runs that every table needs, each a name under ROOT with its command, date, log and status
    variable runs {fit mixer_tt mixer_ss_cold mixer_ff_hot im3_model_tt im3_model_ss_cold
        im3_model_ff_hot transistors_gain transistors_phase im3}
}

source [file join $::sweeps::root scripts measure.tcl]
source [file join $::sweeps::root scripts fit.tcl]
source [file join $::sweeps::root scripts corners.tcl]
source [file join $::sweeps::root scripts ngspice.tcl]

# CLOSED FORM
# Rejection of an ideal image-reject filter behind the mixer: the wanted sequence is
# |1 + a e^(j theta)| and the image |1 - a e^(j theta)|, with a = 10^(e/20) the Q amplitude over I
# (Design and Implementation Of Low Power CMOS Radio Receiver, section II, equation (1)).
# Without error the image term is exactly zero, and the rejection is returned as inf.
proc ::sweeps::closed_form_db {gain_error_db phase_error_deg} {
    variable pi
    foreach value [list $gain_error_db $phase_error_deg] {
        if {![string is double -strict $value]} {
            error "sweeps: '$value' is not a number"
        }
    }
    set alpha [expr {pow(10.0, $gain_error_db / 20.0)}]
    set theta [expr {$phase_error_deg * $pi / 180.0}]
    set wanted [expr {hypot(1.0 + $alpha * cos($theta), $alpha * sin($theta))}]
    set image [expr {hypot(1.0 - $alpha * cos($theta), $alpha * sin($theta))}]
    if {$image == 0.0} {
        return inf
    }
    return [expr {20.0 * log10($wanted / $image)}]
}

# POINTS
# Errors from -count to count steps, as text with one decimal (the run folders carry it).
proc ::sweeps::steps {count step} {
    set values {}
    for {set i -$count} {$i <= $count} {incr i} {
        lappend values [format %.1f [expr {$i * $step}]]
    }
    return $values
}

proc ::sweeps::gain_errors {} {
    return [steps 10 0.1]
}

proc ::sweeps::phase_errors {} {
    return [steps 10 0.5]
}

# Every point of both sweeps as {folder gain_error_db phase_error_deg}.
proc ::sweeps::mixer_points {} {
    set points {}
    foreach gain [gain_errors] {
        lappend points [list gain_$gain $gain 0.0]
    }
    foreach phase [phase_errors] {
        lappend points [list phase_$phase 0.0 $phase]
    }
    return $points
}

proc ::sweeps::level_folder {level} {
    return level_[format %.0f [expr {1e3 * $level}]]mv
}

# MEASUREMENTS

# Worst rejection over 3 to 5 MHz from an irr.dat, as {dB frequency}.
proc ::sweeps::worst_irr {path} {
    set table [measure::read_table $path]
    set frequencies [measure::column $table frequency]
    measure::check_grid $frequencies 3e6 5e6 201
    return [measure::rejection_min $frequencies [measure::column $table wanted] [measure::column $table image]]
}

# IM3 of an im3.dat over its whole window, as {dBc low high}. Both tones must be within
# 0.1 dB of the level, as in the im3 bench.
proc ::sweeps::im3_figures {path level {strict 1}} {
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set result [measure::im3 $times [measure::column $table vout] 3.8e6 4.2e6 [lindex $times 0] [lindex $times end]]
    set reached 1
    foreach tone [lrange $result 1 2] {
        if {abs([measure::db [expr {$tone / $level}]]) > 0.1} {
            if {$strict} {
                error "sweeps: $path has a tone of [format %.2f [expr {1e3 * $tone}]] mV, more than 0.1 dB off [format %.0f [expr {1e3 * $level}]] mV"
            }
            set reached 0
        }
    }
    return [linsert $result end $reached]
}

# Lowest figure of a list of {figure where} pairs, the first of equal ones.
proc ::sweeps::lowest {pairs} {
    if {[llength $pairs] == 0} {
        error "sweeps: no figure to pick the lowest from"
    }
    set result [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        if {[lindex $pair 0] < [lindex $result 0]} {
            set result $pair
        }
    }
    return $result
}

# Errors around zero over which every figure holds the limit, as {first last}, or empty where
# zero error itself falls under it. Values rise, and each has the lowest figure over the corners.
proc ::sweeps::held_range {values figures limit} {
    set zero [lsearch -exact $values 0.0]
    if {$zero < 0 || [llength $figures] != [llength $values]} {
        error "sweeps: held_range needs a figure at every point and a point at zero"
    }
    if {[lindex $figures $zero] < $limit} {
        return {}
    }
    set first $zero
    while {$first > 0 && [lindex $figures $first-1] >= $limit} {
        incr first -1
    }
    set last $zero
    while {$last < [llength $values] - 1 && [lindex $figures $last+1] >= $limit} {
        incr last
    }
    return [list [lindex $values $first] [lindex $values $last]]
}

# Two third-order products added in phase, each in dBc of the same tone.
proc ::sweeps::in_phase_dbc {first second} {
    return [expr {20.0 * log10(pow(10.0, $first / 20.0) + pow(10.0, $second / 20.0))}]
}

# Parameters of the card that the model bench writes.
proc ::sweeps::read_card {path} {
    if {[lindex [corners::read_lines $path] 0] ne ".model cutwater_fit cutwater_image"} {
        error "sweeps: $path does not start with .model cutwater_fit cutwater_image"
    }
    return [corners::card $path]
}

# IM3 that the fit's closed form of the whole model (fit::section_im3) gives for the tones at
# the output, the summer's products carried through the biquad beside the biquad's own.
proc ::sweeps::closed_form_im3 {parameters low high} {
    variable load
    foreach name {r1 c1 r2 c2 c_pin c_mid c_poly r_load gm_i gm_q c_sum k3_summer
            c_out g_damp gm_loop gm_in c_int g_int k3 g3_out} {
        if {![dict exists $parameters $name]} {
            error "sweeps: the card has no $name"
        }
    }
    return [fit::section_im3 $parameters $load 3.8e6 4.2e6 $low $high]
}

# MODEL RUNS
# A committed deck with the model in place of the section's cells, its includes made
# absolute, and the point's parameters after the deck's own so that they win.
proc ::sweeps::model_deck {deck target fit parameters} {
    variable root
    foreach name {header.spice cutwater_fit.spice} {
        if {![file exists [file join $fit $name]]} {
            error "sweeps: no $name in $fit"
        }
    }
    set lines [ngspice::expand $root $deck *]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[string trim $line] eq ".end"} {
            continue
        }
        lappend body $line
    }
    set text [concat [list [lindex $lines 0]] [ngspice::model_cell] [list \
        ".include [file normalize [file join $fit header.spice]]" \
        ".include [file normalize [file join $fit cutwater_fit.spice]]"]]
    lappend text {*}$body
    dict for {name value} $parameters {
        lappend text ".param $name=$value"
    }
    lappend text .end
    set channel [open $target w]
    puts $channel [join $text \n]
    close $channel
}

proc ::sweeps::simulate {folder outputs} {
    set status [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    set fault [ngspice::fault [join [corners::read_lines run.log] \n]]
    if {$status} {
        error "sweeps: ngspice stopped in $folder ($message)"
    }
    if {$fault ne {}} {
        error "sweeps: '$fault' in $folder/run.log"
    }
    foreach name $outputs {
        if {![file exists $name] || [file size $name] == 0} {
            error "sweeps: $folder wrote no $name"
        }
    }
}

proc ::sweeps::run_model {deck fit folder parameters outputs} {
    variable root
    file delete -force $folder
    file mkdir $folder
    model_deck $deck [file join $folder run.sp] $fit $parameters
    if {[catch {ngspice::startup $folder [file join $root build cutwater_image.osdi]} message]} {
        error "sweeps: $message"
    }
    set here [pwd]
    cd $folder
    set status [catch {simulate $folder $outputs} message]
    cd $here
    if {$status} {
        error $message
    }
}

proc ::sweeps::mixer {fit out} {
    foreach point [mixer_points] {
        lassign $point name gain phase
        set folder [file join $out $name]
        run_model benches/sweep_mixer.sp $fit $folder [dict create gain_error_db $gain phase_error_deg $phase] irr.dat
        lassign [worst_irr [file join $folder irr.dat]] irr at
        puts [format "gain_error_db = %s, phase_error_deg = %s: irr_min_db = %.3f at %.3f MHz" $gain $phase $irr [expr {$at / 1e6}]]
    }
}

proc ::sweeps::im3 {fit out} {
    variable levels
    variable im3_level
    foreach level $levels {
        set folder [file join $out [level_folder $level]]
        run_model benches/sweep_im3.sp $fit $folder [dict create level $level] im3.dat
        # Only the specification's level must be reached; above it the one rescale can fall short
        # where the section compresses, and the table shows the tones that were reached.
        lassign [im3_figures [file join $folder im3.dat] $level [expr {$level == $im3_level}]] worst low high reached
        puts [format "level = %.0f mV: im3_dbc = %.2f (tones %.2f and %.2f mV)%s" [expr {1e3 * $level}] $worst \
            [expr {1e3 * $low}] [expr {1e3 * $high}] [expr {$reached ? "" : ", off the level by more than 0.1 dB"}]]
    }
}

# RUN RECORDS
# Each run under ROOT leaves NAME.command, NAME.date, NAME.log and NAME.status. A table is
# built only from runs whose status is 0.
proc ::sweeps::run_record {root name} {
    set record [dict create]
    foreach part {command date status} {
        set lines [corners::read_lines [file join $root $name.$part]]
        if {[llength $lines] != 1 || [lindex $lines 0] eq ""} {
            error "sweeps: $root/$name.$part must hold one line"
        }
        dict set record $part [string trim [lindex $lines 0]]
    }
    if {[dict get $record status] ne "0"} {
        error "sweeps: run $name exited with [dict get $record status], see $root/$name.log"
    }
    return $record
}

# Transistor runs must have simulated the three drawn blocks as extracted.
proc ::sweeps::transistor_netlist {log} {
    set kind [corners::netlist_of $log]
    if {$kind ne "extracted layout"} {
        error "sweeps: $log ran '$kind', not the three extracted blocks"
    }
    return "three extracted blocks"
}

# OUTPUT

proc ::sweeps::format_db {value} {
    if {$value eq "inf"} {
        return inf
    }
    return [format %.3f $value]
}

# A table cell, marked where it falls under the limit.
proc ::sweeps::irr_cell {value} {
    variable irr_limit
    if {$value eq "inf"} {
        return "infinite"
    }
    set text [format %.2f $value]
    if {$value < $irr_limit} {
        append text " (under $irr_limit)"
    }
    return $text
}

proc ::sweeps::im3_cell {value} {
    variable im3_limit
    set text [format %.2f $value]
    if {$value > $im3_limit} {
        append text " (over $im3_limit)"
    }
    return $text
}

proc ::sweeps::run_item {record kind corners} {
    return "- $kind at $corners, [dict get $record date]: ``[dict get $record command]``"
}

proc ::sweeps::generated {name} {
    return ".. BEGIN GENERATED $name by 'make sweeps' (scripts/sweeps.tcl); rerun it rather than edit."
}

# The text between a region's begin and end markers, replaced.
proc ::sweeps::replace_region {text name content} {
    set begin [generated $name]
    set end ".. END GENERATED $name"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "sweeps: the document has no region $name"
    }
    if {[string first $begin $text [expr {$first + 1}]] >= 0} {
        error "sweeps: the document has region $name twice"
    }
    return "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n\n$content\n\n[string range $text $last end]"
}

# TABLES

# Worst rejection of every model point at every corner, as a dict corner -> folder -> dB.
proc ::sweeps::model_irr {root} {
    variable corners
    set result [dict create]
    foreach corner $corners {
        foreach point [mixer_points] {
            set name [lindex $point 0]
            dict set result $corner $name [lindex [worst_irr [file join $root mixer $corner $name irr.dat]] 0]
        }
    }
    return $result
}

proc ::sweeps::sweep_csv {sweep values column model} {
    variable corners
    set lines [list "${column},tt_db,ss_cold_db,ff_hot_db,closed_form_db"]
    foreach value $values {
        set line [list $value]
        foreach corner $corners {
            lappend line [format_db [dict get $model $corner ${sweep}_$value]]
        }
        if {$sweep eq "gain"} {
            lappend line [format_db [closed_form_db $value 0.0]]
        } else {
            lappend line [format_db [closed_form_db 0.0 $value]]
        }
        lappend lines [join $line ,]
    }
    return "[join $lines \n]\n"
}

proc ::sweeps::sweep_table {root sweep values model records} {
    variable corners
    variable irr_limit
    set unit [expr {$sweep eq "gain" ? "dB" : "deg"}]
    set heading [expr {$sweep eq "gain" ? "Gain error (dB)" : "Phase error (deg)"}]
    set rows {}
    set under {}
    set minima {}
    foreach value $values {
        set line [list $value]
        set least {}
        foreach corner $corners {
            set irr [dict get $model $corner ${sweep}_$value]
            lappend line [irr_cell $irr]
            lappend under [list $irr "$corner, $value $unit"]
            lappend least [list $irr $corner]
        }
        lappend minima [lindex [lowest $least] 0]
        lappend line [irr_cell [expr {$sweep eq "gain" ? [closed_form_db $value 0.0] : [closed_form_db 0.0 $value]}]]
        lappend rows $line
    }
    set failing 0
    foreach pair $under {
        if {[lindex $pair 0] < $irr_limit} {
            incr failing
        }
    }
    lassign [lowest $under] worst where
    set text [list "Runs, on the model:" ""]
    lappend text [run_item [dict get $records fit] "fit from the [transistor_netlist [file join $root fit.log]]" [join $corners {, }]]
    foreach corner $corners {
        lappend text [run_item [dict get $records mixer_$corner] model $corner]
    }
    set held [held_range $values $minima $irr_limit]
    if {$held eq {}} {
        set range "Without error the model already falls under the specification's $irr_limit dB."
    } else {
        set range "Every corner holds the specification's $irr_limit dB from [lindex $held 0] to [lindex $held 1] $unit of $sweep error."
    }
    lappend text "" "Worst image rejection in dB from 3 to 5 MHz. $failing of [llength $under] model figures fall under\
        the specification's $irr_limit dB, the lowest being [format %.2f $worst] dB ($where). $range" ""
    lappend text [corners::list_table [list $heading "tt (model)" "ss_cold (model)" "ff_hot (model)" "closed form"] $rows]
    return [join $text \n]
}

proc ::sweeps::comparison_table {root model records} {
    variable compared
    variable agreement_limit
    set rows {}
    set differences {}
    foreach point $compared {
        lassign $point gain phase
        if {$phase == 0.0} {
            set modelled [dict get $model tt gain_$gain]
            set folder [file join $root transistors gain spec sweep_mixer tt_gain_error_db_$gain]
        } else {
            set modelled [dict get $model tt phase_$phase]
            set folder [file join $root transistors phase spec sweep_mixer tt_phase_error_deg_$phase]
        }
        set transistor [lindex [worst_irr [file join $folder irr.dat]] 0]
        set difference [expr {$modelled - $transistor}]
        set cell [format %+.2f $difference]
        if {abs($difference) > $agreement_limit} {
            append cell " (beyond $agreement_limit)"
        }
        lappend rows [list $gain $phase [format %.2f $modelled] [format %.2f $transistor] $cell]
        lappend differences [list [expr {-abs($difference)}] "at $gain dB and $phase deg"]
        puts [format "tt gain_error_db = %s, phase_error_deg = %s: model %.3f dB, transistors %.3f dB, difference %+.3f dB" \
            $gain $phase $modelled $transistor [expr {$modelled - $transistor}]]
    }
    set kinds {}
    foreach name {transistors_gain transistors_phase} {
        lappend kinds [transistor_netlist [file join $root $name.log]]
    }
    set text [list "Runs, the model from the tables above and the transistors on the [lindex $kinds 0]:" ""]
    lappend text [run_item [dict get $records mixer_tt] model tt]
    foreach name {transistors_gain transistors_phase} {
        lappend text [run_item [dict get $records $name] [lindex $kinds 0] tt]
    }
    lassign [lowest $differences] largest where
    set largest [expr {-$largest}]
    lappend text "" "Worst image rejection in dB from 3 to 5 MHz at tt. The largest difference is\
        [format %.2f $largest] dB $where, [expr {$largest > $agreement_limit ? "beyond" : "within"}] the\
        $agreement_limit dB to which the specification holds the model at zero error." ""
    lappend text [corners::list_table {"Gain error (dB)" "Phase error (deg)" "Model (dB)" "Transistors (dB)" "Model - transistors (dB)"} $rows]
    return [join $text \n]
}

# The sweep deck without error must give what the model bench's own irr deck gave.
proc ::sweeps::check_zero {root model} {
    variable corners
    foreach corner $corners {
        set figures [corners::figures [file join $root fit spec model $corner command.log]]
        set bench [dict get $figures irr_model_db]
        foreach name {gain_0.0 phase_0.0} {
            set swept [dict get $model $corner $name]
            if {abs($swept - $bench) > 0.01} {
                error "sweeps: $corner $name gives [format %.3f $swept] dB, the model bench [format %.3f $bench] dB"
            }
        }
    }
    set figures [corners::figures [file join $root fit spec model tt command.log]]
    set swept [lindex [worst_irr [file join $root transistors gain spec sweep_mixer tt_gain_error_db_0.0 irr.dat]] 0]
    if {abs($swept - [dict get $figures irr_transistor_db]) > 0.01} {
        error "sweeps: the transistors without error give [format %.3f $swept] dB, the model bench [format %.3f [dict get $figures irr_transistor_db]] dB"
    }
}

proc ::sweeps::im3_tables {root records} {
    variable corners
    variable levels
    variable im3_level
    set model [dict create]
    foreach corner $corners {
        foreach level $levels {
            dict set model $corner $level [im3_figures [file join $root im3_model $corner [level_folder $level] im3.dat] \
                $level [expr {$level == $im3_level}]]
        }
    }
    set rows {}
    foreach level $levels {
        set line [list [format %.0f [expr {1e3 * $level}]]]
        foreach corner $corners {
            lassign [dict get $model $corner $level] figure low high reached
            set cell [expr {$level == $im3_level ? [im3_cell $figure] : [format %.2f $figure]}]
            if {!$reached} {
                append cell [format " (tones %.0f and %.0f mV)" [expr {1e3 * $low}] [expr {1e3 * $high}]]
            }
            lappend line $cell
        }
        lappend rows $line
    }
    set text [list "Runs, on the model with the cards of the fit, and the fit's block run of the biquad:" ""]
    lappend text [run_item [dict get $records fit] "fit from the [transistor_netlist [file join $root fit.log]]" [join $corners {, }]]
    foreach corner $corners {
        lappend text [run_item [dict get $records im3_model_$corner] model $corner]
    }
    lappend text "" "IM3 of the model against the output level per tone." ""
    lappend text [corners::list_table {"Output per tone (mV)" "tt (model, dBc)" "ss_cold (model, dBc)" "ff_hot (model, dBc)"} $rows]

    set kind [transistor_netlist [file join $root im3.log]]
    set rows {}
    set sentences {}
    set checks {}
    foreach corner $corners {
        lassign [dict get $model $corner $im3_level] modelled low high
        set closed [closed_form_im3 [read_card [file join $root fit spec model $corner cutwater_fit.spice]] $low $high]
        set fit [corners::figures [file join $root fit spec model $corner command.log]]
        set section [corners::figures [file join $root im3 spec im3 $corner post.log]]
        foreach name {im3_dbc im3_summer_dbc} {
            if {![dict exists $section $name]} {
                error "sweeps: the im3 run at $corner printed no $name"
            }
        }
        set transistor [dict get $section im3_dbc]
        set biquad [dict get $fit im3_biquad_dbc]
        set summer [dict get $section im3_summer_dbc]
        set both [in_phase_dbc $summer $biquad]
        lappend rows [list $corner [format %.2f $modelled] [format %.2f $closed] [format %+.3f [expr {$modelled - $closed}]] \
            [format %.2f $biquad] [format %.2f $summer] [format %.2f $both] [im3_cell $transistor] \
            [format %+.2f [expr {$transistor - $modelled}]]]
        lappend checks [list [expr {-abs($modelled - $closed)}] $corner]
        set apart [expr {$transistor - $modelled}]
        lappend sentences [format "At %s the model gives %.1f dBc and the transistors %.1f dBc, %.1f dB %s.\
            The summer gives %.1f dBc at its own output and the biquad alone %.1f dBc, which add in phase to\
            %.1f dBc." $corner $modelled $transistor [expr {abs($apart)}] [expr {$apart < 0 ? "less" : "more"}] \
            $summer $biquad $both]
        puts [format "%s at 100 mV: model %.2f dBc, closed form %.2f dBc, transistor biquad %.2f dBc, summer %.2f dBc, section %.2f dBc" \
            $corner $modelled $closed $biquad $summer $transistor]
    }
    lappend text "" "The second table holds the model at 100 mV per tone against the transistors. The transistor\
        biquad is the fit's block run of the extracted biquad, and the summer and section come from the im3\
        bench on the $kind:" ""
    lappend text [run_item [dict get $records im3] $kind [join $corners {, }]]
    lassign [lowest $checks] largest where
    lappend text "" [join $sentences " "] "" "The model's simulated IM3 is within\
        [format %.3f [expr {-$largest}]] dB of the closed form at every corner (largest at $where)."
    lappend text "" [corners::list_table {Corner "Model (dBc)" "Closed form (dBc)" "Model - closed form (dB)"
        "Transistor biquad (dBc)" "Transistor summer (dBc)" "Both in phase (dBc)" "Transistor section (dBc)"
        "Section - model (dB)"} $rows]
    return [join $text \n]
}

# IM3 of the model against the output level, and the transistor section's at 100 mV per tone,
# for the plot.
proc ::sweeps::im3_csv {root} {
    variable corners
    variable levels
    variable im3_level
    set header "level_mv,[join [lmap corner $corners {string cat $corner _dbc}] ,]"
    set lines [list $header]
    foreach level $levels {
        set line [list [format %.0f [expr {1e3 * $level}]]]
        foreach corner $corners {
            set path [file join $root im3_model $corner [level_folder $level] im3.dat]
            lappend line [format %.3f [lindex [im3_figures $path $level [expr {$level == $im3_level}]] 0]]
        }
        lappend lines [join $line ,]
    }
    set section [list [format %.0f [expr {1e3 * $im3_level}]]]
    foreach corner $corners {
        set figures [corners::figures [file join $root im3 spec im3 $corner post.log]]
        if {![dict exists $figures im3_dbc]} {
            error "sweeps: the im3 run at $corner printed no im3_dbc"
        }
        lappend section [format %.3f [dict get $figures im3_dbc]]
    }
    return [list "[join $lines \n]\n" "$header\n[join $section ,]\n"]
}

proc ::sweeps::tables {root document csv_folder} {
    variable runs
    set records [dict create]
    foreach name $runs {
        dict set records $name [run_record $root $name]
    }
    set model [model_irr $root]
    check_zero $root $model
    set regions [dict create]
    dict set regions mixer_gain [sweep_table $root gain [gain_errors] $model $records]
    dict set regions mixer_phase [sweep_table $root phase [phase_errors] $model $records]
    dict set regions comparison [comparison_table $root $model $records]
    dict set regions im3 [im3_tables $root $records]

    set text [join [corners::read_lines $document] \n]
    dict for {name content} $regions {
        set text [replace_region $text $name $content]
    }
    lassign [im3_csv $root] im3_model im3_section
    set files [dict create \
        [file join $csv_folder mixer_gain.csv] [sweep_csv gain [gain_errors] gain_error_db $model] \
        [file join $csv_folder im3_model.csv] $im3_model [file join $csv_folder im3_section.csv] $im3_section \
        [file join $csv_folder mixer_phase.csv] [sweep_csv phase [phase_errors] phase_error_deg $model] \
        $document "$text\n"]

    # every file is written aside first, so that a failure leaves the old ones whole
    if {[catch {
        dict for {path content} $files {
            set channel [open $path.new w]
            puts -nonewline $channel $content
            close $channel
        }
    } message]} {
        foreach path [dict keys $files] {
            file delete -force $path.new
        }
        error "sweeps: $message"
    }
    dict for {path content} $files {
        file rename -force $path.new $path
        puts "wrote $path"
    }
}

proc ::sweeps::main {arguments} {
    set usage "usage: sweeps.tcl mixer FIT OUT | im3 FIT OUT | tables ROOT DOCUMENT CSV_FOLDER"
    set arguments [lassign $arguments command]
    switch -- $command {
        mixer - im3 { set count 2 }
        tables { set count 3 }
        default {
            puts stderr $usage
            return 2
        }
    }
    if {[llength $arguments] != $count} {
        puts stderr $usage
        return 2
    }
    if {[catch {$command {*}$arguments} message]} {
        puts stderr $message
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [::sweeps::main $argv]
}
