package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts datasheet.tcl]
source [file join $root scripts plots prepare.tcl]
configure {*}$argv

set cases [file join $root tests cases]
set section_source "three extracted blocks"
set core_source "extracted core, schematic biquad and bias"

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

# A configuration of one [[spec]] block written under the temporary folder, read from there.
proc spec_block {lines} {
    set directory [fresh_directory datasheet_spec]
    write_file [file join $directory one.toml] "kind = \"models\"\n\n\[\[spec\]\]\n[join $lines \n]\n"
    datasheet::read_specs one.toml $directory
}

proc spec {direction limit args} {
    return [dict create name row figure bench.value $direction $limit unit dB about "a figure" {*}$args]
}

proc entries {args} {
    lmap {where value} $args {list [lindex $where 0] $where $value}
}

# Limit, tt and worst cells of one row, given the status that its run gave it.
proc cells {spec entries {status met}} {
    lrange [datasheet::row_cells $spec $entries section $status] 1 3
}

# Both targets under the temporary folder, with the markers of the cases.
proc targets {} {
    global cases
    set directory [fresh_directory datasheet_targets]
    file copy [file join $cases datasheet_sheet.rst] [file join $directory sheet.rst]
    file copy [file join $cases datasheet_readme.md] [file join $directory readme.md]
    return $directory
}

proc case_configurations {} {
    global cases
    list [list section tests/cases/datasheet_section.toml [file join $cases datasheet_section_run]] \
         [list core tests/cases/datasheet_core.toml [file join $cases datasheet_core_run]]
}

# A copy of the section's case run under the temporary folder, for tests that spoil one file.
proc case_run {name} {
    global cases
    set directory [fresh_directory $name]
    file delete $directory
    file copy [file join $cases datasheet_section_run] $directory
    return $directory
}

# CONFIGURATION

test read_specs-rows {rows of a configuration and its include, in file order} -body {
    lmap spec [datasheet::read_specs tests/cases/datasheet_section.toml $root] {dict get $spec name}
} -result {gain noise irr supply_current model_agreement wake_stretch wake_cm_overshoot}

test read_specs-values {typed values of one row} -body {
    set spec [lindex [datasheet::read_specs tests/cases/datasheet_section.limits.toml $root] 2]
    list [dict get $spec min] [dict get $spec samples] [dict get $spec corners] [dict get $spec about]
} -result {25 3 {tt ss_cold ff_hot} {image rejection, worst sample}}

test read_specs-stretch {stretch is read as a boolean, a comment after a value is skipped} -body {
    set specs [datasheet::read_specs tests/cases/datasheet_section.toml $root]
    list [dict get [lindex $specs 5] stretch] [dict get [lindex $specs 6] unit]
} -result {1 %}

test read_specs-unknown-key {a key that the table does not read fails} -body {
    spec_block {{name = "irr"} {figure = "irr.irr_min_db"} {min = 25} {statistic = "mean"}}
} -cleanup {
    file delete -force [file join [temporaryDirectory] datasheet_spec]
} -returnCodes error -match glob -result {*key statistic*}

test read_specs-garbled {a line without a key and value fails} -body {
    spec_block {{name = "irr"} {figure = "irr.irr_min_db"} {min 25}}
} -cleanup {
    file delete -force [file join [temporaryDirectory] datasheet_spec]
} -returnCodes error -match glob -result {*not understood*min 25*}

test read_specs-open-list {a list over two lines fails} -body {
    spec_block {{name = "irr"} {figure = "irr.irr_min_db"} {min = 25} {corners = ["tt",} {"ss_cold"]}}
} -cleanup {
    file delete -force [file join [temporaryDirectory] datasheet_spec]
} -returnCodes error -match glob -result {*not a list*}

test read_specs-bad-number {a limit that is not a number fails} -body {
    spec_block {{name = "irr"} {figure = "irr.irr_min_db"} {min = "25"}}
} -cleanup {
    file delete -force [file join [temporaryDirectory] datasheet_spec]
} -returnCodes error -match glob -result {*not a number*}

