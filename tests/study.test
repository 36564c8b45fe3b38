#-----------------------------------------------------------------------
# study.test   DETFF comparison table and misses from a report
#-----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set cases [file join $root tests cases study]
set whole_report [read_file $cases/whole/report.json]
set whole_values [read_file $cases/whole/spec/values.csv]

# one project copy for the file, so that the document is written in
# scratch, outside any git work tree
set project [project_copy]

# Runs study on a report folder; returns {status stdout stderr}.
proc study {folder args} {
    global project
    lassign [child [file join $project kadet.tcl] study --report $folder {*}$args] status stdout stderr
    return [list $status $stdout [string trim $stderr]]
}

# Report folder in scratch from the texts of report.json and values.csv;
# an empty text leaves its file out.
proc report_folder {report values} {
    set folder [scratch]
    if {$report ne ""} {
        write_file $folder/report.json $report
    }
    if {$values ne ""} {
        write_file $folder/spec/values.csv $values
    }
    return $folder
}

# Text with each pair of the map replaced; a pair that is not found is
# an error, so that a test never runs on an unchanged case.
proc changed {text map} {
    foreach {from to} $map {
        if {[string first $from $text] < 0} {
            error "case text has no '$from'"
        }
        set text [string map [list $from $to] $text]
    }
    return $text
}

