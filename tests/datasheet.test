#-----------------------------------------------------------------------
# datasheet.test   KADET datasheets from the results of both corners
#-----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set cases [file join $root tests cases datasheet]
set char_cells {inv_x2 buf_x4 tiehilo detff_jk_x1 detff_pe_x1}

# Scratch project with the descriptions, the committed LEFs and the
# stored results of the cases at the named corners.
proc char_scratch {{corners {typ slow}}} {
    global root cases
    set folder [scratch]
    file copy [file join $root cells] [file join $folder cells]
    file copy [file join $root lef] [file join $folder lef]
    file mkdir [file join $folder build char]
    foreach corner $corners {
        file copy [file join $cases $corner] [file join $folder build char $corner]
    }
    return $folder
}

proc after_corner {corner} {
    return "
        set results {}
        foreach cell \[kadet::char::cells\] {
            dict set results \$cell \[kadet::char::load $corner \$cell\]
        }
        kadet::char::views_after $corner \$results
    "
}

proc run_in {folder body} {
    lmap part [in_scratch $folder $body] {string trim $part}
}

# Datasheet of one cell from the stored results of both corners.
proc page {folder cell} {
    run_in $folder "
        puts -nonewline \[kadet::datasheet::page \[kadet::char::description $cell\] \
            \[kadet::char::load typ $cell\] \[kadet::char::load slow $cell\]\]
    "
}

proc stored {folder corner cell} {
    set found {}
    foreach line [split [string trim [read_file $folder/build/char/$corner/$cell/results]] \n] {
        dict set found {*}$line
    }
    return $found
}

proc restore {folder corner cell found} {
    set lines {}
    foreach {key value} $found {
        lappend lines [list $key $value]
    }
    write_file $folder/build/char/$corner/$cell/results [join $lines \n]\n
}

# Table rows of a page, as lists of cells, whose first cell matches the
# pattern.
proc rows {text pattern} {
    lmap line [split $text \n] {
        if {![string match "|*" $line]} continue
        set cells [lmap cell [split [string trim $line "| "] |] {string trim $cell}]
        if {![string match $pattern [lindex $cells 0]]} continue
        set cells
    }
}

#-----------------------------------------------------------------------
# datasheets
#-----------------------------------------------------------------------

test datasheet-1.1 {the results of both corners give the five expected datasheets} -setup {
    set folder [char_scratch]
} -body {
    lassign [run_in $folder [after_corner slow]] status stdout stderr
    set differ {}
    foreach cell $char_cells {
        if {[read_file $folder/build/doc/$cell.md] ne [read_file $cases/expected/$cell.md]} {
            lappend differ $cell
        }
    }
    list $status $stdout $stderr $differ [file exists $folder/build/verilog]
} -result {0 {char: wrote 5 datasheets in build/doc} {} {} 0}

test datasheet-1.2 {the typical corner writes the models and then the datasheets} -setup {
    set folder [char_scratch]
} -body {
    lassign [run_in $folder [after_corner typ]] status stdout
    list $status $stdout [expr {[read_file $folder/build/doc/inv_x2.md] eq [read_file $cases/expected/inv_x2.md]}]
} -result {0 {char: wrote 5 Verilog models in build/verilog
char: wrote 5 datasheets in build/doc} 1}

test datasheet-1.3 {typical results alone give no datasheet} -setup {
    set folder [char_scratch typ]
} -body {
    lassign [run_in $folder [after_corner typ]] status stdout
    list $status $stdout [file exists $folder/build/doc]
} -result {0 {char: wrote 5 Verilog models in build/verilog
char: datasheets wait for the slow results} 0}

test datasheet-1.4 {slow results alone give no datasheet} -setup {
    set folder [char_scratch slow]
} -body {
    list {*}[run_in $folder [after_corner slow]] [file exists $folder/build/doc]
} -result {0 {char: datasheets wait for the typ results} {} 0}

test datasheet-1.5 {one cell's slow results missing make the datasheets wait} -setup {
    set folder [char_scratch]
    file delete $folder/build/char/slow/detff_pe_x1/results
} -body {
    lassign [run_in $folder [after_corner typ]] status stdout
    list $status [lindex [split $stdout \n] end] [file exists $folder/build/doc]
} -result {0 {char: datasheets wait for the slow results} 0}

#-----------------------------------------------------------------------
# picks
#-----------------------------------------------------------------------

test datasheet-2.1 {the greatest leakage state is found in either order} -body {
    run_in [scratch] {
        set first {cell c corner typ leakage {{when A value 105.0} {when !A value 77.6}}}
        set last {cell c corner typ leakage {{when !A value 77.6} {when A value 105.0}}}
        puts [kadet::datasheet::greatest_state $first]
        puts [kadet::datasheet::greatest_state $last]
        puts [kadet::datasheet::greatest_state {cell c corner typ leakage {{when A value 5} {when B value 5}}}]
    }
} -result {0 {A 105.0
A 105.0
A 5} {}}

