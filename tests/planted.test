package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
configure {*}$argv

# Runs tests/model.test in a copy of what it reads, with one patch of tests/faults applied
# (or none), and returns the count and names of the cases that failed there.
proc failures_with {patch} {
    global root
    if {[file normalize [temporaryDirectory]] eq $root} {
        error "give -tmpdir or run tests/all.tcl, to keep test folders out of the project"
    }
    set copy [file join [temporaryDirectory] planted_[file rootname [file tail $patch]]]
    file delete -force $copy
    file mkdir [file join $copy tests cases] [file join $copy tmp]
    foreach path {scripts model benches tests/model.test tests/helpers.tcl tests/cases/model_run} {
        file copy [file join $root $path] [file join $copy $path]
    }
    if {$patch ne {}} {
        exec patch -p1 -s -d $copy < [file join $root tests faults $patch]
    }
    catch {exec [info nameofexecutable] [file join $copy tests model.test] -tmpdir [file join $copy tmp] 2>@1} output
    file delete -force $copy
    if {![regexp {Total\s+\d+\s+Passed\s+\d+\s+Skipped\s+\d+\s+Failed\s+(\d+)} $output -> count]} {
        error "model.test gave no summary on the copy with $patch:\n$output"
    }
    set names [lsort -unique [lmap {- name} [regexp -all -inline {==== (\S+) FAILED} $output] {set name}]]
    return [list $count $names]
}

test planted-none {the copy alone passes} -body {
    failures_with {}
} -result {0 {}}

test planted-itself {the model compared with itself fails the bench tests} -body {
    failures_with model_compared_with_itself.patch
} -result {2 {main-stored main-transistors-apart}}

test planted-summer-gain {k3_summer with the core gain multiplied in fails the fit tests} -body {
    failures_with summer_gain_multiplied.patch
} -result {2 {fit-stored-summer main-stored}}

test planted-c_input {the biquad's input capacitance taken away fails the fit tests} -body {
    failures_with c_input_sign.patch
} -result {1 fit-stored-c_sum}

cleanupTests
