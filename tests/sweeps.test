package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts sweeps.tcl]
source [file join $root tests helpers.tcl]
configure {*}$argv

set cases [file join $root tests cases]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc fresh_directory {name} {
    set directory [file join [temporaryDirectory] $name]
    file delete -force $directory
    file mkdir $directory
    return $directory
}

# An irr.dat over the band with rejection dips of depth first at 3.5 MHz and second at 4.5 MHz.
proc two_dips {path first second} {
    set text " frequency wanted image\n"
    foreach f [band] {
        set rejection [expr {min($first + 40.0 * (($f - 3.5e6) / 1e6) ** 2, $second + 40.0 * (($f - 4.5e6) / 1e6) ** 2)}]
        append text [format " %.8e %.8e %.8e\n" $f 2.0 [expr {2.0 * pow(10.0, -$rejection / 20.0)}]]
    }
    return [write_file $path $text]
}

# An im3.dat of two 100 mV tones with products of the given amplitudes at 3.4 and 4.6 MHz.
proc two_tone_file {path low high} {
    set w [expr {2 * acos(-1)}]
    lassign [sampled "expr {0.1 * sin($w * 3.8e6 * \$t) + 0.1 * sin($w * 4.2e6 * \$t)
                            + $low * sin($w * 3.4e6 * \$t) + $high * sin($w * 4.6e6 * \$t)}" 1e-9 5e-6] times values
    set text " time vout\n"
    foreach t $times v $values {
        append text [format " %.8e %.8e\n" [expr {7e-6 + $t}] $v]
    }
    return [write_file $path $text]
}

# RUN RECORDS UNDER ROOT, every run exited with 0 unless named in failed
proc records {directory {failed {}}} {
    foreach name $sweeps::runs {
        write_file [file join $directory $name.command] "tclsh scripts/sweeps.tcl $name\n"
        write_file [file join $directory $name.date] "Tue Dec 22 04:25:11 UTC 2026\n"
        write_file [file join $directory $name.status] "[expr {$name in $failed ? 1 : 0}]\n"
        write_file [file join $directory $name.log] "\n"
    }
}

# CLOSED FORM

test closed_form-no-error {without error the image cancels and the rejection is infinite} -body {
    sweeps::closed_form_db 0.0 0.0
} -result inf

test closed_form-known {1 dB and 1 degree give 24.708 dB} -body {
    format %.3f [sweeps::closed_form_db 1.0 1.0]
} -result 24.708

test closed_form-gain {1 dB alone gives 24.806 dB, either sign} -body {
    list [format %.3f [sweeps::closed_form_db 1.0 0.0]] [format %.3f [sweeps::closed_form_db -1.0 0.0]]
} -result {24.806 24.806}

test closed_form-phase {5 degrees alone gives 27.198 dB, either sign} -body {
    list [format %.3f [sweeps::closed_form_db 0.0 5.0]] [format %.3f [sweeps::closed_form_db 0.0 -5.0]]
} -result {27.198 27.198}

test closed_form-garbled {an error that is not a number fails} -body {
    sweeps::closed_form_db 1.0x 0.0
} -returnCodes error -match glob -result {*not a number*}

# POINTS

test mixer_points {21 gain and 21 phase points, one decimal, no negative zero} -body {
    set points [sweeps::mixer_points]
    list [llength $points] [lindex $points 0] [lindex $points 10] [lindex $points 31] [lindex $points end] \
        [llength [lsearch -all [lmap point $points {lindex $point 0}] *-0.0]]
} -result {42 {gain_-1.0 -1.0 0.0} {gain_0.0 0.0 0.0} {phase_0.0 0.0 0.0} {phase_5.0 0.0 5.0} 0}

# WORST FIGURES

test worst_irr-deeper-first {the deeper dip is found when it comes first} -body {
    set path [two_dips [file join [temporaryDirectory] irr.dat] 24.0 26.0]
    lmap value [sweeps::worst_irr $path] {format %.4g $value}
} -cleanup {
    file delete $path
} -result {24 3.5e+06}

test worst_irr-deeper-second {the deeper dip is found when it comes second} -body {
    set path [two_dips [file join [temporaryDirectory] irr.dat] 26.0 24.0]
    lmap value [sweeps::worst_irr $path] {format %.4g $value}
} -cleanup {
    file delete $path
} -result {24 4.5e+06}

