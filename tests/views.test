#-----------------------------------------------------------------------
# views.test   KADET build steps: commit, Magic runs, layouts, views,
#              lock and install
#-----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set cases [file join $root tests cases views]

# Project copy with a case of tests/cases/views applied: its files
# replace the project's, and the paths in its 'remove' list go.
proc case_copy {name} {
    global cases
    set folder [project_copy]
    set case [file join $cases $name]
    if {![file isdirectory $case]} {
        error "no case $name"
    }
    foreach item [glob -nocomplain -directory $case -type d *] {
        foreach file [exec find $item -type f] {
            set target [file join $folder [string range $file [string length $case/] end]]
            file copy -force $file $target
        }
    }
    if {[file exists [file join $case remove]]} {
        foreach line [split [string trim [read_file [file join $case remove]]] \n] {
            file delete [file join $folder $line]
        }
    }
    return $folder
}

# Marks the views of a cell in a project copy as an earlier build.
proc earlier_build {folder cell} {
    write_file $folder/build/lef/$cell.lef "earlier lef"
    write_file $folder/build/extracted/$cell.spice "earlier netlist"
}

proc earlier_kept {folder cell} {
    list [read_file $folder/build/lef/$cell.lef] [read_file $folder/build/extracted/$cell.spice]
}

#-----------------------------------------------------------------------
# commit moves all or nothing
#-----------------------------------------------------------------------

test views-1.1 {commit moves every file} -setup {
    set folder [scratch]
    write_file $folder/run/a.lef "new a"
    write_file $folder/run/b.lef "new b"
} -body {
    lassign [in_scratch $folder {
        kadet::commit [list [kadet::path run a.lef] [kadet::path out a.lef] \
                            [kadet::path run b.lef] [kadet::path out b.lef]]
    }] status
    list $status [read_file $folder/out/a.lef] [read_file $folder/out/b.lef]
} -result {0 {new a} {new b}}

test views-1.2 {commit with one output missing overwrites nothing} -setup {
    set folder [scratch]
    write_file $folder/run/a.lef "new a"
    write_file $folder/out/a.lef "old a"
} -body {
    lassign [in_scratch $folder {
        kadet::commit [list [kadet::path run a.lef] [kadet::path out a.lef] \
                            [kadet::path run b.lef] [kadet::path out b.lef]]
    }] status stdout stderr
    list $status [read_file $folder/out/a.lef] [string trim $stderr]
} -result {1 {old a} {kadet: expected output is missing: run/b.lef}}

#-----------------------------------------------------------------------
# layouts
#-----------------------------------------------------------------------

test views-2.1 {the save stamp is replaced} -setup {
    set folder [scratch]
    write_file $folder/cell.mag "magic\ntech ihp-sg13g2\ntimestamp 1797715166\n<< end >>\n"
} -body {
    in_scratch $folder {kadet::normalise_mag [kadet::path cell.mag]}
    read_file $folder/cell.mag
} -result "magic\ntech ihp-sg13g2\ntimestamp 0\n<< end >>\n"

test views-2.2 {a layout without a stamp fails} -setup {
    set folder [scratch]
    write_file $folder/cell.mag "magic\ntech ihp-sg13g2\n<< end >>\n"
} -body {
    lassign [in_scratch $folder {kadet::normalise_mag [kadet::path cell.mag]}] status stdout stderr
    list $status [string trim $stderr]
} -result {1 {kadet: no timestamp line in cell.mag}}

test views-2.3 {a layout of another kit fails} -setup {
    set folder [scratch]
    write_file $folder/cell.mag "magic\ntech nokit\ntimestamp 1\n<< end >>\n"
} -body {
    lassign [in_scratch $folder {kadet::normalise_mag [kadet::path cell.mag]}] status stdout stderr
    list $status [string trim $stderr]
} -result {1 {kadet: not an ihp-sg13g2 Magic layout: cell.mag}}

