#-----------------------------------------------------------------------
# sizing.test   DETFF sizing driver, without ngspice
#-----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set cases  [file join $root tests cases sizing]
set driver [file join $root benches sizing sizing.tcl]
source $driver

proc case_text {name} {
    global cases
    return [read_file [file join $cases $name]]
}

proc parse_case {name {status 0}} {
    sizing::parse_output [case_text $name] $status
}

# size substitution
test sizing-1.1 {w and l of a known device are set} -body {
    set netlist [sizing::resize [case_text cell.spice] {XM1 w 0.5 XM1 l 1.2}]
    lsearch -inline -all -regexp [split $netlist \n] {^XM1}
} -result {{XM1 Y A VSS VSS sg13_lv_nmos w=0.5u l=1.2u m=1} {XM12 Y A VDD VDD sg13_lv_pmos w=0.45u m=1}}

test sizing-1.2 {a device name matches whatever its case} -body {
    set netlist [sizing::resize [case_text cell.spice] {xm2 w 0.755}]
    lsearch -inline -regexp [split $netlist \n] {^XM2 }
} -result {XM2 Y A VDD VDD sg13_lv_pmos w=0.755u l=0.13u m=2}

test sizing-1.3 {an unknown device fails} -body {
    sizing::resize [case_text cell.spice] {XM3 w 0.5}
} -returnCodes error -result {device XM3: 0 lines in the netlist, one expected}

test sizing-1.4 {a value with a unit is not a number and fails} -body {
    sizing::resize [case_text cell.spice] {XM1 w 0.5u}
} -returnCodes error -result {device XM1: w=0.5u is not a positive number of um}

test sizing-1.5 {a word as a value fails} -body {
    sizing::resize [case_text cell.spice] {XM1 l long}
} -returnCodes error -result {device XM1: l=long is not a positive number of um}

test sizing-1.6 {a negative value fails} -body {
    sizing::resize [case_text cell.spice] {XM1 w -0.3}
} -returnCodes error -result {device XM1: w=-0.3 is not a positive number of um}

test sizing-1.7 {a size that the line does not hold fails} -body {
    sizing::resize [case_text cell.spice] {XM12 l 0.2}
} -returnCodes error -result {device XM12 has no l= to set}

test sizing-1.8 {a key other than w or l fails} -body {
    sizing::resize [case_text cell.spice] {XM1 m 2}
} -returnCodes error -result {device XM1: size key m is not w or l}

test sizing-1.9 {an incomplete change fails} -body {
    sizing::resize [case_text cell.spice] {XM1 w}
} -returnCodes error -result {size changes must come as device, key and value: XM1 w}

test sizing-1.10 {every device of the committed schematic can be found} -body {
    set netlist [read_file [file join $root spice detff_pe_x1.spice]]
    set changes {}
    foreach device {XI14N XI14P XM17 XM18 XM19 XM20} {
        lappend changes $device w 1
    }
    llength [regexp -all -inline {w=1u} [sizing::resize $netlist $changes]]
} -result 6

test sizing-1.11 {a device's size is read in um} -body {
    list [sizing::device_size [case_text cell.spice] XM2 w] [sizing::device_size [case_text cell.spice] xm1 l]
} -result {0.45 0.13}

test sizing-1.12 {a size that a device line lacks cannot be read} -body {
    sizing::device_size [case_text cell.spice] XM12 l
} -returnCodes error -result {device XM12 has no l= in um}

test sizing-1.13 {the committed schematic has one long delay-chain stage} -body {
    set length [sizing::long_length [read_file [file join $root spice detff_pe_x1.spice]]]
    expr {$length > 0.13}
} -result 1

test sizing-1.14 {a long stage at the minimum length stops the sweep} -body {
    set netlist [sizing::resize [read_file [file join $root spice detff_pe_x1.spice]] \
                     [list [lindex $sizing::long_stage 0] l 0.13 [lindex $sizing::long_stage 1] l 0.13]]
    sizing::long_length $netlist
} -returnCodes error -match glob -result {* have L = 0.13 and 0.13 um, not one long channel}

test sizing-1.15 {a long stage with two lengths stops the sweep} -body {
    set netlist [sizing::resize [read_file [file join $root spice detff_pe_x1.spice]] \
                     [list [lindex $sizing::long_stage 0] l 1.4]]
    sizing::long_length $netlist
} -returnCodes error -match glob -result {* have L = 1.4 and * um, not one long channel}

# deck parameters and header
test sizing-2.1 {a deck parameter is set and nothing else changes} -body {
    sizing::set_param ".param slew=50p\n\n.tran 1p 35n\n" slew 400p
} -result ".param slew=400p\n\n.tran 1p 35n\n"

