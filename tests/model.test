package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model.tcl]
source [file join $here helpers.tcl]
configure {*}$argv

set cases [file join $here cases]
set stored [file join $cases model_run]
set va [file join $root model cutwater_image.va]

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# DECKS

test netlist-cells {subcircuit names, lower case} -body {
    netlist_cells [makeFile ".subckt CORE a b\n.ends\n* .subckt none\n.subckt gm_cell x\n.ends\n" cells.spice]
} -cleanup {
    removeFile cells.spice
} -result {core gm_cell}

test prepare-drops {provided cells dropped, bench files read in place, other includes made absolute, a parameter set} -body {
    set deck [file join [temporaryDirectory] deck.sp]
    set target [file join [temporaryDirectory] prepared.sp]
    set channel [open $deck w]
    puts $channel "title line\n.include cells/core.spice\n.include cells/biquad.spice\n.include benches/fixture.spice\n.param input_cm=1.4 load=1p"
    close $channel
    prepare $deck $target {{.include header.spice}} {core} {input_cm 1.25 cm 9}
    set channel [open $target r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [lindex $lines 0] [lindex $lines 1] \
        [expr {[lindex $lines 2] eq ".include [file join $root cells biquad.spice]"}] \
        [lsearch -all -inline -glob $lines .subckt*] [lsearch -glob $lines "*fixture*"] [lindex $lines end]
} -cleanup {
    file delete [file join [temporaryDirectory] deck.sp] [file join [temporaryDirectory] prepared.sp]
} -result {{title line} {.include header.spice} 1 {{.subckt mixer_source diff_i diff_q inp_i inn_i inp_q inn_q vss} {.subckt section diff_i diff_q enable_drive wide_drive outp outn vdd vss}} -1 {.param input_cm=1.25 load=1p}}

# SECTION FIGURES

proc write_section {name rejection} {
    lassign [rejection_curve [band] 4e6 $rejection] wanted image
    set text "frequency wanted image\n"
    foreach f [band] w $wanted i $image {
        append text "$f $w $i\n"
    }
    makeFile $text $name
}

test section-known {worst rejection and the gain at 4 MHz} -body {
    set ::env(SIGNOFF_DIR) [temporaryDirectory]
    write_section section.dat 28.6
    lassign [section_figures section.dat] irr gain curve
    list [format %.3f $irr] [format %.3f $gain] [llength $curve] [format %.3f [lindex $curve 0]] \
        [format %.3f [lindex $curve 100]] [format %.3f [lindex $curve end]]
} -cleanup {
    removeFile section.dat
} -result {28.600 6.021 201 38.600 28.600 38.600}

test section-garbled {a garbled line fails} -body {
    set ::env(SIGNOFF_DIR) [temporaryDirectory]
    makeFile "frequency wanted image\n3e6 1.0 0.1\n3.01e6 1.0 x\n" section.dat
    section_figures section.dat
} -cleanup {
    removeFile section.dat
} -returnCodes error -match glob -result {*bad number*}

test section-short-grid {a grid that is not 201 points from 3 to 5 MHz fails} -body {
    set ::env(SIGNOFF_DIR) [temporaryDirectory]
    makeFile "frequency wanted image\n3e6 1.0 0.1\n4e6 1.0 0.1\n5e6 1.0 0.1\n" section.dat
    section_figures section.dat
} -cleanup {
    removeFile section.dat
} -returnCodes error -match glob -result {*3 points, expected 201*}

test fit-missing-run {a block run that wrote nothing fails the fit} -body {
    set ::env(SIGNOFF_DIR) [file join [temporaryDirectory] empty]
    file mkdir $::env(SIGNOFF_DIR)
    fit_model
} -cleanup {
    file delete -force [file join [temporaryDirectory] empty]
} -returnCodes error -match glob -result {*no file*core_op.dat*}

test card-written-first {every parameter on its own continuation line} -body {
    set path [file join [temporaryDirectory] card.spice]
    write_card $path {r1 12000.0 k3 0.15}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text
} -cleanup {
    file delete [file join [temporaryDirectory] card.spice]
} -result ".model cutwater_fit cutwater_image\n+ r1=1.200000e+04\n+ k3=1.500000e-01\n"

# CARD AGAINST THE MODEL

test va-parameters-known {declarations of either type, comments left out} -body {
    set path [write_text [file join [temporaryDirectory] small.va] [join {
        "module small(a);"
        "    parameter real r1 = 1e3 from (0:inf);   // parameter real note"
        "    // parameter real old = 1;"
        "    /* parameter real older = 2;"
        "       parameter real oldest = 3; */"
        "    parameter integer steps = 4;"
        "    parameter  real  k3 = 0;"
        "endmodule"
    } \n]]
    va_parameters $path
} -cleanup {
    file delete [file join [temporaryDirectory] small.va]
} -result {r1 steps k3}

test va-parameters-model {the section's model declares its 26 parameters} -body {
    set names [va_parameters $va]
    list [llength $names] [lindex $names 0] [lindex $names end] [expr {"g3_out" in $names}] [expr {"g_cm" in $names}]
} -result {26 r1 enable_width 1 1}

test va-parameters-none {a file without parameters fails} -body {
    va_parameters [write_text [file join [temporaryDirectory] none.va] "module none(a);\nendmodule\n"]
} -cleanup {
    file delete [file join [temporaryDirectory] none.va]
} -returnCodes error -match glob -result {*declares no parameter*}

# A card with every parameter of the model at 1, less some and plus others.
proc full_card {path {without {}} {extra {}}} {
    global va
    set parameters [dict create]
    foreach name [va_parameters $va] {
        if {$name ni $without} {
            dict set parameters $name 1.0
        }
    }
    write_card $path [dict merge $parameters $extra]
    return $path
}

test check_card-complete {a card with every parameter passes} -body {
    check_card [full_card [file join [temporaryDirectory] card.spice]] $va
} -cleanup {
    file delete [file join [temporaryDirectory] card.spice]
} -result 26

test check_card-one-missing {a card with one parameter removed fails and names it} -body {
    check_card [full_card [file join [temporaryDirectory] card.spice] g_cm] $va
} -cleanup {
    file delete [file join [temporaryDirectory] card.spice]
} -returnCodes error -match glob -result {*has no g_cm, which cutwater_image.va declares}

test check_card-unknown {a parameter that the model does not declare fails} -body {
    check_card [full_card [file join [temporaryDirectory] card.spice] {} {k5 1.0}] $va
} -cleanup {
    file delete [file join [temporaryDirectory] card.spice]
} -returnCodes error -match glob -result {*gives k5, which*does not declare}

test check_card-twice {a parameter given twice fails} -body {
    set path [full_card [file join [temporaryDirectory] card.spice]]
    write_text $path "[read_text $path]+ k3=2.000000e-01\n"
    check_card $path $va
} -cleanup {
    file delete [file join [temporaryDirectory] card.spice]
} -returnCodes error -match glob -result {*gives k3 twice}

test check_card-garbled {a value that is not a number fails} -body {
    set path [full_card [file join [temporaryDirectory] card.spice]]
    write_text $path [string map {"+ k3=1.000000e+00" "+ k3=1.0e+0x"} [read_text $path]]
    check_card $path $va
} -cleanup {
    file delete [file join [temporaryDirectory] card.spice]
} -returnCodes error -match glob -result {*unparsed line '+ k3=1.0e+0x'}

test check_card-title {a card of another model fails} -body {
    set path [full_card [file join [temporaryDirectory] card.spice]]
    write_text $path [string map {"cutwater_fit cutwater_image" "cutwater_fit other"} [read_text $path]]
    check_card $path $va
} -cleanup {
    file delete [file join [temporaryDirectory] card.spice]
} -returnCodes error -match glob -result {*does not start with*}

# CURVES

test curve_delta-known {largest difference, both orders} -body {
    list [curve_delta {30.0 40.0 45.0} {31.0 38.0 45.5} 50.0] [curve_delta {31.0 38.0 45.5} {30.0 40.0 45.0} 50.0]
} -result {2.0 2.0}

test curve_delta-ceiling {points above the ceiling count as the ceiling} -body {
    list [curve_delta {74.2 30.0} {56.6 30.0} 50.0] [curve_delta {74.2 30.0} {56.6 30.0} 60.0] \
        [curve_delta {56.6 30.0} {45.0 30.0} 50.0]
} -result {0.0 3.3999999999999986 5.0}

test curve_delta-lengths {curves of different lengths fail} -body {
    curve_delta {30.0 40.0} {30.0} 50.0
} -returnCodes error -match glob -result {*2 and 1 points*}

# SECTION IM3

# Two tones and both third-order products, sampled at 5 ns from 1 to 6 us.
proc im3_file {name low high product_low product_high} {
    set w [expr {2.0 * acos(-1.0)}]
    set text "time vout\n"
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {1e-6 + $i * 5e-9}]
        set v [expr {$low * sin($w * 3.8e6 * $t) + $high * sin($w * 4.2e6 * $t + 0.4)
                     + $product_low * sin($w * 3.4e6 * $t + 1.1) + $product_high * sin($w * 4.6e6 * $t - 0.7)}]
        append text "$t $v\n"
    }
    makeFile $text $name
}