test read_specs-two-limits {a row with both min and max fails} -body {
    spec_block {{name = "irr"} {figure = "irr.irr_min_db"} {min = 25} {max = 40}}
} -cleanup {
    file delete -force [file join [temporaryDirectory] datasheet_spec]
} -returnCodes error -match glob -result {*exactly one of min and max*}

test read_specs-no-figure {a row without its figure fails} -body {
    spec_block {{name = "irr"} {min = 25}}
} -cleanup {
    file delete -force [file join [temporaryDirectory] datasheet_spec]
} -returnCodes error -match glob -result {*has no figure*}

test read_specs-missing {a missing configuration fails} -body {
    datasheet::read_specs tests/cases/absent.toml $root
} -returnCodes error -match glob -result {*no file*absent.toml*}

test read_specs-missing-include {a missing included file fails} -body {
    set directory [fresh_directory datasheet_include]
    write_file [file join $directory top.toml] "include = \"absent.limits.toml\"\n"
    datasheet::read_specs top.toml $directory
} -cleanup {
    file delete -force [file join [temporaryDirectory] datasheet_include]
} -returnCodes error -match glob -result {*no file*absent.limits.toml*}

# WORST

test worst-min-last {min row, the least value listed last} -body {
    cells [spec min 25] [entries tt 28.6 ss_cold 28.9 ff_hot 28.2]
} -result {{at least 25 dB} {28.60 dB} {28.20 dB (ff_hot)}}

test worst-min-first {min row, the least value listed first} -body {
    cells [spec min 25] [entries ff_hot 28.2 ss_cold 28.9 tt 28.6]
} -result {{at least 25 dB} {28.60 dB} {28.20 dB (ff_hot)}}

test worst-max-last {max row, the greatest value listed last} -body {
    cells [spec max 45] [entries tt 38.3 ff_hot 33.8 ss_cold 42.0]
} -result {{at most 45 dB} {38.30 dB} {42.00 dB (ss_cold)}}

test worst-max-first {max row, the greatest value listed first} -body {
    cells [spec max 45] [entries ss_cold 42.0 ff_hot 33.8 tt 38.3]
} -result {{at most 45 dB} {38.30 dB} {42.00 dB (ss_cold)}}

test worst-negative {max row of negative figures: -46 is worse than -53} -body {
    lindex [cells [spec max -36 unit dBc] [entries tt -51.24 ss_cold -46.07 ff_hot -53.15]] 2
} -result {-46.07 dBc (ss_cold)}

test worst-samples {worst sample over the corners, tt as its own worst sample} -body {
    cells [spec min 25 samples 2 corners {tt ss_cold ff_hot}] \
        [entries {tt sample 1} 28.65 {tt sample 2} 28.52 {ss_cold sample 1} 28.61 {ss_cold sample 2} 28.66 \
                 {ff_hot sample 1} 28.74 {ff_hot sample 2} 28.47]
} -result {{at least 25 dB} {28.52 dB} {28.47 dB (ff_hot sample 2)}}

test worst-samples-short {a corner with fewer samples than the row asks is named} -body {
    lindex [cells [spec min 25 samples 2 corners {tt ss_cold ff_hot}] \
                [entries {tt sample 1} 28.65 {tt sample 2} 28.52 {ss_cold sample 1} 28.61 \
                         {ff_hot sample 1} 28.74 {ff_hot sample 2} 28.47] missed] 2
} -result {28.47 dB (ff_hot sample 2), 1 of 2 samples at ss_cold}

test worst-samples-tt {a row with samples and no corners is held at tt alone} -body {
    cells [spec max 1 samples 2] [entries {tt sample 1} 0.45 {tt sample 2} 0.54 {ss_cold sample 1} 0.9]
} -result {{at most 1 dB} {0.5400 dB} {0.5400 dB (tt sample 2 only)}}

test worst-tt-only {a row of tt alone says so} -body {
    cells [spec max 0.8 unit mA corners tt] [entries tt 0.430644]
} -result {{at most 0.8 mA} {0.4306 mA} {0.4306 mA (tt only)}}

test not-run {a row with no figure prints not run, never a zero} -body {
    cells [spec max 1.5] {} missed
} -result {{at most 1.5 dB} {not run} {not run}}

