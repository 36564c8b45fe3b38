#-----------------------------------------------------------------------
# char.test   characteriser, results and Liberty, without ngspice
#-----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set cases [file join $root tests cases char]
set hold  [file join $root tests cases hold]
set where build/char/typ/detff_jk_x1/ngspice.out

# Runs body in a scratch folder and returns {status stdout stderr},
# trimmed.
proc probe {folder body} {
    lassign [in_scratch $folder $body] status stdout stderr
    return [list $status [string trim $stdout] [string trim $stderr]]
}

# Scratch folder that holds the project's descriptions and LEFs.
proc described {} {
    global root
    set folder [scratch]
    file copy [file join $root cells] [file join $folder cells]
    file copy [file join $root lef] [file join $folder lef]
    return $folder
}

# Text of a fixture without its leading comment lines.
proc fixture {name} {
    global cases
    set lines [split [read_file [file join $cases $name]] \n]
    while {[string match #* [lindex $lines 0]]} {
        set lines [lrange $lines 1 end]
    }
    return [join $lines \n]
}

#-----------------------------------------------------------------------
# descriptions
#-----------------------------------------------------------------------

set detff_text {
kind            detff
ports           {D CK Q VDD VSS}
inputs          {D CK}
outputs         {Q}
clock           CK
data            D
storage         {a Q b !Q}
max_capacitance 0.265
max_transition  0.66
setup_bracket   {-0.8 1.2}
hold_bracket    {-0.4 2.4}
}

set inverter_text {
kind        combinational
ports       {A Y VDD VSS}
inputs      {A}
outputs     {Y}
function    {Y "!A"}
arcs        {{A Y negative_unate}}
drive       2
}

# Reads cells/probe.tcl, written from text with the changes applied as
# {from to} string pairs.
proc describe {text {changes {}}} {
    set folder [scratch]
    write_file $folder/cells/probe.tcl "# probe description\n[string map $changes $text]"
    probe $folder {puts [dict get [kadet::char::description probe] kind]}
}

test char-1.1 {every committed description reads} -setup {
    set folder [described]
} -body {
    probe $folder {
        foreach cell $kadet::char::cells {
            puts "$cell [dict get [kadet::char::description $cell] kind]"
        }
    }
} -result {0 {inv_x2 combinational
buf_x4 combinational
tiehilo tie
detff_jk_x1 detff
detff_pe_x1 detff} {}}

test char-1.2 {the sample descriptions read} -body {
    list [describe $detff_text] [describe $inverter_text]
} -result {{0 detff {}} {0 combinational {}}}

test char-1.3 {a DETFF without max_transition fails} -body {
    describe $detff_text {"max_transition  0.66" ""}
} -result {1 {} {kadet: cells/probe.tcl: max_transition is missing}}

test char-1.4 {a combinational cell without drive fails} -body {
    describe $inverter_text {"drive       2" ""}
} -result {1 {} {kadet: cells/probe.tcl: drive is missing}}

test char-1.5 {an unknown kind fails} -body {
    describe $detff_text {"kind            detff" "kind sequential"}
} -result {1 {} {kadet: cells/probe.tcl: kind is one of combinational, tie, detff}}

test char-1.6 {a description without a kind fails} -body {
    describe $detff_text {"kind            detff" ""}
} -match glob -result {1 {} {kadet: cells/probe.tcl: kind is one of *}}

test char-1.7 {a key without a value fails} -body {
    describe $detff_text {"data            D" "data"}
} -result {1 {} {kadet: cells/probe.tcl: not a list of keys and values}}

test char-1.8 {an unbalanced brace fails} -body {
    describe $detff_text [list "{-0.4 2.4}" "\{-0.4 2.4"]
} -result {1 {} {kadet: cells/probe.tcl: not a list of keys and values}}

test char-1.9 {a max_capacitance of zero fails} -body {
    describe $detff_text {"max_capacitance 0.265" "max_capacitance 0"}
} -result {1 {} {kadet: cells/probe.tcl: max_capacitance is no positive number}}

test char-1.10 {a negative max_capacitance fails} -body {
    describe $detff_text {"max_capacitance 0.265" "max_capacitance -0.265"}
} -result {1 {} {kadet: cells/probe.tcl: max_capacitance is no positive number}}

test char-1.11 {a max_capacitance with a unit fails} -body {
    describe $detff_text {"max_capacitance 0.265" "max_capacitance 265f"}
} -result {1 {} {kadet: cells/probe.tcl: max_capacitance is no positive number}}

test char-1.12 {a small positive max_capacitance passes} -body {
    describe $detff_text {"max_capacitance 0.265" "max_capacitance 0.02"}
} -result {0 detff {}}

test char-1.13 {a max_transition of zero fails} -body {
    describe $detff_text {"max_transition  0.66" "max_transition 0"}
} -result {1 {} {kadet: cells/probe.tcl: max_transition is no positive number}}

test char-1.14 {a setup bracket with low equal to high fails} -body {
    describe $detff_text {"{-0.8 1.2}" "{1.2 1.2}"}
} -result {1 {} {kadet: cells/probe.tcl: setup_bracket is {low high}, ns}}

test char-1.15 {a setup bracket with low above high fails} -body {
    describe $detff_text {"{-0.8 1.2}" "{1.2 -0.8}"}
} -result {1 {} {kadet: cells/probe.tcl: setup_bracket is {low high}, ns}}

test char-1.16 {a hold bracket with low above high fails} -body {
    describe $detff_text {"{-0.4 2.4}" "{2.4 -0.4}"}
} -result {1 {} {kadet: cells/probe.tcl: hold_bracket is {low high}, ns}}

test char-1.17 {a hold bracket 1 fs wide passes} -body {
    describe $detff_text {"{-0.4 2.4}" "{0.3 0.300001}"}
} -result {0 detff {}}

test char-1.18 {a bracket of one value fails} -body {
    describe $detff_text {"{-0.4 2.4}" "{-0.4}"}
} -result {1 {} {kadet: cells/probe.tcl: hold_bracket is {low high}, ns}}

test char-1.19 {a bracket of three values fails} -body {
    describe $detff_text {"{-0.8 1.2}" "{-0.8 1.2 2.0}"}
} -result {1 {} {kadet: cells/probe.tcl: setup_bracket is {low high}, ns}}

test char-1.20 {a missing description fails} -setup {
    set folder [scratch]
} -body {
    probe $folder {kadet::char::description probe}
} -result {1 {} {kadet: description of probe is missing: cells/probe.tcl}}

test char-1.21 {a DETFF without storage fails} -body {
    describe $detff_text {"storage         {a Q b !Q}" ""}
} -result {1 {} {kadet: cells/probe.tcl: storage is missing}}

# The leakage decks take any sense other than Q as !Q, and an operating
# point started in the wrong state goes unnoticed.
test char-1.22 {a storage node without Q or !Q fails} -body {
    list [describe $detff_text {"{a Q b !Q}" "{a Q b}"}] \
        [describe $detff_text {"{a Q b !Q}" "{a Q b q}"}]
} -match glob -result {{1 {} {kadet: cells/probe.tcl: *storage*}} {1 {} {kadet: cells/probe.tcl: *storage*}}}

#-----------------------------------------------------------------------
# grids
#-----------------------------------------------------------------------

# Grids of a committed cell: slews, then loads, one line each.
proc grids_of {cell} {
    probe [described] "
        set grids \[kadet::char::grids \[kadet::char::description $cell\]\]
        puts \[dict get \$grids slews\]
        puts \[dict get \$grids loads\]
        puts \[dict get \$grids constraint\]
    "
}

test char-2.1 {a DETFF's loads end at max_capacitance and its slews at max_transition} -body {
    lassign [grids_of detff_jk_x1] status stdout
    lassign [split $stdout \n] slews loads
    list $status [llength $slews] [lindex $slews 0] [lindex $slews end] \
        [llength $loads] [lindex $loads 0] [lindex $loads end]
} -result {0 7 0.0186 0.66 7 0.001 0.265}

test char-2.2 {the pulsed-latch DETFF's grid follows its own limits} -body {
    lassign [grids_of detff_pe_x1] status stdout
    lassign [split $stdout \n] slews loads
    list $status [lindex $slews end] [lindex $loads end]
} -result {0 0.33 0.105}

test char-2.3 {a DETFF's slews and loads rise at every step} -body {
    lassign [grids_of detff_jk_x1] status stdout
    lassign [split $stdout \n] slews loads constraint
    set rising 1
    foreach values [list $slews $loads $constraint] {
        foreach a [lrange $values 0 end-1] b [lrange $values 1 end] {
            if {$b <= $a} {
                set rising 0
            }
        }
    }
    list $status $rising [llength $constraint]
} -result {0 1 3}

test char-2.4 {the inverter's loads are the kit's x1 loads times 2} -body {
    lassign [grids_of inv_x2] status stdout
    lassign [split $stdout \n] slews loads
    list $status $slews $loads
} -result {0 {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074} {0.002 0.0468 0.078 0.1296 0.216 0.36 0.6}}

test char-2.5 {the buffer's loads are the kit's x1 loads times 4} -body {
    lassign [grids_of buf_x4] status stdout
    lindex [split $stdout \n] 1
} -result {0.004 0.0936 0.156 0.2592 0.432 0.72 1.2}

test char-2.6 {a tie cell has no grid} -body {
    probe [described] {puts [dict size [kadet::char::grids [kadet::char::description tiehilo]]]}
} -result {0 0 {}}

# Liberty needs every index to rise, so limits that would give a grid
# turning back must be refused.
proc probe_grid {changes key} {
    global detff_text
    set folder [scratch]
    write_file $folder/cells/probe.tcl [string map $changes $detff_text]
    probe $folder "puts \[dict get \[kadet::char::grids \[kadet::char::description probe\]\] $key\]"
}

test char-2.7 {a max_capacitance too small for rising loads fails} -body {
    probe_grid {"max_capacitance 0.265" "max_capacitance 0.01"} loads
} -match glob -result {1 {} {kadet: *max_capacitance*}}

test char-2.8 {a max_transition below the kit's least slew fails} -body {
    probe_grid {"max_transition  0.66" "max_transition 0.01"} slews
} -match glob -result {1 {} {kadet: *max_transition*}}

# Loads rise from 0.001 pF once max_capacitance passes 0.01282 pF, and
# slews from the kit's 0.0186 ns once max_transition passes it.  Both
# are judged on the four digits that Liberty is given.
test char-2.9 {a max_capacitance of 0.01283 pF passes and one of 0.01282 pF fails} -body {
    list [lindex [probe_grid {"max_capacitance 0.265" "max_capacitance 0.01283"} loads] 0] \
        [probe_grid {"max_capacitance 0.265" "max_capacitance 0.01282"} loads]
} -match glob -result {0 {1 {} {kadet: probe: the loads of its tables do not rise (*); is max_capacitance too small?}}}

test char-2.10 {a max_transition of 0.0187 ns passes and the kit's least slew fails} -body {
    list [lindex [probe_grid {"max_transition  0.66" "max_transition 0.0187"} slews] 0] \
        [probe_grid {"max_transition  0.66" "max_transition 0.0186"} slews]
} -match glob -result {0 {1 {} {kadet: probe: the slews of its tables do not rise (*); is max_transition too small?}}}

#-----------------------------------------------------------------------
# corners
#-----------------------------------------------------------------------

proc with_limits {} {
    global root
    set folder [scratch]
    file mkdir $folder/signoff
    file copy [file join $root signoff kadet.limits.toml] $folder/signoff
    return $folder
}

test char-3.1 {typ and slow come from the limits file} -body {
    probe [with_limits] {
        puts [dict keys [kadet::char::corners]]
        foreach name {typ slow} {
            set corner [kadet::char::corner $name]
            puts [lmap key {name process vdd temp} {dict get $corner $key}]
        }
    }
} -result {0 {typ slow
typ tt 1.20 25
slow ss 1.08 125} {}}

test char-3.2 {an unknown corner fails} -body {
    probe [with_limits] {kadet::char::corner nokit}
} -result {2 {} {kadet: unknown corner 'nokit' (corners: typ, slow)}}

test char-3.3 {a corner without vdd fails} -setup {
    set folder [with_limits]
    set file $folder/signoff/kadet.limits.toml
    write_file $file [string map {"vdd     = 1.08\n" ""} [read_file $file]]
} -body {
    probe $folder {kadet::char::corners}
} -result {1 {} {kadet: signoff/kadet.limits.toml: a corner has no vdd}}

test char-3.4 {a missing limits file fails} -body {
    probe [scratch] {kadet::char::corner typ}
} -result {1 {} {kadet: limits file is missing: signoff/kadet.limits.toml}}

#-----------------------------------------------------------------------
# extracted netlists
#-----------------------------------------------------------------------

# Scratch folder with an extracted netlist, layout and schematic of
# inv_x2, each stamped with its own modification time, and the copy of
# the layout that views extracted from: the same text, an edited one or
# none.
proc netlist_case {extracted layout schematic {used same}} {
    set folder [scratch]
    foreach {path stamp} [list build/extracted/inv_x2.spice $extracted \
                              mag/inv_x2.mag $layout spice/inv_x2.spice $schematic] {
        if {$stamp eq ""} continue
        write_file $folder/$path "* $path\n"
        file mtime $folder/$path $stamp
    }
    switch -- $used {
        same   { write_file $folder/build/views/inv_x2.mag "* mag/inv_x2.mag\n" }
        edited { write_file $folder/build/views/inv_x2.mag "* mag/inv_x2.mag \n" }
        none   {}
    }
    return $folder
}

set stamp [clock seconds]
set stale "the extracted netlist of inv_x2 is stale: it was not made from mag/inv_x2.mag; run 'tclsh kadet.tcl views inv_x2'"

test char-4.1 {a netlist newer than its sources passes} -body {
    probe [netlist_case $stamp [expr {$stamp - 10}] [expr {$stamp - 10}]] {
        puts [kadet::relative [kadet::char::netlist inv_x2]]
    }
} -result {0 build/extracted/inv_x2.spice {}}

test char-4.2 {a netlist as old as its sources passes} -body {
    lindex [probe [netlist_case $stamp $stamp $stamp] {kadet::char::netlist inv_x2}] 0
} -result 0

test char-4.3 {a missing netlist fails and names views} -body {
    probe [netlist_case "" $stamp $stamp] {kadet::char::netlist inv_x2}
} -result {1 {} {kadet: no extracted netlist for inv_x2: build/extracted/inv_x2.spice is missing; run 'tclsh kadet.tcl views inv_x2'}}

# The edit makes the layout stale, not its time
test char-4.4 {a layout 1 s newer than the netlist fails and names views} -body {
    probe [netlist_case $stamp [expr {$stamp + 1}] $stamp edited] {kadet::char::netlist inv_x2}
} -result [list 1 {} "kadet: $stale"]

test char-4.5 {a schematic 1 s newer than the netlist fails} -body {
    probe [netlist_case $stamp $stamp [expr {$stamp + 1}]] {kadet::char::netlist inv_x2}
} -match glob -result {1 {} {kadet: *stale: spice/inv_x2.spice is newer; run 'tclsh kadet.tcl views inv_x2'}}

test char-4.6 {a layout 1 s newer than the netlist, with the text that views used, passes} -body {
    probe [netlist_case $stamp [expr {$stamp + 1}] $stamp] {
        puts [kadet::relative [kadet::char::netlist inv_x2]]
    }
} -result {0 build/extracted/inv_x2.spice {}}

test char-4.7 {a layout older than the netlist but one character off views' copy fails} -body {
    probe [netlist_case $stamp [expr {$stamp - 10}] $stamp edited] {kadet::char::netlist inv_x2}
} -result [list 1 {} "kadet: $stale"]

test char-4.8 {a netlist without views' copy of the layout fails} -body {
    probe [netlist_case $stamp $stamp $stamp none] {kadet::char::netlist inv_x2}
} -result [list 1 {} "kadet: $stale"]

test char-4.9 {a netlist whose layout is gone fails} -body {
    probe [netlist_case $stamp "" $stamp] {kadet::char::netlist inv_x2}
} -result [list 1 {} "kadet: $stale"]

#-----------------------------------------------------------------------
# records of an ngspice log
#-----------------------------------------------------------------------

set clean_log {Note: Compatibility modes selected: hs a
Circuit: * tiehilo leakage
KADET level HI 1.2
KADET leakage 0 -3.12242E-11
KADET trial setup_rise_rise 0 1.2e-09 2.53e-10 2.8e-11 -1 0.11 1
KADET constraint setup_rise_rise 0 0 -1.83789E-10 -1.84277E-10 1 12 14 2.53464E-10 1
KADET delay 0 0 1e-09 2e-09 1.1e-09 1.09e-09 1.12e-09 2.1e-09 2.09e-09 2.12e-09 -1e-14 -2e-15 3e-15 -3e-15 2e-09 2e-09
KADET end
ngspice-44 done
}

proc read_records {text} {
    set folder [scratch]
    write_file $folder/ngspice.out $text
    probe $folder {
        foreach {kind values} [kadet::char::records [kadet::read_text [kadet::path ngspice.out] log] log] {
            puts "$kind [llength $values]"
        }
    }
}

test char-5.1 {records are read and ngspice's own lines left} -body {
    read_records $clean_log
} -result {0 {level 2
leakage 2
trial 8
constraint 10
delay 16} {}}

test char-5.2 {a trial record one field short fails} -body {
    read_records [string map {" 0.11 1\n" " 1\n"} $clean_log]
} -result {1 {} {kadet: log: garbled trial record at line 5 (7 fields, 8 wanted)}}

test char-5.3 {a constraint record one field long fails} -body {
    read_records [string map {"2.53464E-10 1\n" "2.53464E-10 1 1\n"} $clean_log]
} -result {1 {} {kadet: log: garbled constraint record at line 6 (11 fields, 10 wanted)}}

test char-5.4 {a leakage record without its current fails} -body {
    read_records [string map {"KADET leakage 0 -3.12242E-11" "KADET leakage 0"} $clean_log]
} -result {1 {} {kadet: log: garbled leakage record at line 4 (1 fields, 2 wanted)}}

test char-5.5 {a word in a number's place fails} -body {
    read_records [string map {"KADET level HI 1.2" "KADET level HI high"} $clean_log]
} -result {1 {} {kadet: log: garbled level record at line 3 ('high' is no number)}}

test char-5.6 {a garbled number in a delay record fails} -body {
    read_records [string map {"0 0 1e-09 2e-09" "0 0 1e-09 2e-0-9"} $clean_log]
} -result {1 {} {kadet: log: garbled delay record at line 7 ('2e-0-9' is no number)}}

# Tcl's own test of a double takes nan and inf
test char-5.7 {nan in a number's place fails} -body {
    read_records [string map {"0 0 1e-09 2e-09" "0 0 1e-09 nan"} $clean_log]
} -match glob -result {1 {} {kadet: log: garbled delay record at line 7 (*)}}

test char-5.8 {an unknown record fails} -body {
    read_records [string map {"KADET end" "KADET power 1 2\nKADET end"} $clean_log]
} -result {1 {} {kadet: log: unknown record 'power' at line 8}}

test char-5.9 {a record after the end record fails} -body {
    read_records "$clean_log\nKADET leakage 1 -3e-11\n"
} -result {1 {} {kadet: log: a record after the end record at line 11}}

test char-5.10 {a log without the end record fails} -body {
    read_records [string map {"KADET end\n" ""} $clean_log]
} -result {1 {} {kadet: log: the ngspice output was cut short (no end record)}}

test char-5.11 {an empty log fails} -body {
    read_records ""
} -result {1 {} {kadet: log: the ngspice output was cut short (no end record)}}

test char-5.12 {an end record with a field fails} -body {
    read_records [string map {"KADET end" "KADET end 1"} $clean_log]
} -result {1 {} {kadet: log: garbled end record at line 8}}

test char-5.13 {inf in a number's place fails} -body {
    list [read_records [string map {"0 0 1e-09 2e-09" "0 0 1e-09 inf"} $clean_log]] \
        [read_records [string map {"KADET leakage 0 -3.12242E-11" "KADET leakage 0 -inf"} $clean_log]]
} -result {{1 {} {kadet: log: garbled delay record at line 7 ('inf' is no number)}} {1 {} {kadet: log: garbled leakage record at line 4 ('-inf' is no number)}}}

# A delay record holds 16 fields for a combinational cell and 42 for a
# DETFF, and any other count is garbled.
proc delay_log {count} {
    global clean_log
    set fields [lrepeat [expr {$count - 2}] 1e-09]
    regsub -line {^KADET delay .*$} $clean_log "KADET delay 0 0 $fields" text
    return $text
}

test char-5.14 {a combinational delay record one field short or long fails} -body {
    list [read_records [delay_log 15]] [read_records [delay_log 17]]
} -match glob -result {{1 {} {kadet: log: garbled delay record at line 7 (15 fields, *)}} {1 {} {kadet: log: garbled delay record at line 7 (17 fields, *)}}}

test char-5.15 {a DETFF delay record passes with 42 fields and fails with 41 or 43} -body {
    list [lindex [split [lindex [read_records [delay_log 42]] 1] \n] end] \
        [read_records [delay_log 41]] [read_records [delay_log 43]]
} -result {{delay 42} {1 {} {kadet: log: garbled delay record at line 7 (41 fields, 42 wanted)}} {1 {} {kadet: log: garbled delay record at line 7 (43 fields, 42 wanted)}}}

#-----------------------------------------------------------------------
# DETFF results from records
#-----------------------------------------------------------------------

set detff_log [fixture detff_jk_x1_typ.out]

# Record fields by word, KADET being word 0
set word(rr_mid)    4
set word(rr_low)    5
set word(bracketed) 7
set word(steps)     8
set word(trials)    9
set word(ref)       10
set word(refok)     11
set word(current)   3

# Log with one field of the first record that matches pattern changed.
proc edit_record {text pattern field value} {
    global word
    set lines [split $text \n]
    set at [lsearch -glob $lines $pattern]
    if {$at < 0} {
        error "no record matches '$pattern'"
    }
    set words [regexp -all -inline {\S+} [lindex $lines $at]]
    lset words $word($field) $value
    lset lines $at [join $words]
    return [join $lines \n]
}

# Log with the first record that matches pattern repeated, or dropped.
proc repeat_record {text pattern} {
    set lines [split $text \n]
    set at [lsearch -glob $lines $pattern]
    return [join [linsert $lines $at [lindex $lines $at]] \n]
}

proc drop_record {text pattern} {
    set lines [split $text \n]
    set at [lsearch -glob $lines $pattern]
    return [join [lreplace $lines $at $at] \n]
}

# Log with one constraint search, its trial records and its constraint
# record, repeated or dropped.  Trials name the point by its place in
# the search order, constraints by its D and CK slew indices.
proc search_lines {lines name di ci} {
    set point [lsearch {0 1 2 5 4 3 6 7 8} [expr {3 * $di + $ci}]]
    set trials [lsearch -all -glob $lines "KADET trial $name $point *"]
    set constraint [lsearch -glob $lines "KADET constraint $name $di $ci *"]
    if {![llength $trials] || $constraint < 0} {
        error "no search $name $di,$ci"
    }
    return [list {*}$trials $constraint]
}

proc repeat_search {text name di ci} {
    set lines [split $text \n]
    set search [search_lines $lines $name $di $ci]
    set copy [lmap at $search {lindex $lines $at}]
    return [join [linsert $lines [expr {[lindex $search end] + 1}] {*}$copy] \n]
}

proc drop_search {text name di ci} {
    set lines [split $text \n]
    foreach at [lreverse [search_lines $lines $name $di $ci]] {
        set lines [lreplace $lines $at $at]
    }
    return [join $lines \n]
}

# Results of detff_jk_x1 at typ from a log; grid_change runs on the
# grids first.  Prints the constraint table count and the trial count.
proc detff_results {text {grid_change ""}} {
    global where
    set folder [described]
    write_file $folder/$where $text
    probe $folder "
        set description \[kadet::char::description detff_jk_x1\]
        set grids \[kadet::char::grids \$description\]
        $grid_change
        set corner {name typ process tt vdd 1.20 temp 25}
        set text \[kadet::read_text \[kadet::path $where\] log\]
        set found \[kadet::char::results \$text \$description \$corner \$grids $where\]
        puts \"\[llength \[dict get \$found constraints\]\] \[dict get \$found trials\]\"
    "
}

test char-6.1 {the sample log gives results} -body {
    lassign [detff_results $detff_log] status stdout stderr
    list $status [lindex $stdout 0] [expr {[lindex $stdout 1] > 72}] $stderr
} -result {0 4 1 {}}

test char-6.2 {a first search one step long fails} -body {
    detff_results [edit_record $detff_log "KADET constraint setup_rise_rise 0 0 *" steps 13]
} -result {1 {} {kadet: build/char/typ/detff_jk_x1/ngspice.out: setup_rise_rise: the search at point 0,0 took 13 steps, 12 wanted}}

test char-6.3 {a first search one step short fails} -body {
    detff_results [edit_record $detff_log "KADET constraint hold_fall_fall 0 0 *" steps 11]
} -match glob -result {1 {} {kadet: *hold_fall_fall: the search at point 0,0 took 11 steps, 12 wanted}}

test char-6.4 {a seeded search one step long fails} -body {
    detff_results [edit_record $detff_log "KADET constraint setup_fall_rise 1 1 *" steps 7]
} -match glob -result {1 {} {kadet: *setup_fall_rise: the search at point 1,1 took 7 steps, 6 wanted}}

test char-6.5 {a seeded search one step short fails} -body {
    detff_results [edit_record $detff_log "KADET constraint hold_rise_rise 2 2 *" steps 5]
} -match glob -result {1 {} {kadet: *hold_rise_rise: the search at point 2,2 took 5 steps, 6 wanted}}

test char-6.6 {a search that found no bracket fails} -body {
    detff_results [edit_record $detff_log "KADET constraint hold_rise_fall 0 2 *" bracketed -1]
} -match glob -result {1 {} {kadet: *hold_rise_fall: the search at point 0,2 found no passing and failing trial to start from}}

test char-6.7 {a search still open fails} -body {
    detff_results [edit_record $detff_log "KADET constraint setup_rise_fall 2 0 *" bracketed 0]
} -match glob -result {1 {} {kadet: *setup_rise_fall: the search at point 2,0 found no passing*}}

test char-6.8 {a reference trial that did not store fails} -body {
    detff_results [edit_record $detff_log "KADET constraint setup_fall_fall 1 2 *" refok 0]
} -match glob -result {1 {} {kadet: *setup_fall_fall: the reference trial at point 1,2, with D far from the edge, does not store its value}}

test char-6.9 {a reference trial without a clock-to-Q fails} -body {
    detff_results [edit_record $detff_log "KADET constraint hold_fall_rise 0 0 *" ref -1]
} -match glob -result {1 {} {kadet: *hold_fall_rise: the reference trial at point 0,0*does not store its value}}

test char-6.10 {a point searched twice fails} -body {
    detff_results [repeat_search $detff_log hold_rise_rise 1 1]
} -match glob -result {1 {} {kadet: *hold_rise_rise: point 1,1 was searched twice}}

test char-6.11 {a constraint point that is missing fails} -body {
    detff_results [drop_search $detff_log setup_rise_rise 2 2]
} -match glob -result {1 {} {kadet: *setup_rise_rise: point 2,2 is missing}}

test char-6.12 {a load grid that ends exactly at max_capacitance passes} -body {
    lindex [detff_results $detff_log {
        dict set grids loads [lreplace [dict get $grids loads] end end 0.265]
    }] 0
} -result 0

test char-6.13 {a load grid that ends just past max_capacitance fails} -body {
    detff_results $detff_log {
        dict set grids loads [lreplace [dict get $grids loads] end end 0.2651]
    }
} -result {1 {} {kadet: build/char/typ/detff_jk_x1/ngspice.out: the load grid ends at 0.2651 pF, past max_capacitance 0.265 pF}}

test char-6.14 {a delay without its crossing fails} -body {
    detff_results [edit_record $detff_log "KADET delay 3 4 *" rr_mid -1]
} -match glob -result {1 {} {kadet: *: Q rising after CK rises never crosses 50% at grid point 3,4}}

test char-6.15 {a slew without its 20% crossing fails} -body {
    detff_results [edit_record $detff_log "KADET delay 6 6 *" rr_low -1]
} -match glob -result {1 {} {kadet: *: Q rising after CK rises has no 20% to 80% slew at grid point 6,6}}

test char-6.16 {a leakage of zero fails} -body {
    detff_results [edit_record $detff_log "KADET leakage 101 *" current 0]
} -match glob -result {1 {} {kadet: *: leakage of CK&!D&Q is 0 pW, so the state was not quiet}}

test char-6.17 {a leakage below zero fails} -body {
    detff_results [edit_record $detff_log "KADET leakage 010 *" current 1e-12]
} -match glob -result {1 {} {kadet: *: leakage of !CK&D&!Q is -1.2 pW, so the state was not quiet}}

test char-6.18 {a leakage state that is missing fails} -body {
    detff_results [drop_record $detff_log "KADET leakage 110 *"]
} -match glob -result {1 {} {kadet: *: leakage state CK D Q = 110 is missing}}

test char-6.19 {a grid point measured twice fails} -body {
    detff_results [repeat_record $detff_log "KADET delay 2 5 *"]
} -match glob -result {1 {} {kadet: *: grid point 2,5 was measured twice}}

test char-6.20 {a grid point that is missing fails} -body {
    detff_results [drop_record $detff_log "KADET delay 6 0 *"]
} -match glob -result {1 {} {kadet: *: grid point of slew 6 and load 0 is missing}}

test char-6.21 {a delay record one field short fails} -body {
    set text [drop_record $detff_log "KADET delay 4 4 *"]
    set line [lsearch -inline -glob [split $detff_log \n] "KADET delay 4 4 *"]
    detff_results [string map [list "KADET end" "[lrange $line 0 end-1]\nKADET end"] $text]
} -match glob -result {1 {} {kadet: *garbled delay record*}}

test char-6.22 {a trial whose pass flag disagrees with its figures fails} -body {
    set line [lsearch -inline -glob [split $detff_log \n] "KADET trial *"]
    set flipped [lreplace $line end end [expr {![lindex $line end]}]]
    detff_results [string map [list $line $flipped] $detff_log]
} -match glob -result {1 {} {kadet: *: the trial at * ns of point * in ngspice and not by its figures}}

# The searches count their own trials, so a lost or doubled trial line
# shows in the total.
test char-6.23 {a trial record that is missing or repeated fails} -body {
    set missing [detff_results [drop_record $detff_log "KADET trial hold_fall_rise *"]]
    set repeated [detff_results [repeat_record $detff_log "KADET trial setup_rise_fall *"]]
    list [lindex $missing 0] [lindex $repeated 0] \
        [regexp {: (\d+) trial records, while the searches count (\d+)$} [lindex $missing 2] -> seen counted] \
        [expr {$counted - $seen}] \
        [regexp {: (\d+) trial records, while the searches count (\d+)$} [lindex $repeated 2] -> seen counted] \
        [expr {$seen - $counted}]
} -result {1 1 1 1 1 1}

test char-6.24 {a search that counts one trial more than it logged fails} -body {
    set line [lsearch -inline -glob [split $detff_log \n] "KADET constraint setup_fall_rise 1 0 *"]
    set words [regexp -all -inline {\S+} $line]
    lset words $word(trials) [expr {[lindex $words $word(trials)] + 1}]
    detff_results [string map [list $line [join $words]] $detff_log]
} -match glob -result {1 {} {kadet: *: * trial records, while the searches count *}}

#-----------------------------------------------------------------------
# setup and hold trial verdict
#-----------------------------------------------------------------------

proc verdict {late push again settle} {
    probe [scratch] "puts \[kadet::char::verdict $late $push $again $settle\]"
}

# trial_passes with late, ref, again, end, vdd and the captured value
proc passes {args} {
    lindex [probe [scratch] "puts \[kadet::char::trial_passes $args\]"] 1
}

test char-7.1 {margins of zero pass} -body {
    verdict 2.5e-10 0 -1 0
} -result {0 1 {}}

test char-7.2 {each margin just below zero fails} -body {
    list [verdict 0 0 -1 0] [verdict 2.5e-10 -1e-15 -1 0] [verdict 2.5e-10 0 1e-9 0] \
        [verdict 2.5e-10 0 -1 -1e-6]
} -result {{0 0 {}} {0 0 {}} {0 0 {}} {0 0 {}}}

test char-7.3 {a push-out of exactly 10% passes} -body {
    list [passes 275 250 -1 1.2 1.2 1] [passes 2.75e-10 2.5e-10 -1 1.2 1.2 1]
} -result {1 1}

test char-7.4 {a push-out just past 10% fails} -body {
    list [passes 275.001 250 -1 1.2 1.2 1] [passes 2.75001e-10 2.5e-10 -1 1.2 1.2 1]
} -result {0 0}

test char-7.5 {a clock-to-Q faster than the reference passes} -body {
    passes 200 250 -1 1.2 1.2 1
} -result 1

test char-7.6 {no reference or no crossing fails} -body {
    list [passes 250 -1 -1 1.2 1.2 1] [passes -1 250 -1 1.2 1.2 1]
} -result {0 0}

test char-7.7 {Q ending exactly at 90% of VDD passes for a captured 1} -body {
    list [passes 250 250 -1 1.08 1.2 1] [passes 250 250 -1 0.972 1.08 1]
} -result {1 1}

test char-7.8 {Q ending just below 90% of VDD fails for a captured 1} -body {
    list [passes 250 250 -1 1.0799 1.2 1] [passes 250 250 -1 0.9719 1.08 1]
} -result {0 0}

test char-7.9 {Q ending exactly at 10% of VDD passes for a captured 0} -body {
    list [passes 250 250 -1 0.12 1.2 0] [passes 250 250 -1 0.108 1.08 0]
} -result {1 1}

test char-7.10 {Q ending just above 10% of VDD fails for a captured 0} -body {
    list [passes 250 250 -1 0.1201 1.2 0] [passes 250 250 -1 0.1081 1.08 0]
} -result {0 0}

test char-7.11 {a second crossing fails} -body {
    list [passes 250 250 437.9 1.2 1.2 1] [passes 250 250 -1 1.2 1.2 1]
} -result {0 1}

# Trials of the hold testbench: instance, edge and the figures that
# trial_passes takes, from tests/cases/hold.  A measure that ngspice
# reports as failed is a crossing that did not happen.
proc hold_trials {} {
    global hold
    set figures {}
    set failed {}
    foreach line [split [read_file [file join $hold detff_jk_x1_typ.out]] \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {[regexp {^ \.meas tran (\w+) .* failed!$} $line -> name]} {
            lappend failed $name
        }
    }
    set trials {}
    foreach instance {ref late early} {
        foreach edge {rise fall} {
            set back back_${instance}_${edge}_ps
            if {[dict exists $figures $back]} {
                set again [dict get $figures $back]
            } elseif {$back in $failed} {
                set again -1
            } else {
                error "no $back in the hold case"
            }
            lappend trials [list $instance $edge \
                [dict get $figures tcq_${instance}_${edge}_ps] \
                [dict get $figures tcq_ref_${edge}_ps] $again \
                [dict get $figures q_${instance}_$edge]]
        }
    }
    return $trials
}

test char-7.12 {the hold case gives the verdicts that it expects} -body {
    set body ""
    foreach trial [hold_trials] {
        lassign $trial instance edge late ref again end
        append body "puts \"$instance $edge \[kadet::char::trial_passes $late $ref $again $end 1.2 1\]\"\n"
    }
    lassign [probe [scratch] $body] status stdout
    set expected {}
    foreach line [split [read_file [file join $hold detff_jk_x1_typ.expected]] \n] {
        if {[regexp {^(\w+)\s+(\w+)\s+(pass|fail)$} $line -> instance edge verdict]} {
            lappend expected "$instance $edge [expr {$verdict eq {pass}}]"
        }
    }
    list $status [llength $expected] [expr {[split $stdout \n] eq $expected}]
} -result {0 6 1}

#-----------------------------------------------------------------------
# Liberty
#-----------------------------------------------------------------------

# Scratch folder with stored typ results of the sample cells.
proc stored {} {
    set folder [described]
    foreach cell {inv_x2 tiehilo detff_jk_x1} {
        write_file $folder/build/char/typ/$cell/results [fixture $cell.results]
    }
    return $folder
}

proc library_of {folder {cells {inv_x2 tiehilo detff_jk_x1}}} {
    probe $folder "
        set results {}
        foreach cell [list $cells] {
            dict set results \$cell \[kadet::char::load typ \$cell\]
        }
        puts \[kadet::liberty::library typ [list $cells] \$results\]
    "
}

# Body of the group that opens with head, up to its closing brace.
proc group {text head} {
    set start [string first "$head \{" $text]
    if {$start < 0} {
        error "no group $head"
    }
    set depth 0
    for {set at $start} {$at < [string length $text]} {incr at} {
        switch -- [string index $text $at] {
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {!$depth} {
                    return [string range $text $start $at]
                }
            }
        }
    }
    error "group $head is not closed"
}