test section_im3-known {tones at 100 mV, the worse product in either place} -body {
    set ::env(SIGNOFF_DIR) [temporaryDirectory]
    im3_file im3.dat 0.1 0.1 1e-3 3e-4
    set first [section_im3 im3.dat]
    im3_file im3.dat 0.1 0.1 3e-4 1e-3
    list [format %.3f $first] [format %.3f [section_im3 im3.dat]]
} -cleanup {
    removeFile im3.dat
} -result {-40.000 -40.000}

# Tones of 90 mV: the products scale with both tones, so the figure at 100 mV is 1.830 dB
# above the measured -38.062 dBc.
test section_im3-referred {tones off 100 mV are referred to it} -body {
    set ::env(SIGNOFF_DIR) [temporaryDirectory]
    im3_file im3.dat 0.09 0.09 1.125e-3 2e-4
    format %.3f [section_im3 im3.dat]
} -cleanup {
    removeFile im3.dat
} -result -36.232

test section_im3-unequal {unequal tones in both orders, each product against its own tone} -body {
    set ::env(SIGNOFF_DIR) [temporaryDirectory]
    im3_file im3.dat 0.09 0.11 1e-3 1e-3
    set first [section_im3 im3.dat]
    im3_file im3.dat 0.11 0.09 1e-3 1e-3
    set expected [expr {20.0 * log10(1e-3 / 0.09) - 20.0 * log10(0.09 * 0.11 / 0.01)}]
    list [expr {abs($first - $expected) < 1e-3}] [expr {abs([section_im3 im3.dat] - $expected) < 1e-3}]
} -cleanup {
    removeFile im3.dat
} -result {1 1}