test views-2.4 {a missing layout fails} -setup {
    set folder [scratch]
} -body {
    lassign [in_scratch $folder {kadet::normalise_mag [kadet::path cell.mag]}] status stdout stderr
    list $status [string trim $stderr]
} -result {1 {kadet: layout is missing: cell.mag}}

test views-2.5 {a layout without its closing line fails} -setup {
    set folder [scratch]
    write_file $folder/cell.mag "magic\ntech ihp-sg13g2\ntimestamp 1\n<< metal1 >>\nrect 0 0 10\n"
} -body {
    lassign [in_scratch $folder {kadet::normalise_mag [kadet::path cell.mag]}] status stdout stderr
    list $status [string trim $stderr]
} -result {1 {kadet: layout is cut short, it has no closing '<< end >>' line: cell.mag}}

#-----------------------------------------------------------------------
# Magic runs and the kit folder
#-----------------------------------------------------------------------

test views-3.1 {a Magic script that errors fails the step with its message} -setup {
    set folder [scratch]
} -body {
    lassign [in_scratch $folder {
        kadet::magic [kadet::run_folder broken] {no_such_magic_command 1 2 3}
    }] status stdout stderr
    list $status [file exists $folder/build/run/broken/done] [string trim $stderr] \
        [string match "*Magic 8.3*" [read_file $folder/build/run/broken/magic.log]]
} -result {1 0 {kadet: Magic stopped: invalid command name "no_such_magic_command" (log: build/run/broken/magic.log)} 1}

test views-3.2 {Magic runs with PDK_ROOT unset, from the default kit folder} -setup {
    set folder [scratch]
} -body {
    lassign [in_scratch $folder {
        unset -nocomplain ::env(PDK_ROOT)
        kadet::magic [kadet::run_folder fine] {load empty -force}
        puts [kadet::pdk_root]
    }] status stdout stderr
    list $status [file exists $folder/build/run/fine/done] [string trim $stdout] [string trim $stderr]
} -result {0 1 /opt/pdk {}}

test views-3.3 {a missing layout script fails draw} -setup {
    set folder [scratch]
} -body {
    lassign [in_scratch $folder {kadet::draw inv_x2}] status stdout stderr
    list $status [string trim $stderr]
} -result {1 {kadet: no layout script for inv_x2: mag/inv_x2.tcl}}

test views-3.4 {views of a cell with no layout fails} -setup {
    set folder [scratch]
} -body {
    lassign [in_scratch $folder {kadet::views inv_x2}] status stdout stderr
    list $status [string trim $stderr]
} -result {1 {kadet: layout is missing: mag/inv_x2.mag}}

