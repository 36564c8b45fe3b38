#-----------------------------------------------------------------------
# netlist.tcl   pin-access trial netlist for KADET and kit cells
#-----------------------------------------------------------------------

# cell names and pins per side
set cells {
    kadet {
        inv {inv_x2 A Y}
        buf {buf_x4 A X}
        tie {tiehilo HI LO}
    }
    kit {
        inv {sg13g2_inv_2 A Y}
        buf {sg13g2_buf_4 A X}
        tiehi {sg13g2_tiehi L_HI}
        tielo {sg13g2_tielo L_LO}
    }
}

# design entries
# A tie entry holds its high and low nets where a gate holds input and output.
set design {}
set inputs {}
set outputs {}

proc gate {kind name input output} {
    lappend ::design [list $kind $name $input $output]
}

proc chain {prefix input kinds output} {
    set net $input
    set i 0
    foreach kind $kinds {
        set next [expr {$i == [llength $kinds] - 1 ? $output : "${prefix}_n$i"}]
        gate $kind ${prefix}_$i $net $next
        set net $next
        incr i
    }
}

# inverter chain
lappend inputs in0
lappend outputs out0
chain inv_chain in0 {inv inv inv inv inv inv inv inv} out0

# mixed chain
lappend inputs in1
lappend outputs out1
chain mix_chain in1 {buf inv buf inv buf inv buf inv} out1

# fan-out tree, one buffer, three buffers, nine inverters
lappend inputs in2
gate buf tree_root in2 tree_n
for {set b 0} {$b < 3} {incr b} {
    gate buf tree_buf$b tree_n tree_n$b
    for {set l 0} {$l < 3} {incr l} {
        set leaf [expr {3 * $b + $l}]
        lappend outputs tree_out$leaf
        gate inv tree_inv$leaf tree_n$b tree_out$leaf
    }
}

# tie cells, each tied net loads one or two inverters
set tie_loads {
    0 {hi {0 1} lo {2}}
    1 {hi {3} lo {4 5}}
}
foreach {t loads} $tie_loads {
    lappend design [list tie tie$t tie${t}_high tie${t}_low]
    foreach {level net} {hi high lo low} {
        foreach k [dict get $loads $level] {
            lappend outputs tie_out$k
            gate inv tie_inv$k tie${t}_$net tie_out$k
        }
    }
}

# short chain
lappend inputs in3
lappend outputs out3
chain short_chain in3 {buf inv buf} out3

# Verilog writer
proc instance {out master name pins} {
    set connections {}
    foreach {pin net} $pins {
        lappend connections ".$pin\($net\)"
    }
    puts $out "  $master $name ([join $connections {, }]);"
}

proc write_netlist {side path} {
    set library [dict get $::cells $side]
    set out [open $path w]
    puts $out "module pin_access_trial ([join [concat $::inputs $::outputs] {, }]);"
    foreach port $::inputs {
        puts $out "  input $port;"
    }
    foreach port $::outputs {
        puts $out "  output $port;"
    }
    set wires {}
    foreach entry $::design {
        lassign $entry kind name first second
        foreach net [list $first $second] {
            if {$net ni $::inputs && $net ni $::outputs && $net ni $wires} {
                lappend wires $net
            }
        }
    }
    foreach net $wires {
        puts $out "  wire $net;"
    }
    puts $out ""
    foreach entry $::design {
        lassign $entry kind name first second
        if {$kind ne "tie"} {
            lassign [dict get $library $kind] master input output
            instance $out $master $name [list $input $first $output $second]
        } elseif {$side eq "kadet"} {
            lassign [dict get $library tie] master high low
            instance $out $master $name [list $high $first $low $second]
        } else {
            # one KADET tiehilo stands for a kit tiehi and tielo pair
            lassign [dict get $library tiehi] master high
            instance $out $master ${name}_hi [list $high $first]
            lassign [dict get $library tielo] master low
            instance $out $master ${name}_lo [list $low $second]
        }
    }
    puts $out "endmodule"
    close $out
}

# command line
if {$argc != 2 || [lindex $argv 0] ni [dict keys $cells]} {
    puts stderr "usage: netlist.tcl kadet|kit output.v"
    exit 2
}
write_netlist {*}$argv