test not-run-corner {a corner without a figure is named} -body {
    cells [spec max 20 unit %] [entries tt 0.00815876 ss_cold 0.0199352] missed
} -result {{at most 20 %} {0.008159 %} {0.01994 % (ss_cold), not run at ff_hot}}

test not-run-tt {tt without a figure is not run, the worst is of the others} -body {
    cells [spec min 6] [entries ss_cold 16.27 ff_hot 16.22] missed
} -result {{at least 6 dB} {not run} {16.22 dB (ff_hot), not run at tt}}

test stretch {a stretch row is marked} -body {
    lindex [cells [spec max 1 unit us stretch 1] [entries tt 0.46 ss_cold 0.66 ff_hot 0.42] "met (stretch)"] 0
} -result {at most 1 us (stretch)}

test source-model {a model row names the model, another row what its bench simulates} -body {
    list [lindex [datasheet::row_cells [spec max 1.5 figure model.irr_delta_db] {} section missed] 5] \
         [lindex [datasheet::row_cells [spec min 25 figure model.irr_model_db] {} section missed] 5] \
         [lindex [datasheet::row_cells [spec min 25 corners tt] [entries tt 28.5] core met] 5] \
         [lindex [datasheet::row_cells [spec min 25 corners tt] [entries tt 28.5] core met] 0]
} -result [list "model against transistors" "Verilog-A model fitted at the corner" $core_source \
    "a figure (row, core configuration)"]

test source-blocks {the biquad's and the bias's own rows name their configuration and netlists} -body {
    list [lrange [datasheet::row_cells [spec min 45 corners tt] [entries tt 68.2] biquad met] 0 0] \
         [lindex [datasheet::row_cells [spec min 45 corners tt] [entries tt 68.2] biquad met] 5] \
         [lrange [datasheet::row_cells [spec max 1 corners tt] [entries tt 0.57] bias met] 0 0] \
         [lindex [datasheet::row_cells [spec max 1 corners tt] [entries tt 0.57] bias met] 5]
} -result {{{a figure (row, biquad configuration)}} {extracted biquad, schematic core and bias} {{a figure (row, bias configuration)}} {extracted bias, schematic core and biquad}}

test figure_text {four significant figures, no exponent} -body {
    list [datasheet::figure_text 28.4719 dB] [datasheet::figure_text -46.0727 dBc] \
         [datasheet::figure_text 8.99618e-05 uA] [datasheet::figure_text 9.99996 us] \
         [datasheet::figure_text 1234.56 {}] [datasheet::figure_text 0 dB]
} -result {{28.47 dB} {-46.07 dBc} {0.00008996 uA} {10.00 us} 1235 {0 dB}}

# FIGURES

test table_rows-known {rows of the cases, with the status that each run gave} -body {
    join [lmap row [datasheet::table_rows [case_configurations] $root] {lrange [lindex $row 1] 0 4}] \n
} -result {{gain at 4 MHz (gain)} {at least 6 dB} {16.70 dB} {16.22 dB (ff_hot)} met
{input noise at 4 MHz (noise)} {at most 45 nV/rtHz} {38.30 nV/rtHz} {47.21 nV/rtHz (ff_hot)} missed
{image rejection, worst sample (irr)} {at least 25 dB} {28.50 dB} {28.48 dB (ss_cold sample 2)} met
{supply current (supply_current)} {at most 0.8 mA} {0.4306 mA} {0.4306 mA (tt only)} met
{model against transistors (model_agreement)} {at most 1.5 dB} {not run} {not run} pending
{wake time stretch goal (wake_stretch)} {at most 1 us (stretch)} {0.4635 us} {0.6625 us (ss_cold)} {met (stretch)}
{common-mode overshoot at wake (wake_cm_overshoot)} {at most 20 % (own)} {0.008159 %} {0.01994 % (ss_cold), not run at ff_hot} missed
{image rejection of the extracted core (irr, core configuration)} {at least 25 dB} {28.59 dB} {28.47 dB (ff_hot sample 1)} met}

