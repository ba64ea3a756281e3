# Fits the Verilog-A model to block runs of the core and the biquad at one corner, then compares
# the model's section with the transistors' on image rejection, gain and IM3.
# Runs as signoff's command bench: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST name its folder,
# the corner's models and the cells (the core extracted).

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts fit.tcl]
source [file join $root scripts ngspice.tcl]

# HELD PARAMETERS
# Written into every card at these values, never fitted. g_cm only holds the model's common
# mode, which no figure of the model reads, and the transistors' common-mode loops have rows of
# their own. enable_width shapes an enable edge that the model does not follow (no start-up or
# wake), so the transistors give nothing to fit it to.
set held {g_cm 1e-3 enable_width 0.02}

# Both rejection curves are clipped here before they are compared. Above 50 dB the mixer would
# need better than 0.36 degrees and 0.055 dB of I/Q matching for the polyphase to show at all.
set ceiling_db 50.0

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

# DECKS
# A committed deck loses its title and the cells that the run provides; its other includes
# become absolute, because ngspice runs in the run folder.
proc netlist_cells {path} {
    set channel [open $path r]
    set cells [regexp -all -inline -line {^\.subckt\s+(\S+)} [read $channel]]
    close $channel
    set names {}
    foreach {- name} $cells {
        lappend names [string tolower $name]
    }
    return $names
}

proc prepare {deck target prologue dropped {parameters {}}} {
    set lines [ngspice::expand $::root $deck $dropped]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[string match .param* $line]} {
            dict for {name value} $parameters {
                regsub "(\\m$name\\s*=\\s*)\\S+" $line "\\1$value" line
            }
        }
        lappend body $line
    }
    set channel [open $target w]
    puts $channel [lindex $lines 0]
    puts $channel [join $prologue \n]
    puts $channel [join $body \n]
    close $channel
}

proc run_ngspice {deck log} {
    exec ngspice -b $deck > $log 2>@1
}

proc simulate {deck outputs} {
    set log [file rootname $deck].log
    set status [catch {run_ngspice $deck $log} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        fail "ngspice stopped on [file tail $deck] ($message), see $log"
    }
    set fault [ngspice::fault $text]
    if {$fault ne {}} {
        fail "[file tail $deck]: '$fault', see $log"
    }
    foreach name $outputs {
        if {![file exists $name] || [file size $name] == 0} {
            fail "[file tail $deck] wrote no $name, see $log"
        }
    }
}

# BLOCK DATA
proc table {name} {
    return [measure::read_table [file join $::env(SIGNOFF_DIR) $name]]
}

proc only_value {table name} {
    set values [measure::column $table $name]
    if {[llength $values] != 1} {
        error "model: expected one value of $name, found [llength $values]"
    }
    return [lindex $values 0]
}

proc core_sequence {name} {
    set t [table $name]
    return [dict create frequency [measure::column $t frequency] \
        output [fit::complex_column $t out_re out_im] \
        admittance [fit::complex_column $t pin_re pin_im]]
}

proc biquad_run {name load} {
    set t [table $name]
    return [dict create load $load frequency [measure::column $t frequency] \
        output [fit::complex_column $t out_re out_im] \
        internal [fit::complex_column $t mid_re mid_im]]
}

