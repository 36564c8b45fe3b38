#-----------------------------------------------------------------------
# results.tcl   KADET characteriser: ngspice output and stored results
#-----------------------------------------------------------------------

# Results are a dict in Liberty's units: ns, pF, pJ and pW.  Tables are
# lists of rows, one row per input slew (per D slew in a constraint).

namespace eval kadet::char {
    # fields of each record after its kind, as the decks echo them
    variable fields {
        combinational {si li t1 t2 a_mid a_low a_high b_mid b_low b_high e1 e2 c1 c2 w1 w2}
        detff {si li rr_mid rr_low rr_high t_rr ff_mid ff_low ff_high t_ff
               fr_mid fr_low fr_high t_fr rf_mid rf_low rf_high t_rf
               e1 c1 w1 e2 c2 w2 e3 c3 w3 e4 c4 w4 e5 c5 w5 e6 c6 w6
               de1 dc1 dw1 de2 dc2 dw2}
        constraint {name di ci found low bracketed steps trials ref refok}
        trial {name point x late push again settle pass}
        pulse {name found low bracketed steps trials refa refb refok}
        ptrial {name x late_a push_a again_a settle_a late_b push_b again_b settle_b pass}
    }

    # constraint tables of a DETFF: record name, Liberty timing type, table
    variable constraint_tables {
        setup_rise_rise setup_rising  rise_constraint
        setup_rise_fall setup_rising  fall_constraint
        setup_fall_rise setup_falling rise_constraint
        setup_fall_fall setup_falling fall_constraint
        hold_rise_rise  hold_rising   rise_constraint
        hold_rise_fall  hold_rising   fall_constraint
        hold_fall_rise  hold_falling  rise_constraint
        hold_fall_fall  hold_falling  fall_constraint
    }
}

#-----------------------------------------------------------------------
# reading records
#-----------------------------------------------------------------------

# Records of an ngspice log: {kind {values ...}} for each line that
# starts with KADET.  Every other line is ngspice's own and is left.
# A log with no end record was cut short; a record with the wrong count
# of fields or a field that is no number is garbled.  Both stop.
proc kadet::char::records {text where} {
    variable fields
    set found {}
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![string match "KADET *" $line]} {
            continue
        }
        if {$ended} {
            kadet::fail "$where: a record after the end record at line $number" 1
        }
        set words [lrange [split [string trim $line]] 1 end]
        set kind [lindex $words 0]
        set values [lrange $words 1 end]
        switch -- $kind {
            end {
                if {[llength $values]} {
                    kadet::fail "$where: garbled end record at line $number" 1
                }
                set ended 1
                continue
            }
            leakage - level {
                set wanted 2
                set numbers [lrange $values 1 end]
            }
            delay {
                # a combinational or a DETFF grid point
                set wanted [llength [dict get $fields detff]]
                if {[llength $values] == [llength [dict get $fields combinational]]} {
                    set wanted [llength $values]
                }
                set numbers $values
            }
            constraint - trial - pulse - ptrial {
                set wanted [llength [dict get $fields $kind]]
                set numbers [lrange $values 1 end]
            }
            default {
                kadet::fail "$where: unknown record '$kind' at line $number" 1
            }
        }
        if {[llength $values] != $wanted} {
            kadet::fail "$where: garbled $kind record at line $number ([llength $values] fields, $wanted wanted)" 1
        }
        foreach value $numbers {
            if {![number $value]} {
                kadet::fail "$where: garbled $kind record at line $number ('$value' is no number)" 1
            }
        }
        lappend found $kind $values
    }
    if {!$ended} {
        kadet::fail "$where: the ngspice output was cut short (no end record)" 1
    }
    return $found
}

# A finite number as ngspice or Tcl prints it; nan and inf are not.
proc kadet::char::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Records of one kind, each as a dict of the named fields.
proc kadet::char::named {records kind names} {
    set found {}
    foreach {seen values} $records {
        if {$seen ne $kind} continue
        if {[llength $values] != [llength $names]} {
            kadet::fail "garbled $kind record: [llength $values] fields, [llength $names] wanted" 1
        }
        set entry {}
        foreach name $names value $values {
            dict set entry $name $value
        }
        lappend found $entry
    }
    return $found
}