test sizing-2.2 {a missing deck parameter fails} -body {
    sizing::set_param ".param slew=50p\n" max_capacitance 45f
} -returnCodes error -result {the deck has 0 .param lines for max_capacitance, one expected}

test sizing-2.3 {a deck parameter given twice fails} -body {
    sizing::set_param ".param slew=50p\n.param slew=100p\n" slew 200p
} -returnCodes error -result {the deck has 2 .param lines for slew, one expected}

test sizing-2.4 {the corner's models, temperature and supply follow the title} -body {
    set lines [split [sizing::deck_text capture_detff_pe_x1 slow {max_capacitance 70f}] \n]
    list [lindex $lines 0] [regexp {cornerMOSlv\.lib mos_ss$} [lindex $lines 2]] \
        {*}[lrange $lines 3 5] [llength [lsearch -all $lines {.param max_capacitance=70f}]]
} -result {{KADET detff_pe_x1 capture of each value on each clock edge} 1 {.temp 125} {.param vdd=1.08} {.include detff_pe_x1.spice} 1}

test sizing-2.5 {an unknown corner fails} -body {
    sizing::deck_text capture_detff_pe_x1 hot {}
} -returnCodes error -result {unknown corner hot}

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

test sizing-2.6 {the kit is ihp-sg13g2 whatever PDK names} -body {
    with_env PDK nokit {
        file tail [file dirname [file dirname [sizing::model_library]]]
    }
} -result ihp-sg13g2

test sizing-2.7 {a missing kit stops the driver before any run} -body {
    set scratch [scratch]
    with_env PDK_ROOT $scratch {
        lassign [child $driver] status stdout stderr
    }
    list $status [string match "sizing: kit file $scratch/*cornerMOSlv.lib does not exist" [string trim $stderr]]
} -result {1 1}

test sizing-2.8 {an unknown option stops the driver} -body {
    lassign [child $driver --corner typ] status stdout stderr
    list $status [string trim $stderr]
} -result {2 {sizing: unknown option --corner, expected --jobs N, --out FILE or --cell NAME}}

test sizing-2.9 {zero jobs stops the driver} -body {
    lassign [child $driver --jobs 0] status stdout stderr
    list $status [string trim $stderr]
} -result {2 {sizing: --jobs 0 is not a positive whole number}}

# figure parser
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
    sizing::figure [parse_case missing.out] captured
} -returnCodes error -result {figure captured is missing}

test sizing-3.7 {a failed figure cannot be used} -body {
    sizing::figure [parse_case capture_fail.out] tcq_fall1_max_ps
} -returnCodes error -result {figure tcq_fall1_max_ps failed}

test sizing-3.7a {a figure that is not a number cannot be used} -body {
    sizing::figure [dict create captured 1.0O] captured
} -returnCodes error -result {figure captured = 1.0O is not a number}

test sizing-3.8 {an ngspice error fails} -body {
    parse_case fatal.out
} -returnCodes error -result {ngspice error: Error: Could not find include file detff_pe_x1.spice}

test sizing-3.9 {a non-zero exit fails even with good output} -body {
    parse_case capture_pass.out 1
} -returnCodes error -result {ngspice exited with status 1}

test sizing-3.10 {an aborted transient fails} -body {
    parse_case timestep.out
} -returnCodes error -match glob -result {ngspice error: doAnalyses: TRAN:  Timestep too small*}

test sizing-3.11 {an empty output fails} -body {
    sizing::parse_output "" 0
} -returnCodes error -result {no measurements in the output}

# rail judgement at VDD 1.20 V, limits 1.08 V and 0.12 V
test sizing-4.1 {a 1 just inside the limit passes} -body {
    sizing::on_rail 1.0801 1.20 1
} -result 1

test sizing-4.2 {a 1 just outside the limit fails} -body {
    sizing::on_rail 1.0799 1.20 1
} -result 0

test sizing-4.3 {a 0 just inside the limit passes} -body {
    sizing::on_rail 0.1199 1.20 0
} -result 1

test sizing-4.4 {a 0 just outside the limit fails} -body {
    sizing::on_rail 0.1201 1.20 0
} -result 0

test sizing-4.5 {a value that is not a number fails} -body {
    sizing::on_rail 1.2V 1.20 1
} -returnCodes error -result {value 1.2V is not a number}

test sizing-4.6 {a bit other than 0 or 1 fails} -body {
    sizing::on_rail 1.2 1.20 high
} -returnCodes error -result {bit high is not 0 or 1}

test sizing-4.7 {each instance of a passing run captures} -body {
    sizing::judge_capture [parse_case capture_pass.out] 1.20
} -result {10 1 max 1}

test sizing-4.8 {the loaded instance of a failed run does not capture} -body {
    sizing::judge_capture [parse_case capture_fail.out] 1.08
} -result {10 1 max 0}

