#-----------------------------------------------------------------------
# sizing.test   detff_pe_x1 sizing driver, without ngspice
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
} -result {2 {sizing: unknown option --corner, expected --jobs N or --out FILE}}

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

remove_scratch
cleanupTests