# The case's greatest setup after a rising edge is the first entry of
# the rise table (91.2 ps) and the greatest of the fall table is 70.1
# ps; swapped tables swap the rows.
test datasheet-2.2 {each table's greatest setup and hold is found in either order} -setup {
    set folder [char_scratch]
    set found [stored $folder typ detff_jk_x1]
    dict set found constraints [lmap entry [dict get $found constraints] {
        set rise [dict get $entry rise_constraint]
        dict set entry rise_constraint [dict get $entry fall_constraint]
        dict set entry fall_constraint $rise
    }]
    restore $folder typ detff_jk_x1 $found
} -body {
    set expected [rows [read_file $cases/expected/detff_jk_x1.md] setup]
    lassign [page $folder detff_jk_x1] status text
    list $status $expected [rows $text setup]
} -result {0 {{setup rising rising 91.2 145.9} {setup rising falling 70.1 112.2} {setup falling rising 51.1 81.8} {setup falling falling 68.3 109.3}} {{setup rising rising 70.1 145.9} {setup rising falling 91.2 112.2} {setup falling rising 68.3 81.8} {setup falling falling 51.1 109.3}}}

test datasheet-2.3 {holds that are negative everywhere keep their sign} -body {
    lrange [rows [read_file $cases/expected/detff_jk_x1.md] hold] 0 1
} -result {{hold rising rising -35.1 -56.2} {hold rising falling -21.2 -33.9}}

test datasheet-2.4 {the timing table follows the load nearest 10 fF} -body {
    list [rows [read_file $cases/expected/inv_x2.md] "A to Y *"] \
        [regexp {a load of 12.0 fF} [read_file $cases/expected/inv_x2.md]]
} -result {{{{A to Y rising} 25.2 26.8 40.3 42.9} {{A to Y falling} 21.2 22.1 33.9 35.4}} 1}

#-----------------------------------------------------------------------
# text
#-----------------------------------------------------------------------

test datasheet-3.1 {the ngspice version of the stored results is named} -setup {
    set folder [char_scratch]
    foreach corner {typ slow} {
        restore $folder $corner tiehilo [dict replace [stored $folder $corner tiehilo] ngspice ngspice-45]
    }
} -body {
    lassign [page $folder tiehilo] status text
    list $status [regexp {which runs ngspice \(ngspice-45\) on} $text]
} -result {0 1}

test datasheet-3.2 {two ngspice versions are named with their corners} -setup {
    set folder [char_scratch]
    restore $folder typ tiehilo [dict replace [stored $folder typ tiehilo] ngspice ngspice-45]
    restore $folder slow tiehilo [dict replace [stored $folder slow tiehilo] ngspice ngspice-46]
} -body {
    lassign [page $folder tiehilo] status text
    list $status [regexp {ngspice \(ngspice-45 at typ,\s+ngspice-46 at slow\)} $text]
} -result {0 1}

test datasheet-3.3 {a limit that differs between the corners is given for each} -setup {
    set folder [char_scratch]
    restore $folder slow detff_jk_x1 [dict replace [stored $folder slow detff_jk_x1] max_transition 0.7]
} -body {
    lassign [page $folder detff_jk_x1] status text
    list $status [rows $text CK]
} -result {0 {{CK input 2.40 2.43 {max_transition 660.0 ps (typ), 700.0 ps (slow)}}}}

test datasheet-3.4 {figures are rounded without a negative zero} -body {
    run_in [scratch] {
        puts [list [kadet::datasheet::fixed -0.004 2] [kadet::datasheet::fixed -0.006 2] \
                  [kadet::datasheet::ps 0.02124] [kadet::datasheet::ff 0.006256]]
    }
} -result {0 {0.00 -0.01 21.2 6.26} {}}

test datasheet-3.5 {a paragraph breaks neither a code span nor a number and its unit} -body {
    run_in [scratch] {
        set kadet::datasheet::width 20
        puts [join [kadet::datasheet::paragraph "run `tclsh kadet.tcl char` at 18.6 ps"] \n]
    }
} -result {0 {run
`tclsh kadet.tcl char`
at 18.6 ps} {}}

# Section 1 of a datasheet as one line.
proc function_text {text} {
    regexp {## 1\. Function\n\n(.*?)\n\n## 2} $text -> body
    return [string map {"\n" " "} $body]
}

test datasheet-3.6 {section 1 states the range of every cell, and the capture misses of a cell that has them} -setup {
    set folder [char_scratch]
} -body {
    set range "The cells are meant to work at every supply from 1.08 to 1.32 V and every temperature from -40 to 125 C, with typical, slow and fast devices, and their figures are given at the typ and slow corners."
    lassign [page $folder detff_pe_x1] - pe
    lassign [page $folder detff_jk_x1] - jk
    lassign [page $folder tiehilo] - tie
    list [string match "*$range" [function_text $jk]] [string match "*$range" [function_text $tie]] \
        [string match "*$range The cell does not write a 0 over a stored 1 *: `typ temp=-40 vdd=1.08`, * and `slow temp=25 vdd=1.2`." [function_text $pe]]
} -result {1 1 1}

test datasheet-3.7 {a single capture miss is named alone} -setup {
    set folder [char_scratch]
    set file $folder/cells/detff_pe_x1.tcl
    set text [read_file $file]
    regsub {capture_misses \{[^\}]*\}} $text {capture_misses {"slow temp=-40 vdd=1.32"}} text
    write_file $file $text
} -body {
    lassign [page $folder detff_pe_x1] status text
    list $status [regexp {supply in V\): `slow temp=-40 vdd=1.32`\.$} [function_text $text]]
} -result {0 1}

