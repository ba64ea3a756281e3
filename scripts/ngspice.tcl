# Running ngspice from a script, and the model standing in for the section's cell.

namespace eval ::ngspice {
    # lines of a log that show a failed run
    variable faults {{^\s*error} {simulation interrupted} {timestep too small} {singular matrix}
        {no such command} {no such vector}}
}

# The first line of an ngspice log that shows a failed run, or nothing.
proc ::ngspice::fault {text} {
    variable faults
    foreach pattern $faults {
        if {[regexp -nocase -line "^.*$pattern.*\$" $text line]} {
            return [string trim $line]
        }
    }
    return {}
}

# Lines of a deck under root, with the bench files that it includes read in place, the cells in
# dropped (* for every cell) left out and the other includes made absolute.
proc ::ngspice::expand {root path dropped} {
    set channel [open [file join $root $path] r]
    set lines [split [read $channel] \n]
    close $channel
    set body {}
    foreach line $lines {
        if {[regexp {^\.include\s+(\S+)} $line -> included]} {
            if {[string match cells/*.spice $included] && ($dropped eq "*"
                    || [file rootname [file tail $included]] in $dropped)} {
                continue
            }
            if {[string match benches/*.spice $included]} {
                lappend body {*}[expand $root $included $dropped]
                continue
            }
            set line ".include [file join $root $included]"
        }
        lappend body $line
    }
    return $body
}

# Start-up file of a run folder: one thread, and the compiled model loaded before the deck is
# read (osdi, because pre_osdi is a command of a deck's control block only).
proc ::ngspice::startup {folder osdi} {
    if {![file exists $osdi]} {
        error "no $osdi, run make model first"
    }
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nosdi $osdi"
    close $channel
}

# The section's cell as the model with the fitted card cutwater_fit. The model is of the 4 MHz
# channel alone, so wide goes nowhere.
proc ::ngspice::model_cell {} {
    return [list \
        ".subckt cutwater_image inp_i inn_i inp_q inn_q outp outn enable wide vdd vss" \
        "ndut inp_i inn_i inp_q inn_q outp outn enable vdd vss cutwater_fit" \
        ".ends cutwater_image"]
}
