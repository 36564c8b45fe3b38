#-----------------------------------------------------------------------
# second.test   characterised figures against second simulations
#-----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] helpers.tcl]

# These tests read the stored results of 'kadet.tcl char' and the
# extracted netlists in build/, so they run after char (make runs).
# Missing results fail, as any other missing input.

namespace eval kadet { variable root $::root }
source [file join $root tcl library.tcl]
source [file join $root tcl ngspice.tcl]
source [file join $root tcl char.tcl]
source [file join $root tcl results.tcl]

# Capacitors of an extracted netlist that touch a net, F.
proc wire_capacitance {netlist net} {
    set total 0.0
    foreach line [split [read_file $netlist] \n] {
        if {[regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} {
            if {$a eq $net || $b eq $net} {
                set total [expr {$total + $value}]
            }
        }
    }
    return $total
}

#-----------------------------------------------------------------------
# energy of one rise and one fall against C V squared
#-----------------------------------------------------------------------

# inv_x2 at typ with its heaviest load and the quickest input: the
# supplies give the load's C V squared, its own wiring's on Y, and
# little else, because the input edge is short.  Junction capacitance
# of the drains is left out of the hand sum; it is under 1% of 0.6 pF.
test second-1.1 {inv_x2 energy of a rise and a fall, within 10% of the hand sum} -body {
    set found [kadet::char::load typ inv_x2]
    set vdd [dict get $found vdd]
    set load [lindex [dict get $found loads] end]
    set power [lindex [dict get $found power] 0]
    set internal [expr {[lindex [dict get $power rise_power] 0 end]
                        + [lindex [dict get $power fall_power] 0 end]}]
    set supplied [expr {$internal + $load * $vdd * $vdd}]
    set wire [expr {[wire_capacitance [kadet::path build extracted inv_x2.spice] Y] * 1e12}]
    set hand [expr {($load + $wire) * $vdd * $vdd}]
    set error [expr {abs($supplied / $hand - 1)}]
    list [expr {$error < 0.10}] [format "%.4f pJ against %.4f pJ" $supplied $hand]
} -match glob -result {1 *}

#-----------------------------------------------------------------------
# setup and hold against a separate transient
#-----------------------------------------------------------------------

# detff_jk_x1 at typ, the first point of each table (the quickest D and
# CK slews, the lightest load).  The cell must store its value when D
# moves 3% (at least 5 ps) on the safe side of the table's figure and
# must fail the trial rule 3% on the other side.  The rising and the
# falling edge's holds differ by about 10%, so an exchanged edge or a
# factor of 2 shows.  Each instance has its own CK and D sources.
proc constraint_trial {kind stated} {
    set corner [kadet::char::corner typ]
    set vdd [dict get $corner vdd]
    set found [kadet::char::load typ detff_jk_x1]
    set slew [lindex [dict get $found constraint_slews] 0]
    set ramp [expr {$slew / 0.6}]
    set load [lindex [dict get $found loads] 0]
    set margin [expr {max(0.03 * abs($stated), 0.005)}]

    # CK falls at 1 ns to store the other value, and rises at 4 ns
    set clock "PWL(0 {vdd} [expr {1 - $ramp / 2}]n {vdd} [expr {1 + $ramp / 2}]n 0 [expr {4 - $ramp / 2}]n 0 [expr {4 + $ramp / 2}]n {vdd})"
    set lines [list [spice_header $corner [kadet::char::netlist detff_jk_x1]]]
    foreach name {reference safe short} offset [list 1.5 [expr {$stated + $margin}] [expr {$stated - $margin}]] {
        if {$kind eq "hold"} {
            # captured 0: D falls at 2.5 ns and rises offset after the edge
            set to [expr {4 + $offset}]
            set data "PWL(0 {vdd} [expr {2.5 - $ramp / 2}]n {vdd} [expr {2.5 + $ramp / 2}]n 0 [expr {$to - $ramp / 2}]n 0 [expr {$to + $ramp / 2}]n {vdd})"
            set sense fall
        } else {
            # captured 1: D rises offset before the edge
            set at [expr {4 - $offset}]
            set data "PWL(0 0 [expr {$at - $ramp / 2}]n 0 [expr {$at + $ramp / 2}]n {vdd})"
            set sense rise
        }
        lappend lines "Vdd_$name vdd_$name 0 {vdd}" "Vck_$name ck_$name 0 $clock" \
            "Vd_$name d_$name 0 $data" [kadet::char::instance $name [kadet::char::description detff_jk_x1] [list D d_$name CK ck_$name Q q_$name VDD vdd_$name]] \
            "C$name q_$name 0 ${load}p" \
            ".meas tran tq_$name when v(q_$name)=[expr {$vdd / 2}] $sense=1 from=[expr {4 - $ramp / 2}]n" \
            ".meas tran again_$name when v(q_$name)=[expr {$vdd / 2}] cross=2 from=[expr {4 - $ramp / 2}]n" \
            ".meas tran end_$name find v(q_$name) at=7.9n"
    }
    lappend lines ".tran 1p 8n 0 20p" ".end"
    set log [spice [join $lines \n]\n]
    set value [expr {$kind eq "hold" ? 0 : 1}]
    set reference [expr {[printed $log tq_reference] - 4e-9}]
    set verdicts {}
    foreach name {reference safe short} {
        lappend verdicts [kadet::char::trial_passes [expr {[printed $log tq_$name] - 4e-9}] $reference \
                              [printed $log again_$name] [printed $log end_$name] $vdd $value]
    }
    return $verdicts
}

# First entry of a constraint table of the stored results.
proc first_entry {found type form} {
    foreach table [dict get $found constraints] {
        if {[dict get $table type] eq $type} {
            return [lindex [dict get $table $form] 0 0]
        }
    }
    error "no $type table"
}

test second-2.1 {detff_jk_x1 hold, CK rise, D rise: stores 3% past the figure, fails 3% short} -body {
    set found [kadet::char::load typ detff_jk_x1]
    constraint_trial hold [first_entry $found hold_rising rise_constraint]
} -result {1 1 0}

test second-2.2 {detff_jk_x1 setup, CK rise, D rise: stores 3% past the figure, fails 3% short} -body {
    set found [kadet::char::load typ detff_jk_x1]
    constraint_trial setup [first_entry $found setup_rising rise_constraint]
} -result {1 1 0}

#-----------------------------------------------------------------------
# min_pulse_width against a separate transient
#-----------------------------------------------------------------------

# A DETFF at typ and the first constraint slew, with the load on Q of
# the search that set the Liberty's figure (the longer of the first
# grid load and max_capacitance).  Each instance has its own supply, CK
# and D: CK makes the other value stored, then opens a level of the
# tried width with an edge that must write D.  The cell must pass the
# trial rule for both values 3% (at least 5 ps) past the Liberty's
# figure and fail it 3% short.
proc rail {bit} {
    return [expr {$bit ? "{vdd}" : "0"}]
}

proc pulse_trial {cell level} {
    set corner [kadet::char::corner typ]
    set vdd [dict get $corner vdd]
    set found [kadet::char::load typ $cell]
    set description [kadet::char::description $cell]
    set stated [dict get $found min_pulse_width $level]
    set slew [dict get $found pulse_slew]
    set ramp [expr {$slew / 0.6}]
    set searched [dict get $found pulse_searches $level]
    set tag [expr {[dict get $searched max] >= [dict get $searched first] ? "max" : "first"}]
    set load [dict get $found pulse_loads $tag]
    set margin [expr {max(0.03 * $stated, 0.005)}]
    set open [expr {$level eq "high" ? 1 : 0}]

    # the other value is stored at 1 ns, D moves at 2.5 ns, the level
    # opens at 4 ns
    set lines [list [spice_header $corner [kadet::char::netlist $cell]]]
    foreach name {reference safe short} width [list 3.0 [expr {$stated + $margin}] [expr {$stated - $margin}]] {
        set close [expr {4 + $width}]
        set clock "PWL(0 [rail $open]"
        foreach at [list 1 4 $close] to [list [expr {1 - $open}] $open [expr {1 - $open}]] {
            append clock " [expr {$at - $ramp / 2}]n [rail [expr {1 - $to}]] [expr {$at + $ramp / 2}]n [rail $to]"
        }
        append clock ")"
        foreach value {1 0} {
            set instance ${name}_$value
            set data "PWL(0 [rail [expr {1 - $value}]] [expr {2.5 - $ramp / 2}]n [rail [expr {1 - $value}]] [expr {2.5 + $ramp / 2}]n [rail $value])"
            set sense [expr {$value ? "rise" : "fall"}]
            lappend lines "Vdd_$instance vdd_$instance 0 {vdd}" "Vck_$instance ck_$instance 0 $clock" \
                "Vd_$instance d_$instance 0 $data" \
                [kadet::char::instance $instance $description [list D d_$instance CK ck_$instance \
                     Q q_$instance VDD vdd_$instance]] \
                "C$instance q_$instance 0 ${load}p" \
                ".meas tran tq_$instance when v(q_$instance)=[expr {$vdd / 2}] $sense=1 from=[expr {4 - $ramp / 2}]n" \
                ".meas tran again_$instance when v(q_$instance)=[expr {$vdd / 2}] cross=2 from=[expr {4 - $ramp / 2}]n" \
                ".meas tran end_$instance find v(q_$instance) at=9.9n"
        }
    }
    lappend lines ".tran 1p 10n 0 20p" ".end"
    set log [spice [join $lines \n]\n]
    set verdicts {}
    foreach name {reference safe short} {
        set pass 1
        foreach value {1 0} {
            set reference [expr {[printed $log tq_reference_$value] - 4e-9}]
            set pass [expr {$pass && [kadet::char::trial_passes [expr {[printed $log tq_${name}_$value] - 4e-9}] \
                                          $reference [printed $log again_${name}_$value] \
                                          [printed $log end_${name}_$value] $vdd $value]}]
        }
        lappend verdicts $pass
    }
    return $verdicts
}

test second-3.1 {detff_jk_x1 high level: writes both values 3% past min_pulse_width, fails 3% short} -body {
    pulse_trial detff_jk_x1 high
} -result {1 1 0}

test second-3.2 {detff_jk_x1 low level: writes both values 3% past min_pulse_width, fails 3% short} -body {
    pulse_trial detff_jk_x1 low
} -result {1 1 0}

test second-3.3 {detff_pe_x1 high level: writes both values 3% past min_pulse_width, fails 3% short} -body {
    pulse_trial detff_pe_x1 high
} -result {1 1 0}

test second-3.4 {detff_pe_x1 low level: writes both values 3% past min_pulse_width, fails 3% short} -body {
    pulse_trial detff_pe_x1 low
} -result {1 1 0}

remove_scratch
cleanupTests