# Grid of 7 by 7 delay records, by slew and load index; every point once.
proc kadet::char::grid_records {records names} {
    set grid {}
    foreach entry [named $records delay $names] {
        set key [dict get $entry si],[dict get $entry li]
        if {[dict exists $grid $key]} {
            kadet::fail "grid point $key was measured twice" 1
        }
        dict set grid $key $entry
    }
    for {set si 0} {$si < 7} {incr si} {
        for {set li 0} {$li < 7} {incr li} {
            if {![dict exists $grid $si,$li]} {
                kadet::fail "grid point of slew $si and load $li is missing" 1
            }
        }
    }
    return $grid
}

# 7 by 7 table from a command prefix that gives one entry when called
# with a grid point's record.
proc kadet::char::table {grid command} {
    set rows {}
    for {set si 0} {$si < 7} {incr si} {
        set row {}
        for {set li 0} {$li < 7} {incr li} {
            set r [dict get $grid $si,$li]
            lappend row [{*}$command $r]
        }
        lappend rows $row
    }
    return $rows
}

#-----------------------------------------------------------------------
# measures
#-----------------------------------------------------------------------

# Delay from the input's 50% time, ns; a crossing that ngspice did not
# find (-1) stops.
proc kadet::char::delay_ns {mid start what r} {
    set crossing [dict get $r $mid]
    if {$crossing < 0} {
        kadet::fail "$what never crosses 50% at grid point [dict get $r si],[dict get $r li]" 1
    }
    set value [expr {($crossing - [dict get $r $start]) * 1e9}]
    if {$value <= 0} {
        kadet::fail "$what has a delay of zero or less at grid point [dict get $r si],[dict get $r li]" 1
    }
    return $value
}

# Slew from 20% to 80%, ns.
proc kadet::char::slew_ns {low high what r} {
    set first [dict get $r $low]
    set last [dict get $r $high]
    if {$first < 0 || $last < 0 || $last <= $first} {
        kadet::fail "$what has no 20% to 80% slew at grid point [dict get $r si],[dict get $r li]" 1
    }
    return [expr {($last - $first) * 1e9}]
}

# Energy that the supply gave over a window, less leakage, pJ.  charge
# is ngspice's integral of the supply's branch current, which is
# negative while the supply delivers.
proc kadet::char::energy_pj {charge vdd window leakage_pw} {
    return [expr {(-$charge * $vdd - $leakage_pw * 1e-12 * $window) * 1e12}]
}

# Internal energy of an output edge at a grid point, pJ: the mean over
# the named clock edges of the record r, less the load's C V squared
# where the output rises.
proc kadet::char::internal_pj {edges rising vdd leakage_pw loads r} {
    set total 0.0
    foreach edge $edges {
        set total [expr {$total + [energy_pj [dict get $r e$edge] $vdd [dict get $r w$edge] $leakage_pw]}]
    }
    set value [expr {$total / [llength $edges]}]
    if {$rising} {
        set value [expr {$value - [lindex $loads [dict get $r li]] * $vdd * $vdd}]
    }
    return $value
}

# Charge over swing, pF.
proc kadet::char::capacitance_pf {charge vdd} {
    return [expr {abs($charge) / $vdd * 1e12}]
}

# Leakage in pW from the mean supply current.  Leakage that comes out
# at zero or below means the state was not quiet.
proc kadet::char::leakage_pw {current vdd what} {
    set watts [expr {-$current * $vdd * 1e12}]
    if {$watts <= 0} {
        kadet::fail "leakage of $what is [format %.3g $watts] pW, so the state was not quiet" 1
    }
    return $watts
}

