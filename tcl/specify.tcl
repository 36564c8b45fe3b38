#-----------------------------------------------------------------------
# specify.tcl   KADET Verilog models with specify values from Liberty
#-----------------------------------------------------------------------

namespace eval kadet::char {
    # stated point of the Verilog delays and the datasheets: the first
    # slew of a cell's tables and its load nearest this one, pF
    variable stated_load 0.010
}

namespace eval kadet::verilog {
    # banner descriptions, as the hand-written models had them
    variable banners {
        inv_x2      "inverter, two fingers"
        buf_x4      "buffer, x4 output stage"
        tiehilo     "tie-high and tie-low outputs"
        detff_jk_x1 "single-latch DETFF, Q takes D at both CK edges"
        detff_pe_x1 "pulsed DETFF, Q takes D at both CK edges"
    }

    # Liberty timing sense to Verilog path polarity
    variable polarity {
        positive_unate " +=>"
        negative_unate " -=>"
        non_unate      " =>"
    }
}

#-----------------------------------------------------------------------
# views after a corner
#-----------------------------------------------------------------------

# Verilog models from the typical results; datasheets once the results
# of both corners are stored.
proc kadet::char::views_after {corner results} {
    variable cells
    if {$corner eq "typ"} {
        set files {}
        foreach cell $cells {
            set found [results_of $results $corner $cell]
            lappend files [kadet::path build verilog $cell.v] \
                [kadet::verilog::model [description $cell] $found]
        }
        publish $files
        puts "char: wrote [llength $cells] Verilog models in build/verilog"
    }

    set both {}
    foreach name {typ slow} {
        if {$name eq $corner} {
            dict set both $name $results
            continue
        }
        foreach cell $cells {
            if {![file isfile [results_file $name $cell]]} {
                puts "char: datasheets wait for the $name results"
                return
            }
        }
        foreach cell $cells {
            dict set both $name $cell [load $name $cell]
        }
    }
    set files {}
    foreach cell $cells {
        lappend files [kadet::path build doc $cell.md] \
            [kadet::datasheet::page [description $cell] \
                 [results_of [dict get $both typ] typ $cell] \
                 [results_of [dict get $both slow] slow $cell]]
    }
    publish $files
    puts "char: wrote [llength $cells] datasheets in build/doc"
}

proc kadet::char::results_of {results corner cell} {
    if {![dict exists $results $cell]} {
        kadet::fail "no stored results of $cell at $corner were handed on" 1
    }
    set found [dict get $results $cell]
    if {[catch {dict get $found cell} name] || $name ne $cell
            || [catch {dict get $found corner} stored] || $stored ne $corner} {
        kadet::fail "[kadet::relative [results_file $corner $cell]]: the stored results are not those of $cell at $corner" 1
    }
    return $found
}

# Writes {file text ...} once every text is made, each through a
# temporary file, so that a failed cell leaves the last set whole.
proc kadet::char::publish {files} {
    foreach {file text} $files {
        file mkdir [file dirname $file]
        kadet::write_text $file.new $text
    }
    foreach {file text} $files {
        file rename -force $file.new $file
    }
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

#-----------------------------------------------------------------------
# Verilog model
#-----------------------------------------------------------------------

proc kadet::verilog::ns {value} {
    set text [format %.3f $value]
    if {$text eq "-0.000"} {
        set text 0.000
    }
    return $text
}

# Liberty function to a Verilog expression of the inputs.
proc kadet::verilog::expression {cell pin function inputs} {
    set text ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[0-9]+|\s+|.} $function] {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {$token ni $inputs} {
                kadet::fail "$cell: the function of $pin names '$token', which is no input" 1
            }
            append text $token
        } elseif {$token in {0 1}} {
            append text "1'b$token"
        } elseif {$token eq "!"} {
            append text "~"
        } elseif {$token in {& | ^ ( )} || [string is space $token]} {
            append text $token
        } else {
            kadet::fail "$cell: the function of $pin, \"$function\", holds '$token', which has no Verilog form here" 1
        }
    }
    if {[string trim $text] eq ""} {
        kadet::fail "$cell: the function of $pin is empty" 1
    }
    return [string trim $text]
}