test worst_irr-short {a sweep without the 201 points of the band fails} -body {
    sweeps::worst_irr [file join $cases sweeps_short_irr.dat]
} -returnCodes error -match glob -result {*3 points, expected 201*}

test worst_irr-missing {a missing irr.dat fails} -body {
    sweeps::worst_irr [file join [temporaryDirectory] absent irr.dat]
} -returnCodes error -match glob -result {*no file*}

test lowest-both-orders {the lowest figure is picked whichever comes first} -body {
    list [sweeps::lowest {{24.1 tt} {23.5 ss_cold}}] [sweeps::lowest {{23.5 ss_cold} {24.1 tt}}]
} -result {{23.5 ss_cold} {23.5 ss_cold}}

test held_range-sides {the range around zero stops at the first point under the limit on each side} -body {
    list [sweeps::held_range {-1.0 -0.5 0.0 0.5 1.0} {24.0 24.5 28.0 26.0 25.1} 25] \
        [sweeps::held_range {-1.0 -0.5 0.0 0.5 1.0} {25.1 26.0 28.0 24.5 24.0} 25] \
        [sweeps::held_range {-1.0 -0.5 0.0 0.5 1.0} {25.0 26.0 28.0 26.0 25.0} 25]
} -result {{0.0 1.0} {-1.0 0.0} {-1.0 1.0}}

test held_range-zero-fails {nothing is held where zero error is already under the limit} -body {
    sweeps::held_range {-0.5 0.0 0.5} {26.0 24.9 26.0} 25
} -result {}

test held_range-no-zero {a sweep without zero error fails} -body {
    sweeps::held_range {-0.5 0.5} {26.0 26.0} 25
} -returnCodes error -match glob -result {*point at zero*}

test lowest-empty {nothing to pick from fails} -body {
    sweeps::lowest {}
} -returnCodes error -match glob -result {*no figure*}

# IM3

test im3_figures-high-worse {the worse product is taken when it is the upper one} -body {
    set path [two_tone_file [file join [temporaryDirectory] im3.dat] 1e-3 2e-3]
    lmap value [sweeps::im3_figures $path 0.1] {format %.3f $value}
} -cleanup {
    file delete $path
} -result {-33.979 0.100 0.100 1.000}

test im3_figures-low-worse {the worse product is taken when it is the lower one} -body {
    set path [two_tone_file [file join [temporaryDirectory] im3.dat] 2e-3 1e-3]
    format %.3f [lindex [sweeps::im3_figures $path 0.1] 0]
} -cleanup {
    file delete $path
} -result -33.979

test im3_figures-off-level {tones more than 0.1 dB from the level fail} -body {
    set path [two_tone_file [file join [temporaryDirectory] im3.dat] 1e-3 1e-3]
    sweeps::im3_figures $path 0.2
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*more than 0.1 dB off 200 mV*}

test im3_figures-off-level-kept {off the level, a point that need not reach it is kept and marked} -body {
    set path [two_tone_file [file join [temporaryDirectory] im3.dat] 1e-3 1e-3]
    lindex [sweeps::im3_figures $path 0.2 0] end
} -cleanup {
    file delete $path
} -result 0

test in_phase_dbc {two equal products add to 6.02 dB more} -body {
    list [format %.2f [sweeps::in_phase_dbc -57.0 -57.0]] [format %.2f [sweeps::in_phase_dbc -50.0 -70.0]]
} -result {-50.98 -49.17}

# CARD AND CLOSED-FORM IM3

test read_card-good {parameters of a card} -body {
    set card [sweeps::read_card [file join $cases sweeps_flat_card.spice]]
    list [dict size $card] [dict get $card gm_in] [dict get $card k3]
} -result {20 2.0 0.2}

test read_card-garbled {a bad number fails} -body {
    sweeps::read_card [file join $cases sweeps_garbled_card.spice]
} -returnCodes error -match glob -result {*g_damp has a bad number*}

test read_card-missing {a missing card fails} -body {
    sweeps::read_card [file join [temporaryDirectory] absent.spice]
} -returnCodes error -match glob -result {*no file*}

