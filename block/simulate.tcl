#-----------------------------------------------------------------------
# simulate.tcl   routed block under Icarus with its SDF
#-----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval kadet [list variable root $root]
source [file join $root tcl library.tcl]
foreach name {read_text write_text relative} {
    interp alias {} $name {} kadet::$name
}

proc fail {message} {
    puts stderr "simulate: $message"
    exit 1
}

# First line of a log that matches pattern, else its last line.
proc log_line {log pattern} {
    set lines [split [string trim [read_text $log log]] \n]
    foreach line $lines {
        if {[regexp $pattern $line]} {
            return [string trim $line]
        }
    }
    return [string trim [lindex $lines end]]
}

proc plain {name} {
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return $name
}

proc longest_first {a b} {
    expr {[string length $b] - [string length $a]}
}

# arguments
if {[llength $argv] > 2} {
    fail "usage: tclsh block/simulate.tcl ?NETLIST? ?SDF?"
}
lassign $argv netlist sdf
if {$netlist eq ""} {
    set netlist [file join $root build block pipeline.v]
}
if {$sdf eq ""} {
    set sdf [file join $root build block sim pipeline.sdf]
}
set netlist [file normalize $netlist]
set sdf [file normalize $sdf]
set folder [file dirname $sdf]

# tools and inputs
foreach tool {sta iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "missing tool: $tool"
    }
}
set liberty [file join $root lib kadet_typ_1p20V_25C.lib]
set sdc [file rootname $netlist].sdc
set spef [file rootname $netlist].spef
set bench [file join $root block pipeline_tb.v]
set script [file join $root block sdf.tcl]
foreach {what path} [list netlist $netlist constraints $sdc parasitics $spef \
                         Liberty $liberty testbench $bench "SDF script" $script] {
    if {![file isfile $path]} {
        fail "no $what: [relative $path]"
    }
}
set models [lsort [glob -nocomplain -directory [file join $root verilog] *.v]]
if {![llength $models]} {
    fail "no cell models in verilog/"
}
file mkdir $folder

# sdf
puts "simulate: sdf"
set log [file join $folder sdf.log]
set env(BLOCK_LIBERTY) $liberty
set env(BLOCK_NETLIST) $netlist
set env(BLOCK_SDC) $sdc
set env(BLOCK_SPEF) $spef
set env(BLOCK_SDF) $sdf
file delete $sdf
if {[catch {exec sta -no_splash -exit $script >& $log}] || ![file isfile $sdf]} {
    fail "SDF not written: [log_line $log {^Error}] (log: [relative $log])"
}

# plain names
#
# Icarus 13 splits an SDF instance name at every dot, escaped or not,
# so it cannot reach \lane[0].reg_a.  The simulation runs on copies of
# the netlist and the SDF in which every escaped name is made plain.
set text [read_text $netlist netlist]
set names [dict create]
foreach {-> name} [regexp -all -inline {\\(\S+)} $text] {
    dict set names $name [plain $name]
}
set taken [dict create]
dict for {name simple} $names {
    set word [format {(^|[^A-Za-z0-9_\\])%s([^A-Za-z0-9_]|$)} $simple]
    if {[dict exists $taken $simple] || [regexp $word $text]} {
        fail "escaped name $name collides with $simple when made plain"
    }
    dict set taken $simple $name
}
set map {}
foreach name [lsort -command longest_first [dict keys $names]] {
    lappend map "\\$name" [dict get $names $name]
}
set plain_netlist [file join $folder plain.v]
write_text $plain_netlist [string map $map $text]

set text [read_text $sdf SDF]
if {[regexp -line {^\s*\((IOPATH|INTERCONNECT) .*\([^():]*::[^():]*\).*$} $text line]} {
    fail "SDF delay without a typical value, which Icarus skips: [string trim $line] (file: [relative $sdf])"
}
set map {}
foreach token [lsort -unique [regexp -all -inline {(?:[A-Za-z0-9_]|\\[^\s])+} $text]] {
    if {[string first \\ $token] >= 0} {
        lappend map $token [plain [regsub -all {\\(.)} $token {\1}]]
    }
}
set map [lsort -stride 2 -command longest_first $map]
set plain_sdf [file join $folder plain.sdf]
write_text $plain_sdf [string map $map $text]
set iopaths [regexp -all {\(IOPATH } $text]
set interconnects [regexp -all {\(INTERCONNECT } $text]

# compile
#
# The testbench goes first so that its `timescale covers the netlist,
# which has none.  Without -ginterconnect Icarus refuses every
# INTERCONNECT entry.
puts "simulate: compile"
set log [file join $folder compile.log]
set program [file join $folder pipeline_tb.vvp]
if {[catch {exec iverilog -g2012 -gspecify -ginterconnect -s pipeline_tb -o $program \
                $bench $plain_netlist {*}$models >& $log}]} {
    fail "compile failed: [log_line $log {(?i)error}] (log: [relative $log])"
}

# run
puts "simulate: run"
set log [file join $folder run.log]
if {[catch {exec vvp -n $program -sdf-warn +sdf=$plain_sdf >& $log}]} {
    fail "vvp failed: [log_line $log {(?i)error}] (log: [relative $log])"
}

# Icarus 13 has no SDF timing checks and warns once a TIMINGCHECK
# block; those warnings are expected, any other SDF message fails.
set output [read_text $log "run log"]
set checks 0
foreach line [split $output \n] {
    if {[regexp {^SDF WARNING: .*: TIMINGCHECK not supported\.$} $line]} {
        incr checks
    } elseif {[regexp {^(SDF (ERROR|WARNING)|ERROR)} $line]} {
        fail "SDF not applied: $line (log: [relative $log])"
    }
}
if {![regexp -line {^(\d+) passed, (\d+) failed$} $output closing passed failed]} {
    fail "no closing line (log: [relative $log])"
}
puts "simulate: SDF of $iopaths IOPATH and $interconnects INTERCONNECT entries, none refused; $checks TIMINGCHECK blocks not supported"
puts $closing
if {$failed > 0} {
    fail "$failed checks failed (log: [relative $log])"
}
if {$passed == 0} {
    fail "no checks passed (log: [relative $log])"
}
