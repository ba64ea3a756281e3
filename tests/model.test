package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model.tcl]
source [file join $here helpers.tcl]
configure {*}$argv

# DECKS

test netlist-cells {subcircuit names, lower case} -body {
    netlist_cells [makeFile ".subckt CORE a b\n.ends\n* .subckt none\n.subckt gm_cell x\n.ends\n" cells.spice]
} -cleanup {
    removeFile cells.spice
} -result {core gm_cell}

test prepare-drops {provided cells dropped, other includes made absolute, a parameter set} -body {
    set deck [file join [temporaryDirectory] deck.sp]
    set target [file join [temporaryDirectory] prepared.sp]
    set channel [open $deck w]
    puts $channel "title line\n.include cells/core.spice\n.include cells/biquad.spice\n.include benches/fixture.spice\n.param input_cm=1.4 load=1p"
    close $channel
    prepare $deck $target {{.include header.spice}} {core} {input_cm 1.25 cm 9}
    set channel [open $target r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [lindex $lines 0] [lindex $lines 1] [llength $lines] \
        [expr {[lindex $lines 2] eq ".include [file join $root cells biquad.spice]"}] \
        [expr {[lindex $lines 3] eq ".include [file join $root benches fixture.spice]"}] [lindex $lines 4]
} -cleanup {
    file delete [file join [temporaryDirectory] deck.sp] [file join [temporaryDirectory] prepared.sp]
} -result {{title line} {.include header.spice} 5 1 1 {.param input_cm=1.25 load=1p}}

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

test card-written {every parameter on its own continuation line} -body {
    set path [file join [temporaryDirectory] card.spice]
    write_card $path {r1 12000.0 k3 0.15}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text
} -cleanup {
    file delete [file join [temporaryDirectory] card.spice]
} -result ".model cutwater_fit cutwater_image\n+ r1=1.200000e+04\n+ k3=1.500000e-01\n"

cleanupTests