test table_rows-source-run {source of each row, and its run named by the commit in its folder} -body {
    lsort -unique [lmap row [datasheet::table_rows [case_configurations] $root] {lrange [lindex $row 1] 5 6}]
} -result [lsort -unique [list [list $core_source "release run of commit 7654321"] \
                [list $section_source "signoff run of commit 1234567"] \
                [list "model against transistors" "signoff run of commit 1234567"]]]

test table_rows-channel {every row of the cases falls in the 4 MHz table} -body {
    lsort -unique [lmap row [datasheet::table_rows [case_configurations] $root] {lindex $row 0}]
} -result narrow

test channel_of-wide {a wide bench's row and the mode-change row fall in the wide table, others not} -body {
    lmap figure {irr_wide.irr_min_db mode_change.mode_change_us irr.irr_min_db idd.idd_ma wide.x} {
        datasheet::channel_of [dict create figure $figure]
    }
} -result {wide wide narrow narrow narrow}

# RUN FOLDER

test read_run-known {values, statuses and the words for the run} -body {
    set run [datasheet::read_run [file join $cases datasheet_section_run]]
    list [file tail [dict get $run values]] [dict get $run label] [dict get $run statuses noise] \
        [dict get $run statuses model_agreement] [dict get $run statuses wake_stretch]
} -result {values.csv {signoff run of commit 1234567} missed pending {met (stretch)}}

test read_run-no-commit {a run folder without a commit fails} -body {
    set run [case_run datasheet_run]
    file delete [file join $run commit]
    datasheet::read_run $run
} -cleanup {
    file delete -force [file join [temporaryDirectory] datasheet_run]
} -returnCodes error -match glob -result {*holds no commit*}

test read_run-dirty {a run made with uncommitted changes fails} -body {
    set run [case_run datasheet_run]
    write_file [file join $run commit] "1234567-dirty\n"
    datasheet::read_run $run
} -cleanup {
    file delete -force [file join [temporaryDirectory] datasheet_run]
} -returnCodes error -match glob -result {*uncommitted changes on 1234567-dirty}

test read_run-not-commit {a commit file that holds no commit fails} -body {
    set run [case_run datasheet_run]
    write_file [file join $run commit] "CI run\n"
    datasheet::read_run $run
} -cleanup {
    file delete -force [file join [temporaryDirectory] datasheet_run]
} -returnCodes error -match glob -result {*holds 'CI run', not a commit}

test read_run-no-report {a run folder without report.json fails} -body {
    set run [case_run datasheet_run]
    file delete [file join $run report.json]
    datasheet::read_run $run
} -cleanup {
    file delete -force [file join [temporaryDirectory] datasheet_run]
} -returnCodes error -match glob -result {*no file*report.json*}

test read_run-garbled {a report cut short fails} -body {
    set run [case_run datasheet_run]
    set path [file join $run report.json]
    write_file $path [string range [read_file $path] 0 200]
    datasheet::read_run $run
} -cleanup {
    file delete -force [file join [temporaryDirectory] datasheet_run]
} -returnCodes error -match glob -result {*not readable as JSON*}

test read_run-no-spec {a run that judged no row fails} -body {
    set run [case_run datasheet_run]
    write_file [file join $run report.json] {{"verdict": "PARTIAL", "release": false, "checks": {"lock": {"status": "pass", "items": []}}}}
    datasheet::read_run $run
} -cleanup {
    file delete -force [file join [temporaryDirectory] datasheet_run]
} -returnCodes error -match glob -result {*has no spec check*}

test read_run-unknown-status {a status other than pass or fail fails} -body {
    set run [case_run datasheet_run]
    set path [file join $run report.json]
    write_file $path [string map {{"name": "gain", "status": "pass"} {"name": "gain", "status": "skipped"}} [read_file $path]]
    datasheet::read_run $run
} -cleanup {
    file delete -force [file join [temporaryDirectory] datasheet_run]
} -returnCodes error -match glob -result {*row gain the status 'skipped'}

