#-----------------------------------------------------------------------
# study.tcl   KADET DETFF comparison from the whole sign-off run
#-----------------------------------------------------------------------

package require json
package require csv

namespace eval kadet::study {
    variable reference sg13g2_dfrbpq_1
    variable report    build/signoff/kadet-whole
    variable document  build/doc/study.rst

    # kit Liberty that gives the reference's area, under PDK_ROOT
    variable kit_liberty {ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib}

    # table columns: name, DETFF row, reference row, unit, digits.  An
    # empty reference row is not measured on the kit's flip-flop.
    variable columns {
        tcq_rr   CELL_tcq_rr          REF_tcq_rr  ps      1
        tcq_rf   CELL_tcq_rf          REF_tcq_rf  ps      1
        tcq_fr   CELL_tcq_fr          {}          ps      1
        tcq_ff   CELL_tcq_ff          {}          ps      1
        mismatch CELL_mismatch        {}          ps      2
        supply   CELL_supply_CORNER   REF_supply  ps/10mV 2
        captured CELL_capture         {}          {}      -
        retained CELL_retention       {}          {}      -
        energy   CELL_energy          REF_energy  fJ      2
    }

    # ratios to the reference: DETFF column over reference column.  A
    # falling-edge delay is set against the rising-edge delay of the
    # same Q edge, since the kit's flip-flop has no falling-edge arc.
    variable ratios {
        tcq_rr tcq_rr
        tcq_rf tcq_rf
        tcq_fr tcq_rr
        tcq_ff tcq_rf
        supply supply
        energy energy
        area   area
    }
}

proc kadet::study::usage {} {
    return "usage: tclsh kadet.tcl study \[--report FOLDER\]"
}

#-----------------------------------------------------------------------
# inputs
#-----------------------------------------------------------------------

# Decimal number as the sign-off writes it; Tcl's own test would also
# take NaN, Inf, hex and padded text.
proc kadet::study::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc kadet::study::detffs {} {
    set found {}
    foreach cell $kadet::cells {
        if {![file isfile [kadet::path cells $cell.tcl]]} {
            continue
        }
        if {[dict get [kadet::char::description $cell] kind] eq "detff"} {
            lappend found $cell
        }
    }
    if {![llength $found]} {
        kadet::fail "no cell description in cells/ says kind detff" 1
    }
    return [lsort $found]
}

# report.json as a dict, refused unless it is a whole run with a spec
# check.  tcllib's parser ignores text after the first value, so the
# text must also end where the object does.
proc kadet::study::read_report {folder} {
    set file [file join $folder report.json]
    set name [kadet::relative $file]
    if {![file isfile $file] || ![file readable $file]} {
        kadet::fail "the sign-off report is missing or unreadable: $name" 1
    }
    set text [string trim [kadet::read_text $file "sign-off report"]]
    if {[catch {json::many-json2dict $text} values] || [llength $values] != 1
        || [string index $text 0] ne "\{" || [string index $text end] ne "\}"} {
        kadet::fail "$name is not one JSON object" 1
    }
    set report [lindex $values 0]
    if {[catch {dict size $report}]} {
        kadet::fail "$name is not one JSON object" 1
    }

    # whole run
    foreach key {version name verdict not_run figures checks} {
        if {![dict exists $report $key]} {
            kadet::fail "$name has no '$key'" 1
        }
    }
    set verdict [dict get $report verdict]
    if {$verdict ni {PASS OPEN FAIL PARTIAL}} {
        kadet::fail "$name has an unknown verdict '$verdict'" 1
    }
    set not_run [dict get $report not_run]
    if {[catch {llength $not_run}]} {
        kadet::fail "$name has an unreadable not_run" 1
    }
    if {$verdict eq "PARTIAL" || [llength $not_run]} {
        set left [expr {[llength $not_run] ? "not run: [join $not_run {, }]" : "no check named as not run"}]
        kadet::fail "$name is from a partial run (verdict $verdict, $left); study needs the whole run of $kadet::config" 1
    }
    if {[catch {dict exists $report checks spec} present] || !$present} {
        kadet::fail "$name has no spec check" 1
    }

    # spec items and notes
    set spec [dict get $report checks spec]
    foreach key {items notes} {
        if {[catch {dict exists $spec $key} present] || !$present} {
            kadet::fail "$name: the spec check has no $key" 1
        }
    }
    set count 0
    foreach item [dict get $spec items] {
        incr count
        foreach key {name status text} {
            if {[catch {dict exists $item $key} present] || !$present} {
                kadet::fail "$name: spec item $count has no $key" 1
            }
        }
    }
    dict set report file $file
    return $report
}