test sizing-4.9 {a deck's captured against its Q values fails} -body {
    sizing::judge_capture [parse_case disagree.out] 1.20
} -returnCodes error -result {the deck prints captured = 1.00000e+00, the Q values give 0}

test sizing-4.10 {a retention run keeps every value} -body {
    sizing::judge_retention [parse_case retain_pass.out] 1.20
} -result 1

test sizing-4.11 {a capture run without its Q values fails} -body {
    sizing::judge_capture [parse_case missing.out] 1.20
} -returnCodes error -result {figure captured is missing}

# largest load
test sizing-5.1 {the greatest passing load, loads rising} -body {
    sizing::largest_load {{10 1} {15 1} {20 1} {25 0} {30 0}}
} -result {20 {}}

test sizing-5.2 {the greatest passing load, loads falling} -body {
    sizing::largest_load {{30 0} {25 0} {20 1} {15 1} {10 1}}
} -result {20 {}}

test sizing-5.3 {a failing load before a passing one, both orders} -body {
    list [sizing::largest_load {{10 1} {15 1} {20 0} {25 1} {30 0}}] \
         [sizing::largest_load {{30 0} {25 1} {20 0} {15 1} {10 1}}]
} -result {{15 25} {15 25}}

test sizing-5.4 {every load passing gives the greatest} -body {
    sizing::largest_load {{150 1} {10 1} {80 1}}
} -result {150 {}}

test sizing-5.5 {the least load failing gives none} -body {
    sizing::largest_load {{15 1} {10 0}}
} -result {none 15}

test sizing-5.6 {a load given twice fails} -body {
    sizing::largest_load {{10 1} {15 1} {10 0}}
} -returnCodes error -result {load 10 given twice}

test sizing-5.7 {a garbled pass mark fails} -body {
    sizing::largest_load {{10 1} {15 yes}}
} -returnCodes error -result {pass mark yes of load 15 is not 0 or 1}

test sizing-5.8 {no results fail} -body {
    sizing::largest_load {}
} -returnCodes error -result {no load results}

# max_capacitance, 30% off and down to 5 fF
test sizing-6.1 {65 fF gives 45 fF} -body {
    sizing::max_capacitance 65
} -result 45

test sizing-6.2 {70 fF, 49 fF less the margin, gives 45 fF} -body {
    sizing::max_capacitance 70
} -result 45

test sizing-6.3 {75 fF, 52.5 fF less the margin, gives 50 fF} -body {
    sizing::max_capacitance 75
} -result 50

test sizing-6.4 {no load captured at slow fails} -body {
    sizing::max_capacitance none
} -returnCodes error -result {no load captured at the slow corner, so there is no max_capacitance}

