package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts post.tcl]
source [file join $root tests helpers.tcl]
configure {*}$argv
testConstraint ngspice [expr {[auto_execok ngspice] ne {} && [info exists ::env(PDK_ROOT)]}]

proc run_post {bench directory} {
    set output {}
    set code [catch {
        set channel [open |[list [info nameofexecutable] [file join $::root scripts post.tcl] $bench $directory 2>@1] r]
        set output [read $channel]
        close $channel
    }]
    return [list $code [string trim $output]]
}

proc fresh_directory {name} {
    set directory [file join [temporaryDirectory] $name]
    file delete -force $directory
    file mkdir $directory
    return $directory
}

proc write_columns {path names args} {
    set channel [open $path w]
    puts $channel [join $names " "]
    foreach row [lindex $args 0] {
        puts $channel [join $row " "]
    }
    close $channel
}

# FAILING VALUES

test post-missing-directory {a bench with no data prints its failing value and exits non-zero} -body {
    run_post irr [file join [temporaryDirectory] nowhere]
} -match glob -result {1 {irr: cannot measure: *no file*irr_min_db = 0}}

test post-garbled {a garbled curve prints the failing value} -body {
    set directory [fresh_directory garbled]
    set rows {}
    foreach f [band] {
        lappend rows [list $f 1.0 [expr {$f == 4e6 ? "0.0x1" : 0.03}]]
    }
    write_columns [file join $directory irr.dat] {frequency wanted image} $rows
    run_post irr $directory
} -cleanup {
    file delete -force $directory
} -match glob -result {1 {irr: cannot measure: *bad number*irr_min_db = 0}}

test post-irr-missing-5MHz {a curve missing its 5 MHz point prints the failing value} -body {
    set directory [fresh_directory short]
    set rows {}
    foreach f [lrange [band] 0 end-1] {
        lappend rows [list $f 1.0 0.03]
    }
    write_columns [file join $directory irr.dat] {frequency wanted image} $rows
    run_post irr $directory
} -cleanup {
    file delete -force $directory
} -match glob -result {1 {*200 points*irr_min_db = 0}}

test post-irr-edge {rejection worst at 5 MHz is read at the edge} -body {
    set directory [fresh_directory edge]
    lassign [rejection_curve [band] 5e6 25.3] wanted image
    set rows {}
    foreach f [band] w $wanted i $image {
        lappend rows [list $f $w $i]
    }
    write_columns [file join $directory irr.dat] {frequency wanted image} $rows
    run_post irr $directory
} -cleanup {
    file delete -force $directory
} -result {0 {irr_min_db = 25.3
irr_min_mhz = 5}}

test post-unknown-bench {an unknown bench is refused} -body {
    run_post lvs [temporaryDirectory]
} -match glob -result {1 {post: unknown bench lvs*}}

# START-UP

proc startup_case {directory name final leftover} {
    set rows {}
    for {set i 0} {$i <= 400} {incr i} {
        set t [expr {$i * 1e-8}]
        set current [expr {$t < 1e-6 ? 0.0 : $final * (1 - exp(-($t - 1e-6) / 1e-7))}]
        set trigger [expr {$t < 1e-6 ? 0.0 : 1.8}]
        lappend rows [list $t $current $leftover $trigger]
    }
    write_columns [file join $directory startup_$name.dat] {time ibias isu trigger} $rows
}

proc startup_set {directory final leftover} {
    set rows {}
    for {set i 0} {$i <= 400} {incr i} {
        lappend rows [list [expr {$i * 1e-8}] 50e-6]
    }
    write_columns [file join $directory startup_ref.dat] {time ibias} $rows
    foreach name {enable ramp1 ramp20 glitch} {
        startup_case $directory $name $final $leftover
    }
}

test post-startup-good {settling to 5 percent of a first-order rise} -body {
    set directory [fresh_directory startup_good]
    startup_set $directory 50e-6 0.0
    lassign [run_post startup $directory] code output
    regexp {t_start_us = (\S+)} $output -> value
    list $code [format %.2f $value]
} -cleanup {
    file delete -force $directory
} -result {0 0.30}

test post-startup-left-on {a start-up device carrying 2 percent prints 1000} -body {
    set directory [fresh_directory startup_on]
    startup_set $directory 50e-6 1e-6
    lassign [run_post startup $directory] code output
    regexp {t_start_us = (\S+)} $output -> value
    list $code $value
} -cleanup {
    file delete -force $directory
} -result {0 1000}

test post-startup-high {a final current 10 percent above the reference prints 1000} -body {
    set directory [fresh_directory startup_high]
    startup_set $directory 55e-6 0.0
    lassign [run_post startup $directory] code output
    regexp {t_start_us = (\S+)} $output -> value
    list $code $value
} -cleanup {
    file delete -force $directory
} -result {0 1000}

# WAKE

proc wake_data {directory amplitude expected} {
    set rows {}
    set w [expr {2 * acos(-1) * 4e6}]
    for {set i 0} {$i <= 11000} {incr i} {
        set t [expr {$i * 1e-9}]
        set on [expr {$t < 1e-6 ? 0.0 : 1.0 - exp(-($t - 1e-6) / 1e-7)}]
        lappend rows [list $t [expr {$amplitude * $on * sin($w * $t)}] [expr {1.0 + 0.2 * $on}] [expr {$t < 1e-6 ? 0.0 : 1.8}]]
    }
    write_columns [file join $directory wake.dat] {time vout vcm enable} $rows
    write_columns [file join $directory wake_ac.dat] {frequency amplitude} [list [list 4e6 $expected]]
}

test post-wake-good {first-order envelope, 0.37 us through a one-period window} -body {
    set directory [fresh_directory wake_good]
    wake_data $directory 0.1 0.1
    lassign [run_post wake $directory] code output
    regexp {wake_us = (\S+)} $output -> value
    list $code [expr {$value > 0.33 && $value < 0.38}]
} -cleanup {
    file delete -force $directory
} -result {0 1}

test post-wake-dead {a settled amplitude far from the .ac value prints 1000} -body {
    set directory [fresh_directory wake_dead]
    wake_data $directory 0.001 0.1
    lassign [run_post wake $directory] code output
    regexp {wake_us = (\S+)} $output -> value
    list $code $value
} -cleanup {
    file delete -force $directory
} -result {0 1000}

# NOISE NORMALISATION ON THE PASSIVE NETWORK

test post-noise-passive {quadrature-referred noise is half the I-only-referred figure} -constraints ngspice -body {
    set directory [fresh_directory noise_passive]
    set channel [open [file join $::root tests cases noise_passive.sp] r]
    set deck [string map [list @PDK_ROOT@ $::env(PDK_ROOT) @ROOT@ $::root] [read $channel]]
    close $channel
    set channel [open [file join $directory deck.sp] w]
    puts $channel $deck
    close $channel
    exec sh -c "cd '$directory' && ngspice -b deck.sp > ngspice.log 2>&1"
    lassign [run_post noise $directory] code output
    regexp {vn_nv = (\S+)} $output -> quadrature
    regexp {gain_quadrature_db = (\S+)} $output -> gain_quadrature
    regexp {gain_i_only_db = (\S+)} $output -> gain_single
    regexp {onoise_nv = (\S+)} $output -> onoise
    set single [expr {$onoise / pow(10, $gain_single / 20.0)}]
    list $code [format %.2f [expr {$single / $quadrature}]] [expr {$quadrature > 15 && $quadrature < 30}]
} -cleanup {
    file delete -force $directory
} -result {0 2.00 1}

cleanupTests