# With the loop open and the nodes resistive, 100 mV out at a gain of 2 puts 50 mV on the input
# cell, and IM3 is (3/4) k3 (50 mV)^2 = -68.519 dBc.
test closed_form_im3-flat {a resistive biquad gives the memoryless cubic's IM3} -body {
    format %.3f [sweeps::closed_form_im3 [sweeps::read_card [file join $cases sweeps_flat_card.spice]] 0.1 0.1]
} -result -68.519

# The same resistive biquad after a summer of gain 3 per pair with k3_summer = 20 and a linear
# biquad: 50 mV per tone at the summer output is 0.05 / (3 sqrt 2) on each pair, and IM3 is
# (3/4) 20 (11.785 mV)^2 = -53.625 dBc.
test closed_form_im3-summer {the summer's cubic carried through a flat biquad} -body {
    set card [sweeps::read_card [file join $cases sweeps_flat_card.spice]]
    dict set card k3 0.0
    dict set card k3_summer 20.0
    format %.3f [sweeps::closed_form_im3 $card 0.1 0.1]
} -result -53.625

# The same resistive biquad with linear transconductors and g3_out = 0.2 A/V^3 on node 1:
# 100 mV per tone across 1 S gives (3/4) 0.2 (0.1)^2 = -56.478 dBc.
test closed_form_im3-node {the cubic conductance of node 1 alone} -body {
    set card [sweeps::read_card [file join $cases sweeps_flat_card.spice]]
    dict set card k3 0.0
    dict set card g3_out 0.2
    format %.3f [sweeps::closed_form_im3 $card 0.1 0.1]
} -result -56.478

test closed_form_im3-incomplete {a card without k3 fails} -body {
    sweeps::closed_form_im3 [dict remove [sweeps::read_card [file join $cases sweeps_flat_card.spice]] k3] 0.1 0.1
} -returnCodes error -match glob -result {*no k3*}

# MODEL DECK