test section_im3-level {a tone more than 1 dB off 100 mV fails} -body {
    set ::env(SIGNOFF_DIR) [temporaryDirectory]
    im3_file im3.dat 0.1 0.08 1e-3 1e-3
    section_im3 im3.dat
} -cleanup {
    removeFile im3.dat
} -returnCodes error -match glob -result {*tone of 80.0 mV*}

test section_im3-short {a run that stops before 6 us fails} -body {
    set ::env(SIGNOFF_DIR) [temporaryDirectory]
    set lines [split [string trim [read_text [im3_file im3.dat 0.1 0.1 1e-3 1e-3]]] \n]
    makeFile [join [lrange $lines 0 800] \n] im3.dat
    section_im3 im3.dat
} -cleanup {
    removeFile im3.dat
} -returnCodes error -match glob -result {*do not cover*}

test section_im3-garbled {a garbled line fails} -body {
    set ::env(SIGNOFF_DIR) [temporaryDirectory]
    set text [read_text [im3_file im3.dat 0.1 0.1 1e-3 1e-3]]
    makeFile [regsub {\n(\S+) \S+\n} $text "\n\\1 0.0x1\n"] im3.dat
    section_im3 im3.dat
} -cleanup {
    removeFile im3.dat
} -returnCodes error -match glob -result {*bad number*}

