# Runs every tests/*.test file in its own tclsh and judges the failures against tests/misses.
# A case listed there is still run and reported, but does not fail the suite.

set here [file dirname [file normalize [info script]]]
set temporary [file join [pwd] build tests]
file mkdir $temporary

set misses [dict create]
set channel [open [file join $here misses] r]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*(#|$)} $line]} { continue }
    if {![regexp {^(\S+)\s+(.+)$} $line -> name reason]} {
        puts stderr "tests/misses: unparsed line: $line"
        exit 2
    }
    dict set misses $name $reason
}
close $channel

set passed 0
set failed 0
set unexpected {}
set seen_misses {}
foreach file [lsort [glob -directory $here *.test]] {
    set status [catch {exec [info nameofexecutable] $file -tmpdir $temporary 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no tcltest summary, counted as a failure"
        incr failed
        lappend unexpected [file tail $file]
        continue
    }
    if {$skip > 0} {
        puts "[file tail $file]: $skip skipped, counted as failures"
        incr failed $skip
        lappend unexpected "[file tail $file] (skipped cases)"
    }
    incr passed $pass
    incr failed $fail
    foreach {- name} [regexp -all -inline {==== (\S+) FAILED} $output] {
        if {$name in $seen_misses} { continue }
        if {[dict exists $misses $name]} {
            lappend seen_misses $name
            puts "listed miss: $name ([dict get $misses $name])"
        } else {
            lappend unexpected $name
        }
    }
}
dict for {name reason} $misses {
    if {$name ni $seen_misses} {
        puts "tests/misses lists $name, which did not fail"
    }
}
puts "$passed passed, $failed failed"
if {[llength $unexpected]} {
    puts "unlisted failures: [join $unexpected {, }]"
    exit 1
}
exit 0