# Every parameter of the model card, from the core and biquad runs.
proc fit_model {} {
    set op [table core_op.dat]
    set vdd [only_value $op vdd_level]
    set wanted [core_sequence core_wanted.dat]
    set polyphase [fit::polyphase [core_sequence core_image.dat] $wanted 3e6 5e6]

    set gain_i [lindex [fit::complex_column [table core_i_only.dat] out_re out_im] 0 0]
    set gain_q [lindex [fit::complex_column [table core_q_only.dat] out_re out_im] 0 0]
    set output [table core_output.dat]
    set summer [fit::summer $gain_i $gain_q [lindex [fit::complex_column $output out_re out_im] 0] \
        [only_value $output frequency] $vdd [only_value $op sum_cm]]

    # Tone amplitudes at the pairs' inputs, through the fitted polyphase and the measured core gain.
    set tones [table core_tones.dat]
    lassign [measure::im3 [measure::column $tones time] [measure::column $tones vsum] 3.8e6 4.2e6 7e-6 12e-6] \
        im3_summer summer_low summer_high
    set pair {}
    foreach f {3.8e6 4.2e6} tone [list $summer_low $summer_high] {
        set core_gain [fit::magnitude [fit::interpolate [dict get $wanted frequency] [dict get $wanted output] $f]]
        lappend pair [expr {$tone * [fit::magnitude [fit::polyphase_output $polyphase $f wanted]] / $core_gain}]
    }
    dict set summer k3_summer [fit::summer_third_order $im3_summer {*}$pair]

    set load1 [table biquad_load1.dat]
    set biquad [fit::biquad [list [biquad_run biquad_load1.dat 1e-12] [biquad_run biquad_load2.dat 2e-12]]]
    set input [fit::interpolate [measure::column $load1 frequency] \
        [fit::complex_column $load1 input_re input_im] 4e6]
    set c_input [expr {[lindex $input 1] / (2.0 * $fit::pi * 4e6)}]
    dict set summer c_sum [expr {[dict get $summer c_sum] + $c_input}]

    set tones [table biquad_tones.dat]
    set times [measure::column $tones time]
    set waveform [measure::column $tones vout]
    set im3 [lindex [measure::im3 $times $waveform 3.8e6 4.2e6 7e-6 12e-6] 0]
    set biquad [dict merge $biquad [fit::biquad_third_order $biquad 1e-12 3.8e6 4.2e6 $times $waveform 7e-6 12e-6]]

    set out_cm [only_value [table biquad_op.dat] out_cm]
    dict set biquad out_drop [expr {$vdd - $out_cm}]

    set shape [fit::band_pass [measure::column $load1 frequency] [fit::complex_column $load1 out_re out_im]]
    set figures [dict create zero_low_mhz [expr {1e-6 * [dict get $polyphase zero_low]}] \
        zero_high_mhz [expr {1e-6 * [dict get $polyphase zero_high]}] \
        summer_gain_i $gain_i summer_gain_q $gain_q \
        centre_mhz [expr {1e-6 * [dict get $shape centre]}] q [dict get $shape q] \
        peak_gain_db [dict get $shape peak_db] im3_biquad_dbc $im3 k3 [dict get $biquad k3] \
        g3_out [dict get $biquad g3_out] \
        im3_summer_dbc $im3_summer k3_summer [dict get $summer k3_summer]]
    set parameters [dict merge [dict remove $polyphase zero_low zero_high] $summer $biquad]
    return [list $parameters $figures]
}

proc write_card {path parameters} {
    set channel [open $path w]
    puts $channel ".model cutwater_fit cutwater_image"
    dict for {name value} $parameters {
        puts $channel [format "+ %s=%.6e" $name $value]
    }
    close $channel
}

