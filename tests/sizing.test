#-----------------------------------------------------------------------
# sizing.test   DETFF sizing sweeps, without ngspice
#-----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

namespace eval kadet {variable root $::root}
foreach file {library ngspice char sizing} {
    source [file join $root tcl $file.tcl]
}

set cases [file join $root tests cases sizing]
set stand_in [file join $cases bin]

proc case_text {name} {
    global cases
    return [read_file [file join $cases $name]]
}

proc parse_case {name} {
    kadet::sizing::parse_output [case_text $name]
}

# Sets an environment variable for the length of a script, and puts
# back its value or its absence.
proc with_env {name value script} {
    global env
    set had [info exists env($name)]
    if {$had} {
        set saved $env($name)
    }
    set env($name) $value
    set status [catch {uplevel 1 $script} result options]
    if {$had} {
        set env($name) $saved
    } else {
        unset env($name)
    }
    return -options $options $result
}

# Kit of empty model files with a start-up that loads two compiled
# models, as the kit's own names them.
proc scratch_kit {} {
    set folder [scratch]
    set library [file join $folder ihp-sg13g2 libs.tech ngspice]
    foreach path {models/cornerMOSlv.lib osdi/psp103.osdi osdi/psp103_nqs.osdi} {
        write_file [file join $library $path] ""
    }
    write_file [file join $library .spiceinit] [join [list \
        "* kit start-up" \
        "osdi  '\$PDK_ROOT/\$PDK/libs.tech/ngspice/osdi/psp103.osdi'" \
        "osdi  '\$PDK_ROOT/\$PDK/libs.tech/ngspice/osdi/psp103_nqs.osdi'"] \n]\n
    return $folder
}

proc with_kit {script} {
    with_env PDK_ROOT [scratch_kit] {
        uplevel 1 $script
    }
}

# Runs a script with the project's root at another folder.
proc in_project {folder script} {
    set saved $kadet::root
    set kadet::root $folder
    set status [catch {uplevel 1 $script} result options]
    set kadet::root $saved
    return -options $options $result
}

# Project copy with the views that the sizing study needs.  The layout
# copy sits beside build/extracted, and the extracted netlist is the
# schematic with its devices renamed X1, X2 and so on, as Magic names
# them.
proc project_with_views {} {
    set folder [project_copy]
    foreach cell {detff_pe_x1 detff_jk_x1} {
        write_file $folder/build/views/$cell.mag [read_file $folder/mag/$cell.mag]
        write_file $folder/build/extracted/$cell.spice [renamed [read_file $folder/spice/$cell.spice]]
    }
    return $folder
}

