set here [file dirname [file normalize [info script]]]
source [file join $here .. measure.tcl]
source [file join $here .. corners.tcl]

namespace eval ::prepare {
    variable mixer_headers {
        gain  {gain_error_db tt_db ss_cold_db ff_hot_db closed_form_db}
        phase {phase_error_deg tt_db ss_cold_db ff_hot_db closed_form_db}
        im3   {level_mv tt_dbc ss_cold_dbc ff_hot_dbc}
        points {level_mv tt_dbc ss_cold_dbc ff_hot_dbc}
    }
    # least number of points in each kind of sweep
    variable least_points {gain 2 phase 2 im3 2 points 1}
}

# BENCH RUNS

# The netlist of a signoff sim run, from the log beside its out folder. The captions say the
# core is extracted, so a run that simulated the core's schematic fails here.
proc ::prepare::netlist {run} {
    set netlist [corners::netlist_of $run.log]
    if {![string match "extracted core*" $netlist] && $netlist ne "extracted layout"} {
        error "prepare: $run ran on the $netlist, not on the extracted core"
    }
    return $netlist
}

proc ::prepare::bench_table {run bench corner file} {
    return [measure::read_table [file join $run spec $bench $corner $file]]
}

# Blocks of "x y..." lines, one a corner, separated by two blank lines for gnuplot's index.
proc ::prepare::blocks {header corners columns_of} {
    set lines [list "# $header"]
    foreach corner $corners {
        lappend lines "# $corner"
        foreach row [{*}$columns_of $corner] {
            lappend lines [join [lmap value $row {format %.6g $value}] " "]
        }
        lappend lines "" ""
    }
    return [join $lines \n]
}

proc ::prepare::rows {args} {
    set result [lrepeat [llength [lindex $args 0]] {}]
    foreach column $args {
        set index 0
        foreach value $column {
            lset result $index end+1 $value
            incr index
        }
    }
    return $result
}

proc ::prepare::irr_rows {run bench corner} {
    lassign [corners::rejection_curve [file join $run spec $bench $corner irr.dat]] frequencies rejection
    return [rows [lmap f $frequencies {expr {$f / 1e6}}] $rejection]
}

proc ::prepare::gain_rows {run bench file corner} {
    set table [bench_table $run $bench $corner $file]
    set gain [lmap value [measure::column $table gain] {
        if {$value <= 0} {
            error "prepare: $run at $corner has a gain that is not positive"
        }
        measure::db $value
    }]
    return [rows [lmap f [measure::column $table frequency] {expr {$f / 1e6}}] $gain]
}

proc ::prepare::wake_rows {run corner} {
    set table [bench_table $run wake $corner wake.dat]
    return [rows [lmap t [measure::column $table time] {expr {$t * 1e6}}] \
                [lmap v [measure::column $table vout] {expr {$v * 1e3}}] \
                [measure::column $table vcm] [measure::column $table enable]]
}

# MIXER SWEEPS

# A sweep CSV of the model, checked against its header and written as columns for gnuplot.
proc ::prepare::mixer {kind path} {
    variable mixer_headers
    variable least_points
    if {![file exists $path]} {
        error "prepare: $path is missing. The plot needs the model sweeps (make sweeps)."
    }
    set lines [corners::read_lines $path]
    set header [dict get $mixer_headers $kind]
    if {[lindex $lines 0] ne [join $header ,]} {
        error "prepare: $path does not start with the header [join $header ,]"
    }
    set result [list "# [join $header { }]"]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "prepare: $path line $number has [llength $fields] fields, expected [llength $header]"
        }
        # The closed form is unbounded at zero error, which gnuplot takes as a gap.
        set values [lmap field [lrange $fields 0 end-1] {corners::number [string trim $field] "$path line $number"}]
        set closed [string trim [lindex $fields end]]
        if {$closed eq "inf"} {
            lappend values NaN
        } else {
            lappend values [corners::number $closed "$path line $number"]
        }
        lappend result [join $values " "]
    }
    if {[llength $result] < [dict get $least_points $kind] + 1} {
        error "prepare: $path holds fewer than [dict get $least_points $kind] points"
    }
    return [join $result \n]
}

proc ::prepare::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc ::prepare::main {arguments} {
    set usage "usage: prepare.tcl irr|irr_wide RUN OUT CORNER... | gain RUN BENCH FILE OUT CORNER... | wake RUN OUT CORNER...\
               | mixer gain|phase|im3|points CSV OUT"
    set counts {irr 3 irr_wide 3 gain 5 wake 3 mixer 3}
    set arguments [lassign $arguments command]
    if {![dict exists $counts $command] || [llength $arguments] < [dict get $counts $command]
            || ($command eq "mixer" && [llength $arguments] != 3)} {
        puts stderr $usage
        return 2
    }
    if {[catch {
        switch -- $command {
            irr - irr_wide {
                set corners [lassign $arguments run out]
                set text [blocks "frequency_mhz rejection_db, [netlist $run]" $corners [list irr_rows $run $command]]
            }
            gain {
                set corners [lassign $arguments run bench file out]
                set text [blocks "frequency_mhz gain_db, [netlist $run]" $corners [list gain_rows $run $bench $file]]
            }
            wake {
                set corners [lassign $arguments run out]
                set text [blocks "time_us vout_mv vcm_v enable_v, [netlist $run]" $corners [list wake_rows $run]]
            }
            mixer {
                lassign $arguments kind csv out
                if {![dict exists $::prepare::mixer_headers $kind]} {
                    error $usage
                }
                set text [mixer $kind $csv]
            }
        }
    } message]} {
        puts stderr $message
        return 1
    }
    write $out $text
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [::prepare::main $argv]
}