# CARD AGAINST THE MODEL
# Names of the parameters that a Verilog-A file declares.
proc va_parameters {path} {
    if {![file readable $path]} {
        error "model: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all -line {//.*$} $text {} text
    set names {}
    foreach {- name} [regexp -all -inline {\mparameter\s+(?:real|integer)\s+(\w+)} $text] {
        lappend names $name
    }
    if {[llength $names] == 0} {
        error "model: $path declares no parameter"
    }
    return $names
}

# A written card must give every parameter of the model and nothing else, because the
# simulator would take a missing one from the Verilog-A default without a word.
proc check_card {card va} {
    if {![file readable $card]} {
        error "model: no file $card"
    }
    set channel [open $card r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne ".model cutwater_fit cutwater_image"} {
        error "model: $card does not start with .model cutwater_fit cutwater_image"
    }
    set given {}
    foreach line [lrange $lines 1 end] {
        if {![regexp {^\+ (\w+)=(\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "model: $card has an unparsed line '$line'"
        }
        if {$name in $given} {
            error "model: $card gives $name twice"
        }
        lappend given $name
    }
    set declared [va_parameters $va]
    set missing [lmap name $declared {expr {$name in $given ? [continue] : $name}}]
    set unknown [lmap name $given {expr {$name in $declared ? [continue] : $name}}]
    if {[llength $missing]} {
        error "model: $card has no [join $missing {, }], which [file tail $va] declares"
    }
    if {[llength $unknown]} {
        error "model: $card gives [join $unknown {, }], which [file tail $va] does not declare"
    }
    return [llength $given]
}

# SECTION FIGURES
# Worst rejection, gain at 4 MHz and the rejection at every point of the irr deck's grid.
proc section_figures {name} {
    set t [table $name]
    set frequencies [measure::column $t frequency]
    measure::check_grid $frequencies 3e6 5e6 201
    set wanted [measure::column $t wanted]
    set image [measure::column $t image]
    set irr [lindex [measure::rejection_min $frequencies $wanted $image] 0]
    set gain [measure::db [measure::value_at $frequencies $wanted 4e6]]
    set curve [lmap w $wanted i $image {measure::db [expr {abs($w) / abs($i)}]}]
    return [list $irr $gain $curve]
}

# Largest difference between two rejection curves on the same grid, both clipped at a
# ceiling. The depth of a null inside the band rests on the resistor bodies and on where the
# grid falls, and says nothing about the model.
proc curve_delta {first second ceiling} {
    if {[llength $first] != [llength $second] || [llength $first] == 0} {
        error "model: the rejection curves hold [llength $first] and [llength $second] points"
    }
    set worst 0.0
    foreach a $first b $second {
        set worst [expr {max($worst, abs(min($a, $ceiling) - min($b, $ceiling)))}]
    }
    return $worst
}

# IM3 of the short two-tone run, the worse product against its nearer tone, referred to 100 mV
# per tone. Both products grow as the product of the tones, so the figure is moved by the
# tones' distance from 100 mV. Tones more than 1 dB away mean the level was not set and fail.
proc section_im3 {name} {
    set t [table $name]
    lassign [measure::im3 [measure::column $t time] [measure::column $t vout] 3.8e6 4.2e6 1e-6 6e-6] \
        im3 low high
    foreach tone [list $low $high] {
        if {abs([measure::db [expr {$tone / 0.1}]]) > 1.0} {
            error "model: $name has a tone of [format %.1f [expr {1e3 * $tone}]] mV, more than 1 dB off 100 mV"
        }
    }
    return [expr {$im3 - [measure::db [expr {$low * $high / 0.01}]]}]
}

# RUNS
# The same deck on the model and on the transistors, each in its own folder.
proc run_section {deck wrapper transistors cells outputs} {
    set name [file rootname [file tail $deck]]
    foreach {folder prologue dropped} [list model $wrapper \
            {core polyphase summer biquad biquad_loop cutwater_image gm_cell cmfb bias bias_core} transistors $transistors $cells] {
        file mkdir $folder
        prepare $deck [file join $folder $name.sp] $prologue $dropped
        file copy -force .spiceinit [file join $folder .spiceinit]
        cd $folder
        simulate $name.sp $outputs
        cd ..
    }
}

# Returns the printed figures as a dict, so that a test can read them.
proc main {} {
    set directory [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    if {[catch {ngspice::startup $directory [file join $::root build cutwater_image.osdi]} message]} {
        fail $message
    }
    cd $directory

    set cells [netlist_cells $netlist]
    set transistors [list ".include $header" ".include $netlist"]
    prepare benches/model_core.sp core.sp $transistors $cells
    simulate core.sp {core_op.dat core_image.dat core_wanted.dat core_i_only.dat core_q_only.dat core_output.dat
        core_tones.dat}
    # The biquad is driven at the common mode that the summer gives it.
    set summer_cm [only_value [table core_op.dat] sum_cm]
    prepare benches/model_biquad.sp biquad.sp $transistors $cells [list input_cm $summer_cm]
    simulate biquad.sp {biquad_op.dat biquad_load1.dat biquad_load2.dat biquad_tones.dat}

    if {[catch {fit_model} result]} {
        fail "fitting: $result"
    }
    lassign $result parameters figures
    write_card cutwater_fit.spice [dict merge $parameters $::held]
    if {[catch {check_card cutwater_fit.spice [file join $::root model cutwater_image.va]} message]} {
        fail $message
    }

    # The model stands in for the section's cell, and the same decks run on both.
    set wrapper [concat [ngspice::model_cell] \
        [list ".include $header" ".include [file join $directory cutwater_fit.spice]"]]
    run_section benches/irr.sp $wrapper $transistors $cells irr.dat
    run_section benches/model_im3.sp $wrapper $transistors $cells im3.dat

    if {[catch {
        lassign [section_figures model/irr.dat] irr_model gain_model curve_model
        lassign [section_figures transistors/irr.dat] irr_transistor gain_transistor curve_transistor
        set curve [curve_delta $curve_model $curve_transistor $::ceiling_db]
    } message]} {
        fail "section figures: $message"
    }
    dict for {name value} [dict create irr_model_db $irr_model irr_transistor_db $irr_transistor \
            irr_delta_db [expr {abs($irr_model - $irr_transistor)}] irr_curve_delta_db $curve \
            gain_model_db $gain_model gain_transistor_db $gain_transistor \
            gain_delta_db [expr {abs($gain_model - $gain_transistor)}]] {
        dict set figures $name $value
    }

    # A section that compresses too far to reach 100 mV per tone gives no IM3 to compare. The
    # bench then prints a difference of 100 dB, which fails its row, and goes on, so that a
    # fault in the gain still reaches the gain rows instead of stopping the bench.
    if {[catch {
        set im3_model [section_im3 model/im3.dat]
        set im3_transistor [section_im3 transistors/im3.dat]
    } message]} {
        puts stderr "model: IM3 not compared: $message"
        dict set figures im3_delta_db 100.0
    } else {
        dict set figures im3_model_dbc $im3_model
        dict set figures im3_transistor_dbc $im3_transistor
        dict set figures im3_delta_db [expr {abs($im3_model - $im3_transistor)}]
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
    return $figures
}


# The tests source this file for its procedures.
if {[file normalize $argv0] eq [file normalize [info script]]} {
    main
}
