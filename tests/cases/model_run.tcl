# Copies what one corner of the model bench read into tests/cases/model_run, every transient
# thinned from 1 ns to 5 ns so that the folder stays small. The fit and the section figures
# work on whole periods, so the thinned files give them the same answers within 0.001 dB.
# Usage: tclsh tests/cases/model_run.tcl RUN, where RUN is a corner's folder of the model bench
# (build/.../spec/model/tt).

set target [file join [file dirname [file normalize [info script]]] model_run]
set run [lindex $argv 0]
if {[llength $argv] != 1 || ![file isdirectory $run]} {
    puts stderr "usage: tclsh tests/cases/model_run.tcl RUN"
    exit 2
}

set whole {core_op.dat core_image.dat core_wanted.dat core_i_only.dat core_q_only.dat core_output.dat
    biquad_op.dat biquad_load1.dat biquad_load2.dat model/irr.dat transistors/irr.dat}
set thinned {core_tones.dat biquad_tones.dat model/im3.dat transistors/im3.dat}

file mkdir [file join $target model] [file join $target transistors]
foreach name [concat $whole $thinned] {
    set channel [open [file join $run $name] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {$name in $thinned} {
        set kept [list [lindex $lines 0]]
        set index 0
        foreach line [lrange $lines 1 end] {
            if {$index % 5 == 0} {
                lappend kept $line
            }
            incr index
        }
        set lines $kept
    }
    set channel [open [file join $target $name] w]
    puts $channel [join $lines \n]
    close $channel
}