#-----------------------------------------------------------------------
# missing and garbled results
#-----------------------------------------------------------------------

test datasheet-4.1 {garbled slow results stop the datasheets} -setup {
    set folder [char_scratch]
    write_file $folder/build/char/slow/buf_x4/results "cell buf_x4\nkind combinational\narcs \{\{pin X\n"
} -body {
    list {*}[run_in $folder [after_corner typ]] [file exists $folder/build/doc]
} -result {1 {char: wrote 5 Verilog models in build/verilog} {kadet: build/char/slow/buf_x4/results: unreadable stored results} 0}

test datasheet-4.2 {a leakage state that is no number fails} -setup {
    set folder [char_scratch]
    restore $folder slow inv_x2 [dict replace [stored $folder slow inv_x2] leakage {{when !A value x} {when A value 268.9}}]
} -body {
    list {*}[run_in $folder [after_corner slow]] [file exists $folder/build/doc]
} -result {1 {} {kadet: build/char/slow/inv_x2/results: a leakage state is no {when W value pW}} 0}

test datasheet-4.3 {results without capacitance fail} -setup {
    set folder [char_scratch]
    restore $folder typ detff_pe_x1 [dict remove [stored $folder typ detff_pe_x1] capacitance]
} -body {
    lrange [run_in $folder [after_corner slow]] 0 2
} -result {1 {} {kadet: build/char/typ/detff_pe_x1/results: no capacitance D rise in the stored results}}

test datasheet-4.4 {corners whose stated points differ fail} -setup {
    set folder [char_scratch]
    restore $folder slow inv_x2 [dict replace [stored $folder slow inv_x2] loads {0.001 0.011 0.6}]
} -body {
    lrange [run_in $folder [after_corner slow]] 0 2
} -result {1 {} {kadet: the typ and slow tables of inv_x2 differ at the stated point}}

test datasheet-4.5 {an energy table of the wrong size fails} -setup {
    set folder [char_scratch]
    set found [stored $folder slow buf_x4]
    set power [lindex [dict get $found power] 0]
    dict set power fall_power {{0.01733 0.01741 0.01790} {0.01850 0.01866 0.01901}}
    restore $folder slow buf_x4 [dict replace $found power [list $power]]
} -body {
    lrange [run_in $folder [after_corner slow]] 0 2
} -result {1 {} {kadet: build/char/slow/buf_x4/results: fall_power of the energy of X is no table of 3 rows}}

test datasheet-4.6 {a missing LEF stops the datasheets} -setup {
    set folder [char_scratch]
    file delete $folder/lef/tiehilo.lef
} -body {
    list {*}[run_in $folder [after_corner slow]] [file exists $folder/build/doc]
} -result {1 {} {kadet: LEF of tiehilo is missing: lef/tiehilo.lef} 0}

test datasheet-4.7 {pulse widths searched at other loads at slow fail} -setup {
    set folder [char_scratch]
    restore $folder slow detff_pe_x1 [dict replace [stored $folder slow detff_pe_x1] pulse_loads {first 0.001 max 0.1}]
} -body {
    lrange [run_in $folder [after_corner slow]] 0 2
} -result {1 {} {kadet: the typ and slow pulse widths of detff_pe_x1 were searched at different loads}}

test datasheet-4.8 {results without a pulse search or its loads fail} -setup {
    set first [char_scratch]
    set found [stored $first typ detff_jk_x1]
    dict unset found pulse_searches low max
    restore $first typ detff_jk_x1 $found
    set second [char_scratch]
    restore $second slow detff_jk_x1 [dict remove [stored $second slow detff_jk_x1] pulse_loads]
} -body {
    list [lrange [run_in $first [after_corner slow]] 0 2] [lrange [run_in $second [after_corner slow]] 0 2]
} -result {{1 {} {kadet: build/char/typ/detff_jk_x1/results: no pulse_searches low max in the stored results}} {1 {} {kadet: build/char/slow/detff_jk_x1/results: no pulse_loads in the stored results}}}

test datasheet-4.9 {pulse loads out of order or not positive fail} -setup {
    set first [char_scratch]
    restore $first typ detff_pe_x1 [dict replace [stored $first typ detff_pe_x1] pulse_loads {max 0.105 first 0.001}]
    set second [char_scratch]
    restore $second typ detff_pe_x1 [dict replace [stored $second typ detff_pe_x1] pulse_loads {first 0 max 0.105}]
} -body {
    list [lrange [run_in $first [after_corner slow]] 0 2] [lrange [run_in $second [after_corner slow]] 0 2]
} -result {{1 {} {kadet: build/char/typ/detff_pe_x1/results: pulse_loads is not {first F max M}}} {1 {} {kadet: build/char/typ/detff_pe_x1/results: a pulse_loads value is no positive number}}}

remove_scratch
cleanupTests
