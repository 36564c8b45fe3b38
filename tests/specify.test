#-----------------------------------------------------------------------
# specify.test   KADET Verilog models from the typical results
#-----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set cases [file join $root tests cases specify]
set char_cells {inv_x2 buf_x4 tiehilo detff_jk_x1 detff_pe_x1}

# Scratch project with the descriptions, the committed LEFs and the
# typical results of the cases.
proc char_scratch {} {
    global root cases
    set folder [scratch]
    file copy [file join $root cells] [file join $folder cells]
    file copy [file join $root lef] [file join $folder lef]
    file mkdir [file join $folder build char]
    file copy [file join $cases typ] [file join $folder build char typ]
    return $folder
}

# Script that hands the stored results of a corner to views_after.
proc after_corner {corner} {
    return "
        set results {}
        foreach cell \[kadet::char::cells\] {
            dict set results \$cell \[kadet::char::load $corner \$cell\]
        }
        kadet::char::views_after $corner \$results
    "
}

# Runs a script in the scratch project; returns {status stdout stderr},
# each trimmed.
proc run_in {folder body} {
    lmap part [in_scratch $folder $body] {string trim $part}
}

# Stored results of a cell in a scratch project, read and written as
# the characteriser stores them.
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

# Lines of a generated model that hold a specparam or a path.
proc timing_lines {file} {
    lmap line [split [read_file $file] \n] {
        if {![regexp {specparam|=>} $line]} continue
        string trim $line
    }
}

#-----------------------------------------------------------------------
# picks
#-----------------------------------------------------------------------

test specify-1.1 {the nearest load below 10 fF is picked in either order} -body {
    run_in [scratch] {
        puts [kadet::char::nearest {0.002 0.0468} 0.010]
        puts [kadet::char::nearest {0.0468 0.002} 0.010]
    }
} -result {0 {0
1} {}}

test specify-1.2 {the nearest load above 10 fF is picked in either order} -body {
    run_in [scratch] {
        puts [kadet::char::nearest {0.001 0.012 0.6} 0.010]
        puts [kadet::char::nearest {0.6 0.012 0.001} 0.010]
        puts [kadet::char::nearest {0.012 0.001} 0.010]
    }
} -result {0 {1
1
0} {}}

test specify-1.3 {a load just past the midpoint loses, and of two equal the first wins} -body {
    run_in [scratch] {
        puts [kadet::char::nearest {0.004 0.0161} 0.010]
        puts [kadet::char::nearest {0.0039 0.016} 0.010]
        puts [kadet::char::nearest {0.005 0.015} 0.010]
    }
} -result {0 {0
1
0} {}}

test specify-1.4 {the greatest entry is found in the first or the second table} -body {
    run_in [scratch] {
        puts [kadet::char::greatest {{{0.01 0.05} {0.02 0.03}} {{0.04 0.00}}}]
        puts [kadet::char::greatest {{{0.04 0.00}} {{0.01 0.05} {0.02 0.03}}}]
        puts [kadet::char::greatest {{{-0.04 -0.03}} {{-0.02 -0.05}}}]
    }
} -result {0 {0.05
0.05
-0.02} {}}

# In the case's detff_jk_x1 the greatest setup after a rising CK edge
# lies in its rise table, after a falling edge in its fall table, and
# so do the holds; swapping each group's tables must give the same
# limits.
test specify-1.5 {setup and hold take the greatest of both tables, in either order} -setup {
    set folder [char_scratch]
    set found [stored $folder typ detff_jk_x1]
    dict set found constraints [lmap entry [dict get $found constraints] {
        set rise [dict get $entry rise_constraint]
        dict set entry rise_constraint [dict get $entry fall_constraint]
        dict set entry fall_constraint $rise
    }]
    restore $folder typ detff_jk_x1 $found
} -body {
    lassign [run_in $folder [after_corner typ]] status
    list $status [expr {[timing_lines $folder/build/verilog/detff_jk_x1.v]
                        eq [timing_lines $cases/expected/detff_jk_x1.v]}] \
        [lsearch -inline -all [timing_lines $folder/build/verilog/detff_jk_x1.v] "specparam setup*"]
} -result {0 1 {{specparam setup_rise    = 0.091;} {specparam setup_fall    = 0.068;}}}