test sizing-6.5 {a load too small for the margin fails} -body {
    sizing::max_capacitance 5
} -returnCodes error -result {the slow corner's largest load 5 fF leaves no max_capacitance}

# runs, with a stand-in ngspice that replays a stored output
proc replay {output exit_status} {
    global env cases
    set sizing::run_tree [scratch]
    set sizing::runs {}
    set sizing::by_text {}
    set sizing::count 0
    set name [sizing::plan capture_detff_pe_x1 typ {XM20 w 0.5}]
    with_env PATH [file join $cases bin]:$env(PATH) {
        with_env SIZING_REPLAY [file join $cases $output] {
            with_env SIZING_REPLAY_STATUS $exit_status {
                set status [catch {sizing::execute 2} message]
            }
        }
    }
    return [list $status $message $name]
}

test sizing-7.1 {a replayed run gives its figures} -body {
    lassign [replay capture_pass.out 0] status message name
    list $status [sizing::capture_of $name]
} -result {0 {10 1 max 1}}

test sizing-7.2 {a run folder holds the deck, the resized netlist and a one-thread .spiceinit} -body {
    lassign [replay capture_pass.out 0] status message name
    set folder [sizing::folder $name]
    list [lsort [glob -tails -directory $folder * .spiceinit]] \
        [regexp {XM20 c b VSS VSS sg13_lv_nmos w=0.5u} [read_file [file join $folder detff_pe_x1.spice]]] \
        [regexp {set num_threads=1} [read_file [file join $folder .spiceinit]]]
} -result {{.spiceinit deck.sp detff_pe_x1.spice output.log} 1 1}

test sizing-7.3 {a run whose ngspice exits non-zero stops the driver} -body {
    lassign [replay capture_pass.out 1] status message
    list $status $message
} -match glob -result {1 {run 001_capture_detff_pe_x1_typ: ngspice exited with status 1 (see */output.log)}}

test sizing-7.4 {a garbled run stops the driver} -body {
    lassign [replay garbled.out 0] status message
    list $status $message
} -match glob -result {1 {run 001_capture_detff_pe_x1_typ: unread figure line: captured*}}

test sizing-7.5 {the same deck and netlist are planned once} -body {
    set sizing::runs {}
    set sizing::by_text {}
    set first [sizing::plan capture_detff_pe_x1 slow {XM17 w 0.77 XM18 w 1.08}]
    set second [sizing::plan capture_detff_pe_x1 slow {}]
    set third [sizing::plan capture_detff_pe_x1 slow {} {max_capacitance 50f}]
    list [expr {$first eq $second}] [expr {$first eq $third}] [dict size $sizing::runs]
} -result {1 0 2}

test sizing-7.6 {a schematic that changes during the sweeps stops the driver} -body {
    set sizing::schematic_text "* another schematic\n"
    sizing::check_schematic
} -cleanup {
    unset sizing::schematic_text
} -returnCodes error -result {spice/detff_pe_x1.spice changed during the sweeps}

# extracted netlist, read only when made from the committed layout
proc extracted_in {layout built netlist} {
    set folder [scratch]
    foreach {path text} [list mag/detff_pe_x1.mag $layout build/views/detff_pe_x1.mag $built \
                             build/extracted/detff_pe_x1.spice $netlist] {
        if {$text ne ""} {
            file mkdir [file dirname [file join $folder $path]]
            write_file [file join $folder $path] $text
        }
    }
    set saved $sizing::root
    set sizing::root $folder
    catch {unset sizing::extracted_text}
    set status [catch {sizing::extracted} result]
    set sizing::root $saved
    catch {unset sizing::extracted_text}
    return [list $status $result]
}

test sizing-7.7 {the netlist extracted from the committed layout is read} -body {
    extracted_in "layout\n" "layout\n" "* extracted\n"
} -result {0 {* extracted
}}

test sizing-7.8 {a netlist extracted from another layout fails} -body {
    extracted_in "layout\n" "older layout\n" "* extracted\n"
} -result {1 {build/extracted/detff_pe_x1.spice is missing or was not made from mag/detff_pe_x1.mag; run 'tclsh kadet.tcl views detff_pe_x1' first}}

test sizing-7.9 {a missing extraction fails} -body {
    extracted_in "layout\n" "" ""
} -result {1 {build/extracted/detff_pe_x1.spice is missing or was not made from mag/detff_pe_x1.mag; run 'tclsh kadet.tcl views detff_pe_x1' first}}

test sizing-7.10 {a layout copy without its netlist fails} -body {
    extracted_in "layout\n" "layout\n" ""
} -match glob -result {1 {extracted netlist */build/extracted/detff_pe_x1.spice does not exist}}

# cells
proc jk_schematic {} {
    global root
    return [read_file [file join $root spice detff_jk_x1.spice]]
}

# Runs a script with detff_jk_x1 as the cell and the run tree in a
# scratch folder, then puts detff_pe_x1 back.  The extracted netlist's
# stand-in is the schematic with its devices renamed X1, X2 and so on,
# as Magic names them.
proc with_jk {script} {
    sizing::use_cell detff_jk_x1
    set sizing::run_tree [scratch]
    set count 0
    set lines {}
    foreach line [split [jk_schematic] \n] {
        if {[regexp {^X\S+(\s.*)$} $line -> rest]} {
            set line "X[incr count]$rest"
        }
        lappend lines $line
    }
    set sizing::extracted_text [join $lines \n]
    catch {uplevel 1 $script} result options
    sizing::use_cell detff_pe_x1
    return -options $options $result
}

# Scratch project holding the schematics and bench decks, and a kit of
# empty model files, for runs of main that stop before ngspice.
proc scratch_project {} {
    global root
    set folder [scratch]
    foreach item {spice benches} {
        file copy [file join $root $item] [file join $folder $item]
    }
    return $folder
}

proc scratch_kit {} {
    set folder [scratch]
    set library [file join $folder ihp-sg13g2 libs.tech ngspice]
    foreach path {models/cornerMOSlv.lib osdi/psp103.osdi} {
        file mkdir [file dirname [file join $library $path]]
        write_file [file join $library $path] ""
    }
    return $folder
}

# Runs main in this interpreter on a scratch project, with the stand-in
# ngspice and the empty kit, and returns its status and message.
proc main_in {project arguments} {
    global env cases
    set saved $sizing::root
    set sizing::root $project
    with_env PATH [file join $cases bin]:$env(PATH) {
        with_env PDK_ROOT [scratch_kit] {
            set status [catch {sizing::main $arguments} message]
        }
    }
    set sizing::root $saved
    sizing::use_cell detff_pe_x1
    return [list $status $message]
}

test sizing-8.1 {detff_pe_x1 has its own decks, long stage and run tree} -body {
    sizing::use_cell detff_pe_x1
    list $sizing::cell $sizing::capture $sizing::retain $sizing::long_stage \
        [lrange [file split $sizing::run_tree] end-2 end]
} -result {detff_pe_x1 capture_detff_pe_x1 retain_detff_pe_x1 {XI15N XI15P} {build sizing detff_pe_x1}}

test sizing-8.2 {detff_jk_x1 has its own decks, long stage and run tree} -body {
    sizing::use_cell detff_jk_x1
    list $sizing::cell $sizing::capture $sizing::retain $sizing::long_stage \
        [lrange [file split $sizing::run_tree] end-2 end]
} -cleanup {
    sizing::use_cell detff_pe_x1
} -result {detff_jk_x1 capture_detff_jk_x1 retain_detff_jk_x1 {XI9N XI9P} {build sizing detff_jk_x1}}

test sizing-8.3 {a new cell reads its own schematic} -body {
    sizing::schematic
    sizing::use_cell detff_jk_x1
    expr {[sizing::schematic] eq [jk_schematic]}
} -cleanup {
    sizing::use_cell detff_pe_x1
} -result 1

test sizing-8.4 {an unknown cell stops the driver with a usage error} -body {
    lassign [child $driver --cell detff_xx_x1] status stdout stderr
    list $status [string trim $stderr]
} -result {2 {sizing: unknown cell detff_xx_x1, expected detff_pe_x1 or detff_jk_x1}}

test sizing-8.5 {a --cell without a value stops the driver} -body {
    lassign [child $driver --cell] status stdout stderr
    list $status [string trim $stderr]
} -result {2 {sizing: option --cell has no value}}

test sizing-8.6 {the detff_jk_x1 load search runs from 20 to 600 fF} -body {
    with_jk {
        set loads [sizing::loads]
        list [llength $loads] [lindex $loads 0] [lindex $loads 1] [lindex $loads end] [sizing::load_range]
    }
} -result {30 20 40 600 {20 to 600 fF in 20 fF steps}}

test sizing-8.7 {the ceiling of the detff_pe_x1 grid reads or more, a step below it does not} -body {
    list [sizing::load_text 300] [sizing::load_text 290] [sizing::load_range]
} -result {{300 or more} 290 {10 to 300 fF in 10 fF steps}}

test sizing-8.8 {the ceiling of the detff_jk_x1 grid reads or more, a step below it and 300 fF do not} -body {
    with_jk {
        list [sizing::load_text 600] [sizing::load_text 580] [sizing::load_text 300] [sizing::load_text none]
    }
} -result {{600 or more} 580 300 none}

test sizing-8.9 {the detff_jk_x1 load search runs on its own deck} -body {
    with_jk {
        set planned [sizing::plan_loads typ [sizing::schematic]]
        set first [dict get $sizing::runs [lindex $planned 1] deck]
        set last [dict get $sizing::runs [lindex $planned end] deck]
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
    llength [regexp -all -inline {w=1u} [sizing::resize [jk_schematic] $changes]]
} -result 8

test sizing-8.11 {the committed detff_jk_x1 schematic has one long delay-chain stage} -body {
    with_jk {
        sizing::long_length [jk_schematic]
    }
} -result 0.80

test sizing-8.12 {a detff_jk_x1 schematic without its long stage stops the study before any run} -body {
    set project [scratch_project]
    set schematic [file join $project spice detff_jk_x1.spice]
    write_file $schematic [regsub -all -line {^XI9[NP] .*\n} [read_file $schematic] ""]
    set saved $sizing::root
    set sizing::root $project
    sizing::use_cell detff_jk_x1
    set status [catch {sizing::study 1} message]
    list $status $message [file exists $sizing::run_tree] [dict size $sizing::runs]
} -cleanup {
    set sizing::root $saved
    sizing::use_cell detff_pe_x1
} -result {1 {device XI9N: 0 lines in the netlist, one expected} 0 0}

test sizing-8.13 {a detff_jk_x1 long stage at the minimum length stops the study} -body {
    with_jk {
        sizing::long_length [sizing::resize [jk_schematic] {XI9N l 0.13 XI9P l 0.13}]
    }
} -returnCodes error -result {XI9N and XI9P have L = 0.13 and 0.13 um, not one long channel}

test sizing-8.14 {without its extracted netlist the detff_jk_x1 study stops before any run} -body {
    set project [scratch_project]
    lassign [main_in $project {--cell detff_jk_x1 --jobs 1}] status message
    list $status $message [file exists [file join $project build sizing]] \
        [file exists [file join $project doc cells detff_jk_x1_sizing.txt]]
} -result {1 {build/extracted/detff_jk_x1.spice is missing or was not made from mag/detff_jk_x1.mag; run 'tclsh kadet.tcl views detff_jk_x1' first} 0 0}

# Runs main on a scratch project with study and report stubbed out,
# and returns its status, what it printed, the reports that it wrote and
# whether each cell's run tree is still there.
proc stubbed_main {arguments} {
    global printed
    set printed {}
    rename sizing::study saved_study
    rename sizing::report saved_report
    proc sizing::study {jobs} {return {}}
    proc sizing::report {planned command} {return [list "$sizing::cell: $command\n" {}]}
    proc sizing::puts {args} {
        if {[llength $args] > 1} {
            return [::puts {*}$args]
        }
        lappend ::printed [lindex $args 0]
    }
    set project [scratch_project]
    foreach cell {detff_pe_x1 detff_jk_x1} {
        set kept [file join $project build sizing $cell 001_capture_${cell}_typ deck.sp]
        file mkdir [file dirname $kept]
        write_file $kept ""
    }
    set status [catch {main_in $project $arguments} result]
    rename sizing::study {}
    rename sizing::report {}
    rename saved_study sizing::study
    rename saved_report sizing::report
    rename sizing::puts {}
    if {$status} {
        error $result
    }
    set reports {}
    foreach path [glob -nocomplain -directory [file join $project doc cells] *] {
        lappend reports [file tail $path] [read_file $path]
    }
    set trees {}
    foreach cell {detff_pe_x1 detff_jk_x1} {
        lappend trees [file exists [file join $project build sizing $cell]]
    }
    return [list {*}$result $printed $reports $trees]
}

test sizing-8.15 {without --cell the driver writes the detff_pe_x1 report and clears only its runs} -body {
    stubbed_main {--jobs 4}
} -result {0 0 {{sizing: 0 runs in 0 s, tables in doc/cells/detff_pe_x1_sizing.txt}} {detff_pe_x1_sizing.txt {detff_pe_x1: tclsh benches/sizing/sizing.tcl --jobs 4
}} {0 1}}

test sizing-8.16 {a detff_jk_x1 study writes its own report and leaves the detff_pe_x1 runs} -body {
    stubbed_main {--cell detff_jk_x1 --jobs 4}
} -result {0 0 {{sizing: 0 runs in 0 s, tables in doc/cells/detff_jk_x1_sizing.txt}} {detff_jk_x1_sizing.txt {detff_jk_x1: tclsh benches/sizing/sizing.tcl --cell detff_jk_x1 --jobs 4
}} {1 0}}

# detff_jk_x1 sweeps
test sizing-9.1 {the detff_jk_x1 length sweep keeps the deck's max_capacitance with 800 ps clock edges} -body {
    with_jk {
        set bench [read_file [file join $root benches capture_detff_jk_x1.sp]]
        set planned [sizing::plan_detff_jk_x1 {}]
        set run [dict get $sizing::runs [dict get $planned length 0.5 fast]]
        set deck [dict get $run deck]
        list [dict keys [dict get $planned length]] \
            [expr {[sizing::deck_value $deck max_capacitance fF] == [sizing::deck_value $bench max_capacitance fF]}] \
            [sizing::deck_value $deck max_transition ps] \
            [llength [regexp -all -inline {l=0.5u} [dict get $run netlist]]]
    }
} -result {{0.5 0.6 0.8 1.0 1.2} 1 800 2}

test sizing-9.2 {the write margin sweep sets M12 and both I12 devices at 10 fF} -body {
    with_jk {
        set planned [sizing::plan_detff_jk_x1 {}]
        set run [dict get $sizing::runs [dict get $planned write {0.40 0.50} slow]]
        set lines [split [dict get $run netlist] \n]
        list [dict size [dict get $planned write]] \
            [regexp -line {^\.param max_capacitance=10f$} [dict get $run deck]] \
            [lsearch -inline -all -regexp $lines {^X(M11|M12|I12N|I12P) }]
    }
} -result {15 1 {{XM11 a pp D VSS sg13_lv_nmos w=0.80u l=0.13u m=1} {XM12 a pb D VDD sg13_lv_pmos w=0.4u l=0.13u m=2} {XI12N a b VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=1} {XI12P a b VDD VDD sg13_lv_pmos w=0.5u l=0.13u m=1}}}

test sizing-9.3 {the edge balance sweep runs at typ and slow only, on both netlists} -body {
    with_jk {
        set planned [sizing::plan_detff_jk_x1 {}]
        set run [dict get $sizing::runs [dict get $planned balance schematic {0.36 0.70} typ]]
        set other [dict get $sizing::runs [dict get $planned balance extracted {0.36 0.70} typ]]
        list [dict keys [dict get $planned balance]] [dict size [dict get $planned balance extracted]] \
            [dict keys [dict get $planned balance schematic {0.36 0.70}]] \
            [lsearch -inline -all -regexp [split [dict get $run netlist] \n] {^XM(8|10) }] \
            [lsearch -inline -all -regexp [split [dict get $other netlist] \n] { p (CK n4|n1 n3) VDD }]
    }
} -result {{schematic extracted} 8 {typ slow} {{XM8  p CK n4 VDD sg13_lv_pmos w=0.36u l=0.13u m=1} {XM10 p n1 n3 VDD sg13_lv_pmos w=0.7u l=0.13u m=1}} {{X10  p CK n4 VDD sg13_lv_pmos w=0.36u l=0.13u m=1} {X12 p n1 n3 VDD sg13_lv_pmos w=0.7u l=0.13u m=1}}}

# devices found by their nets
set netlist {X1 p CK n4 VDD sg13_lv_pmos w=0.32u
X2 n4 CK p VSS sg13_lv_nmos w=0.30u
X3 n3 n1 p VDD sg13_lv_pmos w=0.70u
X4 p n1 n4 VDD sg13_lv_pmos w=0.70u}

test sizing-9.4 {a device is found by its gate and its drain and source in either order} -body {
    list [sizing::device_by_nets $netlist sg13_lv_pmos CK {p n4}] [sizing::device_by_nets $netlist sg13_lv_pmos n1 {p n3}] \
        [sizing::device_by_nets $netlist sg13_lv_pmos n1 {n3 p}] [sizing::device_by_nets $netlist sg13_lv_nmos CK {p n4}]
} -result {X1 X3 X3 X2}

test sizing-9.5 {no device on those nets fails} -body {
    sizing::device_by_nets $netlist sg13_lv_pmos CK {p n3}
} -returnCodes error -result {0 sg13_lv_pmos devices with gate CK between p and n3, one expected}

test sizing-9.6 {two devices on the same nets fail} -body {
    sizing::device_by_nets "$netlist\nX5 n4 CK p VDD sg13_lv_pmos w=0.40u" sg13_lv_pmos CK {p n4}
} -returnCodes error -result {2 sg13_lv_pmos devices with gate CK between p and n4, one expected}

test sizing-9.7 {a cell without a length sweep edge stops} -body {
    sizing::length_slew
} -returnCodes error -result {detff_pe_x1 has no length_slew}

# clock-to-Q mismatch, the greater of |rise1 - fall1| and |rise0 - fall0|
proc delays {rise1 fall1 rise0 fall0} {
    return [list tcq_rise1_10_ps $rise1 tcq_fall1_10_ps $fall1 tcq_rise0_10_ps $rise0 tcq_fall0_10_ps $fall0]
}

test sizing-10.1 {the rising Q edge's difference is picked when it is greater} -body {
    list [sizing::mismatch [delays 300 340 400 425]] [sizing::mismatch [delays 340 300 425 400]]
} -result {40 40}

test sizing-10.2 {the falling Q edge's difference is picked when it is greater} -body {
    list [sizing::mismatch [delays 300 325 400 440]] [sizing::mismatch [delays 325 300 440 400]]
} -result {40 40}

test sizing-10.3 {equal edges give no mismatch} -body {
    sizing::mismatch [delays 3.0e+02 300 4.1e+02 410]
} -result 0

test sizing-10.4 {a failed figure in any place gives failed, never a number} -body {
    list [sizing::mismatch [delays failed 340 400 425]] [sizing::mismatch [delays 300 failed 400 425]] \
        [sizing::mismatch [delays 300 340 failed 425]] [sizing::mismatch [delays 300 340 400 failed]]
} -result {failed failed failed failed}

test sizing-10.5 {a missing figure fails} -body {
    sizing::mismatch [lrange [delays 300 340 400 425] 0 end-2]
} -returnCodes error -result {figure tcq_fall0_10_ps is missing}

test sizing-10.6 {a garbled figure fails, even beside a failed one} -body {
    sizing::mismatch [delays failed 340 4.0O+02 425]
} -returnCodes error -result {figure tcq_rise0_10_ps = 4.0O+02 is not a number}

test sizing-10.7 {the mismatch of a stored run} -body {
    list [sizing::mismatch [parse_case capture_pass.out]] [sizing::mismatch [parse_case capture_fail.out]]
} -result {7 13}

test sizing-10.8 {a clock-to-Q figure is rounded to 1 ps or reads failed} -body {
    list [sizing::delay_text [parse_case capture_pass.out] tcq_fall1_10_ps] \
        [sizing::delay_text [parse_case capture_fail.out] tcq_fall1_max_ps]
} -result {267 failed}

test sizing-10.9 {a missing clock-to-Q figure cannot be shown} -body {
    sizing::delay_text [dict remove [parse_case capture_pass.out] tcq_fall1_10_ps] tcq_fall1_10_ps
} -returnCodes error -result {figure tcq_fall1_10_ps is missing}

test sizing-10.10 {a detff_jk_x1 run that does not write gives failed clock-to-Q and mismatch} -body {
    set figures [parse_case jk_write_fail.out]
    list [sizing::judge_capture $figures 1.20] [sizing::delay_text $figures tcq_fall1_10_ps] \
        [sizing::mismatch $figures]
} -result {{10 0 max 0} failed failed}

test sizing-10.11 {the mismatch of a stored detff_jk_x1 run at slow} -body {
    set figures [parse_case jk_balance.out]
    list [sizing::judge_capture $figures 1.08] [sizing::delay_text $figures tcq_rise1_10_ps] \
        [sizing::delay_text $figures tcq_fall1_10_ps] [sizing::mismatch $figures]
} -result {{10 1 max 1} 363 387 24}

# deck values
test sizing-11.1 {a deck's max_capacitance and max_transition are read without their units} -body {
    set deck ".param max_capacitance=280f\n.param max_transition=550p\n.param slew=50p\n"
    list [sizing::deck_value $deck max_capacitance fF] [sizing::deck_value $deck max_transition ps]
} -result {280 550}

test sizing-11.2 {a deck value in another unit fails} -body {
    sizing::deck_value ".param max_transition=0.55n\n" max_transition ps
} -returnCodes error -result {the capture deck has no .param max_transition in ps}

test sizing-11.3 {a missing deck value fails} -body {
    sizing::deck_value ".param slew=50p\n" max_capacitance fF
} -returnCodes error -result {the capture deck has no .param max_capacitance in fF}

# cell tables on stored figures
proc fill_runs {figures} {
    dict for {name run} $sizing::runs {
        dict set sizing::runs $name figures $figures
    }
}

test sizing-12.1 {the detff_jk_x1 tables hold a row for every run} -body {
    with_jk {
        set planned [sizing::plan_detff_jk_x1 [dict create long_length 0.80]]
        fill_runs [parse_case capture_pass.out]
        set lines [split [join [sizing::tables_detff_jk_x1 $planned] \n] \n]
        list [llength [lsearch -all -regexp $lines {^\(}]] \
            [llength [lsearch -all -regexp $lines {^(0\.\d+|1\.\d)\s+\S+\s+(typ|slow|fast)\s}]] \
            [lsearch -inline -regexp $lines {^0\.40\s+0\.50\s+slow}] \
            [lsearch -inline -regexp $lines {^extracted\s+0\.36\s+0\.70\s+typ}]
    }
} -result {3 45 {0.40        0.50        slow    yes             yes               267} {extracted  0.36       0.70        typ     261           267           346           353           7}}

test sizing-12.2 {a failed clock-to-Q figure reads failed in the detff_jk_x1 tables} -body {
    with_jk {
        set planned [sizing::plan_detff_jk_x1 [dict create long_length 0.80]]
        fill_runs [dict replace [parse_case capture_pass.out] tcq_fall1_10_ps failed]
        set lines [split [join [sizing::tables_detff_jk_x1 $planned] \n] \n]
        list [lsearch -inline -regexp $lines {^0\.75\s+0\.30\s+fast}] [lsearch -inline -regexp $lines {^schematic\s+0\.50\s+0\.50\s+slow}]
    }
} -result {{0.75        0.30        fast    yes             yes               failed} {schematic  0.50       0.50        slow    261           failed        346           353           failed}}

test sizing-12.3 {a run that lacks a clock-to-Q figure stops the detff_jk_x1 tables with its name} -body {
    with_jk {
        set planned [sizing::plan_detff_jk_x1 [dict create long_length 0.80]]
        fill_runs [dict remove [parse_case capture_pass.out] tcq_rise0_10_ps]
        sizing::balance_of [dict get $planned balance extracted {0.50 0.50} slow]
    }
} -returnCodes error -match glob -result {run *_capture_detff_jk_x1_slow: figure tcq_rise0_10_ps is missing}

test sizing-12.4 {the detff_pe_x1 tables keep their titles} -body {
    set sizing::run_tree [scratch]
    set planned [sizing::plan_detff_pe_x1 [dict create long_length 1.00]]
    fill_runs [parse_case capture_pass.out]
    lsearch -inline -all -regexp [sizing::tables_detff_pe_x1 $planned] {^\(}
} -cleanup {
    sizing::use_cell detff_pe_x1
} -result {{(a) channel length of I15, the long delay-chain stage (XI15N and XI15P), at 10 fF} {(b) M17 finger width (base), M18 and M19 finger width (1.4 x base), m=2, I15 L 1.00 um} {(c) M20 width, m=1, at 10 fF}}

remove_scratch
cleanupTests