# The whole report with the spec items in reverse order.
proc reversed_items {text} {
    set at [string first {"spec": } $text]
    set head [string range $text 0 [expr {$at - 1}]]
    set tail [string range $text $at end]
    set items {}
    foreach line [split $tail \n] {
        if {[regexp {^\s+\{"name": } $line]} {
            lappend items [string trimright $line ,]
        }
    }
    set first [string first [lindex $items 0] $tail]
    set last [string first [lindex $items end] $tail]
    set end [expr {$last + [string length [lindex $items end]] - 1}]
    return $head[string replace $tail $first $end [join [lreverse $items] ,\n]]
}

# Lines of stdout with their runs of spaces made single.
proc plain {stdout} {
    return [lmap line [split $stdout \n] {regsub -all {\s+} [string trim $line] " "}]
}

# Lines of the misses part of stdout.
proc misses_part {stdout} {
    set lines [plain [string trim $stdout]]
    return [lrange $lines [lsearch -exact $lines misses] end-1]
}

# Runs body in a child with the library and study procedures loaded,
# rooted at the project, and returns its stdout.
proc in_study {body} {
    global root
    set script [file join [scratch] run.tcl]
    write_file $script "
        namespace eval kadet {variable root [list $root]}
        source [list [file join $root tcl library.tcl]]
        source [list [file join $root tcl ngspice.tcl]]
        source [list [file join $root tcl char.tcl]]
        source [list [file join $root tcl study.tcl]]
        puts \[$body\]
    "
    lassign [child $script] status stdout stderr
    return [string trim "$status $stdout$stderr"]
}

#-----------------------------------------------------------------------
# the whole case
#-----------------------------------------------------------------------

test study-1.1 {the whole case is accepted and its typ table holds the values} -body {
    lassign [study $cases/whole] status stdout stderr
    set lines [plain $stdout]
    set typ [lsearch -glob $lines "typ (*"]
    list $status $stderr [lrange $lines [expr {$typ + 3}] [expr {$typ + 5}]]
} -result {0 {} {{detff_jk_x1 352.4 331.8 349.1 336.2 4.40 3.12 1 1 21.60 65.32} {detff_pe_x1 338.0 420.5 340.2 417.9 2.60 2.71 1 1 19.80 62.90} {sg13g2_dfrbpq_1 196.6 189.7 n/a n/a n/a 3.41 n/a n/a 18.70 48.99}}}

# the supply column takes CELL_supply_slow at slow, not the typ row
test study-1.2 {the slow table holds the slow values} -body {
    lassign [study $cases/whole] status stdout stderr
    set lines [plain $stdout]
    set slow [lsearch -glob $lines "slow (*"]
    lrange $lines [expr {$slow + 3}] [expr {$slow + 5}]
} -result {{detff_jk_x1 561.3 528.7 555.0 536.9 8.20 7.04 1 1 20.90 65.32} {detff_pe_x1 540.2 702.4 543.0 699.5 2.90 5.43 1 1 19.10 62.90} {sg13g2_dfrbpq_1 314.2 310.9 n/a n/a n/a 6.82 n/a n/a 18.00 48.99}}

# tcq_fr is over the reference's tcq_rr (349.1 / 196.6) and tcq_ff over
# its tcq_rf (336.2 / 189.7); the other way round gives 1.840 and 1.710
test study-1.3 {ratios to the reference at typ} -body {
    lassign [study $cases/whole] status stdout stderr
    set lines [plain $stdout]
    set at [lsearch -glob $lines "typ, over sg13g2_dfrbpq_1*"]
    lrange $lines [expr {$at + 1}] [expr {$at + 3}]
} -result {{cell tcq_rr tcq_rf tcq_fr tcq_ff supply energy area} {detff_jk_x1 1.792 1.749 1.776 1.772 0.915 1.155 1.333} {detff_pe_x1 1.719 2.217 1.730 2.203 0.795 1.059 1.284}}

test study-1.4 {the document names the run and holds the tables} -body {
    study $cases/whole
    set text [read_file [file join $project build doc study.rst]]
    set lines [plain $text]
    list [string match "*Generated by 'tclsh kadet.tcl study'*" [lindex $lines 3]] \
        [string match "*sign-off run kadet-whole (verdict FAIL, signoff 1.6c)*" [join $lines " "]] \
        [string match "*a folder that is no git work tree, so the commit is not known*" [join $lines " "]] \
        [expr {"detff_pe_x1 540.2 702.4 543.0 699.5 2.90 5.43 1 1 19.10 62.90" in $lines}] \
        [expr {"sg13g2_dfrbpq_1 196.6 189.7 n/a n/a n/a 3.41 n/a n/a 18.70 48.99" in $lines}] \
        [llength [lsearch -all -regexp $lines {^[0-9]+\. }]]
} -result {1 1 1 1 1 5}

test study-1.5 {stdout ends by naming the document} -body {
    lassign [study $cases/whole] status stdout stderr
    lindex [split [string trim $stdout] \n] end
} -result {study: wrote build/doc/study.rst}

#-----------------------------------------------------------------------
# refused reports
#-----------------------------------------------------------------------

test study-2.1 {the drc-only report is refused as partial} -body {
    study $cases/drc_only
} -match glob -result {1 {} {kadet: */tests/cases/study/drc_only/report.json is from a partial run (verdict PARTIAL, not run: lock, abutment, lvs, *, spec, *); study needs the whole run of signoff/kadet.toml}}

test study-2.2 {the whole report less one figure is refused, naming it} -body {
    study $cases/one_missing
} -match glob -result {1 {} {kadet: */tests/cases/study/one_missing/spec/values.csv has no value of detff_pe_x1_tcq_ff at slow}}

test study-2.3 {a missing report folder is refused} -body {
    study [file join [scratch] nothing]
} -match glob -result {1 {} {kadet: the sign-off report is missing or unreadable: */nothing/report.json}}

test study-2.4 {a report without values.csv is refused} -body {
    study [report_folder $whole_report ""]
} -match glob -result {1 {} {kadet: the sign-off values are missing or unreadable: */spec/values.csv}}

test study-2.5 {a truncated report.json is refused} -body {
    set text [string range $whole_report 0 [expr {[string length $whole_report] / 2}]]
    study [report_folder $text $whole_values]
} -match glob -result {1 {} {kadet: */report.json is not one JSON object}}

test study-2.6 {a report.json with text after the object is refused} -body {
    study [report_folder "$whole_report\n\{\"verdict\": \"PASS\"\}\n" $whole_values]
} -match glob -result {1 {} {kadet: */report.json is not one JSON object}}

test study-2.7 {a garbled value is refused, naming row, corner and line} -body {
    set values [changed $whole_values {detff_jk_x1_mismatch,slow,8.2, detff_jk_x1_mismatch,slow,8.2x,}]
    study [report_folder $whole_report $values]
} -match glob -result {1 {} {kadet: */spec/values.csv line 18: the value of detff_jk_x1_mismatch at slow is not a number: '8.2x'}}

test study-2.8 {a value of nan is refused} -body {
    set values [changed $whole_values {sg13g2_dfrbpq_1_energy,slow,18.0, sg13g2_dfrbpq_1_energy,slow,nan,}]
    study [report_folder $whole_report $values]
} -match glob -result {1 {} {kadet: *values.csv line 60: the value of sg13g2_dfrbpq_1_energy at slow is not a number: 'nan'}}

test study-2.9 {an empty value is refused} -body {
    set values [changed $whole_values {detff_pe_x1_capture,typ,1.0, detff_pe_x1_capture,typ,,}]
    study [report_folder $whole_report $values]
} -match glob -result {1 {} {kadet: *: the value of detff_pe_x1_capture at typ is not a number: ''}}

test study-2.10 {a line with a field short is refused} -body {
    set values [changed $whole_values {inv_x2_kit_rise_5f,typ,0.95,,layout inv_x2_kit_rise_5f,typ,0.95}]
    study [report_folder $whole_report $values]
} -match glob -result {1 {} {kadet: *values.csv line 61 is not 5 fields: inv_x2_kit_rise_5f,typ,0.95}}

test study-2.11 {a figure given twice is refused} -body {
    study [report_folder $whole_report "${whole_values}detff_jk_x1_tcq_rr,typ,350.0,ps,layout\n"]
} -match glob -result {1 {} {kadet: *values.csv line 63 repeats detff_jk_x1_tcq_rr at typ}}

test study-2.12 {a figure in another unit is refused} -body {
    set values [changed $whole_values {detff_jk_x1_energy,typ,21.6,fJ, detff_jk_x1_energy,typ,0.0216,pJ,}]
    study [report_folder $whole_report $values]
} -match glob -result {1 {} {kadet: *line 21: detff_jk_x1_energy at typ is in 'pJ', not 'fJ'}}

test study-2.13 {a figure measured on the schematic is refused} -body {
    set values [changed $whole_values {sg13g2_dfrbpq_1_tcq_rf,typ,189.7,ps,layout sg13g2_dfrbpq_1_tcq_rf,typ,189.7,ps,schematic}]
    study [report_folder $whole_report $values]
} -match glob -result {1 {} {kadet: *sg13g2_dfrbpq_1_tcq_rf at typ was measured on the 'schematic' netlist, not the extracted layout}}

test study-2.14 {a missing area figure is refused} -body {
    set report [changed $whole_report {{"detff_pe_x1.area_um2": 62.8992,} {}}]
    study [report_folder $report $whole_values]
} -match glob -result {1 {} {kadet: */report.json has no figure detff_pe_x1.area_um2}}

test study-2.15 {a report whose not_run is not empty is refused} -body {
    set report [changed $whole_report {{"not_run": []} {"not_run": ["faults"]}}]
    study [report_folder $report $whole_values]
} -match glob -result {1 {} {kadet: */report.json is from a partial run (verdict FAIL, not run: faults); *}}

test study-2.16 {a report without a spec check is refused} -body {
    set report [changed $whole_report {{"spec":} {"nospec":}}]
    study [report_folder $report $whole_values]
} -match glob -result {1 {} {kadet: */report.json has no spec check}}

test study-2.17 {a report with an unknown verdict is refused} -body {
    set report [changed $whole_report {{"verdict": "FAIL"} {"verdict": "DONE"}}]
    study [report_folder $report $whole_values]
} -match glob -result {1 {} {kadet: */report.json has an unknown verdict 'DONE'}}

test study-2.18 {a spec item without a status is refused} -body {
    set report [changed $whole_report {{"name": "detff_pe_x1_retention", "status": "pass",} {"name": "detff_pe_x1_retention",}}]
    study [report_folder $report $whole_values]
} -match glob -result {1 {} {kadet: */report.json: spec item 10 has no status}}

test study-2.19 {a missing kit Liberty is refused} -setup {
    set saved [array get env PDK_ROOT]
    set env(PDK_ROOT) [scratch]
} -body {
    study $cases/whole
} -cleanup {
    unset env(PDK_ROOT)
    array set env $saved
} -match glob -result {1 {} {kadet: the kit's typical Liberty is missing: */ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib *}}

test study-2.20 {a kit Liberty that gives the flip-flop no area is refused} -setup {
    set saved [array get env PDK_ROOT]
    set env(PDK_ROOT) [scratch]
    write_file $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib [join {
        "library (kit) \{"
        "  cell (sg13g2_dfrbpq_1) \{"
        "    cell_footprint : \"dfrbpq\";"
        "  \}"
        "  cell (sg13g2_dfrbpq_2) \{"
        "    area : 54.4320;"
        "  \}"
        "\}"
    } \n]
} -body {
    study $cases/whole
} -cleanup {
    unset env(PDK_ROOT)
    array set env $saved
} -match glob -result {1 {} {kadet: */sg13g2_stdcell_typ_1p20V_25C.lib gives sg13g2_dfrbpq_1 no area}}

test study-2.21 {a refused report leaves the document of the last run} -body {
    study $cases/whole
    set before [read_file [file join $project build doc study.rst]]
    lassign [study $cases/one_missing] status
    list $status [expr {[read_file [file join $project build doc study.rst]] eq $before}]
} -result {1 1}

#-----------------------------------------------------------------------
# misses
#-----------------------------------------------------------------------

set jk_misses {detff_jk_x1 {failed rows:} {detff_jk_x1_height: 5.7 um (at least 5.04, at most 5.04) at the bounding box of detff_jk_x1} {pending: tool: the spec check takes height_um from the bounding box; 'kadet.tcl heights' checks the LEF SIZE instead} {detff_jk_x1_supply_slow: 7.04 ps/10mV (at most 7) at slow} {not on the pending list}}

test study-3.1 {fails are listed with their text and pending state, passes are not} -body {
    lassign [study $cases/whole] status stdout stderr
    lrange [misses_part $stdout] 1 6
} -result $jk_misses

test study-3.2 {the same misses with the items in reverse order} -body {
    lassign [study [report_folder [reversed_items $whole_report] $whole_values]] status stdout stderr
    set part [misses_part $stdout]
    list [lrange $part 1 6] [lsearch -all -inline $part "*inv_x2*"] [lsearch -all -inline $part "*_mismatch: *"]
} -result [list [list {*}[lrange $jk_misses 0 1] {*}[lrange $jk_misses 4 5] {*}[lrange $jk_misses 2 3]] {} {}]

test study-3.3 {stretch rows that missed, from the notes} -body {
    lassign [study $cases/whole] status stdout stderr
    lrange [misses_part $stdout] 7 11
} -result {{stretch rows missed:} {detff_jk_x1_mismatch_stretch, missed: 8.2 ps (at most 3) at slow; 2 values from 4.4 to 8.2, 2 outside} {detff_jk_x1_supply_typ_stretch, missed: 3.12 ps/10mV (at most 2.8) at typ} {detff_jk_x1_supply_slow_stretch, missed: 7.04 ps/10mV (at most 5.6) at slow} {detff_jk_x1_kit_tcq_rr, missed: 1.79247 (at most 1) at typ; 2 values from 1.7864 to 1.7925, 2 outside}}

# The report's status is the verdict: a value just past its limit that
# the report passes is not listed, and one just inside that it fails
# is listed as the report writes it.
test study-3.4 {the report's status, not the value, decides a miss} -body {
    set report [changed $whole_report {
        {"text": "2.9 ps (at most 10) at slow; 2 values from 2.6 to 2.9"}
        {"text": "10.001 ps (at most 10) at slow; 2 values from 2.6 to 10.001"}
        {"name": "detff_pe_x1_supply_slow", "status": "pass", "text": "5.43 ps/10mV (at most 7) at slow"}
        {"name": "detff_pe_x1_supply_slow", "status": "fail", "text": "6.999 ps/10mV (at most 7) at slow"}
    }]
    lassign [study [report_folder $report $whole_values]] status stdout stderr
    set part [misses_part $stdout]
    list $status [lsearch -all -inline $part "*detff_pe_x1_mismatch*"] [lrange $part [lsearch $part detff_pe_x1] end]
} -result {0 {} {detff_pe_x1 {failed rows:} {detff_pe_x1_height: 5.7 um (at least 5.04, at most 5.04) at the bounding box of detff_pe_x1} {pending: tool: the spec check takes height_um from the bounding box; 'kadet.tcl heights' checks the LEF SIZE instead} {detff_pe_x1_supply_slow: 6.999 ps/10mV (at most 7) at slow} {not on the pending list} {stretch rows missed:} {detff_pe_x1_kit_tcq_rr, missed: 1.71929 (at most 1) at slow; 2 values from 1.7192 to 1.7193, 2 outside}}}

test study-3.5 {a cell with no miss says so, on stdout and in the document} -body {
    set report [changed $whole_report {
        {"name": "detff_pe_x1_height", "status": "fail"} {"name": "detff_pe_x1_height", "status": "pass"}
        {"stretch row detff_pe_x1_kit_tcq_rr, missed:} {"a note on detff_pe_x1_kit_tcq_rr, missed:}
    }]
    lassign [study [report_folder $report $whole_values]] status stdout stderr
    set text [read_file [file join $project build doc study.rst]]
    list $status [lindex [misses_part $stdout] end] \
        [string match "*detff_pe_x1 misses no row and no stretch row.*" [join [plain $text] " "]]
} -result {0 {detff_pe_x1: no miss} 1}

test study-3.6 {a stretch row that was not measured is listed} -body {
    set report [changed $whole_report {
        {stretch row detff_pe_x1_kit_tcq_rr, missed: 1.71929 (at most 1) at slow; 2 values from 1.7192 to 1.7193, 2 outside}
        {stretch row detff_pe_x1_kit_tcq_rr, not measured: there is no [[bench]] named detff_pe_x1_kit yet}
    }]
    lassign [study [report_folder $report $whole_values]] status stdout stderr
    lindex [misses_part $stdout] end
} -result {detff_pe_x1_kit_tcq_rr, not measured: there is no [[bench]] named detff_pe_x1_kit yet}

#-----------------------------------------------------------------------
# arguments and procedures
#-----------------------------------------------------------------------

test study-4.1 {an unknown option stops with status 2} -body {
    kadet_in $project study --fast
} -result {2 1 {kadet: study: unknown word '--fast'; usage: tclsh kadet.tcl study [--report FOLDER]}}

test study-4.2 {an extra argument stops with status 2} -body {
    kadet_in $project study whole
} -result {2 1 {kadet: study: unknown word 'whole'; usage: tclsh kadet.tcl study [--report FOLDER]}}

test study-4.3 {--report without a folder stops with status 2} -body {
    kadet_in $project study --report
} -result {2 1 {kadet: --report needs a folder}}

test study-4.4 {numbers as the sign-off writes them, and nothing else} -body {
    in_study {lmap text {1 1.0 -2.5e-3 .5 7. NaN Inf 0x10 { 1} {} 1,5 1e} {kadet::study::number $text}}
} -result {0 1 1 1 1 1 0 0 0 0 0 0 0}

test study-4.5 {DETFFs are the cells whose description says kind detff} -body {
    in_study {kadet::study::detffs}
} -result {0 detff_jk_x1 detff_pe_x1}

test study-4.6 {the kit flip-flop's area from the kit's typical Liberty} -body {
    in_study {kadet::study::kit_area}
} -result {0 48.9888}

# the project's own tree is a git work tree in CI, a clean clone
test study-4.7 {the commit of the project's work tree} -body {
    set phrase [in_study {kadet::study::revision}]
    if {[file exists [file join $root .git]]} {
        string match {0 the work tree at commit *, which has *} $phrase
    } else {
        string match {0 a folder that is no git work tree*} $phrase
    }
} -result 1

remove_scratch
cleanupTests