test specify-1.6 {a hold that is negative everywhere is written as it is} -body {
    lsearch -inline [timing_lines $cases/expected/detff_jk_x1.v] "specparam hold_rise*"
} -result {specparam hold_rise     = -0.021;}

#-----------------------------------------------------------------------
# models
#-----------------------------------------------------------------------

test specify-2.1 {the typical results give the five expected models} -setup {
    set folder [char_scratch]
} -body {
    lassign [run_in $folder [after_corner typ]] status stdout stderr
    set differ {}
    foreach cell $char_cells {
        if {[read_file $folder/build/verilog/$cell.v] ne [read_file $cases/expected/$cell.v]} {
            lappend differ $cell
        }
    }
    list $status $stdout $stderr $differ
} -result {0 {char: wrote 5 Verilog models in build/verilog
char: datasheets wait for the slow results} {} {}}

test specify-2.2 {the path delays follow the load nearest 10 fF} -setup {
    set folder [char_scratch]
    set found [stored $folder typ inv_x2]
    dict set found loads {0.008 0.05 0.6}
    restore $folder typ inv_x2 $found
} -body {
    lassign [run_in $folder [after_corner typ]] status
    list $status [timing_lines $folder/build/verilog/inv_x2.v] \
        [regexp {load nearest 10 fF \(0.008 pF\)} [read_file $folder/build/verilog/inv_x2.v]]
} -result {0 {{(A -=> Y) = (0.017, 0.015);}} 1}

test specify-2.3 {the slow corner writes no model} -setup {
    set folder [char_scratch]
    file rename $folder/build/char/typ $folder/build/char/slow
    foreach cell $char_cells {
        restore $folder slow $cell [dict replace [stored $folder slow $cell] corner slow]
    }
} -body {
    lassign [run_in $folder [after_corner slow]] status stdout
    list $status $stdout [file exists $folder/build/verilog]
} -result {0 {char: datasheets wait for the typ results} 0}

test specify-2.4 {delays are written in ns with three decimals and no negative zero} -body {
    run_in [scratch] {
        puts [lmap value {0.0126 -0.0214 -0.0004 0.2} {kadet::verilog::ns $value}]
    }
} -result {0 {0.013 -0.021 0.000 0.200} {}}

