#-----------------------------------------------------------------------
# edges.test   clock-to-Q fits of the edges benches
#-----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set fit [file join $root benches edges.tcl]

# Lines of edges.txt for an arc on a straight line: tcq(v) = base +
# slope * (v - 1.2), base in ps and slope in ps per 10 mV, over count
# edges that step VDD down 5 mV from 1.25 V.
proc arc_lines {arc base slope {count 20}} {
    set lines {}
    for {set k 0} {$k < $count} {incr k} {
        set vdd [expr {1.25 - 0.005 * $k}]
        set tcq [expr {($base + $slope * ($vdd - 1.2) / 0.01) * 1e-12}]
        lappend lines [format "%s %d %.6f %.6e" $arc $k $vdd $tcq]
    }
    return $lines
}

# Runs the fit on the text as edges.txt; returns {status stdout stderr}.
proc run_fit {text args} {
    global fit env
    set folder [scratch]
    write_file $folder/edges.txt $text
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VDD) 1.2
    set result [child $fit {*}$args]
    unset env(SIGNOFF_DIR) env(SIGNOFF_VDD)
    array set env $saved
    return $result
}

proc figure {stdout name} {
    if {![regexp -line "^$name\\s+=\\s+(\\S+)$" $stdout -> value]} {
        return "no $name"
    }
    return $value
}

proc four_arcs {rr rf fr ff} {
    set lines [list "# arc edge vdd_v tcq_s"]
    foreach arc {rr rf fr ff} spec [list $rr $rf $fr $ff] {
        lappend lines {*}[arc_lines $arc {*}$spec]
    }
    return [join $lines \n]\n
}

#-----------------------------------------------------------------------
# fits
#-----------------------------------------------------------------------

test edges-1.1 {straight lines give their delay at VDD and their slope} -body {
    lassign [run_fit [four_arcs {200 -3} {210 -2} {204 -1} {205 -2.5}] 20 rr rf fr ff] status stdout stderr
    list $status [figure $stdout tcq_rr_ps] [figure $stdout slope_rr_ps_per_10mv] \
        [figure $stdout tcq_rf_ps] [figure $stdout tcq_fr_ps] [figure $stdout tcq_ff_ps] $stderr
} -result {0 200.0000 -3.0000 210.0000 204.0000 205.0000 {}}

test edges-1.2 {the worst slope is the largest magnitude, rr first} -body {
    lassign [run_fit [four_arcs {200 -4} {200 -1} {200 3.5} {200 -2}] 20 rr rf fr ff] status stdout stderr
    list $status [figure $stdout dvdd_ps_per_10mv]
} -result {0 4.0000}

test edges-1.3 {the worst slope is the largest magnitude, ff last} -body {
    lassign [run_fit [four_arcs {200 -2} {200 -1} {200 3.5} {200 -4}] 20 rr rf fr ff] status stdout stderr
    list $status [figure $stdout dvdd_ps_per_10mv]
} -result {0 4.0000}

test edges-1.4 {a rising slope counts by its magnitude} -body {
    lassign [run_fit [four_arcs {200 -2} {200 -1} {200 4.5} {200 -4}] 20 rr rf fr ff] status stdout stderr
    list $status [figure $stdout dvdd_ps_per_10mv]
} -result {0 4.5000}

test edges-1.5 {mismatch takes the rising-Q pair when it differs more} -body {
    lassign [run_fit [four_arcs {200 -3} {210 -3} {207 -3} {212 -3}] 20 rr rf fr ff] status stdout stderr
    list $status [figure $stdout mismatch_ps]
} -result {0 7.0000}

test edges-1.6 {mismatch takes the falling-Q pair when it differs more, either sign} -body {
    lassign [run_fit [four_arcs {200 -3} {210 -3} {198 -3} {201 -3}] 20 rr rf fr ff] status stdout stderr
    list $status [figure $stdout mismatch_ps]
} -result {0 9.0000}

test edges-1.7 {mismatch pairs the same Q edge, never rr with rf} -body {
    lassign [run_fit [four_arcs {200 -3} {230 -3} {200 -3} {230 -3}] 20 rr rf fr ff] status stdout stderr
    list $status [figure $stdout mismatch_ps]
} -result {0 0.0000}