test table_rows-no-status {a row that the run did not judge fails} -body {
    set run [case_run datasheet_run]
    set path [file join $run report.json]
    write_file $path [string map {{{"name": "gain", "status": "pass", "text": "16.2245 dB (at least 6) at ff_hot"},} {}} [read_file $path]]
    datasheet::table_rows [list [list section tests/cases/datasheet_section.toml $run]] $root
} -cleanup {
    file delete -force [file join [temporaryDirectory] datasheet_run]
} -returnCodes error -match glob -result {*gives no status for row gain}

test status-contradicted {a status that the figures contradict fails, either way} -body {
    list [catch {cells [spec min 25] [entries tt 28.6 ss_cold 24.0 ff_hot 28.2] met} first] $first \
         [catch {cells [spec min 25] [entries tt 28.6 ss_cold 28.9 ff_hot 28.2] missed} second] $second
} -result {1 {datasheet: the run calls row row met, and its figures say otherwise} 1 {datasheet: the run calls row row missed, and its figures say otherwise}}

test status-unknown {a status outside the table's words fails} -body {
    cells [spec min 25] [entries tt 28.6 ss_cold 28.9 ff_hot 28.2] passed
} -returnCodes error -match glob -result {*status 'passed'}

# A run folder with the case's commit and report and the values given here.
proc values_run {text} {
    set run [case_run datasheet_values]
    write_file [file join $run spec values.csv] $text
    return $run
}

proc values_rows {text} {
    global root
    datasheet::table_rows [list [list section tests/cases/datasheet_section.toml [values_run $text]]] $root
}

test read_figures-missing {a missing values.csv fails} -body {
    set run [case_run datasheet_values]
    file delete [file join $run spec values.csv]
    datasheet::table_rows [list [list section tests/cases/datasheet_section.toml $run]] $root
} -cleanup {
    file delete -force [file join [temporaryDirectory] datasheet_values]
} -returnCodes error -match glob -result {*no file*values.csv*}

test read_figures-garbled {a garbled number fails} -body {
    values_rows "row,where,value,unit,netlist\ngain,tt,16.7x,dB,configured\n"
} -cleanup {
    file delete -force [file join [temporaryDirectory] datasheet_values]
} -returnCodes error -match glob -result {*bad number*}

test read_figures-short-line {a line of four fields fails} -body {
    values_rows "row,where,value,unit,netlist\ngain,tt,16.7,dB\n"
} -cleanup {
    file delete -force [file join [temporaryDirectory] datasheet_values]
} -returnCodes error -match glob -result {*4 fields*}

test read_figures-where {a place that is not a corner or a sample fails} -body {
    values_rows "row,where,value,unit,netlist\ngain,tt sample,16.7,dB,configured\n"
} -cleanup {
    file delete -force [file join [temporaryDirectory] datasheet_values]
} -returnCodes error -match glob -result {*place 'tt sample'*}

test read_figures-twice {a row given twice at one place fails} -body {
    values_rows "row,where,value,unit,netlist\ngain,tt,16.7,dB,configured\ngain,tt,16.9,dB,configured\n"
} -cleanup {
    file delete -force [file join [temporaryDirectory] datasheet_values]
} -returnCodes error -match glob -result {*twice*}

test read_figures-unit {a unit other than the row's fails} -body {
    values_rows "row,where,value,unit,netlist\nnoise,tt,38.3,uV/rtHz,configured\n"
} -cleanup {
    file delete -force [file join [temporaryDirectory] datasheet_values]
} -returnCodes error -match glob -result {*uV/rtHz*nV/rtHz*}

test read_figures-netlist {a section figure from another netlist fails, since the source would be wrong} -body {
    values_rows "row,where,value,unit,netlist\ngain,tt,16.7,dB,schematic\n"
} -cleanup {
    file delete -force [file join [temporaryDirectory] datasheet_values]
} -returnCodes error -match glob -result {*netlist 'schematic'*}

test read_figures-swapped {values of another configuration fail} -body {
    values_rows [read_file [file join $cases datasheet_core_run spec values.csv]]
} -cleanup {
    file delete -force [file join [temporaryDirectory] datasheet_values]
} -returnCodes error -match glob -result {*netlist 'layout'*}