# values.csv as a dict row -> where -> {value unit netlist line}.
proc kadet::study::read_values {folder} {
    set file [file join $folder spec values.csv]
    set name [kadet::relative $file]
    if {![file isfile $file] || ![file readable $file]} {
        kadet::fail "the sign-off values are missing or unreadable: $name" 1
    }
    set lines [split [string map {\r ""} [kadet::read_text $file "sign-off values"]] \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {![llength $lines]} {
        kadet::fail "$name is empty" 1
    }

    # header
    set header [csv::split [lindex $lines 0]]
    set at {}
    foreach key {row where value unit netlist} {
        set index [lsearch -exact $header $key]
        if {$index < 0} {
            kadet::fail "$name: the header has no column '$key'" 1
        }
        dict set at $key $index
    }

    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv::split $line} fields] || [llength $fields] != [llength $header]} {
            kadet::fail "$name line $number is not [llength $header] fields: $line" 1
        }
        set entry {}
        foreach key {row where value unit netlist} {
            dict set entry $key [lindex $fields [dict get $at $key]]
        }
        set row [dict get $entry row]
        set where [dict get $entry where]
        if {[dict exists $values $row $where]} {
            kadet::fail "$name line $number repeats $row at $where" 1
        }
        dict set values $row $where [list [dict get $entry value] [dict get $entry unit] \
                                         [dict get $entry netlist] $number]
    }
    return [dict create file $file values $values]
}

# One figure of values.csv, refused when missing, not a number, in
# another unit or measured on the schematic.
proc kadet::study::figure {values row corner unit} {
    set name [kadet::relative [dict get $values file]]
    if {![dict exists $values values $row $corner]} {
        kadet::fail "$name has no value of $row at $corner" 1
    }
    lassign [dict get $values values $row $corner] value found netlist line
    if {![number $value]} {
        kadet::fail "$name line $line: the value of $row at $corner is not a number: '$value'" 1
    }
    if {$found ne $unit} {
        kadet::fail "$name line $line: $row at $corner is in '$found', not '$unit'" 1
    }
    if {$netlist ne "layout"} {
        kadet::fail "$name line $line: $row at $corner was measured on the '$netlist' netlist, not the extracted layout" 1
    }
    return [expr {double($value)}]
}

