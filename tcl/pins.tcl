#-----------------------------------------------------------------------
# pins.tcl   LEF pin ports, obstructions and Via1 landings
#-----------------------------------------------------------------------

namespace eval kadet {
    # Via1 and its Metal1 enclosures, from the kit's technology LEF
    variable via1_cut       0.19
    variable via1_enclosure {0.01 0.05}
    variable metal2_pitch   0.48
}

# Metal1 rectangles of a LEF file's one macro, as a dict with the keys
# pins (name -> {use rects}) and obs (rects).  A rect is {x0 y0 x1 y1}.
proc kadet::lef_metal1 {lef} {
    set text [read_text $lef "LEF"]
    set pins {}
    set obs {}
    set macros 0
    set pin ""
    set section ""
    set layer ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            MACRO {
                incr macros
            }
            PIN {
                set pin [lindex $words 1]
                set section pin
                dict set pins $pin {use signal rects {}}
            }
            USE {
                if {$section eq "pin"} {
                    dict set pins $pin use [string tolower [lindex $words 1]]
                }
            }
            OBS {
                set section obs
            }
            LAYER {
                set layer [lindex $words 1]
            }
            END {
                if {[llength $words] == 1} {
                    if {$section eq "obs"} {
                        set section ""
                    }
                    set layer ""
                } elseif {$section eq "pin" && [lindex $words 1] eq $pin} {
                    set section ""
                }
            }
            RECT {
                if {[llength $words] != 6 || [lindex $words 5] ne ";"} {
                    fail "unreadable RECT at line $number of $lef" 1
                }
                set rect [lrange $words 1 4]
                foreach value $rect {
                    if {![string is double -strict $value]} {
                        fail "unreadable RECT at line $number of $lef" 1
                    }
                }
                if {$layer ne "Metal1"} continue
                if {$section eq "pin"} {
                    dict with pins $pin {lappend rects $rect}
                } elseif {$section eq "obs"} {
                    lappend obs $rect
                } else {
                    fail "RECT outside a pin or OBS at line $number of $lef" 1
                }
            }
        }
    }
    if {$macros != 1} {
        fail "expected one MACRO in $lef" 1
    }
    if {![dict size $pins]} {
        fail "no PIN in $lef" 1
    }
    return [dict create pins $pins obs $obs]
}

# Two rectangles overlap or share an edge or a corner.
proc kadet::touching {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    expr {$ax0 <= $bx1 + 1e-6 && $bx0 <= $ax1 + 1e-6 && $ay0 <= $by1 + 1e-6 && $by0 <= $ay1 + 1e-6}
}

# Metal2 track x at which one rectangle holds a Via1 with its
# enclosures, in either orientation, or "" where none fits.
proc kadet::landing_track {rect} {
    variable via1_cut
    variable via1_enclosure
    variable metal2_pitch
    lassign $rect x0 y0 x1 y1
    lassign $via1_enclosure side end
    foreach {along across} [list $side $end $end $side] {
        set half [expr {$via1_cut / 2.0 + $along}]
        if {$y1 - $y0 < $via1_cut + 2 * $across - 1e-6} continue
        set first [expr {int(ceil(($x0 + $half - 1e-6) / $metal2_pitch))}]
        set x [expr {$first * $metal2_pitch}]
        if {$x + $half <= $x1 + 1e-6} {
            return [format %.3f $x]
        }
    }
    return ""
}

# Checks every signal pin of each LEF for an on-track Via1 landing and
# every Metal1 obstruction for contact with a pin.  Prints a line per
# pin and per fault, and returns the number of failures.
proc kadet::check_pins {lefs} {
    set failures 0
    foreach lef $lefs {
        set cell [file rootname [file tail $lef]]
        set metal [lef_metal1 $lef]
        dict for {pin data} [dict get $metal pins] {
            set rects [dict get $data rects]
            if {![llength $rects]} {
                puts [format "fail  %-12s %-4s no Metal1 in the port" $cell $pin]
                incr failures
                continue
            }
            foreach rect [dict get $metal obs] {
                foreach piece $rects {
                    if {[touching $rect $piece]} {
                        puts [format "fail  %-12s %-4s obstruction %s touches the port" $cell $pin $rect]
                        incr failures
                        break
                    }
                }
            }
            if {[dict get $data use] ne "signal"} continue
            set track ""
            foreach rect $rects {
                set track [landing_track $rect]
                if {$track ne ""} break
            }
            if {$track eq ""} {
                puts [format "fail  %-12s %-4s no Via1 landing on a Metal2 track" $cell $pin]
                incr failures
            } else {
                puts [format "pass  %-12s %-4s Via1 landing at x %s in %s" $cell $pin $track $rect]
            }
        }
    }
    return $failures
}