test edges-1.8 {two arcs of the reference give no mismatch} -body {
    set text [join [concat [arc_lines rr 150 -3.4] [arc_lines rf 160 -3.5]] \n]
    lassign [run_fit $text 20 rr rf] status stdout stderr
    list $status [figure $stdout dvdd_ps_per_10mv] [figure $stdout mismatch_ps]
} -result {0 3.5000 {no mismatch_ps}}

test edges-1.9 {a delay just under half the edge spacing is fitted} -body {
    lassign [run_fit [four_arcs {2499 0} {200 -1} {200 -1} {200 -1}] 20 rr rf fr ff] status stdout stderr
    list $status [figure $stdout tcq_rr_ps]
} -result {0 2499.0000}

#-----------------------------------------------------------------------
# refusals
#-----------------------------------------------------------------------

test edges-2.1 {a delay just past half the edge spacing fails} -body {
    lassign [run_fit [four_arcs {2501 0} {200 -1} {200 -1} {200 -1}] 20 rr rf fr ff] status stdout stderr
    list $status $stdout [regexp {outside 0 to 2.5e-9} $stderr]
} -result {1 {} 1}

test edges-2.2 {a negative delay fails} -body {
    lassign [run_fit [four_arcs {-5 0} {200 -1} {200 -1} {200 -1}] 20 rr rf fr ff] status stdout stderr
    list $status $stdout
} -result {1 {}}

test edges-2.3 {an arc one edge short fails} -body {
    set text [join [concat [arc_lines rr 150 -3.4 19] [arc_lines rf 160 -3.5]] \n]
    lassign [run_fit $text 20 rr rf] status stdout stderr
    list $status $stdout [string trim $stderr]
} -match glob -result {1 {} {*arc rr has 19 edges, not 20}}

test edges-2.4 {a failed measure's word in place of a delay fails} -body {
    set lines [arc_lines rr 150 -3.4]
    lset lines 5 "rr 5 1.225 failed"
    set text [join [concat $lines [arc_lines rf 160 -3.5]] \n]
    lassign [run_fit $text 20 rr rf] status stdout stderr
    list $status $stdout [regexp {not a number: 'failed'} $stderr]
} -result {1 {} 1}

test edges-2.5 {a line with a missing field fails} -body {
    set lines [arc_lines rr 150 -3.4]
    lset lines 0 "rr 0 1.25"
    set text [join [concat $lines [arc_lines rf 160 -3.5]] \n]
    lassign [run_fit $text 20 rr rf] status stdout stderr
    list $status [regexp {line 1 is not} $stderr]
} -result {1 1}

test edges-2.6 {an arc that was not asked for fails} -body {
    set text [join [concat [arc_lines rr 150 -3.4] [arc_lines rf 160 -3.5]] \n]
    lassign [run_fit $text 20 rr] status stdout stderr
    list $status [regexp {names arc 'rf'} $stderr]
} -result {1 1}

test edges-2.7 {an empty file fails} -body {
    lassign [run_fit "" 20 rr rf] status stdout stderr
    list $status $stdout
} -result {1 {}}

test edges-2.8 {a missing edges.txt fails} -body {
    global env
    set env(SIGNOFF_DIR) [scratch]
    set env(SIGNOFF_VDD) 1.2
    lassign [child $fit 20 rr rf] status stdout stderr
    unset env(SIGNOFF_DIR) env(SIGNOFF_VDD)
    list $status [regexp {can't read} $stderr]
} -result {1 1}

test edges-2.9 {a missing corner VDD fails} -body {
    global env
    set folder [scratch]
    write_file $folder/edges.txt [join [arc_lines rr 150 -3.4] \n]
    set env(SIGNOFF_DIR) $folder
    lassign [child $fit 20 rr] status stdout stderr
    unset env(SIGNOFF_DIR)
    list $status [regexp {SIGNOFF_VDD is not set} $stderr]
} -result {1 1}

test edges-2.10 {edges all at one VDD fail} -body {
    set lines {}
    for {set k 0} {$k < 20} {incr k} {
        lappend lines "rr $k 1.2 2.0e-10"
    }
    lassign [run_fit [join $lines \n] 20 rr] status stdout stderr
    list $status [regexp {no range of VDD} $stderr]
} -result {1 1}

test edges-2.11 {an unknown arc on the command line fails} -body {
    lassign [run_fit [join [arc_lines rr 150 -3.4] \n] 20 rx] status stdout stderr
    list $status [regexp {unknown arc 'rx'} $stderr]
} -result {1 1}

remove_scratch
cleanupTests