# FIT OF STORED BLOCK RUNS
# tests/cases/model_run holds the files of one run of the block decks at tt. These tests check
# the fitted card against the block runs by routes that the fit does not take.

proc stored_fit {} {
    global stored
    set ::env(SIGNOFF_DIR) $stored
    return [fit_model]
}

test fit-stored-complete {the fitted card with the held parameters is the model's whole list} -body {
    lassign [stored_fit] parameters
    set path [file join [temporaryDirectory] card.spice]
    write_card $path [dict merge $parameters $held]
    set complete [check_card $path $va]
    write_card $path $parameters
    list $complete [catch {check_card $path $va} message] $message
} -cleanup {
    file delete [file join [temporaryDirectory] card.spice]
} -match glob -result {26 1 {*has no g_cm, enable_width, which*}}

# The summer's measured tones, taken back to each pair's input through the card's
# transconductances and loads, must give the measured core IM3 as (3/4) k3_summer a b.
test fit-stored-summer {k3_summer gives back the core run's IM3} -body {
    lassign [stored_fit] card
    set tones [measure::read_table [file join $stored core_tones.dat]]
    lassign [measure::im3 [measure::column $tones time] [measure::column $tones vsum] 3.8e6 4.2e6 7e-6 12e-6] \
        measured low high
    set a [expr {$low / [fit::magnitude [fit::steer $card 3.8e6 {1.0 0.0}]]}]
    set b [expr {$high / [fit::magnitude [fit::steer $card 4.2e6 {1.0 0.0}]]}]
    set closed [expr {20.0 * log10(0.75 * [dict get $card k3_summer] * $a * $b)}]
    list [format %.1f $measured] [expr {abs($closed - $measured) < 0.1}]
} -result {-55.8 1}

# The summer's own output capacitance from the 1 A test current, plus the biquad's input
# capacitance at 4 MHz, which is the sixteenth point of its grid.
test fit-stored-c_sum {c_sum holds the summer's output and the biquad's input} -body {
    lassign [stored_fit] card
    set output [measure::read_table [file join $stored core_output.dat]]
    set omega [expr {2.0 * acos(-1.0) * 4e6}]
    set z [list [lindex [measure::column $output out_re] 0] [lindex [measure::column $output out_im] 0]]
    set own [expr {2.0 * [lindex [fit::div {1.0 0.0} $z] 1] / $omega}]
    set load1 [measure::read_table [file join $stored biquad_load1.dat]]
    set input [expr {[lindex [measure::column $load1 input_im] 15] / $omega}]
    list [format %.0f [expr {1e15 * $own}]] [format %.0f [expr {1e15 * $input}]] \
        [expr {abs([dict get $card c_sum] - $own - $input) < 1e-3 * [dict get $card c_sum]}]
} -result {238 98 1}

# Each product of the biquad's block run against the card's closed form for the same output
# tones, the input tones found by dividing by the card's linear response.
test fit-stored-biquad {k3 and g3_out give back both products of the biquad run} -body {
    lassign [stored_fit] card
    set tones [measure::read_table [file join $stored biquad_tones.dat]]
    set times [measure::column $tones time]
    set output [measure::column $tones vout]
    set inputs {}
    foreach f {3.8e6 4.2e6} {
        set tone [fit::phasor $times $output $f 7e-6 12e-6]
        lappend inputs [fit::div $tone [lindex [fit::biquad_nodes $card 1e-12 $f {1.0 0.0}] 0]]
    }
    set result {}
    lassign $inputs low high
    foreach {f1 u1 f2 u2} [list 3.8e6 $low 4.2e6 $high 4.2e6 $high 3.8e6 $low] {
        set measured [expr {20.0 * log10([lindex [measure::tone $times $output [expr {2 * $f1 - $f2}] 7e-6 12e-6] 0]
                                         / [lindex [measure::tone $times $output $f1 7e-6 12e-6] 0])}]
        set closed [fit::ratio_db {*}[fit::biquad_product $card 1e-12 $f1 $u1 $f2 $u2]]
        lappend result [expr {abs($closed - $measured) < 0.3}]
    }
    set result
} -result {1 1}