test read_figures-no-row {values that share no row with the configuration fail} -body {
    values_rows "row,where,value,unit,netlist\nfunction,tt,31.1,dB,configured\n"
} -cleanup {
    file delete -force [file join [temporaryDirectory] datasheet_values]
} -returnCodes error -match glob -result {*no row of its configuration*}

# OUTPUT

test generate-both {one run writes both tables between their markers} -body {
    set directory [targets]
    datasheet::generate [case_configurations] $root [file join $directory sheet.rst] [file join $directory readme.md]
    set markdown [split [read_file [file join $directory readme.md]] \n]
    set rst [split [read_file [file join $directory sheet.rst]] \n]
    list [lrange $markdown 4 9] [lindex $markdown end-1] \
         [lsearch -inline $rst {Generated by*}] [lindex $rst end-1] \
         [regexp -all -inline {\| \S[^|]*\(ff_hot sample 1\) *\|} [join $rst \n]]
} -cleanup {
    file delete -force [file join [temporaryDirectory] datasheet_targets]
} -result [list [list "<!-- results: begin, generated by make datasheet -->" "" \
    "Generated by `make datasheet` from the signoff run of commit 1234567 and the release run of commit 7654321. Rerun it rather than edit the table." "" \
    "| Row | Limit | tt | Worst of tt, ss_cold, ff_hot | Status | Source | Run |" "|---|---|---|---|---|---|---|"] \
    "Text after the table stays." \
    "Generated by ``make datasheet`` from the signoff run of commit 1234567 and the release run of commit 7654321. Rerun it rather than edit the table." \
    "Text after the table stays." [list "| 28.47 dB (ff_hot sample 1) |"]]

test generate-markdown-row {a markdown row in full, a failed row marked as missed} -body {
    set directory [targets]
    datasheet::generate [case_configurations] $root [file join $directory sheet.rst] [file join $directory readme.md]
    lsearch -inline [split [read_file [file join $directory readme.md]] \n] {| input noise*}
} -cleanup {
    file delete -force [file join [temporaryDirectory] datasheet_targets]
} -result "| input noise at 4 MHz (noise) | at most 45 nV/rtHz | 38.30 nV/rtHz | 47.21 nV/rtHz (ff_hot) | missed | $section_source | signoff run of commit 1234567 |"

test generate-rst-status {the grid table marks the failed, pending and stretch rows} -body {
    set directory [targets]
    datasheet::generate [case_configurations] $root [file join $directory sheet.rst] [file join $directory readme.md]
    set rst [read_file [file join $directory sheet.rst]]
    list [regexp -all {\| missed +\|} $rst] [regexp -all {\| pending +\|} $rst] [regexp -all {\| met +\|} $rst] \
        [regexp -all {\| met \(stretch\) +\|} $rst]
} -cleanup {
    file delete -force [file join [temporaryDirectory] datasheet_targets]
} -result {2 1 4 1}

test generate-again {a second run gives the same files} -body {
    set directory [targets]
    foreach pass {1 2} {
        datasheet::generate [case_configurations] $root [file join $directory sheet.rst] [file join $directory readme.md]
        lappend texts [read_file [file join $directory sheet.rst]][read_file [file join $directory readme.md]]
    }
    expr {[lindex $texts 0] eq [lindex $texts 1]}
} -cleanup {
    file delete -force [file join [temporaryDirectory] datasheet_targets]
} -result 1

test generate-marker-missing {a missing end marker fails and neither file is written} -body {
    set directory [targets]
    set readme [file join $directory readme.md]
    write_file $readme [string map {"<!-- results: end -->\n" ""} [read_file $readme]]
    set before [read_file [file join $directory sheet.rst]][read_file $readme]
    set status [catch {datasheet::generate [case_configurations] $root [file join $directory sheet.rst] $readme} message]
    list $status $message [expr {$before eq "[read_file [file join $directory sheet.rst]][read_file $readme]"}]
} -cleanup {
    file delete -force [file join [temporaryDirectory] datasheet_targets]
} -match glob -result {1 {*readme.md needs the line * once and the line '<!-- results: end -->' once} 1}