proc kadet::verilog::model {description found} {
    variable banners
    set cell [dict get $description cell]
    set kind [dict get $description kind]
    if {[kadet::char::field $found kind] ne $kind} {
        kadet::fail "[kadet::char::where $found]: the stored results are of kind [dict get $found kind] and the description of $cell is $kind" 1
    }
    if {![dict exists $banners $cell]} {
        kadet::fail "no banner description for the Verilog model of $cell" 1
    }
    set inputs [dict get $description inputs]
    set outputs [dict get $description outputs]
    set ports {}
    foreach port [dict get $description ports] {
        if {$port ni {VDD VSS}} {
            lappend ports $port
        }
    }

    # banner and ports
    set rule "// [string repeat - 70]"
    set lines [list $rule \
        "// $cell.v   [dict get $banners $cell]" \
        "//" \
        "// Written by 'tclsh kadet.tcl char' from the typical Liberty results." \
        "// Do not edit." \
        $rule "" "`timescale 1ns/1ps" "" \
        "module $cell ([join $ports {, }]);"]
    foreach port $ports {
        if {$port in $inputs} {
            lappend lines [format "  %-6s %s;" input $port]
        } elseif {$port in $outputs} {
            lappend lines [format "  %-6s %s;" output $port]
        } else {
            kadet::fail "$cell: port $port is neither an input nor an output" 1
        }
    }
    if {$kind eq "detff"} {
        lappend lines [format "  %-6s %s;" reg [lindex $outputs 0]]
    }
    lappend lines ""
    lappend lines {*}[body_$kind $description $found]
    lappend lines "endmodule"
    return [join $lines \n]\n
}

proc kadet::verilog::function {description pin} {
    if {[catch {dict get $description function $pin} function]} {
        kadet::fail "[dict get $description cell]: the description gives no function of $pin" 1
    }
    return [expression [dict get $description cell] $pin $function [dict get $description inputs]]
}

proc kadet::verilog::body_tie {description found} {
    set lines {}
    foreach pin [dict get $description outputs] {
        lappend lines "  assign $pin = [function $description $pin];"
    }
    return $lines
}

# Comment lines that state the point of the path delays.
proc kadet::verilog::point_comment {what point} {
    set near [expr {$::kadet::char::stated_load * 1000}]
    return [list \
        "  // $what are the typical tables' entries at the first slew ([dict get $point slew] ns)" \
        [format "  // and the load nearest %g fF (%s pF)." $near [dict get $point load]]]
}

proc kadet::verilog::body_combinational {description found} {
    variable polarity
    set lines {}
    foreach pin [dict get $description outputs] {
        lappend lines "  assign $pin = [function $description $pin];"
    }

    # one path for each arc of the description
    set point [kadet::char::stated $found]
    set paths {}
    foreach arc [dict get $description arcs] {
        lassign $arc related pin
        set timing [kadet::char::arc $found $pin $related]
        if {[catch {dict get $timing sense} sense] || ![dict exists $polarity $sense]} {
            kadet::fail "[kadet::char::where $found]: the arc from $related to $pin has no known timing sense" 1
        }
        set rise [kadet::char::at_point $found $timing cell_rise $point "the arc from $related to $pin"]
        set fall [kadet::char::at_point $found $timing cell_fall $point "the arc from $related to $pin"]
        lappend paths "    ($related[dict get $polarity $sense] $pin) = ([ns $rise], [ns $fall]);"
    }
    lappend lines "" {*}[point_comment Delays $point] "  specify" {*}$paths "  endspecify"
    return $lines
}

proc kadet::verilog::body_detff {description found} {
    set clock [dict get $description clock]
    set data [dict get $description data]
    set output [lindex [dict get $description outputs] 0]
    set point [kadet::char::stated $found]

    # clock to output, one arc for each clock edge
    set values {}
    foreach {edge type} {rise rising_edge fall falling_edge} {
        set timing [kadet::char::arc $found $output $clock $type]
        foreach {key form} {rise cell_rise fall cell_fall} {
            dict set values tcq_${edge}_$key \
                [kadet::char::at_point $found $timing $form $point "the $type arc of $output"]
        }
    }

    # setup and hold, the greatest entry of each timing group
    foreach {name type} {setup_rise setup_rising setup_fall setup_falling
                         hold_rise hold_rising hold_fall hold_falling} {
        set entry [kadet::char::constraint $found $data $clock $type]
        dict set values $name \
            [kadet::char::greatest_constraint $found $entry {rise_constraint fall_constraint}]
    }

    set lines [list \
        "  always @(posedge $clock or negedge $clock)" \
        "    $output <= $data;" "" \
        {*}[point_comment Paths $point] \
        "  // Each limit is the greatest entry of its timing group's rise and" \
        "  // fall constraint tables." \
        "  specify"]
    foreach {name value} $values {
        lappend lines [format "    specparam %-13s = %s;" $name [ns $value]]
    }
    lappend lines "" \
        "    (posedge $clock => ($output +: $data)) = (tcq_rise_rise, tcq_rise_fall);" \
        "    (negedge $clock => ($output +: $data)) = (tcq_fall_rise, tcq_fall_fall);" \
        "" \
        "    \$setup($data, posedge $clock, setup_rise);" \
        "    \$setup($data, negedge $clock, setup_fall);" \
        "    \$hold(posedge $clock, $data, hold_rise);" \
        "    \$hold(negedge $clock, $data, hold_fall);" \
        "  endspecify"
    return $lines
}
