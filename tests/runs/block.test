#-----------------------------------------------------------------------
# block.test   routed block simulation with SDF, and planted faults
#-----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] helpers.tcl]

# These tests read the routed block in build/block, so they run after
# the block has been built.  Every run writes its SDF, logs and copies
# into a scratch folder.

set simulate [file join $root block simulate.tcl]

# View of the routed block that simulate.tcl takes by default.
proc routed {extension} {
    global root
    set view [file join $root build block pipeline.$extension]
    if {![file isfile $view]} {
        error "no routed block in build/block: run 'make block' first"
    }
    return $view
}

# Writes text as a netlist in folder, beside copies of the routed
# block's constraints and parasitics; returns the netlist's path.
proc netlist_copy {folder text} {
    foreach extension {sdc spef} {
        file copy [routed $extension] [file join $folder faulty.$extension]
    }
    write_file [file join $folder faulty.v] $text
    return [file join $folder faulty.v]
}

# Connects pin D of an instance to another net.
proc rewire {text instance net} {
    set pattern "(\\\\[string map {[ \\[ ] \\] . \\.} $instance]\\s+\\(\\.D\\()\[^)\]*\\)"
    if {[regsub $pattern $text "\\1\\\\$net )" text] != 1} {
        error "no pin D of $instance in the netlist"
    }
    return $text
}

proc closing {stdout} {
    if {![regexp -line {^(\d+) passed, (\d+) failed$} $stdout -> passed failed]} {
        return "no closing line"
    }
    return [list [expr {$passed > 0}] [expr {$failed > 0}]]
}

proc stderr_lines {stderr} {
    return [llength [split [string trim $stderr] \n]]
}

#-----------------------------------------------------------------------
# routed block
#-----------------------------------------------------------------------

test block-1.1 {the routed block passes every check} -body {
    set folder [scratch]
    lassign [child $simulate "" [file join $folder pipeline.sdf]] status stdout stderr
    list $status [closing $stdout] [string trim $stderr]
} -result {0 {1 0} {}}

#-----------------------------------------------------------------------
# planted faults
#-----------------------------------------------------------------------

test block-2.1 {lane 2 of register B fed from lane 3 fails with failures counted} -body {
    set folder [scratch]
    set text [rewire [read_file [routed v]] {lane[2].reg_b} {stage_a[3]}]
    set netlist [netlist_copy $folder $text]
    lassign [child $simulate $netlist [file join $folder pipeline.sdf]] status stdout stderr
    list $status [closing $stdout] [stderr_lines $stderr] [regexp {checks failed} $stderr]
} -result {1 {1 1} 1 1}

test block-2.2 {lane 1 inverter bypassed fails with failures counted} -body {
    set folder [scratch]
    set text [rewire [read_file [routed v]] {lane[1].reg_b} {stage_a[1]}]
    set netlist [netlist_copy $folder $text]
    lassign [child $simulate $netlist [file join $folder pipeline.sdf]] status stdout stderr
    list $status [closing $stdout] [stderr_lines $stderr] [regexp {checks failed} $stderr]
} -result {1 {1 1} 1 1}

#-----------------------------------------------------------------------
# broken input
#-----------------------------------------------------------------------

test block-3.1 {a missing netlist stops with one line} -body {
    set folder [scratch]
    set netlist [file join $folder missing.v]
    lassign [child $simulate $netlist [file join $folder pipeline.sdf]] status stdout stderr
    list $status [stderr_lines $stderr] [regexp {^simulate: no netlist: } $stderr] \
        [glob -nocomplain -directory $folder *]
} -result {1 1 1 {}}

test block-3.2 {a netlist cut short stops with one line} -body {
    set folder [scratch]
    set text [read_file [routed v]]
    set netlist [netlist_copy $folder [string range $text 0 [expr {[string length $text] / 2}]]]
    lassign [child $simulate $netlist [file join $folder pipeline.sdf]] status stdout stderr
    list $status [stderr_lines $stderr] [regexp {^simulate: SDF not written: } $stderr] \
        [file exists [file join $folder pipeline.sdf]]
} -result {1 1 1 0}

remove_scratch
cleanupTests