test specify-2.5 {Liberty functions become Verilog expressions} -body {
    run_in [scratch] {
        puts [kadet::verilog::expression cell Y "!A" {A}]
        puts [kadet::verilog::expression cell Y "(A & B) | !(C ^ D)" {A B C D}]
        puts [kadet::verilog::expression cell HI "1" {}]
        puts [kadet::verilog::expression cell LO "0" {}]
    }
} -result {0 {~A
(A & B) | ~(C ^ D)
1'b1
1'b0} {}}

test specify-2.6 {a function with a mark that has no Verilog form fails} -body {
    run_in [scratch] {kadet::verilog::expression inv_x2 Y "A'" {A}}
} -result {1 {} {kadet: inv_x2: the function of Y, "A'", holds ''', which has no Verilog form here}}

test specify-2.7 {a function that names no input fails} -body {
    run_in [scratch] {kadet::verilog::expression inv_x2 Y "!B" {A}}
} -result {1 {} {kadet: inv_x2: the function of Y names 'B', which is no input}}

#-----------------------------------------------------------------------
# missing and garbled results
#-----------------------------------------------------------------------

test specify-3.1 {a missing results file stops char before any model is written} -setup {
    set folder [char_scratch]
    file delete $folder/build/char/typ/buf_x4/results
} -body {
    list {*}[run_in $folder [after_corner typ]] [file exists $folder/build/verilog]
} -result {1 {} {kadet: no stored results of buf_x4 at typ: build/char/typ/buf_x4/results is missing; run 'tclsh kadet.tcl char --corner typ'} 0}

test specify-3.2 {a results file with a line that is no list fails} -setup {
    set folder [char_scratch]
    write_file $folder/build/char/typ/tiehilo/results "cell tiehilo\nkind tie\nleakage \{\{when\n"
} -body {
    list {*}[run_in $folder [after_corner typ]] [file exists $folder/build/verilog]
} -result {1 {} {kadet: build/char/typ/tiehilo/results: unreadable stored results} 0}

# The body runs views_after on results in memory, so that one garbled
# table reaches the model writer; the earlier models stay as they were.
proc garbled {folder cell key value} {
    write_file $folder/build/verilog/inv_x2.v "earlier model"
    set found [stored $folder typ $cell]
    dict set found {*}$key $value
    restore $folder typ $cell $found
    lassign [run_in $folder [after_corner typ]] status stdout stderr
    list $status $stderr [read_file $folder/build/verilog/inv_x2.v] \
        [file exists $folder/build/verilog/buf_x4.v]
}

test specify-3.3 {a table entry that is no number fails and writes nothing} -setup {
    set folder [char_scratch]
    set arc [lindex [dict get [stored $folder typ buf_x4] arcs] 0]
    dict set arc cell_rise {{0.0617 x 0.5123} {0.0902 0.1104 0.5432} {0.2311 0.2533 0.7765}}
} -body {
    garbled $folder buf_x4 arcs [list $arc]
} -result {1 {kadet: build/char/typ/buf_x4/results: cell_rise of the arc from A to X holds 'x', which is no number} {earlier model} 0}

test specify-3.4 {a table entry that is NaN fails} -setup {
    set folder [char_scratch]
    set arc [lindex [dict get [stored $folder typ buf_x4] arcs] 0]
    dict set arc cell_fall {{NaN 0.0687 0.4410} {0.0811 0.0993 0.4702} {0.2460 0.2652 0.6623}}
} -body {
    lindex [garbled $folder buf_x4 arcs [list $arc]] 1
} -result {kadet: build/char/typ/buf_x4/results: cell_fall of the arc from A to X holds 'NaN', which is no number}

test specify-3.5 {a table with a row short fails} -setup {
    set folder [char_scratch]
    set arc [lindex [dict get [stored $folder typ buf_x4] arcs] 0]
    dict set arc cell_rise {{0.0617 0.0811 0.5123} {0.0902 0.1104} {0.2311 0.2533 0.7765}}
} -body {
    lindex [garbled $folder buf_x4 arcs [list $arc]] 1
} -result {kadet: build/char/typ/buf_x4/results: cell_rise of the arc from A to X has a row that is not 3 numbers}

test specify-3.6 {results without arcs fail} -setup {
    set folder [char_scratch]
    set found [stored $folder typ buf_x4]
    restore $folder typ buf_x4 [dict remove $found arcs]
} -body {
    lrange [run_in $folder [after_corner typ]] 0 2
} -result {1 {} {kadet: build/char/typ/buf_x4/results: no arcs in the stored results}}

test specify-3.7 {a DETFF without its setup after a falling edge fails} -setup {
    set folder [char_scratch]
    set found [stored $folder typ detff_pe_x1]
    dict set found constraints [lmap entry [dict get $found constraints] {
        if {[dict get $entry type] eq "setup_falling"} continue
        set entry
    }]
    restore $folder typ detff_pe_x1 $found
} -body {
    lrange [run_in $folder [after_corner typ]] 0 2
} -result {1 {} {kadet: build/char/typ/detff_pe_x1/results: no setup_falling constraint of D to CK}}

test specify-3.8 {a constraint table of the wrong size fails} -setup {
    set folder [char_scratch]
    set found [stored $folder typ detff_jk_x1]
    set entry [lindex [dict get $found constraints] 2]
    dict set entry fall_constraint {{-0.0301 -0.0287} {-0.0310 -0.0291}}
    dict set found constraints [lreplace [dict get $found constraints] 2 2 $entry]
    restore $folder typ detff_jk_x1 $found
} -body {
    lrange [run_in $folder [after_corner typ]] 0 2
} -result {1 {} {kadet: build/char/typ/detff_jk_x1/results: fall_constraint of hold_rising of D is no table of 3 rows}}

test specify-3.9 {results filed under another cell fail} -setup {
    set folder [char_scratch]
    restore $folder typ inv_x2 [dict replace [stored $folder typ inv_x2] cell buf_x4]
} -body {
    lrange [run_in $folder [after_corner typ]] 0 2
} -result {1 {} {kadet: build/char/typ/inv_x2/results: the stored results are not those of inv_x2 at typ}}

test specify-3.10 {an arc of an unknown timing sense fails} -setup {
    set folder [char_scratch]
    set arc [lindex [dict get [stored $folder typ inv_x2] arcs] 0]
    dict set arc sense negative
} -body {
    lindex [garbled $folder inv_x2 arcs [list $arc]] 1
} -result {kadet: build/char/typ/inv_x2/results: the arc from A to Y has no known timing sense}

#-----------------------------------------------------------------------
# install of the characteriser's views
#-----------------------------------------------------------------------

# Project copy with complete views of every cell in build/, made from
# the committed layouts, and every file that char writes.
proc installable {} {
    global char_cells
    set folder [project_copy]
    foreach cell {inv_x2 buf_x4 tiehilo fill_1 fill_2 antenna_3 detff_pe_x1 detff_jk_x1} {
        file mkdir $folder/build/views
        file copy $folder/mag/$cell.mag $folder/build/views/$cell.mag
        write_file $folder/build/gds/$cell.gds "new gds of $cell"
        write_file $folder/build/lef/$cell.lef "new lef of $cell"
        write_file $folder/build/cdl/$cell.cdl "new cdl of $cell"
        write_file $folder/build/extracted/$cell.spice "new netlist of $cell"
    }
    foreach name {kadet_typ_1p20V_25C kadet_slow_1p08V_125C} {
        write_file $folder/build/lib/$name.lib "new $name"
    }
    foreach cell $char_cells {
        write_file $folder/build/verilog/$cell.v "new model of $cell"
        write_file $folder/build/doc/$cell.md "new datasheet of $cell"
    }
    return $folder
}

# Contents of the installed files that the tests look at, or 'none'.
proc installed {folder} {
    lmap file {lef/inv_x2.lef lib/kadet_slow_1p08V_125C.lib verilog/detff_jk_x1.v doc/datasheets/tiehilo.md} {
        expr {[file exists $folder/$file] ? [read_file $folder/$file] : "none"}
    }
}

test specify-4.1 {install copies the Liberty, the models and the datasheets with the cell views} -setup {
    set folder [installable]
} -body {
    list {*}[kadet_in $folder install] [installed $folder]
} -result {0 0 {} {{new lef of inv_x2} {new kadet_slow_1p08V_125C} {new model of detff_jk_x1} {new datasheet of tiehilo}}}

test specify-4.2 {one missing datasheet stops install before anything is copied} -setup {
    set folder [installable]
    write_file $folder/lef/inv_x2.lef "committed lef"
    write_file $folder/verilog/detff_jk_x1.v "committed model"
    file delete $folder/build/doc/detff_pe_x1.md
} -body {
    list {*}[kadet_in $folder install] [installed $folder]
} -result {1 1 {kadet: no complete characterisation in build/ (build/doc/detff_pe_x1.md is missing); run 'char --corner typ' and 'char --corner slow' first} {{committed lef} none {committed model} none}}

test specify-4.3 {a missing slow Liberty stops install and names its run} -setup {
    set folder [installable]
    write_file $folder/lef/inv_x2.lef "committed lef"
    write_file $folder/verilog/detff_jk_x1.v "committed model"
    file delete $folder/build/lib/kadet_slow_1p08V_125C.lib
} -body {
    list {*}[kadet_in $folder install] [installed $folder]
} -result {1 1 {kadet: no complete characterisation in build/ (build/lib/kadet_slow_1p08V_125C.lib is missing); run 'char --corner slow' first} {{committed lef} none {committed model} none}}

remove_scratch
cleanupTests
