#!/usr/bin/env tclsh
#-----------------------------------------------------------------------
# pulse_width.tcl   DETFF writes at the Liberty's min_pulse_width
#-----------------------------------------------------------------------

# usage: tclsh benches/pulse_width.tcl CELL
#
# The sign-off runs this once for each corner, with SIGNOFF_CORNER,
# SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_DIR, SIGNOFF_HEADER and
# SIGNOFF_NETLIST set.  It reads the cell's description in cells/ for
# its clock, data and output pins and its ports, and the corner's
# Liberty in lib/: the min_pulse_width of the clock for the high level
# (rise_constraint) and the low level (fall_constraint), its
# constrained-pin slew, and the output's max_capacitance.  Each level is tried as long as the Liberty's
# figure plus 5% or 2 ps, whichever is more, at 10 fF and at
# max_capacitance, with one instance writing 1 and one writing 0 at
# the edge that opens the level.  Each trial has a reference with a
# 3 ns level, and passes by the characteriser's trial rule
# (kadet::char::trial_passes): Q crosses 50% once, no later than 1.1
# times the reference's clock-to-Q, and ends within 10% of its rail.
# It prints
#
#   written    1 when every trial passes and every reference writes
#   mpw_LEVEL_ps, tried_LEVEL_ps, failed_LEVEL
#   max_capacitance_ff
#
# and writes trials.txt in SIGNOFF_DIR, a line for each trial.

set pw_root [file dirname [file dirname [file normalize [info script]]]]
namespace eval kadet [list variable root $pw_root]
source [file join $pw_root tcl library.tcl]
source [file join $pw_root tcl ngspice.tcl]
source [file join $pw_root tcl char.tcl]
source [file join $pw_root tcl results.tcl]

namespace eval pw {
    # trial level over the Liberty's: the larger of a share and a time
    variable margin_share 0.05
    variable margin_ps    2.0

    # loads on Q, pF; "max" is the Liberty's max_capacitance
    variable loads {10 0.010 max max}

    # times, ns: the edge at t0 stores the other value, D moves at td,
    # the edge at tt opens the level; the reference level is 3 ns and Q
    # is read at stop
    variable t0        0.5
    variable td        2.5
    variable tt        4.0
    variable reference 3.0
    variable stop      9.0
    variable dramp     0.1

    # ngspice
    variable options  "method=gear trtol=0.15"
    variable max_step 20p
}

proc pw::fail {message} {
    puts stderr "pulse_width: $message"
    exit 1
}

#-----------------------------------------------------------------------
# Liberty reading
#-----------------------------------------------------------------------

# Tokens of a Liberty text: quoted strings, words and punctuation.
proc pw::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set found {}
    foreach token [regexp -all -inline {"[^"]*"|[^\s(){};:,"]+|[(){};:,]} $text] {
        lappend found $token
    }
    return $found
}