test generate-marker-twice {a repeated begin marker fails} -body {
    set directory [targets]
    set sheet [file join $directory sheet.rst]
    write_file $sheet "[read_file $sheet]\n.. results: begin, generated by make datasheet\n"
    datasheet::generate [case_configurations] $root $sheet [file join $directory readme.md]
} -cleanup {
    file delete -force [file join [temporaryDirectory] datasheet_targets]
} -returnCodes error -match glob -result {*sheet.rst needs the line*}

test generate-marker-order {an end marker above its begin marker fails} -body {
    set directory [targets]
    set sheet [file join $directory sheet.rst]
    write_file $sheet ".. results: end\n\n.. results: begin, generated by make datasheet\n"
    datasheet::generate [case_configurations] $root $sheet [file join $directory readme.md]
} -cleanup {
    file delete -force [file join [temporaryDirectory] datasheet_targets]
} -returnCodes error -match glob -result {*end marker before*}

test main-status {the command exits 0 on the cases, 1 on a missing run and 2 on a bad command line} -body {
    set directory [targets]
    set common [list -rst [file join $directory sheet.rst] -markdown [file join $directory readme.md] -root $root]
    set good [list -section tests/cases/datasheet_section.toml [file join $cases datasheet_section_run] \
                  -core tests/cases/datasheet_core.toml [file join $cases datasheet_core_run]]
    set script [file join $root scripts datasheet.tcl]
    set results {}
    foreach arguments [list [concat $good $common] \
                            [concat [list -section tests/cases/datasheet_section.toml absent] $common] \
                            [concat $good -rst]] {
        set status [catch {exec [info nameofexecutable] $script {*}$arguments 2>@1} message options]
        if {$status == 0} {
            lappend results 0
        } else {
            set code [dict get $options -errorcode]
            lappend results [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
        }
    }
    set results
} -cleanup {
    file delete -force [file join [temporaryDirectory] datasheet_targets]
} -result {0 1 2}

# PLOT DATA

# A signoff sim out folder with one data file at each corner, and its log beside it.
proc plot_run {name bench file header rows {cells "bias, gm_cell, cmfb"}} {
    set run [fresh_directory $name]
    foreach corner {tt ss_cold} {
        write_file [file join $run spec $bench $corner $file] "$header\n[join $rows \n]\n"
    }
    write_file $run.log "Not a sign-off. Schematic of $cells; runs in $run/spec\n"
    return $run
}

proc remove_run {name} {
    file delete -force [file join [temporaryDirectory] $name] [file join [temporaryDirectory] $name.log]
}

test prepare-irr {rejection in dB against MHz, one block a corner} -body {
    set run [plot_run plot_irr irr irr.dat "frequency wanted image" {"3e6 2.0 0.1" "5e6 1.0 0.001"}]
    prepare::blocks header {tt ss_cold} [list prepare::irr_rows $run irr]
} -cleanup {
    remove_run plot_irr
} -result "# header\n# tt\n3 26.0206\n5 60\n\n\n# ss_cold\n3 26.0206\n5 60\n\n"

test prepare-gain {gain in dB} -body {
    set run [plot_run plot_gain gain_wide gain_wide.dat "frequency gain" {"1e6 2.0" "1e7 0.5"}]
    prepare::gain_rows $run gain_wide gain_wide.dat tt
} -cleanup {
    remove_run plot_gain
} -match glob -result {{1.0 6.0205999*} {10.0 -6.0205999*}}

test prepare-wake {time in us and output in mV} -body {
    set run [plot_run plot_wake wake wake.dat "time vout vcm enable" {"1e-6 0.1 1.4 1.8"}]
    prepare::wake_rows $run tt
} -cleanup {
    remove_run plot_wake
} -result {{1.0 100.0 1.4 1.8}}

test prepare-netlist {a run on the core's schematic fails} -body {
    set run [plot_run plot_schematic irr irr.dat "frequency wanted image" {"3e6 2.0 0.1"} "core, bias, gm_cell, cmfb"]
    prepare::netlist $run
} -cleanup {
    remove_run plot_schematic
} -returnCodes error -match glob -result {*not on the extracted core*}

test prepare-missing-corner {a corner without its data file fails} -body {
    set run [plot_run plot_corner irr irr.dat "frequency wanted image" {"3e6 2.0 0.1"}]
    prepare::irr_rows $run irr ff_hot
} -cleanup {
    remove_run plot_corner
} -returnCodes error -match glob -result {*no file*ff_hot*irr.dat*}

test prepare-mixer {a sweep CSV as columns} -body {
    set path [makeFile "phase_error_deg,tt_db,ss_cold_db,ff_hot_db,closed_form_db\n-2,27.1,27.0,26.9,35.2\n2,28.0,27.9,27.8,35.2\n" sweep.csv]
    prepare::mixer phase $path
} -cleanup {
    removeFile sweep.csv
} -result "# phase_error_deg tt_db ss_cold_db ff_hot_db closed_form_db\n-2.0 27.1 27.0 26.9 35.2\n2.0 28.0 27.9 27.8 35.2"

test prepare-mixer-unbounded {the closed form's inf at zero error becomes a gap, elsewhere inf fails} -body {
    set path [makeFile "gain_error_db,tt_db,ss_cold_db,ff_hot_db,closed_form_db\n-0.5,27.1,27.0,26.9,30.8\n0.0,28.6,28.6,28.6,inf\n" sweep.csv]
    set good [lindex [split [prepare::mixer gain $path] \n] end]
    set path [makeFile "gain_error_db,tt_db,ss_cold_db,ff_hot_db,closed_form_db\n-0.5,27.1,27.0,26.9,30.8\n0.0,inf,28.6,28.6,inf\n" sweep.csv]
    list $good [catch {prepare::mixer gain $path}]
} -cleanup {
    removeFile sweep.csv
} -result {{0.0 28.6 28.6 28.6 NaN} 1}

test prepare-mixer-missing {a missing sweep stops with a plain message} -body {
    prepare::mixer gain [file join [temporaryDirectory] absent.csv]
} -returnCodes error -match glob -result {*absent.csv is missing*make sweeps*}

test prepare-mixer-header {the phase sweep given as the gain sweep fails} -body {
    set path [makeFile "phase_error_deg,tt_db,ss_cold_db,ff_hot_db,closed_form_db\n-2,27.1,27.0,26.9,35.2\n2,28.0,27.9,27.8,35.2\n" sweep.csv]
    prepare::mixer gain $path
} -cleanup {
    removeFile sweep.csv
} -returnCodes error -match glob -result {*header gain_error_db,*}

test prepare-mixer-garbled {a bad number fails} -body {
    set path [makeFile "gain_error_db,tt_db,ss_cold_db,ff_hot_db,closed_form_db\n-0.5,27.1,27.0,nan,35.2\n0.5,28.0,27.9,27.8,35.2\n" sweep.csv]
    prepare::mixer gain $path
} -cleanup {
    removeFile sweep.csv
} -returnCodes error -match glob -result {*bad number 'nan'*}

test prepare-mixer-short {a line with a missing field fails} -body {
    set path [makeFile "gain_error_db,tt_db,ss_cold_db,ff_hot_db,closed_form_db\n-0.5,27.1,27.0,35.2\n0.5,28.0,27.9,27.8,35.2\n" sweep.csv]
    prepare::mixer gain $path
} -cleanup {
    removeFile sweep.csv
} -returnCodes error -match glob -result {*line 2 has 4 fields*}

test prepare-points-one {the section's single level is enough for points, not for a curve} -body {
    set path [makeFile "level_mv,tt_dbc,ss_cold_dbc,ff_hot_dbc\n100,-51.24,-46.07,-53.15\n" im3.csv]
    list [prepare::mixer points $path] [catch {prepare::mixer im3 $path}]
} -cleanup {
    removeFile im3.csv
} -result [list "# level_mv tt_dbc ss_cold_dbc ff_hot_dbc\n100.0 -51.24 -46.07 -53.15" 1]

test prepare-mixer-empty {a header without points fails} -body {
    set path [makeFile "gain_error_db,tt_db,ss_cold_db,ff_hot_db,closed_form_db\n" sweep.csv]
    prepare::mixer gain $path
} -cleanup {
    removeFile sweep.csv
} -returnCodes error -match glob -result {*fewer than 2 points*}

cleanupTests