test views-3.5 {a PDK_ROOT without the kit fails before Magic starts} -setup {
    set folder [scratch]
} -body {
    lassign [in_scratch $folder {
        set ::env(PDK_ROOT) [kadet::path nokit]
        kadet::magic [kadet::run_folder fine] {load empty -force}
    }] status stdout stderr
    list $status [file exists $folder/build/run/fine/magic.log] [string trim $stderr]
} -match glob -result {1 0 {kadet: the kit's Magic start-up file is missing: */nokit/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc (PDK_ROOT is */nokit)}}

test views-3.6 {a read error in a Magic log is found, the open-files warning is not} -setup {
    set folder [scratch]
    write_file $folder/clean.log "WARNING: RLIMIT_NOFILE is above 1024\nCell inv_x2 read from path mag\nexttospice finished.\n"
    write_file $folder/bad.log "Cell inv_x2 read from path mag\nFile inv_x2 contained format error\nUnrecognized layer\n"
} -body {
    lassign [in_scratch $folder {
        puts [list [kadet::magic_problem [kadet::path clean.log]] [kadet::magic_problem [kadet::path bad.log]]]
    }] status stdout
    list $status [string trim $stdout]
} -result {0 {{} {File inv_x2 contained format error}}}

test views-3.7 {the cause of a failed extraction is its FAIL line, or a stand-in} -setup {
    set folder [scratch]
    write_file $folder/fail.log "reading\nFAIL  inv_x2: schematic of inv_x2: there is no file spice/inv_x2.spice\n"
    write_file $folder/empty.log ""
} -body {
    lassign [in_scratch $folder {
        puts [kadet::extract_problem [kadet::path fail.log]]
        puts [kadet::extract_problem [kadet::path empty.log]]
        puts [kadet::extract_problem [kadet::path no_such.log]]
    }] status stdout
    list $status [split [string trim $stdout] \n]
} -result {0 {{schematic of inv_x2: there is no file spice/inv_x2.spice} {no output} {no output}}}

#-----------------------------------------------------------------------
# LEF as Magic writes it
#-----------------------------------------------------------------------

set magic_lef {VERSION 5.7 ;
  NOWIREEXTENSIONATPIN ON ;
  DIVIDERCHAR "/" ;
MACRO cell_a
  SIZE 0.480 BY 5.040 ;
  PIN A
    PORT
      LAYER GatPoly ;
        RECT 0.100 1.000 0.230 1.500 ;
      LAYER Metal1 ;
        RECT 0.160 1.400 0.320 3.290 ;
    END
  END A
  OBS
      LAYER GatPoly ;
        RECT 0.300 1.000 0.430 1.500 ;
  END
END cell_a
END LIBRARY
}

test views-4.1 {GatPoly, the obsolete statement and an empty OBS are dropped} -setup {
    set folder [scratch]
    write_file $folder/cell_a.lef $magic_lef
} -body {
    in_scratch $folder {kadet::normalise_lef [kadet::path cell_a.lef]}
    read_file $folder/cell_a.lef
} -result {VERSION 5.7 ;
  DIVIDERCHAR "/" ;
MACRO cell_a
  SIZE 0.480 BY 5.040 ;
  PIN A
    PORT
      LAYER Metal1 ;
        RECT 0.160 1.400 0.320 3.290 ;
    END
  END A
END cell_a
END LIBRARY
}

test views-4.2 {Metal1 obstructions stay} -setup {
    set folder [scratch]
    write_file $folder/cell_a.lef [string map {"GatPoly ;\n        RECT 0.300" "Metal1 ;\n        RECT 0.300"} $magic_lef]
} -body {
    in_scratch $folder {kadet::normalise_lef [kadet::path cell_a.lef]}
    regexp {OBS\n\s+LAYER Metal1 ;\n\s+RECT 0.300 1.000 0.430 1.500 ;\n\s+END} [read_file $folder/cell_a.lef]
} -result 1

test views-4.3 {a line that is no Tcl list is kept as it is} -setup {
    set folder [scratch]
    write_file $folder/cell_a.lef [string map {"END cell_a" "  PROPERTY note \{a ;\nEND cell_a"} $magic_lef]
} -body {
    lassign [in_scratch $folder {kadet::normalise_lef [kadet::path cell_a.lef]}] status
    list $status [string match "*PROPERTY note \{a ;\nEND cell_a*" [read_file $folder/cell_a.lef]]
} -result {0 1}

test views-4.4 {a LEF without SIZE fails and is left as it was} -setup {
    set folder [scratch]
    write_file $folder/cell_a.lef "VERSION 5.7 ;\nMACRO cell_a\nEND cell_a\n"
} -body {
    lassign [in_scratch $folder {kadet::normalise_lef [kadet::path cell_a.lef]}] status stdout stderr
    list $status [string trim $stderr] [read_file $folder/cell_a.lef]
} -result {1 {kadet: no SIZE line in cell_a.lef} {VERSION 5.7 ;
MACRO cell_a
END cell_a
}}

test views-4.5 {a LEF of zero width fails} -setup {
    set folder [scratch]
    write_file $folder/cell_a.lef [string map {"SIZE 0.480" "SIZE 0.000"} $magic_lef]
} -body {
    lassign [in_scratch $folder {kadet::normalise_lef [kadet::path cell_a.lef]}] status stdout stderr
    list $status [string trim $stderr]
} -result {1 {kadet: SIZE 0.000 BY 5.040 is no cell outline in cell_a.lef}}

#-----------------------------------------------------------------------
# views on bad input: one line, build/ left as it was
#-----------------------------------------------------------------------

test views-5.1 {a layout cut to half stops views before Magic} -setup {
    set folder [case_copy truncated]
    earlier_build $folder inv_x2
} -body {
    list {*}[kadet_in $folder views inv_x2] [earlier_kept $folder inv_x2] \
        [file exists $folder/build/run/views-inv_x2]
} -result {1 1 {kadet: layout is cut short, it has no closing '<< end >>' line: mag/inv_x2.mag} {{earlier lef} {earlier netlist}} 0}

test views-5.2 {a format error in the layout stops views} -setup {
    set folder [case_copy format_error]
    earlier_build $folder inv_x2
} -body {
    list {*}[kadet_in $folder views inv_x2] [earlier_kept $folder inv_x2]
} -result {1 1 {kadet: Magic could not read or write mag/inv_x2.mag cleanly: File inv_x2 contained format error (log: build/run/views-inv_x2/magic.log)} {{earlier lef} {earlier netlist}}}

test views-5.3 {an unknown layer in the layout stops views} -setup {
    set folder [case_copy unknown_layer]
    earlier_build $folder inv_x2
} -body {
    list {*}[kadet_in $folder views inv_x2] [earlier_kept $folder inv_x2]
} -result {1 1 {kadet: Magic could not read or write mag/inv_x2.mag cleanly: Unrecognized layer (type) name "pmosx" (log: build/run/views-inv_x2/magic.log)} {{earlier lef} {earlier netlist}}}

test views-5.4 {a failed extraction keeps the last good netlist} -setup {
    set folder [case_copy lvs_mismatch]
    earlier_build $folder inv_x2
} -body {
    list {*}[kadet_in $folder views inv_x2] [earlier_kept $folder inv_x2]
} -match glob -result {1 1 {kadet: signoff extract failed for inv_x2: the layout does not match the schematic: XP0 * (log: build/run/views-inv_x2/extract.log)} {{earlier lef} {earlier netlist}}}

# The copy of 5.5 is used again by 6.4.
set partial [case_copy no_schematic]

test views-5.5 {a missing schematic stops its cell with one line, the others are built} -setup {
    earlier_build $partial buf_x4
} -body {
    list {*}[kadet_in $partial views all] [earlier_kept $partial buf_x4] \
        [file exists $partial/build/extracted/inv_x2.spice] \
        [file exists $partial/build/extracted/tiehilo.spice] \
        [file exists $partial/build/lock]
} -result {1 1 {kadet: no schematic for buf_x4: spice/buf_x4.spice} {{earlier lef} {earlier netlist}} 1 1 0}

test views-5.6 {a build folder that is a file stops views with one line} -setup {
    set folder [project_copy]
    write_file $folder/build "not a folder"
} -body {
    list {*}[kadet_in $folder views inv_x2] [read_file $folder/build]
} -result {1 1 {kadet: can't write the build folder: build is a file} {not a folder}}

#-----------------------------------------------------------------------
# build lock
#-----------------------------------------------------------------------

test views-6.1 {a lock held by a running process stops the second build} -setup {
    set folder [project_copy]
    earlier_build $folder inv_x2
    write_file $folder/build/lock "[pid]\n"
} -body {
    list {*}[kadet_in $folder views inv_x2] [earlier_kept $folder inv_x2] \
        [string trim [read_file $folder/build/lock]]
} -result [list 1 1 "kadet: another build (process [pid]) holds build/lock; wait for it to end" \
               {{earlier lef} {earlier netlist}} [pid]]

test views-6.2 {a lock left by an ended process is taken over and released} -setup {
    set folder [project_copy]
    # pid_max is one above the largest process number in use
    write_file $folder/build/lock "[string trim [read_file /proc/sys/kernel/pid_max]]\n"
} -body {
    list {*}[kadet_in $folder draw inv_x2] [file exists $folder/build/mag/inv_x2.mag] \
        [file exists $folder/build/lock]
} -result {0 0 {} 1 0}

test views-6.3 {an unreadable lock stops the build} -setup {
    set folder [project_copy]
    write_file $folder/build/lock "x1\n"
} -body {
    kadet_in $folder draw inv_x2
} -result {1 1 {kadet: unreadable build lock build/lock; remove it if no build runs}}

#-----------------------------------------------------------------------
# install
#-----------------------------------------------------------------------

test views-7.1 {install with no build copies nothing} -setup {
    set folder [project_copy]
    write_file $folder/lef/inv_x2.lef "committed lef"
} -body {
    list {*}[kadet_in $folder install] [read_file $folder/lef/inv_x2.lef]
} -result {1 1 {kadet: no complete views of inv_x2 in build/ (build/views/inv_x2.mag is missing); run 'views inv_x2' first} {committed lef}}

test views-7.2 {install refuses a library with one cell's views missing} -setup {
    write_file $partial/lef/inv_x2.lef "committed lef"
} -body {
    list {*}[kadet_in $partial install] [read_file $partial/lef/inv_x2.lef]
} -result {1 1 {kadet: no complete views of buf_x4 in build/ (build/views/buf_x4.mag is missing); run 'views buf_x4' first} {committed lef}}

set whole [project_copy]
lassign [kadet_in $whole views all] whole_status

# stand-ins for what char writes, which install copies with the views
foreach name {kadet_typ_1p20V_25C kadet_slow_1p08V_125C} {
    write_file $whole/build/lib/$name.lib "stand-in $name"
}
foreach cell {inv_x2 buf_x4 tiehilo detff_jk_x1 detff_pe_x1} {
    write_file $whole/build/verilog/$cell.v "stand-in $cell"
    write_file $whole/build/doc/$cell.md "stand-in $cell"
}

test views-7.3 {install copies the LEF made from the committed layout} -setup {
    write_file $whole/lef/inv_x2.lef "committed lef"
} -body {
    list $whole_status [lindex [kadet_in $whole install] 0] \
        [expr {[read_file $whole/lef/inv_x2.lef] eq [read_file $whole/build/lef/inv_x2.lef]}]
} -result {0 0 1}

test views-7.4 {a newly drawn layout is installed, and the LEF of the old one is kept} -setup {
    write_file $whole/build/mag/inv_x2.mag "[read_file $whole/mag/inv_x2.mag]\n"
    write_file $whole/lef/inv_x2.lef "committed lef"
} -body {
    set child [child [file join $whole kadet.tcl] install]
    list [lindex $child 0] [read_file $whole/lef/inv_x2.lef] \
        [expr {[read_file $whole/mag/inv_x2.mag] eq [read_file $whole/build/mag/inv_x2.mag]}] \
        [lindex [split [string trim [lindex $child 1]] \n] end]
} -result {0 {committed lef} 1 {install: lef/inv_x2.lef kept, build/lef/inv_x2.lef was made from another layout; run 'views inv_x2' and 'install' again}}

test views-7.5 {install copies the study document when study has written it} -setup {
    write_file $whole/build/doc/study.rst "stand-in study"
    file delete $whole/doc/study.rst
} -body {
    set child [child [file join $whole kadet.tcl] install]
    list [lindex $child 0] [read_file $whole/doc/study.rst] \
        [regexp {install build/doc/study.rst -> doc/study.rst} [lindex $child 1]]
} -result {0 {stand-in study} 1}

test views-7.6 {install keeps the study document when study has not run} -setup {
    file delete $whole/build/doc/study.rst
    write_file $whole/doc/study.rst "committed study"
} -body {
    set child [child [file join $whole kadet.tcl] install]
    list [lindex $child 0] [read_file $whole/doc/study.rst] \
        [regexp -line {^install: doc/study.rst kept, no build/doc/study.rst; run 'study' after the whole sign-off run$} [lindex $child 1]]
} -result {0 {committed study} 1}

#-----------------------------------------------------------------------
# library GDS for the drc command
#-----------------------------------------------------------------------

test views-8.1 {the library GDS is written from the committed layouts} -setup {
    set folder [project_copy]
} -body {
    lassign [in_scratch $folder {kadet::library_gds}] status stdout stderr
    list $status [string trim $stdout] [string trim $stderr] [file size $folder/build/gds/kadet.gds]
} -match glob -result {0 {drc: build/gds/kadet.gds} {} [1-9]*}

#-----------------------------------------------------------------------
# Via1 cuts in the LEF
#-----------------------------------------------------------------------

# One 0.20 um via1 area at 3.93 4.28, in the four tiles that Magic keeps
# it in, and a second one at 0.38 2.28.
set via_mag {magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal2 >>
rect 0 0 10 10
<< via1 >>
rect 786 892 826 896
rect 786 856 790 892
rect 790 856 822 892
rect 822 856 826 892
rect 76 456 116 496
<< labels >>
<< end >>
}

set via_lef {VERSION 5.7 ;
MACRO cell_a
  SIZE 4.800 BY 5.040 ;
  PIN A
    PORT
      LAYER Metal1 ;
        RECT 0.380 2.235 0.580 2.525 ;
      LAYER Metal2 ;
        RECT 0.335 2.280 1.705 2.480 ;
    END
  END A
  OBS
      LAYER Metal2 ;
        RECT 3.885 4.280 6.785 4.480 ;
  END
END cell_a
END LIBRARY
}

proc via_case {mag lef} {
    set folder [scratch]
    write_file $folder/cell_a.mag $mag
    write_file $folder/cell_a.lef $lef
    return $folder
}

test views-9.1 {touching via1 tiles make one area, apart ones two} -setup {
    set folder [via_case $via_mag $via_lef]
} -body {
    lassign [in_scratch $folder {puts [kadet::via_areas [kadet::path cell_a.mag]]}] status stdout
    list $status [lmap area [string trim $stdout] {lmap value $area {format %.3f $value}}]
} -result {0 {{3.930 4.280 4.130 4.480} {0.380 2.280 0.580 2.480}}}

test views-9.2 {a 0.20 um area gives one centred 0.19 um cut} -body {
    lassign [in_scratch [scratch] {puts [kadet::via_cut {3.93 4.28 4.13 4.48} cell_a.mag]}] status stdout
    list $status [lmap value [string trim $stdout] {format %.3f $value}]
} -result {0 {3.935 4.285 4.125 4.475}}

test views-9.3 {an area 0.005 um past 0.20 fails} -body {
    lassign [in_scratch [scratch] {kadet::via_cut {0 0 0.205 0.20} cell_a.mag}] status stdout stderr
    list $status [string trim $stderr]
} -result {1 {kadet: via1 area 0.205 x 0.200 at (0.000, 0.000) is not one 0.20 um via in cell_a.mag}}

test views-9.4 {an area 0.005 um short of 0.20 fails} -body {
    lassign [in_scratch [scratch] {kadet::via_cut {0 0 0.20 0.195} cell_a.mag}] status stdout stderr
    list $status [string trim $stderr]
} -result {1 {kadet: via1 area 0.200 x 0.195 at (0.000, 0.000) is not one 0.20 um via in cell_a.mag}}

test views-9.5 {an L-shaped via1 area fails} -setup {
    set folder [via_case [string map {"rect 822 856 826 892" "rect 822 856 826 880"} $via_mag] $via_lef]
} -body {
    lassign [in_scratch $folder {kadet::via_areas [kadet::path cell_a.mag]}] status stdout stderr
    list $status [string trim $stderr]
} -result {1 {kadet: via1 area at (3.930, 4.280) is not a rectangle in cell_a.mag}}

test views-9.6 {a garbled via1 line fails} -setup {
    set folder [via_case [string map {"rect 76 456 116 496" "rect 76 456 116"} $via_mag] $via_lef]
} -body {
    lassign [in_scratch $folder {kadet::via_areas [kadet::path cell_a.mag]}] status stdout stderr
    list $status [string trim $stderr]
} -result {1 {kadet: unreadable via1 line 'rect 76 456 116' in cell_a.mag}}

test views-9.7 {each cut goes under the port or obstruction whose Metal2 holds it} -setup {
    set folder [via_case $via_mag $via_lef]
} -body {
    lassign [in_scratch $folder {puts [kadet::add_via_cuts [kadet::path cell_a.lef] [kadet::path cell_a.mag]]}] status stdout
    list $status [string trim $stdout] [read_file $folder/cell_a.lef]
} -result {0 2 {VERSION 5.7 ;
MACRO cell_a
  SIZE 4.800 BY 5.040 ;
  PIN A
    PORT
      LAYER Metal1 ;
        RECT 0.380 2.235 0.580 2.525 ;
      LAYER Metal2 ;
        RECT 0.335 2.280 1.705 2.480 ;
      LAYER Via1 ;
        RECT 0.385 2.285 0.575 2.475 ;
    END
  END A
  OBS
      LAYER Metal2 ;
        RECT 3.885 4.280 6.785 4.480 ;
      LAYER Via1 ;
        RECT 3.935 4.285 4.125 4.475 ;
  END
END cell_a
END LIBRARY
}}

test views-9.8 {a cut under no Metal2 of the LEF fails and leaves the LEF} -setup {
    set lef [string map {"RECT 3.885 4.280 6.785 4.480" "RECT 4.885 4.280 6.785 4.480"} $via_lef]
    set folder [via_case $via_mag $lef]
} -body {
    lassign [in_scratch $folder {kadet::add_via_cuts [kadet::path cell_a.lef] [kadet::path cell_a.mag]}] status stdout stderr
    list $status [string trim $stderr] [expr {[read_file $folder/cell_a.lef] eq $lef}]
} -result {1 {kadet: Via1 at (3.935, 4.285) lies under no Metal2 of cell_a.lef} 1}

test views-9.11 {a garbled RECT in the LEF fails and leaves the LEF} -setup {
    set lef [string map {"RECT 0.335 2.280 1.705 2.480 ;" "RECT 0.335 2.280 1.705 ;"} $via_lef]
    set folder [via_case $via_mag $lef]
} -body {
    lassign [in_scratch $folder {kadet::add_via_cuts [kadet::path cell_a.lef] [kadet::path cell_a.mag]}] status stdout stderr
    list $status [string trim $stderr] [expr {[read_file $folder/cell_a.lef] eq $lef}]
} -result {1 {kadet: unreadable RECT at line 9 of cell_a.lef} 1}

test views-9.9 {a missing layout fails} -setup {
    set folder [via_case $via_mag $via_lef]
    file delete $folder/cell_a.mag
} -body {
    lassign [in_scratch $folder {kadet::add_via_cuts [kadet::path cell_a.lef] [kadet::path cell_a.mag]}] status stdout stderr
    list $status [string trim $stderr]
} -result {1 {kadet: layout is missing: cell_a.mag}}

test views-9.10 {a layout without via1 leaves the LEF as it was} -setup {
    set folder [via_case [string map {"<< via1 >>\n" "" "rect 786 892 826 896\n" "" "rect 786 856 790 892\n" "" "rect 790 856 822 892\n" "" "rect 822 856 826 892\n" "" "rect 76 456 116 496\n" ""} $via_mag] $via_lef]
} -body {
    lassign [in_scratch $folder {puts [kadet::add_via_cuts [kadet::path cell_a.lef] [kadet::path cell_a.mag]]}] status stdout
    list $status [string trim $stdout] [expr {[read_file $folder/cell_a.lef] eq $via_lef}]
} -result {0 0 1}

remove_scratch
cleanupTests
