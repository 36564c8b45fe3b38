#-----------------------------------------------------------------------
# edges.test   edges bench figures against static supply runs
#-----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] helpers.tcl]

# These tests read the figures of the whole sign-off run, so they run
# after it (make runs).  Each cell is run again at typ with VDD held at
# 1.15, 1.20 and 1.25 V, one edge of each arc a supply, in a deck of
# its own.  The least-squares slope of the ramp and the secant between
# the two static ends agree closely when the delay is smooth in VDD, so
# a bound of 5% catches a factor of 2, a slope taken per 100 mV or a
# wrong arc.  Clock-to-Q at 1.20 V must be within 2% of the bench's.

namespace eval kadet { variable root $::root }
source [file join $root tcl library.tcl]
source [file join $root tcl ngspice.tcl]
source [file join $root tcl char.tcl]
source [file join $root tcl study.tcl]

set report [file join $root build signoff kadet-whole]
set supplies {lo -0.05 mid 0 hi 0.05}

# Edge of 50 ps, centred on t ns, from level a to level b.
proc edge {t a b} {
    return "[expr {$t - 0.025}]n $a [expr {$t + 0.025}]n $b"
}

# DETFF: CK rises at 5 and 15 ns and falls at 10 and 20 ns.  Instance a
# stores 0 at 10 ns, then gives rr at 15 ns and ff at 20 ns; instance b
# stores 1, then gives rf and fr.
proc detff_deck {cell corner} {
    global supplies
    set description [kadet::char::description $cell]
    set lines [list [spice_header $corner [kadet::path build extracted $cell.spice]]]
    foreach {name offset} $supplies {
        set v "{vdd+$offset}"
        set clock "PWL(0 0 [edge 5 0 $v] [edge 10 $v 0] [edge 15 0 $v] [edge 20 $v 0])"
        lappend lines "Vdd_$name vdd_$name 0 $v" "Vck_$name ck_$name 0 $clock" \
            "Vda_$name da_$name 0 PWL(0 $v [edge 7.5 $v 0] [edge 12.5 0 $v] [edge 17.5 $v 0])" \
            "Vdb_$name db_$name 0 PWL(0 0 [edge 7.5 0 $v] [edge 12.5 $v 0] [edge 17.5 0 $v])" \
            [kadet::char::instance a_$name $description [list D da_$name CK ck_$name Q qa_$name VDD vdd_$name]] \
            "Ca_$name qa_$name 0 10f" \
            [kadet::char::instance b_$name $description [list D db_$name CK ck_$name Q qb_$name VDD vdd_$name]] \
            "Cb_$name qb_$name 0 10f"
        set half "{0.5*(vdd+$offset)}"
        foreach {arc q at clock_sense q_sense} {rr qa 15 rise rise ff qa 20 fall fall
                                                rf qb 15 rise fall fr qb 20 fall rise} {
            set td [expr {$at - 1}]n
            lappend lines ".meas tran ${arc}_$name trig v(ck_$name) val=$half td=$td $clock_sense=1\
                           targ v(${q}_$name) val=$half td=$td $q_sense=1"
        }
    }
    lappend lines ".tran 1p 25n 0 5p" ".end"
    return [join $lines \n]\n
}

# Kit flip-flop: CK rises at 5, 15 and 25 ns; D is 0 at 5 ns, 1 at
# 15 ns (rr) and 0 at 25 ns (rf).
proc reference_deck {netlist corner} {
    global supplies
    set lines [list [spice_header $corner $netlist]]
    foreach {name offset} $supplies {
        set v "{vdd+$offset}"
        set clock "PWL(0 0 [edge 5 0 $v] [edge 10 $v 0] [edge 15 0 $v] [edge 20 $v 0] [edge 25 0 $v])"
        lappend lines "Vdd_$name vdd_$name 0 $v" "Vck_$name ck_$name 0 $clock" \
            "Vd_$name d_$name 0 PWL(0 0 [edge 10 0 $v] [edge 20 $v 0])" \
            "X_$name q_$name ck_$name d_$name vdd_$name vdd_$name 0 sg13g2_dfrbpq_1" "C_$name q_$name 0 10f"
        set half "{0.5*(vdd+$offset)}"
        foreach {arc at q_sense} {rr 15 rise rf 25 fall} {
            set td [expr {$at - 1}]n
            lappend lines ".meas tran ${arc}_$name trig v(ck_$name) val=$half td=$td rise=1\
                           targ v(q_$name) val=$half td=$td $q_sense=1"
        }
    }
    lappend lines ".tran 1p 30n 0 5p" ".end"
    return [join $lines \n]\n
}

