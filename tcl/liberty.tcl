#-----------------------------------------------------------------------
# liberty.tcl   KADET Liberty writer, from stored results
#-----------------------------------------------------------------------

namespace eval kadet::liberty {}

proc kadet::liberty::name {corner} {
    variable ::kadet::ngspice::corners
    if {![dict exists $corners $corner]} {
        kadet::fail "no library name for corner '$corner'" 1
    }
    return [dict get $corners $corner library]
}

proc kadet::liberty::number {value} {
    set text [format %.6g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc kadet::liberty::index {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

# values ( "row", "row" ) in the kit's layout
proc kadet::liberty::values {indent rows} {
    set lines [list "${indent}values ( \\"]
    set last [expr {[llength $rows] - 1}]
    foreach row $rows at [lsearch -all $rows *] {
        set text "$indent  [index $row]"
        if {$at < $last} {
            append text ", \\"
        } else {
            append text " \\"
        }
        lappend lines $text
    }
    lappend lines "${indent});"
    return $lines
}

# Table group with its own index, as the kit writes every table; one
# row of values for a one-dimensional table (no index_2).
proc kadet::liberty::table {indent kind template index_1 index_2 rows} {
    set lines [list "$indent$kind ($template) \{" "$indent  index_1 ([index $index_1]);"]
    if {[llength $index_2]} {
        lappend lines "$indent  index_2 ([index $index_2]);"
    } else {
        set rows [list $rows]
    }
    lappend lines {*}[values "$indent  " $rows] "$indent\}"
    return $lines
}

proc kadet::liberty::scalar {indent kind value} {
    return [list "$indent$kind (scalar) \{" {*}[values "$indent  " [list [list $value]]] "$indent\}"]
}

# Templates, named by table size as the kit names them, with the
# variables only: every table gives its own index.
proc kadet::liberty::templates {cells results} {
    set sizes {}
    foreach cell $cells {
        set found [dict get $results $cell]
        if {![dict exists $found slews]} continue
        set size "[llength [dict get $found slews]]x[llength [dict get $found loads]]"
        dict set sizes "lu_table_template timing_delay_$size" \
            {input_net_transition total_output_net_capacitance}
        dict set sizes "power_lut_template power_$size" \
            {input_transition_time total_output_net_capacitance}
        if {[dict exists $found constraints]} {
            set count [llength [dict get $found constraint_slews]]
            dict set sizes "power_lut_template passive_power_[llength [dict get $found slews]]x1" \
                {input_transition_time}
            dict set sizes "lu_table_template constraint_${count}x$count" \
                {constrained_pin_transition related_pin_transition}
            dict set sizes "lu_table_template mpw_constraint_1" {constrained_pin_transition}
        }
    }
    set lines {}
    dict for {head variables} $sizes {
        lassign $head group name
        lappend lines "  $group ($name) \{"
        foreach variable $variables number {1 2} {
            if {$variable eq ""} continue
            lappend lines "    variable_$number : $variable;"
        }
        lappend lines "  \}"
    }
    return $lines
}

proc kadet::liberty::size {rows} {
    return "[llength $rows]x[llength [lindex $rows 0]]"
}

# LEF size of a cell, um2
proc kadet::liberty::area {cell} {
    set text [kadet::read_text [kadet::path lef $cell.lef] "LEF of $cell"]
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> width height]} {
        kadet::fail "lef/$cell.lef has no SIZE" 1
    }
    return [expr {$width * $height}]
}

#-----------------------------------------------------------------------
# library
#-----------------------------------------------------------------------

# Whole library text of one corner from the results of its cells, in
# the given order.
proc kadet::liberty::library {corner cells results} {
    set name [name $corner]
    set first [dict get $results [lindex $cells 0]]
    set vdd [dict get $first vdd]
    set temp [dict get $first temp]
    foreach cell $cells {
        foreach key {vdd temp corner} {
            set value [dict get $results $cell $key]
            set wanted [dict get $first $key]
            if {$key eq "corner" ? $value ne $wanted : $value != $wanted} {
                kadet::fail "stored results of $cell differ from [lindex $cells 0] in $key" 1
            }
        }
    }
    set lines [list \
        "/*----------------------------------------------------------------------" \
        " $name.lib   KADET cells at [dict get $first process], $vdd V, $temp C" \
        "" \
        " Written by 'tclsh kadet.tcl char' from its own ngspice runs on the" \
        " netlists that signoff extract gives; do not edit." \
        "----------------------------------------------------------------------*/" \
        "" \
        "library ($name) \{" \
        "  delay_model : table_lookup;" \
        "  capacitive_load_unit (1,pf);" \
        "  current_unit : \"1uA\";" \
        "  leakage_power_unit : \"1pW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  default_cell_leakage_power : 0;" \
        "  default_fanout_load : 1;" \
        "  default_inout_pin_cap : 0.006;" \
        "  default_input_pin_cap : 0.006;" \
        "  default_leakage_power_density : 0;" \
        "  default_max_transition : 2.5074;" \
        "  default_output_pin_cap : 0;" \
        "  input_threshold_pct_fall : 50;" \
        "  input_threshold_pct_rise : 50;" \
        "  output_threshold_pct_fall : 50;" \
        "  output_threshold_pct_rise : 50;" \
        "  slew_derate_from_library : 1;" \
        "  slew_lower_threshold_pct_fall : 20;" \
        "  slew_lower_threshold_pct_rise : 20;" \
        "  slew_upper_threshold_pct_fall : 80;" \
        "  slew_upper_threshold_pct_rise : 80;" \
        "  nom_process : 1;" \
        "  nom_temperature : $temp;" \
        "  nom_voltage : $vdd;" \
        "  voltage_map (VDD, $vdd);" \
        "  voltage_map (VSS, 0);" \
        "  operating_conditions ($name) \{" \
        "    process : 1;" \
        "    temperature : $temp;" \
        "    voltage : $vdd;" \
        "  \}" \
        "  default_operating_conditions : $name;"]

    lappend lines {*}[templates $cells $results]
    foreach cell $cells {
        lappend lines {*}[cell [dict get $results $cell] [kadet::char::description $cell]]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

#-----------------------------------------------------------------------
# cell
#-----------------------------------------------------------------------

proc kadet::liberty::cell {found description} {
    set cell [dict get $found cell]
    set lines [list "  cell ($cell) \{" "    area : [number [area $cell]];" \
                   "    cell_footprint : \"[dict get $description footprint]\";"]
    set states [dict get $found leakage]
    set values [lmap state $states {dict get $state value}]
    lappend lines "    cell_leakage_power : [number [kadet::char::mean $values]];"
    foreach state $states {
        if {[dict get $state when] eq ""} continue
        lappend lines "    leakage_power () \{" \
            "      value : [number [dict get $state value]];" \
            "      when : \"[dict get $state when]\";" \
            "    \}"
    }
    lappend lines \
        "    pg_pin (VDD) \{" "      pg_type : primary_power;" "      voltage_name : VDD;" "    \}" \
        "    pg_pin (VSS) \{" "      pg_type : primary_ground;" "      voltage_name : VSS;" "    \}"
    switch -- [dict get $found kind] {
        detff {
            set clock [dict get $description clock]
            set data [dict get $description data]
            lappend lines \
                "    statetable (\"$clock $data\", \"IQ\") \{" \
                "      table : \"R L : - : L, \\" \
                "               R H : - : H, \\" \
                "               F L : - : L, \\" \
                "               F H : - : H, \\" \
                "               L - : - : N, \\" \
                "               H - : - : N\";" \
                "    \}"
        }
    }
    foreach pin [dict get $description inputs] {
        lappend lines {*}[input_pin $found $description $pin]
    }
    foreach pin [dict get $description outputs] {
        lappend lines {*}[output_pin $found $description $pin]
    }
    lappend lines "  \}"
    return $lines
}

proc kadet::liberty::supplies {} {
    return [list "      related_power_pin : VDD;" "      related_ground_pin : VSS;"]
}

proc kadet::liberty::input_pin {found description pin} {
    set cell [dict get $found cell]
    set kind [dict get $found kind]
    set lines [list "    pin ($pin) \{" "      direction : input;"]
    lappend lines {*}[supplies]
    if {$kind eq "detff" && $pin eq [dict get $description clock]} {
        lappend lines "      clock : true;"
    }
    set capacitance [dict get $found capacitance $pin]
    set rise [dict get $capacitance rise]
    set fall [dict get $capacitance fall]
    lappend lines \
        "      capacitance : [number [expr {($rise + $fall) / 2}]];" \
        "      rise_capacitance : [number $rise];" \
        "      fall_capacitance : [number $fall];" \
        "      max_transition : [number [dict get $found max_transition]];"
    foreach power [dict get $found power] {
        if {[dict get $power pin] ne $pin} continue
        lappend lines "      internal_power () \{"
        foreach edge {rise fall} {
            set values [dict get $power ${edge}_power]
            if {[llength $values] == 1} {
                lappend lines {*}[scalar "        " ${edge}_power $values]
            } else {
                lappend lines {*}[table "        " ${edge}_power passive_power_[llength $values]x1 \
                                      [dict get $found slews] {} $values]
            }
        }
        lappend lines "      \}"
    }
    foreach constraint [expr {[dict exists $found constraints] ? [dict get $found constraints] : {}}] {
        if {[dict get $constraint pin] ne $pin} continue
        lappend lines "      timing () \{" \
            "        related_pin : \"[dict get $constraint related]\";" \
            "        timing_type : [dict get $constraint type];"
        set slews [dict get $found constraint_slews]
        foreach form {rise_constraint fall_constraint} {
            set rows [dict get $constraint $form]
            lappend lines {*}[table "        " $form constraint_[size $rows] $slews $slews $rows]
        }
        lappend lines "      \}"
    }

    # shortest CK levels: rise_constraint the high level, fall the low
    if {$kind eq "detff" && $pin eq [dict get $description clock]} {
        set high [kadet::char::pulse_width $found high]
        set low [kadet::char::pulse_width $found low]
        set slew [list [kadet::char::field $found pulse_slew]]
        lappend lines "      timing () \{" \
            "        related_pin : \"$pin\";" \
            "        timing_type : min_pulse_width;" \
            {*}[table "        " rise_constraint mpw_constraint_1 $slew {} [list $high]] \
            {*}[table "        " fall_constraint mpw_constraint_1 $slew {} [list $low]] \
            "      \}"
    }
    lappend lines "    \}"
    return $lines
}

proc kadet::liberty::output_pin {found description pin} {
    set cell [dict get $found cell]
    set kind [dict get $found kind]
    set lines [list "    pin ($pin) \{" "      direction : output;"]
    lappend lines {*}[supplies]
    switch -- $kind {
        detff {
            lappend lines "      state_function : \"IQ\";" \
                "      max_capacitance : [number [dict get $found max_capacitance]];"
        }
        default {
            lappend lines "      function : \"[dict get $description function $pin]\";"
            if {[dict exists $found loads]} {
                lappend lines "      max_capacitance : [number [lindex [dict get $found loads] end]];"
            }
        }
    }
    foreach arc [expr {[dict exists $found arcs] ? [dict get $found arcs] : {}}] {
        if {[dict get $arc pin] ne $pin} continue
        lappend lines "      timing () \{" \
            "        related_pin : \"[dict get $arc related]\";" \
            "        timing_sense : [dict get $arc sense];" \
            "        timing_type : [dict get $arc type];"
        foreach form {cell_rise rise_transition cell_fall fall_transition} {
            set rows [dict get $arc $form]
            lappend lines {*}[table "        " $form timing_delay_[size $rows] \
                                  [dict get $found slews] [dict get $found loads] $rows]
        }
        lappend lines "      \}"
    }
    foreach power [expr {[dict exists $found power] ? [dict get $found power] : {}}] {
        if {[dict get $power pin] ne $pin} continue
        lappend lines "      internal_power () \{" \
            "        related_pin : \"[dict get $power related]\";"
        foreach edge {rise fall} {
            set rows [dict get $power ${edge}_power]
            lappend lines {*}[table "        " ${edge}_power power_[size $rows] \
                                  [dict get $found slews] [dict get $found loads] $rows]
        }
        lappend lines "      \}"
    }
    lappend lines "    \}"
    return $lines
}
