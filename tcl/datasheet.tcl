#-----------------------------------------------------------------------
# datasheet.tcl   KADET one-page datasheets from stored results
#-----------------------------------------------------------------------

namespace eval kadet::datasheet {
    # line length of the paragraphs
    variable width 76
}

# Sentence of section 1 on the supplies and temperatures that the cells
# are meant for, the span of the corners.
proc kadet::datasheet::range {} {
    lassign [dict get [kadet::ngspice::span] vdd] least_vdd most_vdd
    lassign [dict get [kadet::ngspice::span] temp] least_temp most_temp
    return "The cells are meant to work at every supply from $least_vdd to $most_vdd V and every temperature from $least_temp to $most_temp C, with typical, slow and fast devices, and their figures are given at the typ and slow corners."
}

#-----------------------------------------------------------------------
# text helpers
#-----------------------------------------------------------------------

# Number rounded to digits decimals, without a negative zero.
proc kadet::datasheet::fixed {value digits} {
    set text [format %.${digits}f $value]
    if {[regexp {^-[0.]+$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

proc kadet::datasheet::ps {ns} {
    return [fixed [expr {$ns * 1000}] 1]
}

proc kadet::datasheet::ff {pf} {
    return [fixed [expr {$pf * 1000}] 2]
}

# Paragraph broken into lines at spaces, never inside a code span or
# between a number and its unit.
proc kadet::datasheet::paragraph {text} {
    variable width
    set spans [lmap {span} [regexp -all -inline {`[^`]*`} $text] {list $span [string map {" " \x01} $span]}]
    return [list {*}[kadet::wrap [string map [concat {*}$spans] $text] $width] ""]
}

# Markdown table with its columns padded; align holds l or r for each.
proc kadet::datasheet::table {header align rows} {
    set widths [lmap cell $header {expr {max(3, [string length $cell])}}]
    foreach row $rows {
        set widths [lmap size $widths cell $row {expr {max($size, [string length $cell])}}]
    }
    set lines [list [row $header $widths $align]]
    set rule [lmap size $widths side $align {
        expr {$side eq "r" ? "[string repeat - [expr {$size - 1}]]:" : [string repeat - $size]}
    }]
    lappend lines "| [join $rule { | }] |"
    foreach cells $rows {
        lappend lines [row $cells $widths $align]
    }
    return [list {*}$lines ""]
}

proc kadet::datasheet::row {cells widths align} {
    set padded [lmap cell $cells size $widths side $align {
        format [expr {$side eq "r" ? "%${size}s" : "%-${size}s"}] $cell
    }]
    return "| [join $padded { | }] |"
}

#-----------------------------------------------------------------------
# picks
#-----------------------------------------------------------------------

# Leakage states of stored results, each checked to be {when W value pW}.
proc kadet::datasheet::leakage_states {found} {
    set states [kadet::char::field $found leakage]
    if {[catch {llength $states} count] || $count == 0} {
        kadet::fail "[kadet::char::where $found]: no leakage state in the stored results" 1
    }
    foreach state $states {
        if {[catch {dict get $state when} when] || [catch {dict get $state value} value]
                || ![kadet::char::number $value]} {
            kadet::fail "[kadet::char::where $found]: a leakage state is no {when W value pW}" 1
        }
    }
    return $states
}

# Leakage state with the greatest value, as {when value}; the first one
# of two equal states.
proc kadet::datasheet::greatest_state {found} {
    set best {}
    foreach state [leakage_states $found] {
        set value [dict get $state value]
        if {![llength $best] || $value > [lindex $best 1]} {
            set best [list [dict get $state when] $value]
        }
    }
    return $best
}

proc kadet::datasheet::mean_leakage {found} {
    return [kadet::char::mean [lmap state [leakage_states $found] {dict get $state value}]]
}

# Stated point of both corners, which must be the same slew and load.
proc kadet::datasheet::point {typ slow} {
    set point [kadet::char::stated $typ]
    set other [kadet::char::stated $slow]
    foreach key {slew_index load_index slew load} {
        if {[dict get $point $key] != [dict get $other $key]} {
            kadet::fail "the typ and slow tables of [dict get $typ cell] differ at the stated point" 1
        }
    }
    return $point
}

#-----------------------------------------------------------------------
# page
#-----------------------------------------------------------------------

proc kadet::datasheet::page {description typ slow} {
    set cell [dict get $description cell]
    set kind [dict get $description kind]
    foreach found [list $typ $slow] {
        if {[kadet::char::field $found kind] ne $kind} {
            kadet::fail "[kadet::char::where $found]: the stored results are of kind [dict get $found kind] and the description of $cell is $kind" 1
        }
    }
    set corners [lmap found [list $typ $slow] {
        format "%s (%s, %s V, %s C)" [dict get $found corner] [kadet::char::field $found process] \
            [kadet::char::field $found vdd] [kadet::char::field $found temp]
    }]

    # title and function
    set number 0
    set lines [list "# $cell [dict get $description title]" ""]
    lappend lines {*}[heading [incr number] Function]
    set text "[dict get $description sentence] The cell occupies [fixed [kadet::liberty::area $cell] 2] um2, the area of its LEF outline. Every figure of this datasheet is given at two corners: [join $corners { and }]. [range]"
    if {[dict exists $description capture_misses]} {
        set misses [lmap miss [dict get $description capture_misses] {string cat `$miss`}]
        if {[llength $misses] > 1} {
            set misses "[join [lrange $misses 0 end-1] {, }] and [lindex $misses end]"
        } else {
            set misses [lindex $misses 0]
        }
        append text " The cell does not write a 0 over a stored 1 where the whole sign-off run misses the specification's row ${cell}_capture_range, at the combinations named as that run names them (the corner whose devices are used, the temperature in C and the supply in V): $misses."
    }
    lappend lines {*}[paragraph $text]

    lappend lines {*}[heading [incr number] Pins] {*}[pins $description $typ $slow]
    if {$kind ne "tie"} {
        set point [point $typ $slow]
        set timing [incr number]
        lappend lines {*}[heading $timing Timing] {*}[timing $description $typ $slow $point]
    }
    if {$kind eq "detff"} {
        lappend lines {*}[heading [incr number] "Setup and hold"] {*}[constraints $description $typ $slow]
        lappend lines {*}[heading [incr number] "Pulse width"] {*}[pulse_widths $description $typ $slow]
    }
    lappend lines {*}[heading [incr number] Power]
    if {$kind ne "tie"} {
        lappend lines {*}[energy $description $typ $slow $point $timing]
    }
    lappend lines {*}[leakage $typ $slow]
    lappend lines {*}[heading [incr number] Characterisation] {*}[source $cell $typ $slow]
    return [join [lrange $lines 0 end-1] \n]\n
}

proc kadet::datasheet::heading {number title} {
    return [list "## $number. $title" ""]
}

#-----------------------------------------------------------------------
# sections
#-----------------------------------------------------------------------

proc kadet::datasheet::pins {description typ slow} {
    set cell [dict get $description cell]
    set kind [dict get $description kind]
    set rows {}
    foreach pin [dict get $description inputs] {
        set row [list $pin input]
        foreach found [list $typ $slow] {
            set rise [kadet::char::field $found capacitance $pin rise]
            set fall [kadet::char::field $found capacitance $pin fall]
            if {![kadet::char::number $rise] || ![kadet::char::number $fall]} {
                kadet::fail "[kadet::char::where $found]: the capacitance of $pin is no number" 1
            }
            lappend row [ff [expr {($rise + $fall) / 2}]]
        }
        lappend row "max_transition [limit $typ $slow max_transition ps]"
        lappend rows $row
    }
    foreach pin [dict get $description outputs] {
        switch -- $kind {
            detff         { set limit "max_capacitance [limit $typ $slow max_capacitance fF]" }
            combinational { set limit "max_capacitance [limit $typ $slow loads fF]" }
            default       { set limit none }
        }
        lappend rows [list $pin output n/a n/a $limit]
    }
    set intro "The signal pins are listed in the following table."
    if {[llength [dict get $description inputs]]} {
        append intro " The capacitance of an input is the mean of its rise and fall capacitance."
    }
    set lines [paragraph $intro]
    lappend lines {*}[table {Pin Direction "Typ capacitance (fF)" "Slow capacitance (fF)" Limit} \
                          {l l r r l} $rows]
    switch -- $kind {
        detff {
            set title "$cell [dict get $description title]"
            lappend lines {*}[paragraph "The limits come from the sizing study of the cell document \"$title\", section 3, and the delay tables end at them."]
        }
        combinational {
            lappend lines {*}[paragraph "The limits are the largest slew and the largest load of the delay tables."]
        }
    }
    return $lines
}

# A limit of both corners in ps or fF; loads stands for the last load.
proc kadet::datasheet::limit {typ slow key unit} {
    set values {}
    foreach found [list $typ $slow] {
        if {$key eq "loads"} {
            set value [lindex [kadet::char::axis $found loads] end]
        } else {
            set value [kadet::char::field $found $key]
            if {![kadet::char::number $value] || $value <= 0} {
                kadet::fail "[kadet::char::where $found]: $key is no positive number" 1
            }
        }
        lappend values [fixed [expr {$value * 1000}] 1]
    }
    lassign $values at_typ at_slow
    if {$at_typ eq $at_slow} {
        return "$at_typ $unit"
    }
    return "$at_typ $unit (typ), $at_slow $unit (slow)"
}

# Arcs of the timing table: {label pin related type}.
proc kadet::datasheet::arcs {description} {
    if {[dict get $description kind] eq "detff"} {
        set clock [dict get $description clock]
        set output [lindex [dict get $description outputs] 0]
        set arcs {}
        foreach {edge type} {rising rising_edge falling falling_edge} {
            lappend arcs [list "$clock $edge" $output $clock $type]
        }
        return $arcs
    }
    return [lmap arc [dict get $description arcs] {
        lassign $arc related pin
        list $related $pin $related ""
    }]
}

proc kadet::datasheet::timing {description typ slow point} {
    set rows {}
    foreach arc [arcs $description] {
        lassign $arc from pin related type
        foreach edge {rise fall} label {rising falling} {
            set row [list "$from to $pin $label"]
            foreach found [list $typ $slow] {
                set timing [kadet::char::arc $found $pin $related $type]
                set what "the arc from $related to $pin"
                lappend row [ps [kadet::char::at_point $found $timing cell_$edge $point $what]] \
                    [ps [kadet::char::at_point $found $timing ${edge}_transition $point $what]]
            }
            lappend rows $row
        }
    }
    if {[dict get $description kind] eq "detff"} {
        set input "a [dict get $description clock] slew"
    } else {
        set input "an input slew"
    }
    set load [fixed [expr {[dict get $point load] * 1000}] 1]
    set near [expr {$kadet::char::stated_load * 1000}]
    set lines [paragraph "The delays and slews of the following table are taken at $input of [ps [dict get $point slew]] ps and a load of $load fF, the first slew of the tables and their load nearest [format %g $near] fF. A delay runs from 50% of the input swing to 50% of the output swing, and a slew from 20% to 80%."]
    lappend lines {*}[table {Arc "Typ delay (ps)" "Typ slew (ps)" "Slow delay (ps)" "Slow slew (ps)"} \
                          {l r r r r} $rows]
    return $lines
}

proc kadet::datasheet::constraints {description typ slow} {
    set clock [dict get $description clock]
    set data [dict get $description data]
    set rows {}
    foreach kind {setup hold} {
        foreach edge {rising falling} {
            foreach form {rise fall} label {rising falling} {
                set row [list $kind $edge $label]
                foreach found [list $typ $slow] {
                    set entry [kadet::char::constraint $found $data $clock ${kind}_$edge]
                    lappend row [ps [kadet::char::greatest_constraint $found $entry ${form}_constraint]]
                }
                lappend rows $row
            }
        }
    }
    set slews [kadet::char::axis $typ constraint_slews]
    set lines [paragraph "Each entry of the following table is the greatest of its constraint table, which runs over $data and $clock slews from [ps [lindex $slews 0]] ps to [ps [lindex $slews end]] ps."]
    lappend lines {*}[table [list Constraint "$clock edge" "$data edge" "Typ (ps)" "Slow (ps)"] \
                          {l l l r r} $rows]
    return $lines
}

proc kadet::datasheet::pulse_widths {description typ slow} {
    set clock [dict get $description clock]
    set output [lindex [dict get $description outputs] 0]

    # loads of the searches, the same at both corners
    set loads {}
    foreach found [list $typ $slow] {
        set pair [kadet::char::field $found pulse_loads]
        if {[catch {dict keys $pair} tags] || $tags ne {first max}} {
            kadet::fail "[kadet::char::where $found]: pulse_loads is not {first F max M}" 1
        }
        foreach value [dict values $pair] {
            if {![kadet::char::number $value] || $value <= 0} {
                kadet::fail "[kadet::char::where $found]: a pulse_loads value is no positive number" 1
            }
        }
        lappend loads [lmap value [dict values $pair] {format %.4g [expr {$value * 1000}]}]
    }
    if {[lindex $loads 0] ne [lindex $loads 1]} {
        kadet::fail "the typ and slow pulse widths of [dict get $typ cell] were searched at different loads" 1
    }
    lassign [lindex $loads 0] first max

    set rows {}
    foreach level {high low} {
        foreach tag {first max} load [list "$first fF" "$max fF"] {
            set row [list $level $load]
            foreach found [list $typ $slow] {
                set value [kadet::char::field $found pulse_searches $level $tag]
                if {![kadet::char::number $value] || $value <= 0} {
                    kadet::fail "[kadet::char::where $found]: the $level search at $load is no positive number" 1
                }
                lappend row [ps $value]
            }
            lappend rows $row
        }
        set row [list $level "Liberty"]
        foreach found [list $typ $slow] {
            lappend row [ps [kadet::char::pulse_width $found $level]]
        }
        lappend rows $row
    }
    set slews {}
    foreach found [list $typ $slow] {
        set slew [kadet::char::field $found pulse_slew]
        if {![kadet::char::number $slew] || $slew <= 0} {
            kadet::fail "[kadet::char::where $found]: pulse_slew is no positive number" 1
        }
        lappend slews [ps $slew]
    }
    if {[lindex $slews 0] ne [lindex $slews 1]} {
        kadet::fail "the typ and slow pulse widths of [dict get $typ cell] were taken at different slews" 1
    }
    set lines [paragraph "The following table gives the shortest $clock level at which the edge that opens it still writes both values, with $output no more than 10% later than after a long level, at a $clock slew of [lindex $slews 0] ps, searched with $first fF and with $max fF (max_capacitance) on $output. The rows named Liberty give the Liberty's min_pulse_width of each level, the longer of the two, so that it holds at both loads. A shorter level cuts the cell's own write short."]
    lappend lines {*}[table [list "$clock level" "$output load" "Typ (ps)" "Slow (ps)"] {l l r r} $rows]
    return $lines
}

proc kadet::datasheet::energy {description typ slow point section} {
    if {[dict get $description kind] eq "detff"} {
        set related [dict get $description clock]
    } else {
        set related [lindex [dict get $description inputs] 0]
    }
    set rows {}
    foreach pin [dict get $description outputs] {
        foreach edge {rise fall} label {rising falling} {
            set row [list "$pin $label"]
            foreach found [list $typ $slow] {
                set group {}
                foreach power [kadet::char::field $found power] {
                    if {![catch {dict get $power pin} seen] && $seen eq $pin
                            && ![catch {dict get $power related} seen] && $seen eq $related} {
                        set group $power
                    }
                }
                if {![llength $group]} {
                    kadet::fail "[kadet::char::where $found]: no internal energy of $pin from $related" 1
                }
                set value [kadet::char::at_point $found $group ${edge}_power $point "the energy of $pin"]
                lappend row [fixed [expr {$value * 1000}] 2]
            }
            lappend rows $row
        }
    }
    set lines [paragraph "The internal energy of one output edge at the point of section $section is listed in the following table. It excludes leakage, and the energy of a rising output also excludes the C·VDD² that charges the load."]
    lappend lines {*}[table {Edge "Typ (fJ)" "Slow (fJ)"} {l r r} $rows]
    return $lines
}

proc kadet::datasheet::leakage {typ slow} {
    set rows {}
    foreach found [list $typ $slow] {
        lassign [greatest_state $found] when value
        if {$when eq ""} {
            set when any
        } else {
            set when "`$when`"
        }
        lappend rows [list [dict get $found corner] [fixed [mean_leakage $found] 1] [fixed $value 1] $when]
    }
    set lines [paragraph "Leakage is listed in the following table as the mean over the states of the Liberty and as its greatest state."]
    lappend lines {*}[table {Corner "Mean (pW)" "Greatest (pW)" "Greatest state"} {l r r l} $rows]
    return $lines
}

proc kadet::datasheet::source {cell typ slow} {
    set versions {}
    foreach found [list $typ $slow] {
        if {[dict exists $found ngspice]} {
            lappend versions [dict get $found corner] [dict get $found ngspice]
        }
    }
    set tool ngspice
    if {[llength $versions] == 4 && [lindex $versions 1] eq [lindex $versions 3]} {
        set tool "ngspice ([lindex $versions 1])"
    } elseif {[llength $versions]} {
        set tool "ngspice ([join [lmap {corner version} $versions {string cat "$version at $corner"}] {, }])"
    }
    set netlist [kadet::char::field $typ netlist]
    return [paragraph "The figures were computed by `tclsh kadet.tcl char` at the typ and slow corners, which runs $tool on $netlist, the netlist that `signoff extract` wrote."]
}
