#-----------------------------------------------------------------------
# specify.tcl   KADET Verilog models with specify values from Liberty
#-----------------------------------------------------------------------

namespace eval kadet::verilog {
    # Liberty timing sense to Verilog path polarity
    variable polarity {
        positive_unate " +=>"
        negative_unate " -=>"
        non_unate      " =>"
    }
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
    set cell [dict get $description cell]
    set kind [dict get $description kind]
    if {[kadet::char::field $found kind] ne $kind} {
        kadet::fail "[kadet::char::where $found]: the stored results are of kind [dict get $found kind] and the description of $cell is $kind" 1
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
        "// $cell.v   [dict get $description banner]" \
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

    # shortest clock levels
    foreach {name level} {width_high high width_low low} {
        dict set values $name [kadet::char::pulse_width $found $level]
    }

    set lines [list \
        "  always @(posedge $clock or negedge $clock)" \
        "    $output <= $data;" "" \
        {*}[point_comment Paths $point] \
        "  // Each setup and hold limit is the greatest entry of its timing" \
        "  // group's rise and fall constraint tables, and each width is the" \
        "  // min_pulse_width of that clock level." \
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
        "    \$width(posedge $clock, width_high);" \
        "    \$width(negedge $clock, width_low);" \
        "  endspecify"
    return $lines
}