proc kadet::study::kit_area {} {
    variable kit_liberty
    variable reference
    set file [file join [kadet::pdk_root] {*}$kit_liberty]
    if {![file isfile $file]} {
        kadet::fail "the kit's typical Liberty is missing: $file (PDK_ROOT is [kadet::pdk_root])" 1
    }
    set text [kadet::read_text $file "kit Liberty"]
    if {![regexp -indices "\\mcell\\s*\\(\\s*\"?$reference\"?\\s*\\)" $text start]} {
        kadet::fail "$file has no cell $reference" 1
    }
    set start [lindex $start 1]
    if {![regexp -indices -start $start {\mcell\s*\(} $text end]} {
        set end [string length $text]
    }
    set body [string range $text $start [lindex $end 0]]
    if {![regexp {\n\s*area\s*:\s*([^;\s]+)\s*;} $body -> area] || ![number $area]} {
        kadet::fail "$file gives $reference no area" 1
    }
    return [expr {double($area)}]
}

proc kadet::study::report_area {report cell} {
    set name [kadet::relative [dict get $report file]]
    set key $cell.area_um2
    if {[catch {dict exists [dict get $report figures] $key} present] || !$present} {
        kadet::fail "$name has no figure $key" 1
    }
    set value [dict get $report figures $key]
    if {![number $value]} {
        kadet::fail "$name: the figure $key is not a number: '$value'" 1
    }
    return [expr {double($value)}]
}

# Every expected figure as a dict corner -> cell -> column -> value.
# Figures are looked up corner by corner, cell by cell, in column order,
# so that a refusal names the first missing one in table order.
proc kadet::study::table {report values cells corners} {
    variable columns
    variable reference
    set table {}
    foreach corner $corners {
        foreach cell [list {*}$cells $reference] {
            foreach {column detff kit unit digits} $columns {
                set pattern [expr {$cell eq $reference ? $kit : $detff}]
                if {$pattern eq ""} {
                    continue
                }
                set row [string map [list CELL $cell REF $cell CORNER $corner] $pattern]
                dict set table $corner $cell $column [figure $values $row $corner $unit]
            }
        }
    }
    set areas {}
    foreach cell $cells {
        dict set areas $cell [report_area $report $cell]
    }
    dict set areas $reference [kit_area]
    foreach corner $corners {
        dict for {cell area} $areas {
            dict set table $corner $cell area $area
        }
    }
    return $table
}

#-----------------------------------------------------------------------
# misses
#-----------------------------------------------------------------------

# Failed spec items and missed stretch rows of each cell, as the report
# gives them.  The report's status is the verdict; no limit is judged
# again here.
proc kadet::study::misses {report cells} {
    set spec [dict get $report checks spec]
    set found {}
    foreach cell $cells {
        set failed {}
        foreach item [dict get $spec items] {
            if {[string first ${cell}_ [dict get $item name]] != 0
                || [dict get $item status] ne "fail"} {
                continue
            }
            set pending ""
            if {[dict exists $item pending] && [dict get $item pending] ne "null"} {
                set pending [dict get $item pending]
            }
            lappend failed [list [dict get $item name] [dict get $item text] $pending]
        }
        set stretch {}
        foreach note [dict get $spec notes] {
            if {[regexp {^stretch row (\S+), (missed|not measured): (.*)$} $note -> row what text]
                && [string first ${cell}_ $row] == 0} {
                lappend stretch [list $row "$what: $text"]
            }
        }
        dict set found $cell [dict create failed $failed stretch $stretch]
    }
    return $found
}

#-----------------------------------------------------------------------
# run and work tree
#-----------------------------------------------------------------------

# The project's folder and its commit, as the end of the phrase "study
# ran in ...".
proc kadet::study::revision {} {
    set root [kadet::root]
    if {[catch {exec git -C $root rev-parse --show-toplevel 2>@1} top]
        || [file normalize $top] ne [file normalize $root]
        || [catch {exec git -C $root rev-parse --short HEAD 2>@1} commit]
        || [catch {exec git -C $root status --porcelain 2>@1} changes]} {
        return "a folder that is no git work tree, so the commit is not known"
    }
    if {[string trim $changes] ne ""} {
        return "the work tree at commit $commit, which has uncommitted changes"
    }
    return "the work tree at commit $commit, which has no uncommitted changes"
}

#-----------------------------------------------------------------------
# text
#-----------------------------------------------------------------------

proc kadet::study::value {number digits} {
    if {$digits eq "-"} {
        return [format %g $number]
    }
    set text [format %.${digits}f $number]
    if {[regexp {^-[0.]+$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

# Figures of one cell at a corner, in column order, n/a where the
# reference has no row.
proc kadet::study::cells_line {table corner cell} {
    variable columns
    set line [list $cell]
    foreach {column detff kit unit digits} $columns {
        if {[dict exists $table $corner $cell $column]} {
            lappend line [value [dict get $table $corner $cell $column] $digits]
        } else {
            lappend line n/a
        }
    }
    lappend line [value [dict get $table $corner $cell area] 2]
    return $line
}

proc kadet::study::ratios_line {table corner cell} {
    variable ratios
    variable reference
    set line [list $cell]
    foreach {column against} $ratios {
        set base [dict get $table $corner $reference $against]
        if {$base == 0} {
            lappend line n/a
        } else {
            lappend line [format %.3f [expr {[dict get $table $corner $cell $column] / $base}]]
        }
    }
    return $line
}

proc kadet::study::headings {} {
    variable columns
    set names [list cell]
    set units [list ""]
    foreach {column detff kit unit digits} $columns {
        lappend names $column
        lappend units $unit
    }
    lappend names area
    lappend units um2
    return [list $names $units]
}

# Plain columns for the terminal: first column left, the rest right.
proc kadet::study::columns_text {rows} {
    set widths {}
    foreach row $rows {
        set index 0
        foreach field $row {
            set width [string length $field]
            if {[llength $widths] <= $index} {
                lappend widths $width
            } elseif {$width > [lindex $widths $index]} {
                lset widths $index $width
            }
            incr index
        }
    }
    set lines {}
    foreach row $rows {
        set fields {}
        set index 0
        foreach field $row {
            set width [lindex $widths $index]
            lappend fields [format [expr {$index ? "%${width}s" : "%-${width}s"}] $field]
            incr index
        }
        lappend lines [string trimright [join $fields "  "]]
    }
    return [join $lines \n]
}

proc kadet::study::terminal {run table misses cells corners facts} {
    variable reference
    variable ratios
    set lines [list "study: run [dict get $run name], verdict [dict get $run verdict], signoff [dict get $run version]" \
                   "study: read [dict get $run report] and [dict get $run values]" \
                   "study: ran in [dict get $run revision]" \
                   "" "tcq_XY: CK edge X to Q edge Y (r rise, f fall); n/a: not measured on $reference"]

    # figures and ratios of each corner
    lassign [headings] names units
    foreach corner $corners {
        set corner_facts [dict get $facts $corner]
        lappend lines "" "$corner ([dict get $corner_facts process], [dict get $corner_facts vdd] V, [dict get $corner_facts temp] C)"
        set rows [list $names $units]
        foreach cell [list {*}$cells $reference] {
            lappend rows [cells_line $table $corner $cell]
        }
        lappend lines [columns_text $rows]
        lappend lines "" "$corner, over $reference (tcq_fr over its tcq_rr, tcq_ff over its tcq_rf)"
        set rows [list [list cell {*}[dict keys $ratios]]]
        foreach cell $cells {
            lappend rows [ratios_line $table $corner $cell]
        }
        lappend lines [columns_text $rows]
    }

    # misses
    lappend lines "" "misses"
    foreach cell $cells {
        set failed [dict get $misses $cell failed]
        set stretch [dict get $misses $cell stretch]
        if {![llength $failed] && ![llength $stretch]} {
            lappend lines "$cell: no miss"
            continue
        }
        lappend lines $cell
        if {![llength $failed]} {
            lappend lines "  failed rows: none"
        } else {
            lappend lines "  failed rows:"
        }
        foreach entry $failed {
            lassign $entry row text pending
            lappend lines "    $row: $text"
            if {$pending eq ""} {
                lappend lines "      not on the pending list"
            } else {
                lappend lines "      pending: $pending"
            }
        }
        if {![llength $stretch]} {
            lappend lines "  stretch rows missed: none"
        } else {
            lappend lines "  stretch rows missed:"
        }
        foreach entry $stretch {
            lassign $entry row text
            lappend lines "    $row, $text"
        }
    }
    return [join $lines \n]
}

#-----------------------------------------------------------------------
# document
#-----------------------------------------------------------------------

# Text for a table cell or a sentence: inline markup characters are
# escaped, and so is a trailing underscore, which would make a link.
proc kadet::study::escape {text} {
    set text [string map [list \\ \\\\ * \\* ` \\` | \\|] $text]
    regsub -all {_(?=\W|$)} $text {\\_} text
    return $text
}

# Simple reStructuredText table.  Fields longer than their column's
# limit (0 for none) are wrapped onto continuation lines, which leave
# the first column empty.
proc kadet::study::rst_table {header rows {limits {}}} {
    set broken {}
    foreach row $rows {
        set fields {}
        set index 0
        foreach field $row {
            set limit [lindex $limits $index]
            if {$limit eq "" || $limit == 0} {
                lappend fields [list $field]
            } else {
                lappend fields [lrange [wrap $field $limit] 0 end-1]
            }
            incr index
        }
        lappend broken $fields
    }
    set widths {}
    foreach row [list {*}[lmap row $header {lmap field $row {list $field}}] {*}$broken] {
        set index 0
        foreach field $row {
            set width [tcl::mathfunc::max {*}[lmap line $field {string length $line}]]
            if {[llength $widths] <= $index} {
                lappend widths $width
            } elseif {$width > [lindex $widths $index]} {
                lset widths $index $width
            }
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row $header {
        lappend lines [rst_row $row $widths]
    }
    lappend lines $rule
    foreach row $broken {
        set count [tcl::mathfunc::max {*}[lmap field $row {llength $field}]]
        for {set at 0} {$at < $count} {incr at} {
            lappend lines [rst_row [lmap field $row {lindex $field $at}] $widths]
        }
    }
    lappend lines $rule ""
    return $lines
}

proc kadet::study::rst_row {row widths} {
    set fields {}
    foreach field $row width $widths {
        lappend fields [format %-${width}s $field]
    }
    return [string trimright [join $fields "  "]]
}

proc kadet::study::title {number text} {
    set heading "$number. $text"
    set rule [string repeat - [string length $heading]]
    return [list $rule $heading $rule ""]
}

proc kadet::study::document {run table misses cells corners facts} {
    variable reference
    variable ratios
    set cell_names [join $cells ", "]
    set lines {
        ".. ----------------------------------------------------------------------"
        ".. study.rst   KADET DETFF comparison with the kit's flip-flop"
        ".. ----------------------------------------------------------------------"
    }
    lappend lines ".. Generated by 'tclsh kadet.tcl study'; edit tcl/study.tcl, not this file." ""
    set heading "KADET DETFF comparison"
    lappend lines [string repeat = [string length $heading]] $heading [string repeat = [string length $heading]] ""

    # design and run
    set section 0
    lappend lines {*}[title [incr section] Design]
    lappend lines {*}[wrap "The DETFFs of KADET ($cell_names) are set beside the kit's $reference, a flip-flop that captures on the rising clock edge only. A DETFF captures on both clock edges, so it carries the same data rate at half the clock frequency. Every delay, slope and energy was measured on extracted netlists by the testbenches of the whole sign-off run."]
    lappend lines {*}[wrap "The figures come from the sign-off run [dict get $run name] (verdict [dict get $run verdict], signoff [dict get $run version]). They were read from [dict get $run report] and [dict get $run values] by kadet.tcl study in [dict get $run revision]. The areas are the lvs check's figures for the DETFFs and the kit's typical Liberty for $reference."]

    # benches
    lappend lines {*}[title [incr section] "Testbenches and conditions"]
    lappend lines {*}[wrap "Each figure is taken from the testbench given in the following table, at every corner of the specification."]
    lappend lines {*}[rst_table {{Testbench Figures Conditions}} {
        {edges_CELL {tcq_rr, tcq_rf, tcq_fr, tcq_ff} {CK edge to Q edge (r rise, f fall) at VDD, read from each arc's least-squares line against VDD, 10 fF load, 50 ps clock slew, 10 ns clock period, thresholds at half the local VDD}}
        {edges_CELL mismatch {max(abs(tcq_rr - tcq_fr), abs(tcq_rf - tcq_ff))}}
        {edges_CELL supply {VDD ramped from VDD + 50 mV to VDD - 50 mV over 40 clock edges, with CK and D swinging to the ramped supply, largest absolute least-squares slope of the arcs, per 10 mV}}
        {capture_CELL captured {1 when each value is written on each edge}}
        {retain_CELL retained {1 when both stored values are kept with the clock stopped}}
        {power_CELL energy {energy per bit at 20 Mb/s, DETFF at 10 MHz, flip-flop at 20 MHz, over 32 bits of PRBS7 data with 16 toggles, counting the cell's supply with the 10 fF load and VDD times the charge that the CK and D drivers give while pulling up}}
    } {0 0 56}]
    lappend lines {*}[wrap "The edges testbench of $reference measures its two rising-edge arcs only, and its supply figure is fitted over those two arcs. Its falling-edge delays and mismatch are therefore not applicable, and the capture and retention testbenches are not run on it."]
    lappend lines {*}[wrap "Two tests of make test check these figures at the typ corner after the sign-off run. tests/runs/edges.test runs each cell again with VDD held at 1.15, 1.20 and 1.25 V and requires the ramp's supply figure within 5% of the static secant, each delay within 2% and the mismatch within 1 ps. tests/runs/power.test requires the energy per bit of detff_jk_x1 within 10% of a sum over the same bits of the Liberty's internal energies and C V squared of the pins and the load."]

    # corners
    lassign [headings] names units
    set header [list [lreplace $names 0 0 Cell] $units]
    foreach corner $corners {
        set corner_facts [dict get $facts $corner]
        set where "[dict get $corner_facts process], [dict get $corner_facts vdd] V, [dict get $corner_facts temp] C"
        lappend lines {*}[title [incr section] "Corner $corner"]
        lappend lines {*}[wrap "The figures at the $corner corner ($where) are listed in the following table."]
        set rows {}
        foreach cell [list {*}$cells $reference] {
            lappend rows [cells_line $table $corner $cell]
        }
        lappend lines {*}[rst_table $header $rows]
        lappend lines {*}[wrap "The following table gives each figure over the same figure of $reference. A falling-edge delay is set against the reference's rising-edge delay of the same Q edge, so tcq_fr is over its tcq_rr and tcq_ff over its tcq_rf."]
        set rows {}
        foreach cell $cells {
            lappend rows [ratios_line $table $corner $cell]
        }
        lappend lines {*}[rst_table [list [list Cell {*}[dict keys $ratios]]] $rows]
    }

    # misses
    lappend lines {*}[title [incr section] Misses]
    lappend lines {*}[wrap "A row is missed when the sign-off report gives it the status fail, and a stretch row when the report's notes say that it missed or was not measured. The results are quoted as the report states them."]
    foreach cell $cells {
        set failed [dict get $misses $cell failed]
        set stretch [dict get $misses $cell stretch]
        if {![llength $failed] && ![llength $stretch]} {
            lappend lines {*}[wrap "$cell misses no row and no stretch row."]
            continue
        }
        if {[llength $failed]} {
            lappend lines {*}[wrap "The rows that $cell fails are listed in the following table, each with its reason where it is on the pending list."]
            set rows {}
            foreach entry $failed {
                lassign $entry row text pending
                if {$pending eq ""} {
                    set pending "not listed"
                }
                lappend rows [list $row [escape $text] [escape $pending]]
            }
            lappend lines {*}[rst_table {{Row Result Pending}} $rows {0 40 40}]
        } else {
            lappend lines {*}[wrap "$cell fails no row."]
        }
        if {[llength $stretch]} {
            lappend lines {*}[wrap "The stretch rows that $cell misses are listed in the following table."]
            set rows {}
            foreach entry $stretch {
                lassign $entry row text
                lappend rows [list $row [escape $text]]
            }
            lappend lines {*}[rst_table {{Row Result}} $rows {0 48}]
        } else {
            lappend lines {*}[wrap "$cell misses no stretch row."]
        }
    }
    return [join $lines \n]
}

# Paragraph with a blank line after it.
proc kadet::study::wrap {text {width 76}} {
    return [list {*}[kadet::wrap $text $width] ""]
}

#-----------------------------------------------------------------------
# command
#-----------------------------------------------------------------------

proc kadet::study::command {argv} {
    variable report
    variable document
    set folder [kadet::path $report]
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            --report {
                if {![llength $argv]} {
                    kadet::fail "--report needs a folder"
                }
                set argv [lassign $argv folder]
                set folder [file normalize $folder]
            }
            default {
                kadet::fail "study: unknown word '$word'; [usage]"
            }
        }
    }

    # inputs, every one checked before anything is written
    set cells [detffs]
    set facts [kadet::ngspice::locked_corners]
    set corners [dict keys $facts]
    set found [read_report $folder]
    set values [read_values $folder]
    set table [table $found $values $cells $corners]
    set misses [misses $found $cells]
    set run [dict create name [dict get $found name] verdict [dict get $found verdict] \
                 version [dict get $found version] revision [revision] \
                 report [kadet::relative [dict get $found file]] \
                 values [kadet::relative [dict get $values file]]]

    puts [terminal $run $table $misses $cells $corners $facts]

    # document
    kadet::take_lock
    set file [kadet::path $document]
    file mkdir [file dirname $file]
    kadet::write_text $file.new [document $run $table $misses $cells $corners $facts]\n
    file rename -force $file.new $file
    puts "study: wrote [kadet::relative $file]"
}