# Rejection of the core run at 4 MHz, interpolated on its grid, against the card's polyphase.
test fit-stored-polyphase {the card's polyphase gives back the core's rejection at 4 MHz} -body {
    lassign [stored_fit] card
    set ratio {}
    foreach name {core_wanted.dat core_image.dat} {
        set t [measure::read_table [file join $stored $name]]
        lappend ratio [fit::magnitude [fit::interpolate [measure::column $t frequency] \
            [fit::complex_column $t out_re out_im] 4e6]]
    }
    set measured [expr {20.0 * log10([lindex $ratio 0] / [lindex $ratio 1])}]
    set closed [expr {20.0 * log10([fit::magnitude [fit::polyphase_output $card 4e6 wanted]]
                                    / [fit::magnitude [fit::polyphase_output $card 4e6 image]])}]
    list [format %.1f $measured] [expr {abs($closed - $measured) < 0.05}]
} -result {28.7 1}

# MAIN PROCEDURE ON STORED RUNS
# A script that runs the bench's main procedure in a copy of tests/cases/model_run, with
# ngspice replaced by a log line, so that every file the bench reads is the stored one.

# Deletes before it copies, so it refuses to work in the project itself. before runs here once
# the copy is made, with directory set, and extra goes into the script ahead of main.
proc stored_main {name extra {before {}}} {
    global root stored
    if {[file normalize [temporaryDirectory]] eq $root} {
        error "give -tmpdir or run tests/all.tcl, to keep test folders out of the project"
    }
    set directory [file join [temporaryDirectory] $name]
    file delete -force $directory
    file copy $stored $directory
    write_text [file join $directory header.spice] "* corner tt\n"
    write_text [file join $directory cells.spice] \
        [join [lmap cell {core gm_cell cmfb bias} {format ".subckt %s a b\n.ends" $cell}] \n]
    eval $before
    set driver [write_text [file join [temporaryDirectory] $name.tcl] [join [list \
        "source [list [file join $root scripts model.tcl]]" \
        "proc run_ngspice {deck log} {" \
        "    set channel \[open \$log w\]; puts \$channel {stored run}; close \$channel" \
        "}" \
        "proc ngspice::startup {folder osdi} {" \
        "    set channel \[open \[file join \$folder .spiceinit\] w\]; puts \$channel {set num_threads=1}; close \$channel" \
        "}" \
        $extra \
        "main"] \n]]
    set ::env(SIGNOFF_DIR) $directory
    set ::env(SIGNOFF_HEADER) [file join $directory header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $directory cells.spice]
    set status [catch {exec [info nameofexecutable] $driver 2>@1} output]
    set figures [dict create]
    foreach {- figure value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $figure $value
    }
    return [list $status $output $figures $directory]
}

proc remove_main {name} {
    file delete -force [file join [temporaryDirectory] $name] [file join [temporaryDirectory] $name.tcl]
}

# Worst rejection of an irr.dat, and the rejection curve, read here without the bench's code.
proc rejection_curve_of {path} {
    set curve {}
    foreach line [lrange [split [string trim [read_text $path]] \n] 1 end] {
        lassign $line f wanted image
        lappend curve [expr {20.0 * log10($wanted / $image)}]
    }
    return $curve
}

proc card_of {path} {
    set card [dict create]
    foreach {- name value} [regexp -all -inline -line {^\+ (\w+)=(\S+)$} [read_text $path]] {
        dict set card $name $value
    }
    return $card
}