proc kadet::char::mean {values} {
    if {![llength $values]} {
        kadet::fail "mean of no values" 1
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Verdict of one setup or hold trial, as the deck's control block gives
# it: Q crosses 50% towards the captured value (late above zero), no
# later than the push-out allows (push, the allowed clock-to-Q less the
# one seen, not below zero), never crosses back (again below zero), and
# ends within 10% of that value's rail (settle, the margin to that
# bound, not below zero).  The deck prints these margins, so that their
# signs survive its six digits.
proc kadet::char::verdict {late push again settle} {
    return [expr {$late > 0 && $push >= 0 && $again < 0 && $settle >= 0}]
}

# Least voltage of a stored 1 and most of a stored 0, to six digits as
# the deck writes them, so that 90% of 1.08 V is 0.972 V exactly.
proc kadet::char::bound {side vdd} {
    variable end_share
    set share [expr {$side eq "high" ? 1 - $end_share : $end_share}]
    return [format %.6g [expr {$share * $vdd}]]
}

# The same verdict from a trial's plain figures: clock-to-Q late and
# ref, the time of a second crossing (below zero for none) and Q's last
# voltage, for the captured value.
proc kadet::char::trial_passes {late ref again end vdd value} {
    variable pushout
    variable end_share
    if {$ref <= 0} {
        return 0
    }
    set push [expr {$pushout * $ref - $late}]
    set settle [expr {$value ? $end - [bound high $vdd] : [bound low $vdd] - $end}]
    return [verdict $late $push $again $settle]
}

# Each trial's verdict from ngspice must be the one that verdict gives
# for its margins, and every search must log the trials it counts.  A
# pulse-width trial passes only when both of its instances do.
proc kadet::char::check_trials {records} {
    variable fields
    set count 0
    set counted 0
    foreach {search kind} {constraint trial pulse ptrial} {
        foreach entry [named $records $search [dict get $fields $search]] {
            incr counted [dict get $entry trials]
        }
    }
    foreach entry [named $records trial [dict get $fields trial]] {
        dict with entry {}
        if {[verdict $late $push $again $settle] != $pass} {
            kadet::fail "$name: the trial at [format %.4g [expr {$x * 1e9}]] ns of point $point is [expr {$pass ? {a pass} : {a failure}}] in ngspice and not by its figures" 1
        }
        incr count
    }
    foreach entry [named $records ptrial [dict get $fields ptrial]] {
        dict with entry {}
        set both [expr {[verdict $late_a $push_a $again_a $settle_a] && [verdict $late_b $push_b $again_b $settle_b]}]
        if {$both != $pass} {
            kadet::fail "$name: the trial at [format %.4g [expr {$x * 1e9}]] ns is [expr {$pass ? {a pass} : {a failure}}] in ngspice and not by its figures" 1
        }
        incr count
    }
    if {$count != $counted} {
        kadet::fail "$count trial records, while the searches count $counted" 1
    }
    return $count
}

# Shortest CK levels from the pulse-width searches, ns, as {high {first
# F max M} low {...}}, one for each load of pulse_loads: each search
# once, bracketed, run for the full count of steps and with a reference
# trial that stored both values.
proc kadet::char::pulse_searches {records} {
    variable fields
    variable first_steps
    set found {}
    foreach entry [named $records pulse [dict get $fields pulse]] {
        set name [dict get $entry name]
        if {![regexp {^pulse_(high|low)_(first|max)$} $name -> level tag]} {
            kadet::fail "unknown pulse-width search '$name'" 1
        }
        if {[dict exists $found $level $tag]} {
            kadet::fail "$name was searched twice" 1
        }
        if {[dict get $entry bracketed] != 1} {
            kadet::fail "$name: the search found no passing and failing trial to start from" 1
        }
        if {[dict get $entry steps] != $first_steps} {
            kadet::fail "$name: the search took [dict get $entry steps] steps, $first_steps wanted" 1
        }
        if {[dict get $entry refa] <= 0 || [dict get $entry refb] <= 0 || [dict get $entry refok] != 1} {
            kadet::fail "$name: the reference trial, with a long level, does not store both values" 1
        }
        dict set found $level $tag [expr {[dict get $entry found] * 1e9}]
    }
    set ordered {}
    foreach level {high low} {
        foreach tag {first max} {
            if {![dict exists $found $level $tag]} {
                kadet::fail "pulse_${level}_$tag: the search is missing" 1
            }
            dict set ordered $level $tag [dict get $found $level $tag]
        }
    }
    return $ordered
}

# min_pulse_width of each level, ns, as {high H low L}: the longest
# that the searches found, so that it holds at each of their loads.
proc kadet::char::pulse_widths {searches} {
    set found {}
    foreach level {high low} {
        dict set found $level [tcl::mathfunc::max {*}[dict values [dict get $searches $level]]]
    }
    return $found
}

#-----------------------------------------------------------------------
# results of one session
#-----------------------------------------------------------------------

proc kadet::char::leakage_states {records} {
    set found {}
    foreach {kind values} $records {
        if {$kind eq "leakage"} {
            lassign $values state current
            if {[dict exists $found $state]} {
                kadet::fail "leakage state $state was measured twice" 1
            }
            dict set found $state $current
        }
    }
    return $found
}

# Results of a session from its ngspice log.
proc kadet::char::results {text description corner grids where} {
    variable fields
    set records [records $text $where]
    set vdd [dict get $corner vdd]
    set kind [dict get $description kind]
    set found [dict create \
        cell    [dict get $description cell] \
        kind    $kind \
        corner  [dict get $corner name] \
        process [dict get $corner process] \
        vdd     $vdd \
        temp    [dict get $corner temp]]
    if {[dict size $grids]} {
        dict set found slews [dict get $grids slews]
        dict set found loads [dict get $grids loads]
        dict set found max_transition [dict get $grids max_transition]
    }
    if {[catch {results_$kind $found $records $description $vdd $grids} found options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "KADET"} {
            kadet::fail "$where: $found" 1
        }
        return -options $options $found
    }
    return $found
}

proc kadet::char::results_tie {found records description vdd grids} {
    set leakage [leakage_states $records]
    if {[dict keys $leakage] ne "0"} {
        kadet::fail "one leakage state wanted, [dict size $leakage] found" 1
    }
    set levels {}
    foreach {kind values} $records {
        if {$kind eq "level"} {
            dict set levels {*}$values
        }
    }
    foreach {pin function} [dict get $description function] {
        if {![dict exists $levels $pin]} {
            kadet::fail "no level of $pin" 1
        }
        set volts [dict get $levels $pin]
        set wanted [expr {$function ? $vdd : 0.0}]
        if {abs($volts - $wanted) > 0.1 * $vdd} {
            kadet::fail "$pin stands at [format %.3f $volts] V, not at $wanted V" 1
        }
    }
    set watts [leakage_pw [dict get $leakage 0] $vdd "the tie cell"]
    dict set found leakage [list [list when "" value $watts]]
    return $found
}

proc kadet::char::results_combinational {found records description vdd grids} {
    variable fields
    set grid [grid_records $records [dict get $fields combinational]]
    set leakage [leakage_states $records]
    if {[lsort [dict keys $leakage]] ne {0 1}} {
        kadet::fail "leakage states 0 and 1 wanted, [join [dict keys $leakage] {, }] found" 1
    }
    set input [lindex [dict get $description inputs] 0]
    set output [lindex [dict get $description outputs] 0]
    lassign [lindex [dict get $description arcs] 0] - - sense
    set states {}
    foreach level {0 1} {
        set when [expr {$level ? $input : "!$input"}]
        lappend states [list when $when value [leakage_pw [dict get $leakage $level] $vdd $when]]
    }
    dict set found leakage $states
    set mean [mean [lmap state $states {dict get $state value}]]
    set loads [dict get $grids loads]

    # a: the output's edge after the input rises; b: after it falls
    set a [expr {$sense eq "negative_unate" ? "fall" : "rise"}]
    set what "$output after $input"
    dict set found arcs [list [dict create pin $output related $input type combinational sense $sense \
        cell_$a [table $grid [list kadet::char::delay_ns a_mid t1 "$output (${a}s) after $input rises"]] \
        ${a}_transition [table $grid [list kadet::char::slew_ns a_low a_high "$output (${a}s) after $input rises"]] \
        cell_[other $a] [table $grid [list kadet::char::delay_ns b_mid t2 "$output after $input falls"]] \
        [other $a]_transition [table $grid [list kadet::char::slew_ns b_low b_high "$output after $input falls"]]]]

    # energies: the rising output's load takes C V squared from the supply
    set rows_a [table $grid [list kadet::char::internal_pj 1 [expr {$a eq "rise"}] $vdd $mean $loads]]
    set rows_b [table $grid [list kadet::char::internal_pj 2 [expr {$a ne "rise"}] $vdd $mean $loads]]
    dict set found power [list [dict create pin $output related $input \
        ${a}_power $rows_a [other $a]_power $rows_b]]
    set r [dict get $grid 0,0]
    dict set found capacitance [dict create $input [dict create \
        rise [capacitance_pf [dict get $r c1] $vdd] fall [capacitance_pf [dict get $r c2] $vdd]]]
    return $found
}

proc kadet::char::other {edge} {
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

proc kadet::char::results_detff {found records description vdd grids} {
    variable fields
    variable constraint_tables
    variable first_steps
    variable seeded_steps
    set clock [dict get $description clock]
    set data [dict get $description data]
    set output [lindex [dict get $description outputs] 0]
    set loads [dict get $grids loads]
    set top [dict get $description max_capacitance]
    if {[lindex $loads end] > $top * 1.0001} {
        kadet::fail "the load grid ends at [lindex $loads end] pF, past max_capacitance $top pF" 1
    }
    dict set found max_capacitance $top
    dict set found constraint_slews [dict get $grids constraint]
    set grid [grid_records $records [dict get $fields detff]]

    # leakage in every state of CK, D and Q
    set leakage [leakage_states $records]
    set states {}
    foreach state {000 001 010 011 100 101 110 111} {
        if {![dict exists $leakage $state]} {
            kadet::fail "leakage state CK D Q = $state is missing" 1
        }
        set when [join [lmap pin [list $clock $data $output] level [split $state {}] {
            expr {$level ? $pin : "!$pin"}
        }] &]
        lappend states [list when $when value [leakage_pw [dict get $leakage $state] $vdd $when]]
    }
    dict set found leakage $states
    set mean [mean [lmap state $states {dict get $state value}]]

    # clock to Q, both edges of CK
    set rising [dict create pin $output related $clock type rising_edge sense non_unate \
        cell_rise [table $grid [list kadet::char::delay_ns rr_mid t_rr "Q rising after CK rises"]] \
        rise_transition [table $grid [list kadet::char::slew_ns rr_low rr_high "Q rising after CK rises"]] \
        cell_fall [table $grid [list kadet::char::delay_ns rf_mid t_rf "Q falling after CK rises"]] \
        fall_transition [table $grid [list kadet::char::slew_ns rf_low rf_high "Q falling after CK rises"]]]
    set falling [dict create pin $output related $clock type falling_edge sense non_unate \
        cell_rise [table $grid [list kadet::char::delay_ns fr_mid t_fr "Q rising after CK falls"]] \
        rise_transition [table $grid [list kadet::char::slew_ns fr_low fr_high "Q rising after CK falls"]] \
        cell_fall [table $grid [list kadet::char::delay_ns ff_mid t_ff "Q falling after CK falls"]] \
        fall_transition [table $grid [list kadet::char::slew_ns ff_low ff_high "Q falling after CK falls"]]]
    dict set found arcs [list $rising $falling]

    # energies: Q rises at edges 1 and 4 and falls at 2 and 5; edges 3
    # and 6 move CK alone
    set rise_rows [table $grid [list kadet::char::internal_pj {1 4} 1 $vdd $mean $loads]]
    set fall_rows [table $grid [list kadet::char::internal_pj {2 5} 0 $vdd $mean $loads]]
    set clock_rise {}
    set clock_fall {}
    for {set si 0} {$si < 7} {incr si} {
        set r [dict get $grid $si,0]
        lappend clock_rise [energy_pj [dict get $r e3] $vdd [dict get $r w3] $mean]
        lappend clock_fall [energy_pj [dict get $r e6] $vdd [dict get $r w6] $mean]
    }
    set r [dict get $grid 0,0]
    dict set found power [list \
        [dict create pin $output related $clock rise_power $rise_rows fall_power $fall_rows] \
        [dict create pin $clock rise_power $clock_rise fall_power $clock_fall] \
        [dict create pin $data \
             rise_power [energy_pj [dict get $r de1] $vdd [dict get $r dw1] $mean] \
             fall_power [energy_pj [dict get $r de2] $vdd [dict get $r dw2] $mean]]]
    dict set found capacitance [dict create \
        $clock [dict create rise [capacitance_pf [dict get $r c3] $vdd] \
                    fall [capacitance_pf [dict get $r c6] $vdd]] \
        $data [dict create rise [capacitance_pf [dict get $r dc1] $vdd] \
                   fall [capacitance_pf [dict get $r dc2] $vdd]]]

    # setup and hold: each table's first point takes the long search
    check_trials $records
    set entries [named $records constraint [dict get $fields constraint]]
    set tables {}
    set trials 0
    foreach {name type form} $constraint_tables {
        set points {}
        foreach entry $entries {
            if {[dict get $entry name] ne $name} continue
            set key [dict get $entry di],[dict get $entry ci]
            if {[dict exists $points $key]} {
                kadet::fail "$name: point $key was searched twice" 1
            }
            if {[dict get $entry bracketed] != 1} {
                kadet::fail "$name: the search at point $key found no passing and failing trial to start from" 1
            }
            set wanted [expr {[dict size $points] ? $seeded_steps : $first_steps}]
            if {[dict get $entry steps] != $wanted} {
                kadet::fail "$name: the search at point $key took [dict get $entry steps] steps, $wanted wanted" 1
            }
            if {[dict get $entry ref] <= 0 || [dict get $entry refok] != 1} {
                kadet::fail "$name: the reference trial at point $key, with D far from the edge, does not store its value" 1
            }
            incr trials [dict get $entry trials]
            dict set points $key [expr {[dict get $entry found] * 1e9}]
        }
        set rows {}
        for {set di 0} {$di < 3} {incr di} {
            set row {}
            for {set ci 0} {$ci < 3} {incr ci} {
                if {![dict exists $points $di,$ci]} {
                    kadet::fail "$name: point $di,$ci is missing" 1
                }
                lappend row [dict get $points $di,$ci]
            }
            lappend rows $row
        }
        dict set tables $type $form $rows
    }
    set constraints {}
    foreach type {setup_rising setup_falling hold_rising hold_falling} {
        lappend constraints [dict create pin $data related $clock type $type \
            rise_constraint [dict get $tables $type rise_constraint] \
            fall_constraint [dict get $tables $type fall_constraint]]
    }
    dict set found constraints $constraints

    # shortest CK levels, at the first constraint slew, searched at each
    # load of pulse_loads
    set searches [pulse_searches $records]
    dict set found min_pulse_width [pulse_widths $searches]
    dict set found pulse_searches $searches
    dict set found pulse_loads [pulse_loads $description $grids]
    dict set found pulse_slew [lindex [dict get $grids constraint] 0]
    foreach entry [named $records pulse [dict get $fields pulse]] {
        incr trials [dict get $entry trials]
    }
    dict set found trials $trials
    return $found
}

#-----------------------------------------------------------------------
# storage
#-----------------------------------------------------------------------

proc kadet::char::results_file {corner cell} {
    return [kadet::path build char $corner $cell results]
}

proc kadet::char::store {file found} {
    file mkdir [file dirname $file]
    set lines {}
    foreach {key value} $found {
        lappend lines [list $key $value]
    }
    kadet::write_text $file.new [join $lines \n]\n
    file rename -force $file.new $file
}

proc kadet::char::load {corner cell} {
    set file [results_file $corner $cell]
    if {![file isfile $file]} {
        kadet::fail "no stored results of $cell at $corner: [kadet::relative $file] is missing; run 'tclsh kadet.tcl char --corner $corner'" 1
    }
    set text [kadet::read_text $file "stored results"]
    set found {}
    foreach line [split [string trim $text] \n] {
        if {[catch {llength $line} count] || $count != 2} {
            kadet::fail "[kadet::relative $file]: unreadable stored results" 1
        }
        dict set found {*}$line
    }
    foreach key {cell kind corner vdd temp} {
        if {![dict exists $found $key]} {
            kadet::fail "[kadet::relative $file]: unreadable stored results (no $key)" 1
        }
    }
    return $found
}

namespace eval kadet::char {
    # stated point of the Verilog delays and the datasheets: the first
    # slew of a cell's tables and its load nearest this one, pF
    variable stated_load 0.010
}

#-----------------------------------------------------------------------
# reading stored results
#-----------------------------------------------------------------------

# Value under a key path of a cell's stored results; a missing or
# garbled key stops.
proc kadet::char::field {found args} {
    if {[catch {dict get $found {*}$args} value]} {
        kadet::fail "[where $found]: no [join $args { }] in the stored results" 1
    }
    return $value
}

proc kadet::char::where {found} {
    if {[catch {kadet::relative [results_file [dict get $found corner] [dict get $found cell]]} file]} {
        return "stored results"
    }
    return $file
}

# Grid axis: a list of positive numbers.
proc kadet::char::axis {found key} {
    set values [field $found $key]
    if {[catch {llength $values} count] || $count == 0} {
        kadet::fail "[where $found]: $key is no list of numbers" 1
    }
    foreach value $values {
        if {![number $value] || $value <= 0} {
            kadet::fail "[where $found]: $key holds '$value', which is no positive number" 1
        }
    }
    return $values
}

# Table of rows by columns of numbers, as the grid axes give them.
proc kadet::char::checked {found rows count columns what} {
    if {[catch {llength $rows} length] || $length != $count} {
        kadet::fail "[where $found]: $what is no table of $count rows" 1
    }
    foreach row $rows {
        if {[catch {llength $row} length] || $length != $columns} {
            kadet::fail "[where $found]: $what has a row that is not $columns numbers" 1
        }
        foreach value $row {
            if {![number $value]} {
                kadet::fail "[where $found]: $what holds '$value', which is no number" 1
            }
        }
    }
    return $rows
}

# Timing arc of a pin from a related pin, by timing type.
proc kadet::char::arc {found pin related {type ""}} {
    foreach arc [field $found arcs] {
        if {[catch {dict get $arc pin} seen] || $seen ne $pin} continue
        if {[catch {dict get $arc related} seen] || $seen ne $related} continue
        if {$type ne "" && ([catch {dict get $arc type} seen] || $seen ne $type)} continue
        return $arc
    }
    kadet::fail "[where $found]: no arc [string trim "$type"] from $related to $pin" 1
}

proc kadet::char::constraint {found pin related type} {
    foreach entry [field $found constraints] {
        if {![catch {dict get $entry pin} seen] && $seen eq $pin
                && ![catch {dict get $entry related} seen] && $seen eq $related
                && ![catch {dict get $entry type} seen] && $seen eq $type} {
            return $entry
        }
    }
    kadet::fail "[where $found]: no $type constraint of $pin to $related" 1
}

# Shortest CK level, high or low, ns: a positive number.
proc kadet::char::pulse_width {found level} {
    set value [field $found min_pulse_width $level]
    if {![number $value] || $value <= 0} {
        kadet::fail "[where $found]: the $level min_pulse_width '$value' is no positive number" 1
    }
    return $value
}

#-----------------------------------------------------------------------
# picks
#-----------------------------------------------------------------------

# Index of the value nearest the target; the first one of two that are
# equally near.  Distances within 1e-9 count as equal, because 0.005 and
# 0.015 do not lie exactly as far from 0.010 in binary.
proc kadet::char::nearest {values target} {
    set best 0
    foreach value $values index [lsearch -all $values *] {
        if {abs($value - $target) < abs([lindex $values $best] - $target) - 1e-9} {
            set best $index
        }
    }
    return $best
}

proc kadet::char::greatest {tables} {
    set values [concat {*}[concat {*}$tables]]
    if {![llength $values]} {
        kadet::fail "greatest of no values" 1
    }
    return [tcl::mathfunc::max {*}$values]
}

# Stated point of a cell's delay tables: its first slew and its load
# nearest stated_load.
proc kadet::char::stated {found} {
    variable stated_load
    set slews [axis $found slews]
    set loads [axis $found loads]
    set index [nearest $loads $stated_load]
    return [dict create slew_index 0 load_index $index \
                slew [lindex $slews 0] load [lindex $loads $index]]
}

# Entry at the stated point of one table of an arc or power group.
proc kadet::char::at_point {found group key point what} {
    if {![dict exists $group $key]} {
        kadet::fail "[where $found]: $what has no $key table" 1
    }
    set rows [checked $found [dict get $group $key] [llength [axis $found slews]] \
                  [llength [axis $found loads]] "$key of $what"]
    return [lindex $rows [dict get $point slew_index] [dict get $point load_index]]
}

# Greatest entry of constraint tables of a timing group.
proc kadet::char::greatest_constraint {found entry keys} {
    set size [llength [axis $found constraint_slews]]
    set what "[dict get $entry type] of [dict get $entry pin]"
    set tables {}
    foreach key $keys {
        if {![dict exists $entry $key]} {
            kadet::fail "[where $found]: $what has no $key table" 1
        }
        lappend tables [checked $found [dict get $entry $key] $size $size "$key of $what"]
    }
    return [greatest $tables]
}