# Static figures of a log: tcq at VDD in ps and slope in ps per 10 mV
# for each arc, as a dict.
proc static_figures {log arcs} {
    set figures [dict create]
    foreach arc $arcs {
        foreach name {lo mid hi} {
            set value [printed $log ${arc}_$name]
            if {$value <= 0} {
                error "no $arc delay at supply $name"
            }
            set tcq($name) [expr {$value * 1e12}]
        }
        dict set figures $arc tcq $tcq(mid)
        dict set figures $arc slope [expr {($tcq(hi) - $tcq(lo)) / 10.0}]
    }
    return $figures
}

# Compares the static figures with the bench's rows at typ; returns the
# failures, or {}.
proc compare {figures tcq_rows supply_row {mismatch_row ""}} {
    global report
    set failures {}
    set worst 0.0
    foreach {arc row} $tcq_rows {
        set bench [spec_value $report $row typ ps]
        set static [dict get $figures $arc tcq]
        if {abs($bench / $static - 1) > 0.02} {
            lappend failures [format "%s %.2f ps, static %.2f ps" $row $bench $static]
        }
        set worst [expr {max($worst, abs([dict get $figures $arc slope]))}]
    }
    set bench [spec_value $report $supply_row typ ps/10mV]
    if {abs($bench / $worst - 1) > 0.05} {
        lappend failures [format "%s %.3f ps/10mV, static %.3f ps/10mV" $supply_row $bench $worst]
    }
    if {$mismatch_row ne ""} {
        set static [expr {max(abs([dict get $figures rr tcq] - [dict get $figures fr tcq]),
                              abs([dict get $figures rf tcq] - [dict get $figures ff tcq]))}]
        set bench [spec_value $report $mismatch_row typ ps]
        if {abs($bench - $static) > 1.0} {
            lappend failures [format "%s %.2f ps, static %.2f ps" $mismatch_row $bench $static]
        }
    }
    return $failures
}

#-----------------------------------------------------------------------
# DETFFs
#-----------------------------------------------------------------------

foreach cell {detff_jk_x1 detff_pe_x1} {
    test edges-1.$cell "$cell at typ: the ramp's figures agree with static runs" -body {
        set log [spice [detff_deck $cell [kadet::char::corner typ]]]
        set figures [static_figures $log {rr rf fr ff}]
        compare $figures [list rr ${cell}_tcq_rr rf ${cell}_tcq_rf fr ${cell}_tcq_fr ff ${cell}_tcq_ff] \
            ${cell}_supply_typ ${cell}_mismatch
    } -result {}
}

#-----------------------------------------------------------------------
# kit flip-flop
#-----------------------------------------------------------------------

# The netlist is extracted by the sign-off, as the bench's is.
test edges-2.1 {sg13g2_dfrbpq_1 at typ: the ramp's figures agree with static runs} -body {
    set folder [scratch]
    exec sh -c "cd '$root' && signoff extract signoff/kadet.toml sg13g2_dfrbpq_1 --to '$folder' --out '$folder/log' 2>&1"
    set log [spice [reference_deck [file join $folder sg13g2_dfrbpq_1.spice] [kadet::char::corner typ]]]
    set figures [static_figures $log {rr rf}]
    compare $figures {rr sg13g2_dfrbpq_1_tcq_rr rf sg13g2_dfrbpq_1_tcq_rf} sg13g2_dfrbpq_1_supply
} -result {}

remove_scratch
cleanupTests