# The im3 bench gave -52.904 dBc on the same circuits at tt (signoff sim signoff/cutwater_image.toml
# im3 --corner tt --samples 0, at the commit named in tests/cases/model_run/README).
test main-stored {figures of the stored runs, the transistors read from their own folder} -body {
    lassign [stored_main main_stored {}] status output figures directory
    set model [rejection_curve_of [file join $directory model irr.dat]]
    set transistors [rejection_curve_of [file join $directory transistors irr.dat]]
    set closed [fit::section_im3 [card_of [file join $directory cutwater_fit.spice]] 1e-12 3.8e6 4.2e6 0.1 0.1]
    list $status \
        [expr {abs([dict get $figures irr_model_db] - [tcl::mathfunc::min {*}$model]) < 1e-4}] \
        [expr {abs([dict get $figures irr_transistor_db] - [tcl::mathfunc::min {*}$transistors]) < 1e-4}] \
        [expr {[dict get $figures irr_delta_db] > 1e-3}] \
        [expr {abs([dict get $figures im3_transistor_dbc] + 52.904) < 0.05}] \
        [expr {abs([dict get $figures im3_model_dbc] - $closed) < 0.1}] \
        [expr {abs([dict get $figures im3_delta_db] - abs([dict get $figures im3_model_dbc] - [dict get $figures im3_transistor_dbc])) < 1e-4}] \
        [dict size $figures]
} -cleanup {
    remove_main main_stored
} -result {0 1 1 1 1 1 1 22}

# The transistors' image doubled at every point: 6.021 dB less rejection everywhere, so the
# worst point and the whole curve now differ from the model's by about that much.
test main-transistors-apart {a transistor curve 6 dB under the model's is seen as such} -body {
    lassign [stored_main main_apart {} {
        set path [file join $directory transistors irr.dat]
        set lines [split [string trim [read_text $path]] \n]
        set doubled [list [lindex $lines 0]]
        foreach line [lrange $lines 1 end] {
            lassign $line f wanted image
            lappend doubled "$f $wanted [expr {2.0 * $image}]"
        }
        write_text $path [join $doubled \n]\n
    }] status output figures directory
    list $status [expr {abs([dict get $figures irr_delta_db] - 6.021) < 0.03}] \
        [expr {abs([dict get $figures irr_curve_delta_db] - 6.021) < 0.03}] \
        [expr {[dict get $figures irr_transistor_db] < [dict get $figures irr_model_db] - 6.0}]
} -cleanup {
    remove_main main_apart
} -result {0 1 1 1}

# The model's two-tone run scaled to 70 mV per tone, as a section that compresses far short of
# 100 mV would give it.
test main-im3-level {tones far from 100 mV print a failing IM3 difference and leave the rest} -body {
    lassign [stored_main main_level {} {
        set path [file join $directory model im3.dat]
        set lines [split [string trim [read_text $path]] \n]
        set scaled [list [lindex $lines 0]]
        foreach line [lrange $lines 1 end] {
            lassign $line t v
            lappend scaled "$t [expr {0.7 * $v}]"
        }
        write_text $path [join $scaled \n]\n
    }] status output figures
    list $status [dict get $figures im3_delta_db] [dict exists $figures im3_model_dbc] \
        [dict exists $figures gain_model_db] [regexp {IM3 not compared: .*im3.dat has a tone of 69\.\d mV} $output]
} -cleanup {
    remove_main main_level
} -result {0 100 0 1 1}

test main-held-missing {a held parameter left out of the card stops the bench} -body {
    lassign [stored_main main_held {set held {g_cm 1e-3}}] status output
    list $status [string match "*has no enable_width*" $output] [regexp -line {^irr_model_db} $output]
} -cleanup {
    remove_main main_held
} -result {1 1 0}

test main-no-output {a section run that wrote nothing stops the bench} -body {
    lassign [stored_main main_no_output {} {file delete [file join $directory transistors im3.dat]}] status output
    list $status [string match "*model_im3.sp wrote no im3.dat*" $output]
} -cleanup {
    remove_main main_no_output
} -result {1 1}

test main-fault-in-log {an error in an ngspice log stops the bench} -body {
    lassign [stored_main main_fault {proc run_ngspice {deck log} {
        set channel [open $log w]; puts $channel "Error: no such vector vout"; close $channel
    }}] status output
    list $status [string match "*core.sp: 'Error: no such vector vout'*" $output]
} -cleanup {
    remove_main main_fault
} -result {1 1}

cleanupTests