test model_deck-parameters {the model replaces the cells and the point's parameters come last} -setup {
    set directory [fresh_directory deck]
    write_file [file join $directory fit header.spice] "* tt\n"
    write_file [file join $directory fit cutwater_fit.spice] ".model cutwater_fit cutwater_image\n"
} -body {
    sweeps::model_deck benches/sweep_mixer.sp [file join $directory run.sp] [file join $directory fit] \
        {gain_error_db 1.0 phase_error_deg 0.0}
    set lines [split [string trim [read_file [file join $directory run.sp]]] \n]
    set own [lsearch -glob $lines {.param gain_error_db=0 *}]
    list [string range [lindex $lines 0] 0 11] [lindex $lines 2] [llength [lsearch -all -glob $lines {*cells/*}]] \
        [expr {$own > 0 && $own < [lsearch $lines {.param gain_error_db=1.0}]}] [lrange $lines end-2 end]
} -cleanup {
    file delete -force $directory
} -result {sweep_mixer: {ndut inp_i inn_i inp_q inn_q outp outn enable vdd vss cutwater_fit} 0 1 {{.param gain_error_db=1.0} {.param phase_error_deg=0.0} .end}}

test model_deck-no-card {a fit folder without its card fails} -setup {
    set directory [fresh_directory deck]
    write_file [file join $directory fit header.spice] "* tt\n"
} -body {
    sweeps::model_deck benches/sweep_mixer.sp [file join $directory run.sp] [file join $directory fit] {}
} -cleanup {
    file delete -force $directory
} -returnCodes error -match glob -result {*no cutwater_fit.spice*}

test log_fault {the first line that shows a failed run, and nothing for a clean log} -body {
    list [ngspice::fault "Circuit: sweep_im3\nError: no such vector nowhere\nNote: done"] \
        [ngspice::fault "Circuit: sweep_im3\nwarning: singular matrix:  check node x\n"] \
        [ngspice::fault "Circuit: sweep_im3\nNo. of Data Rows : 5001\nNote: Simulation executed from .control section"]
} -result {{Error: no such vector nowhere} {warning: singular matrix:  check node x} {}}

# RUN RECORDS

test run_record-good {command, date and status of a run} -setup {
    set directory [fresh_directory records]
    records $directory
} -body {
    dict get [sweeps::run_record $directory mixer_tt] command
} -cleanup {
    file delete -force $directory
} -result {tclsh scripts/sweeps.tcl mixer_tt}

test run_record-failed {a run that exited non-zero fails} -setup {
    set directory [fresh_directory records]
    records $directory mixer_tt
} -body {
    sweeps::run_record $directory mixer_tt
} -cleanup {
    file delete -force $directory
} -returnCodes error -match glob -result {*mixer_tt exited with 1*}

test run_record-no-date {a run without its date fails} -setup {
    set directory [fresh_directory records]
    records $directory
    file delete [file join $directory im3.date]
} -body {
    sweeps::run_record $directory im3
} -cleanup {
    file delete -force $directory
} -returnCodes error -match glob -result {*no file*im3.date*}

test transistor_netlist-extracted {the three extracted blocks} -body {
    sweeps::transistor_netlist [file join $cases sweeps_extracted.log]
} -result {three extracted blocks}

test transistor_netlist-schematic {a run of the schematic blocks fails} -body {
    sweeps::transistor_netlist [file join $cases sweeps_schematic.log]
} -returnCodes error -match glob -result {*ran 'schematic'*}

test transistor_netlist-core-only {a run with the biquad and bias as schematics fails} -body {
    sweeps::transistor_netlist [file join $cases sweeps_core_only.log]
} -returnCodes error -match glob -result {*ran 'extracted core with the schematic*'*}

# OUTPUT

test irr_cell-limit {figures under 25 dB are marked, 25 dB itself is not} -body {
    list [sweeps::irr_cell 24.994] [sweeps::irr_cell 25.0] [sweeps::irr_cell inf]
} -result {{24.99 (under 25)} 25.00 infinite}

test sweep_csv-format {header, points and inf for the closed form without error} -body {
    set model [dict create]
    foreach corner {tt ss_cold ff_hot} offset {0.0 0.5 -0.5} {
        foreach gain {-1.0 0.0 1.0} {
            dict set model $corner gain_$gain [expr {28.0 + $offset - abs($gain)}]
        }
    }
    split [string trim [sweeps::sweep_csv gain {-1.0 0.0 1.0} gain_error_db $model]] \n
} -result {gain_error_db,tt_db,ss_cold_db,ff_hot_db,closed_form_db -1.0,27.000,27.500,26.500,24.806 0.0,28.000,28.500,27.500,inf 1.0,27.000,27.500,26.500,24.806}

test replace_region-good {a region's text is replaced and the rest stays} -body {
    set text [sweeps::replace_region [read_file [file join $cases sweeps_document.rst]] mixer_gain "new gain table"]
    list [string match "*new gain table*" $text] [string match "*old gain table*" $text] \
        [string match "*Text above*Text below*" $text]
} -result {1 0 1}

test replace_region-missing {a region that the document lacks fails} -body {
    sweeps::replace_region [read_file [file join $cases sweeps_document.rst]] noise "table"
} -returnCodes error -match glob -result {*no region noise*}

# TABLES

test tables-failed-run {a failed run leaves the document and the CSV files as they were} -setup {
    set directory [fresh_directory tables]
    records [file join $directory runs] transistors_phase
    file copy [file join $cases sweeps_document.rst] [file join $directory sweeps.rst]
    write_file [file join $directory csv mixer_gain.csv] "old\n"
} -body {
    set code [catch {sweeps::tables [file join $directory runs] [file join $directory sweeps.rst] [file join $directory csv]} message]
    list $code [string match {*transistors_phase exited with 1*} $message] \
        [expr {[read_file [file join $directory sweeps.rst]] eq [read_file [file join $cases sweeps_document.rst]]}] \
        [read_file [file join $directory csv mixer_gain.csv]] [lsort [glob -nocomplain -directory $directory -tails * csv/*]]
} -cleanup {
    file delete -force $directory
} -result {1 1 1 {old
} {csv csv/mixer_gain.csv runs sweeps.rst}}

test tables-missing-run {runs that exited cleanly but left no data fail} -setup {
    set directory [fresh_directory tables]
    records [file join $directory runs]
    file copy [file join $cases sweeps_document.rst] [file join $directory sweeps.rst]
    file mkdir [file join $directory csv]
} -body {
    sweeps::tables [file join $directory runs] [file join $directory sweeps.rst] [file join $directory csv]
} -cleanup {
    file delete -force $directory
} -returnCodes error -match glob -result {*no file*irr.dat*}

cleanupTests