proc renamed {netlist} {
    set count 0
    set lines {}
    foreach line [split $netlist \n] {
        if {[regexp {^X\S+(\s.*)$} $line -> rest]} {
            set line "X[incr count]$rest"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Runs kadet.tcl size in a project with the stand-in ngspice and a
# scratch kit, and returns {status stdout stderr}.
proc size_in {project output retain status args} {
    global env stand_in cases
    with_env PATH $stand_in:$env(PATH) {
        with_env PDK_ROOT [scratch_kit] {
            with_env SIZING_REPLAY [file join $cases $output] {
                with_env SIZING_REPLAY_RETAIN [file join $cases $retain] {
                    with_env SIZING_REPLAY_STATUS $status {
                        set result [child [file join $project kadet.tcl] size {*}$args]
                    }
                }
            }
        }
    }
    return $result
}

kadet::sizing::use detff_pe_x1

#-----------------------------------------------------------------------
# size substitution
#-----------------------------------------------------------------------

test sizing-1.1 {w and l of a known device are set} -body {
    set netlist [kadet::sizing::resize [case_text cell.spice] {XM1 w 0.5 XM1 l 1.2}]
    lsearch -inline -all -regexp [split $netlist \n] {^XM1}
} -result {{XM1 Y A VSS VSS sg13_lv_nmos w=0.5u l=1.2u m=1} {XM12 Y A VDD VDD sg13_lv_pmos w=0.45u m=1}}

test sizing-1.2 {a device name matches whatever its case} -body {
    set netlist [kadet::sizing::resize [case_text cell.spice] {xm2 w 0.755}]
    lsearch -inline -regexp [split $netlist \n] {^XM2 }
} -result {XM2 Y A VDD VDD sg13_lv_pmos w=0.755u l=0.13u m=2}

test sizing-1.3 {an unknown device fails} -body {
    kadet::sizing::resize [case_text cell.spice] {XM3 w 0.5}
} -returnCodes error -result {device XM3: 0 lines in the netlist, one expected}

test sizing-1.4 {a value with a unit is not a number and fails} -body {
    kadet::sizing::resize [case_text cell.spice] {XM1 w 0.5u}
} -returnCodes error -result {device XM1: w=0.5u is not a positive number of um}

test sizing-1.5 {a word as a value fails} -body {
    kadet::sizing::resize [case_text cell.spice] {XM1 l long}
} -returnCodes error -result {device XM1: l=long is not a positive number of um}

test sizing-1.6 {a negative value fails} -body {
    kadet::sizing::resize [case_text cell.spice] {XM1 w -0.3}
} -returnCodes error -result {device XM1: w=-0.3 is not a positive number of um}

test sizing-1.7 {a size that the line does not hold fails} -body {
    kadet::sizing::resize [case_text cell.spice] {XM12 l 0.2}
} -returnCodes error -result {device XM12 has no l= to set}

test sizing-1.8 {a key other than w or l fails} -body {
    kadet::sizing::resize [case_text cell.spice] {XM1 m 2}
} -returnCodes error -result {device XM1: size key m is not w or l}

test sizing-1.9 {an incomplete change fails} -body {
    kadet::sizing::resize [case_text cell.spice] {XM1 w}
} -returnCodes error -result {size changes must come as device, key and value: XM1 w}

test sizing-1.10 {every device of the committed schematic can be found} -body {
    set netlist [read_file [file join $root spice detff_pe_x1.spice]]
    set changes {}
    foreach device {XI14N XI14P XM17 XM18 XM19 XM20} {
        lappend changes $device w 1
    }
    llength [regexp -all -inline {w=1u} [kadet::sizing::resize $netlist $changes]]
} -result 6

test sizing-1.11 {a device's size is read in um} -body {
    list [kadet::sizing::device_size [case_text cell.spice] XM2 w] [kadet::sizing::device_size [case_text cell.spice] xm1 l]
} -result {0.45 0.13}

test sizing-1.12 {a size that a device line lacks cannot be read} -body {
    kadet::sizing::device_size [case_text cell.spice] XM12 l
} -returnCodes error -result {device XM12 has no l= in um}

test sizing-1.13 {the committed schematic has one long delay-chain stage} -body {
    set length [kadet::sizing::long_length [read_file [file join $root spice detff_pe_x1.spice]]]
    expr {$length > 0.13}
} -result 1

test sizing-1.14 {a long stage at the minimum length stops the sweep} -body {
    lassign [dict get $kadet::sizing::setup long_stage] first second
    set netlist [kadet::sizing::resize [read_file [file join $root spice detff_pe_x1.spice]] \
                     [list $first l 0.13 $second l 0.13]]
    kadet::sizing::long_length $netlist
} -returnCodes error -match glob -result {* have L = 0.13 and 0.13 um, not one long channel}

test sizing-1.15 {a long stage with two lengths stops the sweep} -body {
    set netlist [kadet::sizing::resize [read_file [file join $root spice detff_pe_x1.spice]] \
                     [list [lindex [dict get $kadet::sizing::setup long_stage] 0] l 1.4]]
    kadet::sizing::long_length $netlist
} -returnCodes error -match glob -result {* have L = 1.4 and * um, not one long channel}

#-----------------------------------------------------------------------
# deck parameters, header and kit
#-----------------------------------------------------------------------

test sizing-2.1 {a deck parameter is set and nothing else changes} -body {
    kadet::sizing::set_param ".param slew=50p\n\n.tran 1p 35n\n" slew 400p
} -result ".param slew=400p\n\n.tran 1p 35n\n"

test sizing-2.2 {a missing deck parameter fails} -body {
    kadet::sizing::set_param ".param slew=50p\n" max_capacitance 45f
} -returnCodes error -result {the deck has 0 .param lines for max_capacitance, one expected}

test sizing-2.3 {a deck parameter given twice fails} -body {
    kadet::sizing::set_param ".param slew=50p\n.param slew=100p\n" slew 200p
} -returnCodes error -result {the deck has 2 .param lines for slew, one expected}

test sizing-2.4 {the corner's models, temperature and supply follow the title} -body {
    with_kit {
        set lines [split [kadet::sizing::deck_text capture_detff_pe_x1 slow {max_capacitance 70f}] \n]
    }
    list [lindex $lines 0] [regexp {cornerMOSlv\.lib mos_ss$} [lindex $lines 2]] \
        {*}[lrange $lines 3 5] [llength [lsearch -all $lines {.param max_capacitance=70f}]]
} -result {{KADET detff_pe_x1 capture of each value on each clock edge} 1 {.temp 125} {.param vdd=1.08} {.include detff_pe_x1.spice} 1}

test sizing-2.5 {an unknown corner fails} -body {
    kadet::sizing::deck_text capture_detff_pe_x1 hot {}
} -returnCodes error -result {unknown corner 'hot' (corners: typ, slow, fast)}

test sizing-2.6 {the kit is ihp-sg13g2 in the deck and the start-up whatever PDK names} -body {
    set folder [scratch]
    with_env PDK sky130A {
        with_kit {
            set deck [kadet::sizing::deck_text capture_detff_pe_x1 typ {}]
            kadet::ngspice::spiceinit $folder
        }
    }
    set init [read_file $folder/.spiceinit]
    list [regexp {/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt} $deck] \
        [llength [regexp -all -inline {/ihp-sg13g2/libs.tech/ngspice/osdi/} $init]] [string match *sky130* $deck$init]
} -result {1 2 0}

test sizing-2.7 {a missing kit stops the command before any run} -body {
    set project [project_with_views]
    set kit [scratch]
    with_env PDK_ROOT $kit {
        lassign [child [file join $project kadet.tcl] size detff_pe_x1 --jobs 1] status stdout stderr
    }
    list $status [string trim $stderr] [file exists $project/build/sizing]
} -match glob -result {1 {kadet: the kit's device models are missing: */ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib} 0}

test sizing-2.8 {an unknown option stops the command} -body {
    kadet size detff_pe_x1 --corner typ
} -result {2 1 {kadet: size: unknown word '--corner'; usage: tclsh kadet.tcl size CELL [--jobs N]}}

test sizing-2.9 {zero jobs stops the command} -body {
    kadet size detff_pe_x1 --jobs 0
} -result {2 1 {kadet: --jobs takes a whole number above 0}}

test sizing-2.10 {--jobs without a value stops the command} -body {
    kadet size detff_pe_x1 --jobs
} -result {2 1 {kadet: --jobs needs a value}}

#-----------------------------------------------------------------------
# figure parser
#-----------------------------------------------------------------------

test sizing-3.1 {a passing capture run gives every figure} -body {
    set figures [parse_case capture_pass.out]
    list [dict size $figures] [dict get $figures captured] [dict get $figures pulse_rise_ps] \
        [dict get $figures tcq_rise0_max_ps]
} -result {37 1.00000e+00 4.25339e+02 4.765675e+02}

test sizing-3.2 {a failed capture run gives its failed measures as failed} -body {
    set figures [parse_case capture_fail.out]
    list [dict get $figures captured] [dict get $figures tcq_fall1_max_ps] \
        [dict get $figures tcq_rise1_max_ps]
} -result {0.00000e+00 failed 1.041645e+03}

test sizing-3.3 {a garbled number fails} -body {
    parse_case garbled.out
} -returnCodes error -result {unread figure line: captured            =  1.0000O+00}

test sizing-3.4 {a stray line among the measurements fails} -body {
    parse_case stray.out
} -returnCodes error -result {unread line among the measurements: q_hold_max 1.97e-07}

test sizing-3.5 {an output cut short fails} -body {
    parse_case truncated.out
} -returnCodes error -result {the output ends inside the measurements}

test sizing-3.6 {a missing figure fails} -body {
    kadet::sizing::figure [parse_case missing.out] captured
} -returnCodes error -result {figure captured is missing}

test sizing-3.7 {a failed figure cannot be used} -body {
    kadet::sizing::figure [parse_case capture_fail.out] tcq_fall1_max_ps
} -returnCodes error -result {figure tcq_fall1_max_ps failed}

test sizing-3.8 {a figure that is not a number cannot be used} -body {
    kadet::sizing::figure [dict create captured 1.0O] captured
} -returnCodes error -result {figure captured = 1.0O is not a number}

test sizing-3.9 {an ngspice error fails} -body {
    parse_case fatal.out
} -returnCodes error -result {ngspice error: Error: Could not find include file detff_pe_x1.spice}

test sizing-3.10 {an aborted transient fails} -body {
    parse_case timestep.out
} -returnCodes error -match glob -result {ngspice error: doAnalyses: TRAN:  Timestep too small*}

test sizing-3.11 {an empty output fails} -body {
    kadet::sizing::parse_output ""
} -returnCodes error -result {no measurements in the output}

test sizing-3.12 {a 1 ms retention run gives its judged and its unjudged Q values} -body {
    set figures [parse_case retain_pass.out]
    list [dict get $figures retained] [dict exists $figures q_low1] [dict exists $figures q_high0_100us]
} -result {1.00000e+00 1 1}

#-----------------------------------------------------------------------
# judgements, at VDD 1.20 V with limits 1.08 V and 0.12 V
#-----------------------------------------------------------------------

test sizing-4.1 {a 1 just inside the limit passes} -body {
    kadet::sizing::on_rail 1.0801 1.20 1
} -result 1

test sizing-4.2 {a 1 just outside the limit fails} -body {
    kadet::sizing::on_rail 1.0799 1.20 1
} -result 0

test sizing-4.3 {a 0 just inside the limit passes} -body {
    kadet::sizing::on_rail 0.1199 1.20 0
} -result 1

test sizing-4.4 {a 0 just outside the limit fails} -body {
    kadet::sizing::on_rail 0.1201 1.20 0
} -result 0

test sizing-4.5 {a value that is not a number fails} -body {
    kadet::sizing::on_rail 1.2V 1.20 1
} -returnCodes error -result {value 1.2V is not a number}

test sizing-4.6 {a bit other than 0 or 1 fails} -body {
    kadet::sizing::on_rail 1.2 1.20 high
} -returnCodes error -result {bit high is not 0 or 1}

test sizing-4.7 {each instance of a passing run captures} -body {
    kadet::sizing::judge_capture [parse_case capture_pass.out] 1.20
} -result {10 1 max 1}

test sizing-4.8 {the loaded instance of a failed run does not capture} -body {
    kadet::sizing::judge_capture [parse_case capture_fail.out] 1.08
} -result {10 1 max 0}

test sizing-4.9 {a deck's captured against its Q values fails} -body {
    kadet::sizing::judge_capture [parse_case disagree.out] 1.20
} -returnCodes error -result {the deck prints captured = 1.00000e+00, the Q values give 0}

test sizing-4.10 {a retention run keeps every value} -body {
    kadet::sizing::judge_retention [parse_case retain_pass.out] 1.20
} -result 1

test sizing-4.11 {a capture run without its Q values fails} -body {
    kadet::sizing::judge_capture [parse_case missing.out] 1.20
} -returnCodes error -result {figure captured is missing}

test sizing-4.12 {a retention run whose held 1 sags below the limit is not retained} -body {
    set figures [dict replace [parse_case retain_pass.out] q_low1 1.0799 retained 0]
    kadet::sizing::judge_retention $figures 1.20
} -result 0

#-----------------------------------------------------------------------
# largest load and max_capacitance, 30% off and down to 5 fF
#-----------------------------------------------------------------------

test sizing-5.1 {the greatest passing load, loads rising} -body {
    kadet::sizing::largest_load {{10 1} {15 1} {20 1} {25 0} {30 0}}
} -result {20 {}}

test sizing-5.2 {the greatest passing load, loads falling} -body {
    kadet::sizing::largest_load {{30 0} {25 0} {20 1} {15 1} {10 1}}
} -result {20 {}}

test sizing-5.3 {a failing load before a passing one, both orders} -body {
    list [kadet::sizing::largest_load {{10 1} {15 1} {20 0} {25 1} {30 0}}] \
         [kadet::sizing::largest_load {{30 0} {25 1} {20 0} {15 1} {10 1}}]
} -result {{15 25} {15 25}}

test sizing-5.4 {every load passing gives the greatest} -body {
    kadet::sizing::largest_load {{150 1} {10 1} {80 1}}
} -result {150 {}}

test sizing-5.5 {the least load failing gives none} -body {
    kadet::sizing::largest_load {{15 1} {10 0}}
} -result {none 15}

test sizing-5.6 {a load given twice fails} -body {
    kadet::sizing::largest_load {{10 1} {15 1} {10 0}}
} -returnCodes error -result {load 10 given twice}

test sizing-5.7 {a garbled pass mark fails} -body {
    kadet::sizing::largest_load {{10 1} {15 yes}}
} -returnCodes error -result {pass mark yes of load 15 is not 0 or 1}

test sizing-5.8 {no results fail} -body {
    kadet::sizing::largest_load {}
} -returnCodes error -result {no load results}

test sizing-6.1 {65 fF gives 45 fF} -body {
    kadet::sizing::max_capacitance 65
} -result 45

test sizing-6.2 {70 fF, 49 fF less the margin, gives 45 fF} -body {
    kadet::sizing::max_capacitance 70
} -result 45

test sizing-6.3 {75 fF, 52.5 fF less the margin, gives 50 fF} -body {
    kadet::sizing::max_capacitance 75
} -result 50

test sizing-6.4 {no load captured at slow fails} -body {
    kadet::sizing::max_capacitance none
} -returnCodes error -result {no load captured at the slow corner, so there is no max_capacitance}

test sizing-6.5 {a load too small for the margin fails} -body {
    kadet::sizing::max_capacitance 5
} -returnCodes error -result {the slow corner's largest load 5 fF leaves no max_capacitance}

#-----------------------------------------------------------------------
# runs, with a stand-in ngspice that replays a stored output
#-----------------------------------------------------------------------

# Plans one run and executes it through the project's runner, and
# returns the failures and the run's name.
proc replay {output exit_status} {
    global env stand_in cases
    kadet::sizing::use detff_pe_x1
    set kadet::sizing::run_tree [scratch]
    with_env PATH $stand_in:$env(PATH) {
        with_kit {
            set name [kadet::sizing::plan capture_detff_pe_x1 typ {XM20 w 0.5}]
            with_env SIZING_REPLAY [file join $cases $output] {
                with_env SIZING_REPLAY_STATUS $exit_status {
                    set failures [kadet::sizing::execute 2]
                }
            }
        }
    }
    return [list $failures $name]
}

test sizing-7.1 {a replayed run gives its figures} -body {
    lassign [replay capture_pass.out 0] failures name
    list $failures [kadet::sizing::capture_of $name]
} -result {{} {10 1 max 1}}

test sizing-7.2 {a run folder holds the deck, the resized netlist and a one-thread start-up with every model of the kit} -body {
    lassign [replay capture_pass.out 0] failures name
    set folder [kadet::sizing::folder $name]
    set init [read_file [file join $folder .spiceinit]]
    list [lsort [glob -tails -directory $folder * .spiceinit]] \
        [regexp {XM20 c b VSS VSS sg13_lv_nmos w=0.5u} [read_file [file join $folder detff_pe_x1.spice]]] \
        [regexp -line {^set num_threads=1$} $init] [regexp -all -line {^osdi } $init]
} -result {{.spiceinit deck.sp detff_pe_x1.spice ngspice.out} 1 1 2}

test sizing-7.3 {a run whose ngspice exits non-zero fails, even with good output} -body {
    lassign [replay capture_pass.out 1] failures name
    list [llength $failures] [lindex $failures 0] [lindex $failures 1] [dict exists $kadet::sizing::runs $name figures]
} -match glob -result {2 001_capture_detff_pe_x1_typ {ngspice failed (*); see */ngspice.out} 0}

test sizing-7.4 {a garbled run fails with its output named} -body {
    lassign [replay garbled.out 0] failures
    lindex $failures 1
} -match glob -result {unread figure line: captured*; see */001_capture_detff_pe_x1_typ/ngspice.out}

test sizing-7.5 {the same deck and netlist are planned once} -body {
    kadet::sizing::use detff_pe_x1
    with_kit {
        set first [kadet::sizing::plan capture_detff_pe_x1 slow {XM17 w 0.77 XM18 w 1.08}]
        set second [kadet::sizing::plan capture_detff_pe_x1 slow {}]
        set third [kadet::sizing::plan capture_detff_pe_x1 slow {} {max_capacitance 50f}]
    }
    list [expr {$first eq $second}] [expr {$first eq $third}] [dict size $kadet::sizing::runs]
} -result {1 0 2}

test sizing-7.6 {a schematic that changes during the sweeps stops the study} -body {
    set kadet::sizing::schematic_text "* another schematic\n"
    kadet::sizing::check_schematic
} -cleanup {
    unset kadet::sizing::schematic_text
} -returnCodes error -result {spice/detff_pe_x1.spice changed during the sweeps}

# extracted netlist, read only when made from the committed layout
proc extracted_in {layout built netlist} {
    set folder [scratch]
    foreach {path text} [list mag/detff_pe_x1.mag $layout build/views/detff_pe_x1.mag $built \
                             build/extracted/detff_pe_x1.spice $netlist] {
        if {$text ne ""} {
            write_file [file join $folder $path] $text
        }
    }
    unset -nocomplain kadet::sizing::extracted_text
    set status [in_project $folder {catch {kadet::sizing::extracted} result}]
    unset -nocomplain kadet::sizing::extracted_text
    return [list $status $result]
}

test sizing-7.7 {the netlist extracted from the committed layout is read} -body {
    extracted_in "layout\n" "layout\n" "* extracted\n"
} -result {0 {* extracted
}}

test sizing-7.8 {a netlist extracted from another layout fails} -body {
    extracted_in "layout\n" "older layout\n" "* extracted\n"
} -result {1 {the extracted netlist of detff_pe_x1 is stale: it was not made from mag/detff_pe_x1.mag; run 'tclsh kadet.tcl views detff_pe_x1'}}

test sizing-7.9 {a missing extraction fails} -body {
    extracted_in "layout\n" "" ""
} -result {1 {no extracted netlist for detff_pe_x1: build/extracted/detff_pe_x1.spice is missing; run 'tclsh kadet.tcl views detff_pe_x1'}}

test sizing-7.10 {a layout copy without its netlist fails} -body {
    extracted_in "layout\n" "layout\n" ""
} -result {1 {no extracted netlist for detff_pe_x1: build/extracted/detff_pe_x1.spice is missing; run 'tclsh kadet.tcl views detff_pe_x1'}}

# one project for the whole study runs below
set project [project_with_views]

test sizing-7.11 {runs that fail stop the command, each named, and no table is written} -body {
    lassign [size_in $project capture_pass.out retain_pass.out 1 detff_pe_x1 --jobs 4] status stdout stderr
    set lines [split [string trim $stderr] \n]
    list $status [llength [lsearch -all $lines {size: run *: ngspice failed*}]] [lindex $lines end] \
        [file exists $project/build/sizing/detff_pe_x1_sizing.txt] [file exists $project/build/lock]
} -result {1 390 {kadet: 390 of 390 ngspice runs failed; no table was written} 0 0}

# Every replayed run captures, so max_capacitance comes out at 210 fF,
# and the three 50 ps slew runs are the load search's 210 fF runs.
test sizing-7.12 {a whole study on replayed runs writes its table under build/ and names the deck's wrong max_capacitance} -body {
    file mkdir $project/build/sizing/detff_jk_x1/001_capture_detff_jk_x1_typ
    lassign [size_in $project capture_pass.out retain_pass.out 0 detff_pe_x1 --jobs 4] status stdout stderr
    set table [split [read_file $project/build/sizing/detff_pe_x1_sizing.txt] \n]
    list $status [string trim $stderr] [lindex [split [string trim $stdout] \n] end] [lindex $table 0] \
        [lmap line [lsearch -all -inline -regexp $table {^\([a-z]\)}] {string range $line 0 2}] \
        [lindex $table end-1] [file isdirectory $project/build/sizing/detff_jk_x1] [file exists $project/doc]
} -match glob -result {1 {kadet: the capture deck holds max_capacitance = 105 fF, the study gives 210 fF} {size: 408 runs in * s, tables in build/sizing/detff_pe_x1_sizing.txt} {Generated by tclsh kadet.tcl size detff_pe_x1} {(a) (b) (c) (d) (e) (f) (g) (h)} {408 ngspice runs, one thread each.} 1 0}

#-----------------------------------------------------------------------
# cells
#-----------------------------------------------------------------------

proc jk_schematic {} {
    global root
    return [read_file [file join $root spice detff_jk_x1.spice]]
}

# Runs a script with detff_jk_x1 as the cell, the run tree in a scratch
# folder and the renamed schematic for its extracted netlist, then puts
# detff_pe_x1 back.
proc with_jk {script} {
    kadet::sizing::use detff_jk_x1
    set kadet::sizing::run_tree [scratch]
    set kadet::sizing::extracted_text [renamed [jk_schematic]]
    set status [catch {with_kit {uplevel 1 $script}} result options]
    kadet::sizing::use detff_pe_x1
    return -options $options $result
}

test sizing-8.1 {detff_pe_x1 has its own decks, long stage and run tree} -body {
    kadet::sizing::use detff_pe_x1
    list $kadet::sizing::cell [dict get $kadet::sizing::setup capture] [dict get $kadet::sizing::setup retain] \
        [dict get $kadet::sizing::setup long_stage] [lrange [file split $kadet::sizing::run_tree] end-2 end]
} -result {detff_pe_x1 capture_detff_pe_x1 retain_detff_pe_x1 {XI15N XI15P} {build sizing detff_pe_x1}}

test sizing-8.2 {detff_jk_x1 has its own decks, long stage and run tree} -body {
    kadet::sizing::use detff_jk_x1
    list $kadet::sizing::cell [dict get $kadet::sizing::setup capture] [dict get $kadet::sizing::setup retain] \
        [dict get $kadet::sizing::setup long_stage] [lrange [file split $kadet::sizing::run_tree] end-2 end]
} -cleanup {
    kadet::sizing::use detff_pe_x1
} -result {detff_jk_x1 capture_detff_jk_x1 retain_detff_jk_x1 {XI9N XI9P} {build sizing detff_jk_x1}}

test sizing-8.3 {a new cell reads its own schematic} -body {
    kadet::sizing::schematic
    kadet::sizing::use detff_jk_x1
    expr {[kadet::sizing::schematic] eq [jk_schematic]}
} -cleanup {
    kadet::sizing::use detff_pe_x1
} -result 1

test sizing-8.4 {an unknown cell or one without a sizing block stops the command} -body {
    list [kadet size detff_xx_x1] [kadet size inv_x2]
} -result {{2 1 {kadet: unknown cell 'detff_xx_x1' (sized cells: detff_jk_x1, detff_pe_x1)}} {2 1 {kadet: unknown cell 'inv_x2' (sized cells: detff_jk_x1, detff_pe_x1)}}}

test sizing-8.5 {no cell or two cells stop the command} -body {
    list [kadet size] [kadet size detff_pe_x1 detff_jk_x1]
} -result {{2 1 {kadet: size takes one cell; usage: tclsh kadet.tcl size CELL [--jobs N]}} {2 1 {kadet: size takes one cell; usage: tclsh kadet.tcl size CELL [--jobs N]}}}

test sizing-8.6 {the detff_jk_x1 load search runs from 20 to 600 fF} -body {
    with_jk {
        set loads [kadet::sizing::loads]
        list [llength $loads] [lindex $loads 0] [lindex $loads 1] [lindex $loads end] [kadet::sizing::load_range]
    }
} -result {30 20 40 600 {20 to 600 fF in 20 fF steps}}

test sizing-8.7 {the ceiling of the detff_pe_x1 grid reads or more, a step below it does not} -body {
    list [kadet::sizing::load_text 300] [kadet::sizing::load_text 290] [kadet::sizing::load_range]
} -result {{300 or more} 290 {10 to 300 fF in 10 fF steps}}

test sizing-8.8 {the ceiling of the detff_jk_x1 grid reads or more, a step below it and 300 fF do not} -body {
    with_jk {
        list [kadet::sizing::load_text 600] [kadet::sizing::load_text 580] [kadet::sizing::load_text 300] \
            [kadet::sizing::load_text none]
    }
} -result {{600 or more} 580 300 none}

test sizing-8.9 {the detff_jk_x1 load search runs on its own deck} -body {
    with_jk {
        set planned [kadet::sizing::plan_loads typ [kadet::sizing::schematic]]
        set first [dict get $kadet::sizing::runs [lindex $planned 1] deck]
        set last [dict get $kadet::sizing::runs [lindex $planned end] deck]
        list [lindex [split $first \n] 0] [lindex $planned 1] \
            [regexp -line {^\.param max_capacitance=20f$} $first] \
            [regexp -line {^\.param max_capacitance=600f$} $last] \
            [regexp -line {^\.param max_transition=50p$} $last]
    }
} -result {{KADET detff_jk_x1 capture of each value on each clock edge} 001_capture_detff_jk_x1_typ 1 1 1}

test sizing-8.10 {every swept device of the committed detff_jk_x1 schematic can be found} -body {
    set changes {}
    foreach device {XI9N XI9P XI12N XI12P XM8 XM10 XM11 XM12} {
        lappend changes $device w 1
    }
    llength [regexp -all -inline {w=1u} [kadet::sizing::resize [jk_schematic] $changes]]
} -result 8

test sizing-8.11 {the committed detff_jk_x1 schematic has one long delay-chain stage} -body {
    with_jk {
        kadet::sizing::long_length [jk_schematic]
    }
} -result 0.80

test sizing-8.12 {a detff_jk_x1 schematic without its long stage stops the study before any run} -body {
    set other [project_copy]
    set schematic [file join $other spice detff_jk_x1.spice]
    write_file $schematic [regsub -all -line {^XI9[NP] .*\n} [read_file $schematic] ""]
    in_project $other {
        kadet::sizing::use detff_jk_x1
        set status [catch {kadet::sizing::study 1} message]
        set tree [file exists $kadet::sizing::run_tree]
    }
    list $status $message $tree [dict size $kadet::sizing::runs]
} -cleanup {
    kadet::sizing::use detff_pe_x1
} -result {1 {device XI9N: 0 lines in the netlist, one expected} 0 0}

test sizing-8.13 {a detff_jk_x1 long stage at the minimum length stops the study} -body {
    with_jk {
        kadet::sizing::long_length [kadet::sizing::resize [jk_schematic] {XI9N l 0.13 XI9P l 0.13}]
    }
} -returnCodes error -result {XI9N and XI9P have L = 0.13 and 0.13 um, not one long channel}

test sizing-8.14 {without its extracted netlist the detff_jk_x1 study stops before any run} -body {
    set other [project_copy]
    lassign [size_in $other capture_pass.out retain_pass.out 0 detff_jk_x1 --jobs 1] status stdout stderr
    list $status [string trim $stderr] [file exists [file join $other build sizing]]
} -result {1 {kadet: no extracted netlist for detff_jk_x1: build/extracted/detff_jk_x1.spice is missing; run 'tclsh kadet.tcl views detff_jk_x1'} 0}

#-----------------------------------------------------------------------
# detff_jk_x1 sweeps
#-----------------------------------------------------------------------

# Row of a planned sweep with the values and corner given.
proc row_of {rows values corner} {
    foreach row $rows {
        if {[dict get $row values] eq $values && [dict get $row corner] eq $corner} {
            return $row
        }
    }
    error "no row $values at $corner"
}

test sizing-9.1 {the detff_jk_x1 length sweep keeps the deck's max_capacitance with 800 ps clock edges} -body {
    with_jk {
        set bench [read_file [file join $root benches capture_detff_jk_x1.sp]]
        set rows [kadet::sizing::plan_sweep length]
        set run [dict get $kadet::sizing::runs [dict get [row_of $rows 0.5 fast] run]]
        set deck [dict get $run deck]
        list [lsort -unique [lmap row $rows {dict get $row values}]] \
            [expr {[kadet::sizing::deck_value $deck max_capacitance fF] == [kadet::sizing::deck_value $bench max_capacitance fF]}] \
            [kadet::sizing::deck_value $deck max_transition ps] \
            [llength [regexp -all -inline {l=0.5u} [dict get $run netlist]]]
    }
} -result {{0.5 0.6 0.8 1.0 1.2} 1 800 2}

test sizing-9.2 {the write margin sweep sets M12 and both I12 devices at 10 fF} -body {
    with_jk {
        set rows [kadet::sizing::plan_sweep write]
        set run [dict get $kadet::sizing::runs [dict get [row_of $rows {0.40 0.50} slow] run]]
        set lines [split [dict get $run netlist] \n]
        list [llength $rows] [regexp -line {^\.param max_capacitance=10f$} [dict get $run deck]] \
            [lsearch -inline -all -regexp $lines {^X(M11|M12|I12N|I12P) }]
    }
} -result {45 1 {{XM11 a pp D VSS sg13_lv_nmos w=0.80u l=0.13u m=1} {XM12 a pb D VDD sg13_lv_pmos w=0.4u l=0.13u m=2} {XI12N a b VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=1} {XI12P a b VDD VDD sg13_lv_pmos w=0.5u l=0.13u m=1}}}

test sizing-9.3 {the edge balance sweep runs at typ and slow only, on both netlists, with M8 and M10 found by nets} -body {
    with_jk {
        set rows [kadet::sizing::plan_sweep balance]
        set found {}
        foreach row $rows {
            if {[dict get $row values] eq {0.36 0.70} && [dict get $row corner] eq "typ"} {
                dict set found [dict get $row netlist] [dict get $kadet::sizing::runs [dict get $row run] netlist]
            }
        }
        list [lsort -unique [lmap row $rows {dict get $row netlist}]] [llength $rows] \
            [lsort -unique [lmap row $rows {dict get $row corner}]] \
            [lsearch -inline -all -regexp [split [dict get $found schematic] \n] {^XM(8|10) }] \
            [lsearch -inline -all -regexp [split [dict get $found extracted] \n] { p (CK n4|n1 n3) VDD }]
    }
} -result {{extracted schematic} 32 {slow typ} {{XM8  p CK n4 VDD sg13_lv_pmos w=0.36u l=0.13u m=1} {XM10 p n1 n3 VDD sg13_lv_pmos w=0.7u l=0.13u m=1}} {{X10  p CK n4 VDD sg13_lv_pmos w=0.36u l=0.13u m=1} {X12 p n1 n3 VDD sg13_lv_pmos w=0.7u l=0.13u m=1}}}

# devices found by their nets
set netlist {X1 p CK n4 VDD sg13_lv_pmos w=0.32u
X2 n4 CK p VSS sg13_lv_nmos w=0.30u
X3 n3 n1 p VDD sg13_lv_pmos w=0.70u
X4 p n1 n4 VDD sg13_lv_pmos w=0.70u}

test sizing-9.4 {a device is found by its gate and its drain and source in either order} -body {
    list [kadet::sizing::device_by_nets $netlist sg13_lv_pmos CK {p n4}] \
        [kadet::sizing::device_by_nets $netlist sg13_lv_pmos n1 {p n3}] \
        [kadet::sizing::device_by_nets $netlist sg13_lv_pmos n1 {n3 p}] \
        [kadet::sizing::device_by_nets $netlist sg13_lv_nmos CK {p n4}]
} -result {X1 X3 X3 X2}

test sizing-9.5 {no device on those nets fails} -body {
    kadet::sizing::device_by_nets $netlist sg13_lv_pmos CK {p n3}
} -returnCodes error -result {0 sg13_lv_pmos devices with gate CK between p and n3, one expected}

test sizing-9.6 {two devices on the same nets fail} -body {
    kadet::sizing::device_by_nets "$netlist\nX5 n4 CK p VDD sg13_lv_pmos w=0.40u" sg13_lv_pmos CK {p n4}
} -returnCodes error -result {2 sg13_lv_pmos devices with gate CK between p and n4, one expected}

#-----------------------------------------------------------------------
# clock-to-Q mismatch, the greater of |rise1 - fall1| and |rise0 - fall0|
#-----------------------------------------------------------------------

proc delays {rise1 fall1 rise0 fall0} {
    return [list tcq_rise1_10_ps $rise1 tcq_fall1_10_ps $fall1 tcq_rise0_10_ps $rise0 tcq_fall0_10_ps $fall0]
}

test sizing-10.1 {the rising Q edge's difference is picked when it is greater} -body {
    list [kadet::sizing::mismatch [delays 300 340 400 425]] [kadet::sizing::mismatch [delays 340 300 425 400]]
} -result {40 40}

test sizing-10.2 {the falling Q edge's difference is picked when it is greater} -body {
    list [kadet::sizing::mismatch [delays 300 325 400 440]] [kadet::sizing::mismatch [delays 325 300 440 400]]
} -result {40 40}

test sizing-10.3 {equal edges give no mismatch} -body {
    kadet::sizing::mismatch [delays 3.0e+02 300 4.1e+02 410]
} -result 0

test sizing-10.4 {a failed figure in any place gives failed, never a number} -body {
    list [kadet::sizing::mismatch [delays failed 340 400 425]] [kadet::sizing::mismatch [delays 300 failed 400 425]] \
        [kadet::sizing::mismatch [delays 300 340 failed 425]] [kadet::sizing::mismatch [delays 300 340 400 failed]]
} -result {failed failed failed failed}

test sizing-10.5 {a missing figure fails} -body {
    kadet::sizing::mismatch [lrange [delays 300 340 400 425] 0 end-2]
} -returnCodes error -result {figure tcq_fall0_10_ps is missing}

test sizing-10.6 {a garbled figure fails, even beside a failed one} -body {
    kadet::sizing::mismatch [delays failed 340 4.0O+02 425]
} -returnCodes error -result {figure tcq_rise0_10_ps = 4.0O+02 is not a number}

test sizing-10.7 {the mismatch of a stored run} -body {
    list [kadet::sizing::mismatch [parse_case capture_pass.out]] [kadet::sizing::mismatch [parse_case capture_fail.out]]
} -result {7 13}

test sizing-10.8 {a clock-to-Q figure is rounded to 1 ps or reads failed} -body {
    list [kadet::sizing::delay_text [parse_case capture_pass.out] tcq_fall1_10_ps] \
        [kadet::sizing::delay_text [parse_case capture_fail.out] tcq_fall1_max_ps]
} -result {267 failed}

test sizing-10.9 {a missing clock-to-Q figure cannot be shown} -body {
    kadet::sizing::delay_text [dict remove [parse_case capture_pass.out] tcq_fall1_10_ps] tcq_fall1_10_ps
} -returnCodes error -result {figure tcq_fall1_10_ps is missing}

test sizing-10.10 {a detff_jk_x1 run that does not write gives failed clock-to-Q and mismatch} -body {
    set figures [parse_case jk_write_fail.out]
    list [kadet::sizing::judge_capture $figures 1.20] [kadet::sizing::delay_text $figures tcq_fall1_10_ps] \
        [kadet::sizing::mismatch $figures]
} -result {{10 0 max 0} failed failed}

test sizing-10.11 {the mismatch of a stored detff_jk_x1 run at slow} -body {
    set figures [parse_case jk_balance.out]
    list [kadet::sizing::judge_capture $figures 1.08] [kadet::sizing::delay_text $figures tcq_rise1_10_ps] \
        [kadet::sizing::delay_text $figures tcq_fall1_10_ps] [kadet::sizing::mismatch $figures]
} -result {{10 1 max 1} 363 387 24}

#-----------------------------------------------------------------------
# deck values
#-----------------------------------------------------------------------

test sizing-11.1 {a deck's max_capacitance and max_transition are read without their units} -body {
    set deck ".param max_capacitance=280f\n.param max_transition=550p\n.param slew=50p\n"
    list [kadet::sizing::deck_value $deck max_capacitance fF] [kadet::sizing::deck_value $deck max_transition ps]
} -result {280 550}

test sizing-11.2 {a deck value in another unit fails} -body {
    kadet::sizing::deck_value ".param max_transition=0.55n\n" max_transition ps
} -returnCodes error -result {the capture deck has no .param max_transition in ps}

test sizing-11.3 {a missing deck value fails} -body {
    kadet::sizing::deck_value ".param slew=50p\n" max_capacitance fF
} -returnCodes error -result {the capture deck has no .param max_capacitance in fF}

test sizing-11.4 {the retention heading takes its hold from the deck} -body {
    list [kadet::sizing::hold_text [read_file [file join $root benches retain_detff_pe_x1.sp]]] \
        [kadet::sizing::hold_text ".param hold=1u\n"] [kadet::sizing::hold_text ".param hold = 2.5m\n"]
} -result {{1 ms} {1 us} {2.5 ms}}

test sizing-11.5 {a retention deck without its hold, or with it in seconds, fails} -body {
    list [catch {kadet::sizing::hold_text ".param slew=50p\n"} first] $first \
        [catch {kadet::sizing::hold_text ".param hold=1\n"}]
} -result {1 {the retention deck has no .param hold in ms, us or ns} 1}

#-----------------------------------------------------------------------
# sweep tables on stored figures
#-----------------------------------------------------------------------

proc fill_runs {figures} {
    dict for {name run} $kadet::sizing::runs {
        dict set kadet::sizing::runs $name figures $figures
    }
}

# Rows of every sweep of the current cell.
proc plan_sweeps {} {
    set planned {}
    foreach sweep [dict keys [dict get $kadet::sizing::setup sweeps]] {
        dict set planned $sweep [kadet::sizing::plan_sweep $sweep]
    }
    return $planned
}

proc table_lines {planned} {
    set lines {}
    set index 0
    dict for {sweep rows} $planned {
        lappend lines {*}[kadet::sizing::sweep_table $sweep $rows [kadet::sizing::letter $index]]
        incr index
    }
    return [split [join $lines \n] \n]
}

test sizing-12.1 {the detff_jk_x1 tables hold a row for every run} -body {
    with_jk {
        set planned [plan_sweeps]
        fill_runs [parse_case capture_pass.out]
        set lines [table_lines $planned]
        list [llength [lsearch -all -regexp $lines {^\(}]] \
            [llength [lsearch -all -regexp $lines {^(0\.\d+|1\.\d)\s+\S+\s+(typ|slow|fast)\s}]] \
            [lsearch -inline -regexp $lines {^0\.40\s+0\.50\s+slow}] \
            [lsearch -inline -regexp $lines {^extracted\s+0\.36\s+0\.70\s+typ}]
    }
} -result {3 45 {0.40        0.50        slow    yes             yes               267} {extracted  0.36       0.70        typ     261           267           346           353           7}}

test sizing-12.2 {a failed clock-to-Q figure reads failed in the detff_jk_x1 tables} -body {
    with_jk {
        set planned [plan_sweeps]
        fill_runs [dict replace [parse_case capture_pass.out] tcq_fall1_10_ps failed]
        set lines [table_lines $planned]
        list [lsearch -inline -regexp $lines {^0\.75\s+0\.30\s+fast}] [lsearch -inline -regexp $lines {^schematic\s+0\.50\s+0\.50\s+slow}]
    }
} -result {{0.75        0.30        fast    yes             yes               failed} {schematic  0.50       0.50        slow    261           failed        346           353           failed}}

test sizing-12.3 {a run that lacks a clock-to-Q figure stops the detff_jk_x1 tables with its name} -body {
    with_jk {
        set planned [plan_sweeps]
        fill_runs [dict remove [parse_case capture_pass.out] tcq_rise0_10_ps]
        table_lines $planned
    }
} -returnCodes error -match glob -result {run *_capture_detff_jk_x1_*: figure tcq_rise0_10_ps is missing}

test sizing-12.4 {the detff_pe_x1 tables keep their titles and headings} -body {
    kadet::sizing::use detff_pe_x1
    set kadet::sizing::run_tree [scratch]
    with_kit {
        set planned [plan_sweeps]
    }
    fill_runs [parse_case capture_pass.out]
    set lines [table_lines $planned]
    list {*}[lsearch -inline -all -regexp $lines {^\(}] [lsearch -inline $lines {M17 w*}]
} -result {{(a) channel length of I15, the long delay-chain stage (XI15N and XI15P), at 10 fF} {(b) M17 finger width (base), M18 and M19 finger width (1.4 x base), m=2, I15 L 1.00 um} {(c) M20 width, m=1, at 10 fF} {M17 w (um)  M18, M19 w (um)  corner  captured 10 fF  largest load  passing above a failure}}

test sizing-12.5 {the detff_jk_x1 titles take the deck's max_capacitance and max_transition and M11 from the schematic} -body {
    with_jk {
        set planned [plan_sweeps]
        fill_runs [parse_case capture_pass.out]
        set lines [table_lines $planned]
        list [lindex $lines [expr {[lsearch -regexp $lines {^\(a\)}] + 1}]] [lsearch -inline -regexp $lines {^\(b\)}] \
            [lsearch -inline $lines {M12 w*}]
    }
} -result {{with 50 ps clock edges and at max_capacitance = 265 fF with 800 ps clock edges} {(b) write margin, M12 finger width, m=2, against I12 width (XI12N and XI12P), M11 w 0.80 um,} {M12 w (um)  I12 w (um)  corner  captured 50 ps  captured 1100 ps  CK fall to Q rise}}

#-----------------------------------------------------------------------
# sizing blocks of the descriptions
#-----------------------------------------------------------------------

set block [dict get [kadet::char::description detff_jk_x1] sizing]

# Checks the committed detff_jk_x1 block with the changes applied as
# {from to} string pairs, or with one value set.
proc check_block {changes} {
    global block
    kadet::sizing::check [string map $changes $block] cells/probe.tcl
}

proc check_set {keys value} {
    global block
    set changed $block
    dict set changed {*}$keys $value
    kadet::sizing::check $changed cells/probe.tcl
}

test sizing-13.1 {both committed blocks read, with their sweeps in order} -body {
    set result {}
    foreach cell {detff_pe_x1 detff_jk_x1} {
        kadet::sizing::use $cell
        lappend result [dict keys [dict get $kadet::sizing::setup sweeps]]
    }
    set result
} -cleanup {
    kadet::sizing::use detff_pe_x1
} -result {{length base m20} {length write balance}}

test sizing-13.2 {a block key that is missing fails, naming the file and the key} -body {
    check_block {"retain      retain_detff_jk_x1" ""}
} -returnCodes error -result {cells/probe.tcl: sizing retain is missing}

test sizing-13.3 {an unknown block key fails} -body {
    check_block {"length_slew 800" "length_slew 800 timeout 600"}
} -returnCodes error -result {cells/probe.tcl: sizing timeout is no key of a sizing block}

test sizing-13.4 {a block key given twice fails} -body {
    check_block {"length_slew 800" "length_slew 800 length_slew 900"}
} -returnCodes error -result {cells/probe.tcl: sizing has length_slew twice}

test sizing-13.5 {a load search without its count fails} -body {
    check_block {"count 30" ""}
} -returnCodes error -result {cells/probe.tcl: sizing loads is {first FF step FF count N}}

test sizing-13.6 {a slew with its unit fails} -body {
    check_block {"1600 2400" "1600p 2400"}
} -returnCodes error -result {cells/probe.tcl: sizing slews is a list of clock edges in ps}

test sizing-13.7 {a length_slew that is no number fails} -body {
    check_block {"length_slew 800" "length_slew slow"}
} -returnCodes error -result {cells/probe.tcl: sizing length_slew is a clock edge in ps}

test sizing-13.8 {a sweep without its values fails} -body {
    check_block {"values   {0.5 0.6 0.8 1.0 1.2}" ""}
} -returnCodes error -result {cells/probe.tcl: sizing sweep length values is missing}

test sizing-13.9 {a sweep that runs neither captures nor load searches fails} -body {
    check_set {sweeps length runs} transient
} -returnCodes error -result {cells/probe.tcl: sizing sweep length runs is capture or loads}

test sizing-13.10 {an unknown corner fails} -body {
    check_set {sweeps balance corners} {typ hot}
} -returnCodes error -result {cells/probe.tcl: sizing sweep balance corners names the unknown corner 'hot'}

test sizing-13.11 {an unknown netlist fails} -body {
    check_set {sweeps balance netlists} {schematic layout}
} -returnCodes error -result {cells/probe.tcl: sizing sweep balance netlists is schematic, extracted or both}

test sizing-13.12 {a sweep on both netlists without its netlist column fails} -body {
    check_block {"netlist        netlist" ""}
} -returnCodes error -result {cells/probe.tcl: sizing sweep balance columns need one netlist column when it runs on both netlists}

test sizing-13.13 {a column of an unknown kind fails} -body {
    check_block {"{delay tcq_fall1_10_ps}" "{slope tcq_fall1_10_ps}"}
} -returnCodes error -result {cells/probe.tcl: sizing sweep write column 'CK fall to Q rise' has the unknown kind 'slope'}

test sizing-13.14 {a load search column in a capture sweep fails} -body {
    check_block {"mismatch       mismatch" "mismatch       largest"}
} -returnCodes error -result {cells/probe.tcl: sizing sweep balance column 'mismatch' is no column of a capture sweep}

test sizing-13.15 {a pulse column of neither edge fails} -body {
    check_block {"{pulse fall}" "{pulse falling}"}
} -returnCodes error -result {cells/probe.tcl: sizing sweep length column 'pulse after fall' is pulse rise or fall}

test sizing-13.16 {a set column without a w or l fails} -body {
    check_block {"{set XM12 w}" "{set XM12 m}"}
} -returnCodes error -result {cells/probe.tcl: sizing sweep write column 'M12 w (um)' sets pairs of device and w or l}

test sizing-13.17 {a device found by nets needs its model, gate and two nets} -body {
    check_block {"{set {sg13_lv_pmos CK p n4} w}" "{set {sg13_lv_pmos CK p} w}"}
} -returnCodes error -result {cells/probe.tcl: sizing sweep balance column 'M8 w (um)' sets pairs of device and w or l}

test sizing-13.18 {a row with a value too few fails} -body {
    check_block {"{0.40 0.30} {0.40 0.40}" "{0.40} {0.40 0.40}"}
} -returnCodes error -result {cells/probe.tcl: sizing sweep write values holds rows of 2 positive numbers, one a set column, not '0.40'}

test sizing-13.19 {a value with its unit fails} -body {
    check_block {"{0.70 0.50} {0.70 0.70}" "{0.70 0.50} {0.70u 0.70}"}
} -returnCodes error -result {cells/probe.tcl: sizing sweep balance values holds rows of 2 positive numbers, one a set column, not '0.70u 0.70'}

test sizing-13.20 {a title that names an unknown value fails} -body {
    check_block {"<deck_slew> ps clock edges\"" "<deck_edge> ps clock edges\""}
} -returnCodes error -result {cells/probe.tcl: sizing sweep write names <deck_edge>, which is no known value}

test sizing-13.21 {a sweep that names length_slew in a block without it fails} -body {
    check_block {"length_slew 800" ""}
} -returnCodes error -result {cells/probe.tcl: sizing sweep length names <length_slew>, and sizing length_slew is missing}

test sizing-13.22 {a garbled block fails} -body {
    kadet::sizing::check "capture \{capture_detff_jk_x1" cells/probe.tcl
} -returnCodes error -result {cells/probe.tcl: sizing is not a list of keys and values}

test sizing-13.23 {a description with a broken block stops the command with one line} -body {
    set other [project_copy]
    set file [file join $other cells detff_pe_x1.tcl]
    write_file $file [regsub -line {^\s*retain\s+retain_detff_pe_x1$} [read_file $file] ""]
    kadet_in $other size detff_pe_x1
} -result {1 1 {kadet: cells/detff_pe_x1.tcl: sizing retain is missing}}

remove_scratch
cleanupTests