set library [lindex [library_of [stored]] 1]

test char-8.1 {the sample results give a library} -body {
    lassign [library_of [stored]] status text stderr
    list $status [string match "/\**library (kadet_typ_1p20V_25C) \{*" $text] \
        [regexp -all {\n  cell \((\w+)\) \{} $text] $stderr
} -result {0 1 3 {}}

test char-8.2 {the DETFF has the statetable of both edges} -body {
    set table [group [group $library "cell (detff_jk_x1)"] "statetable (\"CK D\", \"IQ\")"]
    lmap row {{R L : - : L} {R H : - : H} {F L : - : L} {F H : - : H} {L - : - : N} {H - : - : N}} {
        expr {[string first $row $table] >= 0}
    }
} -result {1 1 1 1 1 1}

test char-8.3 {Q follows IQ and has one timing group of each clock edge} -body {
    set pin [group [group $library "cell (detff_jk_x1)"] "pin (Q)"]
    list [regexp -all {state_function : "IQ";} $pin] \
        [regexp -all {timing_type : rising_edge;} $pin] \
        [regexp -all {timing_type : falling_edge;} $pin] \
        [regexp -all {timing \(\) \{} $pin]
} -result {1 1 1 2}

test char-8.4 {Q's max_capacitance is the description's} -body {
    regexp {max_capacitance\s+(\S+)} [read_file [file join $root cells detff_jk_x1.tcl]] -> limit
    set pin [group [group $library "cell (detff_jk_x1)"] "pin (Q)"]
    regexp {max_capacitance : (\S+);} $pin -> written
    expr {$written == $limit}
} -result 1

test char-8.5 {D has setup and hold on both clock edges} -body {
    set pin [group [group $library "cell (detff_jk_x1)"] "pin (D)"]
    list {*}[lmap type {setup_rising setup_falling hold_rising hold_falling} {
        regexp -all "timing_type : $type;" $pin
    }] [regexp -all {related_pin : "CK";} $pin] [regexp -all {timing \(\) \{} $pin]
} -result {1 1 1 1 4 4}

test char-8.6 {CK is the clock} -body {
    regexp -all {clock : true;} [group [group $library "cell (detff_jk_x1)"] "pin (CK)"]
} -result 1

test char-8.7 {braces balance} -body {
    list [regexp -all {\{} $library] [expr {[regexp -all {\{} $library] == [regexp -all {\}} $library]}]
} -match glob -result {[1-9]* 1}

test char-8.8 {results at another vdd fail} -setup {
    set folder [stored]
    set file $folder/build/char/typ/tiehilo/results
    write_file $file [string map {"vdd 1.20" "vdd 1.08"} [read_file $file]]
} -body {
    library_of $folder
} -result {1 {} {kadet: stored results of tiehilo differ from inv_x2 in vdd}}

test char-8.9 {results at another vdd fail when the first cell is the odd one} -setup {
    set folder [stored]
    set file $folder/build/char/typ/inv_x2/results
    write_file $file [string map {"vdd 1.20" "vdd 1.32"} [read_file $file]]
} -body {
    library_of $folder
} -result {1 {} {kadet: stored results of tiehilo differ from inv_x2 in vdd}}

test char-8.10 {unreadable stored results fail} -setup {
    set folder [stored]
    write_file $folder/build/char/typ/tiehilo/results "cell tiehilo\nleakage \{\n"
} -body {
    library_of $folder
} -result {1 {} {kadet: build/char/typ/tiehilo/results: unreadable stored results}}

# vdd and temp are compared as numbers, so 1.2 V is 1.20 V
test char-8.11 {results at the same vdd and temp written otherwise pass} -setup {
    set folder [stored]
    set file $folder/build/char/typ/tiehilo/results
    write_file $file [string map {"vdd 1.20" "vdd 1.2" "temp 25" "temp 25.0"} [read_file $file]]
} -body {
    lindex [library_of $folder] 0
} -result 0

test char-8.12 {results at another temp fail, whichever cell is the odd one} -setup {
    set odd_last [stored]
    set file $odd_last/build/char/typ/detff_jk_x1/results
    write_file $file [string map {"temp 25" "temp 25.001"} [read_file $file]]
    set odd_first [stored]
    set file $odd_first/build/char/typ/inv_x2/results
    write_file $file [string map {"temp 25" "temp 24.999"} [read_file $file]]
} -body {
    list [library_of $odd_last] [library_of $odd_first]
} -result {{1 {} {kadet: stored results of detff_jk_x1 differ from inv_x2 in temp}} {1 {} {kadet: stored results of tiehilo differ from inv_x2 in temp}}}

test char-8.13 {a vdd that is no number fails} -setup {
    set folder [stored]
    set file $folder/build/char/typ/tiehilo/results
    write_file $file [string map {"vdd 1.20" "vdd 1.20V"} [read_file $file]]
} -body {
    library_of $folder
} -result {1 {} {kadet: stored results of tiehilo differ from inv_x2 in vdd}}

#-----------------------------------------------------------------------
# decks
#-----------------------------------------------------------------------

# Start of each leakage state of a DETFF's deck, written for the typ
# corner: the levels of CK and D and the voltages that Q and the
# storage nodes start from, one state a line.
proc leakage_starts {cell} {
    probe [described] "
        set description \[kadet::char::description $cell\]
        set corner {name typ process tt vdd 1.20 temp 25}
        kadet::char::deck_detff \[kadet::path\] \$description \$corner extracted.spice \[kadet::char::grids \$description\]
        foreach state {000 011 101 110} {
            set text \[kadet::read_text \[kadet::path leakage_\$state.cir\] circuit\]
            regexp -line {^Vck ck 0 (\\S+)\$} \$text -> ck
            regexp -line {^Vd d 0 (\\S+)\$} \$text -> d
            regexp -line {^\\.(?:nodeset|ic) (.*)\$} \$text -> start
            puts \"\$state \$ck \$d \$start\"
        }
    "
}

test char-10.1 {each leakage state starts Q and the storage nodes at their levels} -body {
    leakage_starts detff_jk_x1
} -result {0 {000 0 0 v(q)=0 v(xdut.a)=0 v(xdut.b)=1.2
011 0 {vdd} v(q)=1.2 v(xdut.a)=1.2 v(xdut.b)=0
101 {vdd} 0 v(q)=1.2 v(xdut.a)=1.2 v(xdut.b)=0
110 {vdd} {vdd} v(q)=0 v(xdut.a)=0 v(xdut.b)=1.2} {}}

test char-10.2 {the pulsed-latch DETFF's states follow its own storage nodes} -body {
    lindex [split [lindex [leakage_starts detff_pe_x1] 1] \n] 1
} -result {011 0 {vdd} v(q)=1.2 v(xdut.b)=1.2 v(xdut.c)=0}

#-----------------------------------------------------------------------
# command
#-----------------------------------------------------------------------

# Refusals run in a project copy, which has no extracted netlists, so
# that a check that let one through could start no ngspice session.
set project [project_copy]

test char-9.1 {char without a corner fails} -body {
    kadet_in $project char
} -match glob -result {2 1 {kadet: char needs --corner; usage: tclsh kadet.tcl char --corner typ|slow*}}

test char-9.2 {an unknown corner fails} -body {
    kadet_in $project char --corner nokit-fast
} -result {2 1 {kadet: unknown corner 'nokit-fast' (corners: typ, slow)}}

test char-9.3 {a corner without a value fails} -body {
    kadet_in $project char --corner
} -result {2 1 {kadet: --corner needs a value}}

test char-9.4 {no jobs fails} -body {
    kadet_in $project char --corner typ --jobs 0
} -result {2 1 {kadet: --jobs takes a whole number above 0}}

test char-9.5 {jobs that are no whole number fail} -body {
    list [kadet_in $project char --corner typ --jobs 1.5] [kadet_in $project char --corner typ --jobs -2]
} -result {{2 1 {kadet: --jobs takes a whole number above 0}} {2 1 {kadet: --jobs takes a whole number above 0}}}

test char-9.6 {a corner named twice fails} -body {
    lrange [kadet_in $project char --corner typ,typ --cells inv_x2] 0 1
} -result {2 1}

test char-9.7 {an unknown cell fails} -body {
    kadet_in $project char --corner typ --cells inv_x2,inv_x3
} -match glob -result {2 1 {kadet: unknown cell 'inv_x3' (characterised cells: *)}}

test char-9.8 {an empty cell list fails} -setup {
    set folder [project_copy]
    foreach cell {inv_x2 tiehilo detff_jk_x1} {
        write_file $folder/build/char/typ/$cell/results [fixture $cell.results]
    }
} -body {
    lrange [kadet_in $folder char --corner typ --cells ""] 0 1
} -result {2 1}

test char-9.9 {an unknown word fails} -body {
    kadet_in $project char --corner typ --fast
} -match glob -result {2 1 {kadet: char: unknown word '--fast'; usage: *}}

test char-9.10 {a missing netlist stops the run before ngspice} -body {
    list {*}[kadet_in $project char --corner typ --cells inv_x2] [file exists $project/build/char]
} -result {1 1 {kadet: no extracted netlist for inv_x2: build/extracted/inv_x2.spice is missing; run 'tclsh kadet.tcl views inv_x2'} 0}

test char-9.11 {write-only with a results file missing fails and keeps the library} -setup {
    set folder [project_copy]
    foreach cell {inv_x2 tiehilo detff_jk_x1} {
        write_file $folder/build/char/typ/$cell/results [fixture $cell.results]
    }
    write_file $folder/build/lib/kadet_typ_1p20V_25C.lib "sentinel"
} -body {
    list {*}[kadet_in $folder char --corner typ --write-only] \
        [read_file $folder/build/lib/kadet_typ_1p20V_25C.lib] [glob -tails -directory $folder/build/lib *]
} -result {1 1 {kadet: no stored results of buf_x4 at typ: build/char/typ/buf_x4/results is missing; run 'tclsh kadet.tcl char --corner typ'} sentinel kadet_typ_1p20V_25C.lib}

remove_scratch
cleanupTests