# Statements from position at up to a closing brace, as a list of
# {attr NAME VALUE}, {group NAME ARGS STATEMENTS} and {complex NAME
# ARGS}; returns {statements next-position}.
proc pw::statements {tokens at} {
    set found {}
    set count [llength $tokens]
    while {$at < $count} {
        set name [lindex $tokens $at]
        if {$name eq "\}"} {
            return [list $found $at]
        }
        if {[regexp {^[(){};:,]$} $name]} {
            error "unexpected '$name' at token $at"
        }
        set next [lindex $tokens [expr {$at + 1}]]
        if {$next eq ":"} {
            set value [lindex $tokens [expr {$at + 2}]]
            if {[lindex $tokens [expr {$at + 3}]] ne ";" || [regexp {^[(){};:,]?$} $value]} {
                error "attribute '$name' is not 'NAME : VALUE ;'"
            }
            lappend found [list attr $name [string trim $value \"]]
            incr at 4
        } elseif {$next eq "("} {
            set args {}
            incr at 2
            while {[set token [lindex $tokens $at]] ne ")"} {
                if {$at >= $count || $token in {( \{ \} ; :}} {
                    error "group or attribute '$name' has no closing ')'"
                }
                if {$token ne ","} {
                    lappend args [string trim $token \"]
                }
                incr at
            }
            incr at
            set after [lindex $tokens $at]
            if {$after eq "\{"} {
                lassign [statements $tokens [expr {$at + 1}]] body at
                if {[lindex $tokens $at] ne "\}"} {
                    error "group '$name ($args)' has no closing brace"
                }
                lappend found [list group $name $args $body]
                incr at
            } elseif {$after eq ";"} {
                lappend found [list complex $name $args]
                incr at
            } else {
                error "'$name ($args)' is followed by '$after'"
            }
        } else {
            error "'$name' is followed by '$next'"
        }
    }
    return [list $found $at]
}

# The library group of a Liberty text.
proc pw::parse {text} {
    set tokens [tokens $text]
    lassign [statements $tokens 0] found at
    if {$at != [llength $tokens]} {
        error "a closing brace has no group"
    }
    set libraries [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $found group] library]
    if {[llength $libraries] != 1} {
        error "[llength $libraries] library groups, one wanted"
    }
    return [lindex $libraries 0 3]
}

# Groups NAME (optionally with first argument ARG) among statements.
proc pw::groups {statements name {arg ""}} {
    set found {}
    foreach entry $statements {
        lassign $entry kind key args body
        if {$kind eq "group" && $key eq $name && ($arg eq "" || [lindex $args 0] eq $arg)} {
            lappend found $body
        }
    }
    return $found
}

proc pw::group {statements name arg what} {
    set found [groups $statements $name $arg]
    if {[llength $found] != 1} {
        error "[llength $found] groups $name ($arg) in $what, one wanted"
    }
    return [lindex $found 0]
}

# Value of the one simple (kind attr) or complex (kind complex)
# attribute NAME among statements.
proc pw::only {statements kind name what} {
    set found {}
    foreach entry $statements {
        lassign $entry entry_kind key value
        if {$entry_kind eq $kind && $key eq $name} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        set shown [expr {$kind eq "complex" ? "$name (...)" : $name}]
        error "[llength $found] attributes $shown in $what, one wanted"
    }
    return [lindex $found 0]
}

proc pw::attribute {statements name what} {
    return [only $statements attr $name $what]
}

proc pw::complex {statements name what} {
    return [only $statements complex $name $what]
}

proc pw::positive {text what} {
    if {![string is double -strict $text] || $text <= 0} {
        error "$what is no positive number: '$text'"
    }
    return [expr {double($text)}]
}

# One value of a constraint table of a single point.
proc pw::single {table what} {
    set index [complex $table index_1 $what]
    set values [complex $table values $what]
    if {[llength $index] != 1 || [llength [split [lindex $index 0] ,]] != 1} {
        error "$what has not one index_1 point"
    }
    if {[llength $values] != 1 || [llength [split [lindex $values 0] ,]] != 1} {
        error "$what has not one value"
    }
    return [list [positive [string trim [lindex $index 0]] "index_1 of $what"] \
                [positive [string trim [lindex $values 0]] "the value of $what"]]
}

# Facts of a cell in a Liberty text, with its clock and output pins,
# times in ns and loads in pF: high, low, slew (20% to 80% as the
# thresholds give it, in ns), ramp (0% to 100%) and max_capacitance.
proc pw::liberty_facts {text cell clock output} {
    set library [parse $text]
    if {[attribute $library time_unit library] ne "1ns"} {
        error "time_unit is not 1ns"
    }
    if {[complex $library capacitive_load_unit library] ne {1 pf}} {
        error "capacitive_load_unit is not (1,pf)"
    }
    set span {}
    foreach edge {rise fall} {
        set lower [positive [attribute $library slew_lower_threshold_pct_$edge library] "slew_lower_threshold_pct_$edge"]
        set upper [positive [attribute $library slew_upper_threshold_pct_$edge library] "slew_upper_threshold_pct_$edge"]
        if {$upper <= $lower || $upper > 100} {
            error "the $edge slew thresholds $lower% to $upper% are no span"
        }
        lappend span [expr {($upper - $lower) / 100.0}]
    }
    if {[lindex $span 0] != [lindex $span 1]} {
        error "the rise and fall slew thresholds differ"
    }
    set body [group $library cell $cell library]
    set ck [group $body pin $clock "cell $cell"]
    set timings {}
    foreach timing [groups $ck timing] {
        if {![catch {attribute $timing timing_type timing} type] && $type eq "min_pulse_width"} {
            lappend timings $timing
        }
    }
    if {[llength $timings] != 1} {
        error "pin $clock of $cell has [llength $timings] min_pulse_width groups, one wanted"
    }
    set timing [lindex $timings 0]
    if {[attribute $timing related_pin "the min_pulse_width of $cell"] ne $clock} {
        error "the min_pulse_width of $cell is not related to $clock"
    }
    lassign [single [lindex [groups $timing rise_constraint] 0] "rise_constraint of the min_pulse_width of $cell"] slew_h high
    lassign [single [lindex [groups $timing fall_constraint] 0] "fall_constraint of the min_pulse_width of $cell"] slew_l low
    if {$slew_h != $slew_l} {
        error "the min_pulse_width of $cell has two slews, $slew_h and $slew_l ns"
    }
    set q [group $body pin $output "cell $cell"]
    set max [positive [attribute $q max_capacitance "pin $output of $cell"] "max_capacitance of $cell"]
    return [dict create high $high low $low slew $slew_h \
                ramp [expr {$slew_h / [lindex $span 0]}] max_capacitance $max]
}

#-----------------------------------------------------------------------
# trials
#-----------------------------------------------------------------------

# Level tried, ns: the Liberty's plus the larger margin.
proc pw::tried {mpw} {
    variable margin_share
    variable margin_ps
    return [expr {$mpw + max($margin_share * $mpw, $margin_ps * 1e-3)}]
}

# Trials as a list of dicts: level, load name, load in pF, kind (ref or
# trial), value written, width of the level in ns and instance name.
proc pw::trials {facts} {
    variable loads
    variable reference
    set found {}
    foreach level {high low} {
        foreach {load pf} $loads {
            if {$pf eq "max"} {
                set pf [dict get $facts max_capacitance]
            }
            foreach kind {ref trial} {
                set width [expr {$kind eq "ref" ? $reference : [tried [dict get $facts $level]]}]
                foreach value {1 0} {
                    lappend found [dict create level $level load $load pf $pf kind $kind \
                        value $value width $width name ${level}_${load}_${kind}_$value]
                }
            }
        }
    }
    return $found
}

proc pw::ns {value} {
    return [format %.6gn $value]
}

# The deck: one transient with every instance, each wired by the
# description's ports, then the crossings and end voltage of each
# output as a record "PWQ NAME MID AGAIN END".  The sources are the
# characteriser's PWL edges, ramp long for CK and dramp for D.
proc pw::deck {description facts vdd header netlist} {
    variable t0
    variable td
    variable tt
    variable stop
    variable dramp
    variable options
    variable max_step
    set cell [dict get $description cell]
    set ramp [dict get $facts ramp]
    set lines [list "* $cell at the Liberty's min_pulse_width" \
                   ".include $header" ".include $netlist" ".option $options" \
                   ".param ramp=[ns $ramp] dramp=[ns $dramp]" \
                   "Vvdd vdd 0 {vdd}" \
                   [kadet::char::pwl d1 d1 0 [list [ns $td] 1] dramp] \
                   [kadet::char::pwl d0 d0 1 [list [ns $td] 0] dramp]]
    set widths {}
    foreach trial [trials $facts] {
        dict set widths [dict get $trial level]_[dict get $trial kind] [dict get $trial width]
    }
    dict for {key width} $widths {
        set start [expr {[string match high_* $key] ? 1 : 0}]
        lappend lines [kadet::char::pwl ck_$key ck_$key $start \
            [list [ns $t0] [expr {1 - $start}] [ns $tt] $start [ns [expr {$tt + $width}]] [expr {1 - $start}]] ramp]
    }
    set clock [dict get $description clock]
    set data [dict get $description data]
    set output [lindex [dict get $description outputs] 0]
    foreach trial [trials $facts] {
        dict with trial {}
        lappend lines [kadet::char::instance $name $description \
                           [list $clock ck_${level}_$kind $data d$value $output q_$name]] \
            "C$name q_$name 0 [format %.6g $pf]p"
    }
    set from [ns [expr {$tt - $ramp / 2}]]
    set half [format %.6g [expr {$vdd / 2}]]
    lappend lines ".control" "set noaskquit" "tran 1p [ns $stop] 0 $max_step"
    foreach trial [trials $facts] {
        dict with trial {}
        set sense [expr {$value ? "rise" : "fall"}]
        lappend lines "let mid = -1" "let again = -1" "let end = -1" \
            "meas tran mid when v(q_$name)=$half $sense=1 from=$from" \
            "meas tran again when v(q_$name)=$half cross=2 from=$from" \
            "meas tran end find v(q_$name) at=[ns $stop]" \
            "echo \"PWQ $name \$&mid \$&again \$&end\""
    }
    lappend lines "echo \"PWQ done\"" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Records of the deck's output as a dict name -> {mid again end}; every
# instance once, all numbers, and the closing record.
proc pw::records {text facts} {
    set found {}
    set done 0
    foreach line [split $text \n] {
        if {![string match "PWQ *" $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {$words eq "PWQ done"} {
            set done 1
            continue
        }
        if {[llength $words] != 5} {
            error "record '$line' is not 'PWQ NAME MID AGAIN END'"
        }
        lassign $words - name mid again end
        foreach value [list $mid $again $end] {
            if {![regexp {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$} $value] || ![string is double -strict $value]} {
                error "record of $name holds '$value', not a number"
            }
        }
        if {[dict exists $found $name]} {
            error "two records of $name"
        }
        dict set found $name [list $mid $again $end]
    }
    foreach trial [trials $facts] {
        if {![dict exists $found [dict get $trial name]]} {
            error "no record of [dict get $trial name]"
        }
    }
    if {[dict size $found] != [llength [trials $facts]]} {
        error "[dict size $found] records, [llength [trials $facts]] instances"
    }
    if {!$done} {
        error "the deck did not reach its end"
    }
    return $found
}

# Verdict of one output by the characteriser's trial rule: {late ok},
# late the clock-to-Q in ns after the opening edge (-1 for no
# crossing); ref the reference's late, or "" for the reference itself,
# which is held to its own clock-to-Q and so to no push-out bound.
proc pw::verdict {record value vdd ref} {
    variable tt
    lassign $record mid again end
    set late [expr {$mid > 0 ? $mid * 1e9 - $tt : -1}]
    set bound [expr {$ref eq "" ? $late : $ref}]
    return [list $late [kadet::char::trial_passes $late $bound $again $end $vdd $value]]
}

# Figures and the lines of trials.txt from the records.
proc pw::judge {records facts vdd} {
    set lines [list "# level load kind value width_ns late_ns ok"]
    set ref {}
    set failed {high 0 low 0}
    set written 1
    foreach kind {ref trial} {
        foreach trial [trials $facts] {
            if {[dict get $trial kind] ne $kind} continue
            dict with trial {}
            set key ${level}_${load}_$value
            lassign [verdict [dict get $records $name] $value $vdd \
                         [expr {$kind eq "ref" ? "" : [dict get $ref $key]}]] late ok
            if {$kind eq "ref"} {
                dict set ref $key [expr {$ok ? $late : -1}]
            } elseif {!$ok} {
                dict incr failed $level
            }
            if {!$ok} {
                set written 0
            }
            lappend lines [format "%-4s %-3s %-5s %d %.4f %.4f %d" $level $load $kind $value $width $late $ok]
        }
    }
    set figures [list written $written]
    foreach level {high low} {
        lappend figures mpw_${level}_ps [expr {[dict get $facts $level] * 1e3}] \
            tried_${level}_ps [expr {[tried [dict get $facts $level]] * 1e3}] \
            failed_$level [dict get $failed $level]
    }
    lappend figures max_capacitance_ff [expr {[dict get $facts max_capacitance] * 1e3}]
    return [list $figures $lines]
}

#-----------------------------------------------------------------------
# run
#-----------------------------------------------------------------------

proc pw::main {argv} {
    global env
    if {[llength $argv] != 1} {
        fail "usage: tclsh benches/pulse_width.tcl CELL"
    }
    set cell [lindex $argv 0]
    foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set"
        }
    }
    if {[catch {kadet::ngspice::corner $env(SIGNOFF_CORNER)} corner]} {
        fail $corner
    }
    foreach key {vdd temp} {
        set given $env(SIGNOFF_[string toupper $key])
        if {![string is double -strict $given] || $given != [dict get $corner $key]} {
            fail "corner $env(SIGNOFF_CORNER): SIGNOFF_[string toupper $key] is '$given', the runner's $key is [dict get $corner $key]"
        }
    }
    set vdd [dict get $corner vdd]
    if {[catch {kadet::char::description $cell} description]} {
        fail $description
    }
    if {[dict get $description kind] ne "detff"} {
        fail "$cell is no DETFF"
    }
    set liberty [kadet::path lib [dict get $corner library].lib]
    if {[catch {
        set facts [liberty_facts [kadet::read_text $liberty Liberty] $cell \
                       [dict get $description clock] [lindex [dict get $description outputs] 0]]
    } message]} {
        fail "[kadet::relative $liberty]: $message"
    }
    set folder $env(SIGNOFF_DIR)
    if {[catch {
        kadet::write_text [file join $folder pulse_width.sp] \
            [deck $description $facts $vdd $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
        kadet::ngspice::spiceinit $folder
        set text [kadet::ngspice::run $folder pulse_width.sp]
        set records [records $text $facts]
    } message]} {
        fail $message
    }
    lassign [judge $records $facts $vdd] figures lines
    kadet::write_text [file join $folder trials.txt] [join $lines \n]\n
    foreach {name value} $figures {
        puts [format "%-20s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    pw::main $argv
}
