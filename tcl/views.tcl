#-----------------------------------------------------------------------
# views.tcl   KADET layout drawing, views, DRC and install steps
#-----------------------------------------------------------------------

#-----------------------------------------------------------------------
# draw: paint build/mag/CELL.mag from its script
#-----------------------------------------------------------------------

proc kadet::draw {cell} {
    set script [path mag $cell.tcl]
    if {![file exists $script]} {
        fail "no layout script for $cell: [relative $script]" 1
    }
    set folder [run_folder draw-$cell]
    set template [path tcl magic template.tcl]
    magic $folder "
        source [list $template]
        source [list $script]
        kadet::finish $cell
    "
    set mag [file join $folder $cell.mag]
    normalise_mag $mag
    commit [list $mag [path build mag $cell.mag]]
    puts "draw $cell: build/mag/$cell.mag"
}

# Magic stamps each save with the time; a fixed stamp keeps the file
# equal from one drawing to the next.
proc kadet::normalise_mag {mag} {
    set text [read_layout $mag]
    if {![regsub -line {^timestamp [0-9]+$} $text {timestamp 0} text]} {
        fail "no timestamp line in [relative $mag]" 1
    }
    write_text $mag $text
}

# Text of a Magic layout of this kit, read whole: it opens with the
# magic and tech lines and closes with '<< end >>'.
proc kadet::read_layout {mag} {
    variable kit
    set text [read_text $mag "layout"]
    if {![string match "magic\ntech $kit\n*" $text]} {
        fail "not an $kit Magic layout: [relative $mag]" 1
    }
    if {[lindex [split [string trimright $text] \n] end] ne "<< end >>"} {
        fail "layout is cut short, it has no closing '<< end >>' line: [relative $mag]" 1
    }
    return $text
}

# First line of a Magic log that tells of a read or write problem, or
# "".  A clean run of every cell has none of these words; the kit's
# start-up warning about open files is not one of them.
proc kadet::magic_problem {log} {
    foreach line [split [read_text $log "Magic log"] \n] {
        if {[string match "WARNING: RLIMIT_NOFILE*" $line]} continue
        if {[regexp -nocase {error|unrecognized|unknown|can't|cannot|couldn't} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# Magic run that reads committed layouts: a problem in its log stops the
# step with one line that names what was read.
proc kadet::magic_read {folder body what} {
    set log [magic $folder $body]
    set problem [magic_problem $log]
    if {$problem ne ""} {
        fail "Magic could not read or write $what cleanly: $problem (log: [relative $log])" 1
    }
}

#-----------------------------------------------------------------------
# views: GDS, LEF and CDL from the .mag, then the sign-off extraction
#-----------------------------------------------------------------------

# Every file is made in the run folder, the extraction included, and
# moved into build/ together only when all steps have worked, with a
# copy of the layout they were made from in build/views.
proc kadet::views {cell} {
    variable config
    set mag [path mag $cell.mag]
    set schematic [path spice $cell.spice]
    read_layout $mag
    if {![file isfile $schematic]} {
        fail "no schematic for $cell: [relative $schematic]" 1
    }
    set folder [run_folder views-$cell]
    file copy $mag [file join $folder source.mag]

    # Magic: GDS, LEF, CDL; .ext files stay in the run folder
    magic_read $folder "
        load [list $mag]
        select top cell
        gds write $cell.gds
        lef write $cell.lef
        extract path .
        extract all
        ext2spice lvs
        ext2spice -o $cell.cdl
    " [relative $mag]
    normalise_lef [file join $folder $cell.lef]
    add_via_cuts [file join $folder $cell.lef] $mag

    # sign-off extraction into the run folder
    set extract [file join $folder extract.log]
    set staged  [file join $folder extracted]
    if {[catch {exec -ignorestderr signoff extract [path $config] $cell \
                    --to $staged --out [file join $folder signoff] >& $extract}]} {
        fail "signoff extract failed for $cell: [extract_problem $extract] (log: [relative $extract])" 1
    }
    commit [list \
        [file join $folder $cell.gds] [path build gds $cell.gds] \
        [file join $folder $cell.lef] [path build lef $cell.lef] \
        [file join $folder $cell.cdl] [path build cdl $cell.cdl] \
        [file join $staged $cell.spice] [path build extracted $cell.spice] \
        [file join $folder source.mag] [path build views $cell.mag]]
    puts "views $cell: build/gds/$cell.gds build/lef/$cell.lef build/cdl/$cell.cdl build/extracted/$cell.spice"
}

# Cause of a failed extraction: the first FAIL or error line of its
# output, without the cell's prefix.
proc kadet::extract_problem {log} {
    if {[catch {set text [read_text $log "extraction log"]}]} {
        return "no output"
    }
    foreach line [split $text \n] {
        if {[regexp {^FAIL\s+[^:]+:\s*(.*)$} $line -> cause]} {
            return $cause
        }
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {error} $line]} {
            return [string trim $line]
        }
    }
    set last [lindex [split [string trim $text] \n] end]
    if {$last eq ""} {
        return "no output"
    }
    return [string trim $last]
}

# Magic writes every layer of a pin's net into its port, GatPoly too,
# and the NOWIREEXTENSIONATPIN statement, which LEF 5.6 made obsolete
# and OpenROAD warns about.  No router uses GatPoly, so its shapes are
# dropped as in the kit's own LEF, and so is the statement.  A SIZE of
# zero or less is refused.
proc kadet::normalise_lef {lef} {
    set text [read_text $lef "LEF"]
    if {![regexp -line {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]} {
        fail "no SIZE line in [relative $lef]" 1
    }
    if {![string is double -strict $width] || ![string is double -strict $height]
            || $width <= 0 || $height <= 0} {
        fail "SIZE $width BY $height is no cell outline in [relative $lef]" 1
    }
    set lines {}
    set poly 0
    foreach line [split $text \n] {
        set word [lindex [regexp -inline {\S+} $line] 0]
        if {$word eq "NOWIREEXTENSIONATPIN"} {
            continue
        }
        if {$word eq "LAYER"} {
            set poly [string match "*LAYER GatPoly ;*" $line]
        } elseif {$word ni {RECT POLYGON}} {
            set poly 0
        }
        if {!$poly} {
            lappend lines $line
        }
    }
    set text [join $lines \n]
    regsub -all {\n\s*OBS\n\s*END\n} $text "\n" text
    write_text $lef $text
}

#-----------------------------------------------------------------------
# Via1 cuts in the LEF
#-----------------------------------------------------------------------

# Magic leaves Via1 out of the LEF.  A router that can't see a cell's own
# cut may drop a via half over it, which breaks V1.a and M2.c1, so every
# via1 area of the layout goes into the LEF as the cut that GDS output
# makes in it: under the port whose Metal2 holds it, or as an obstruction.
namespace eval kadet {
    variable via_area 0.20
}

# Via1 areas of a Magic layout in um, each as x0 y0 x1 y1.  Magic keeps
# an area as several tiles, so touching tiles are joined first.
proc kadet::via_areas {mag} {
    set text [read_layout $mag]
    set unit 0.01
    if {[regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator]} {
        set unit [expr {0.01 * $numerator / $denominator}]
    }
    set tiles {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match "<< *" $line]} {
            set inside [expr {$line eq "<< via1 >>"}]
        } elseif {$inside} {
            if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
                fail "unreadable via1 line '$line' in [relative $mag]" 1
            }
            lappend tiles [list $x0 $y0 $x1 $y1]
        }
    }

    # joined tiles
    set count [llength $tiles]
    set group {}
    for {set index 0} {$index < $count} {incr index} {
        lappend group $index
    }
    for {set first 0} {$first < $count} {incr first} {
        lassign [lindex $tiles $first] ax0 ay0 ax1 ay1
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            lassign [lindex $tiles $second] bx0 by0 bx1 by1
            set overlap_x [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
            set overlap_y [expr {min($ay1, $by1) - max($ay0, $by0)}]
            if {($overlap_x > 0 && $overlap_y >= 0) || ($overlap_x >= 0 && $overlap_y > 0)} {
                set from [lindex $group $second]
                set to [lindex $group $first]
                set group [lmap member $group {expr {$member == $from ? $to : $member}}]
            }
        }
    }

    set areas {}
    foreach root [lsort -integer -unique $group] {
        set x0 Inf; set y0 Inf; set x1 -Inf; set y1 -Inf
        set covered 0
        foreach tile $tiles member $group {
            if {$member != $root} continue
            lassign $tile tx0 ty0 tx1 ty1
            set x0 [expr {min($x0, $tx0)}]
            set y0 [expr {min($y0, $ty0)}]
            set x1 [expr {max($x1, $tx1)}]
            set y1 [expr {max($y1, $ty1)}]
            incr covered [expr {($tx1 - $tx0) * ($ty1 - $ty0)}]
        }
        if {$covered != ($x1 - $x0) * ($y1 - $y0)} {
            fail [format "via1 area at (%.3f, %.3f) is not a rectangle in %s" \
                [expr {$x0 * $unit}] [expr {$y0 * $unit}] [relative $mag]] 1
        }
        lappend areas [lmap value [list $x0 $y0 $x1 $y1] {expr {$value * $unit}}]
    }
    return $areas
}

# Cut of one via1 area.  The template draws every via as one 0.20 um
# area, in which GDS output centres one 0.19 um cut; any other area
# stops the step rather than guess its cut array.
proc kadet::via_cut {area mag} {
    variable via_area
    variable via1_cut
    lassign $area x0 y0 x1 y1
    if {abs($x1 - $x0 - $via_area) > 1e-6 || abs($y1 - $y0 - $via_area) > 1e-6} {
        fail [format "via1 area %.3f x %.3f at (%.3f, %.3f) is not one %.2f um via in %s" \
            [expr {$x1 - $x0}] [expr {$y1 - $y0}] $x0 $y0 $via_area [relative $mag]] 1
    }
    set border [expr {($via_area - $via1_cut) / 2.0}]
    return [list [expr {$x0 + $border}] [expr {$y0 + $border}] \
                 [expr {$x1 - $border}] [expr {$y1 - $border}]]
}

proc kadet::holds {outer inner} {
    lassign $outer ox0 oy0 ox1 oy1
    lassign $inner ix0 iy0 ix1 iy1
    set slack 1e-6
    expr {$ix0 >= $ox0 - $slack && $iy0 >= $oy0 - $slack
          && $ix1 <= $ox1 + $slack && $iy1 <= $oy1 + $slack}
}

# Adds the layout's Via1 cuts to a LEF that Magic wrote.  A cut that no
# Metal2 of a port or an obstruction holds stops the step, because the
# LEF would then hide metal that the layout has.
proc kadet::add_via_cuts {lef mag} {
    set areas [via_areas $mag]
    set text [read_text $lef "LEF"]
    set lines [split $text \n]

    # Metal2 of each port and of the obstructions, by the index of the
    # line that closes it
    set holders {}
    set layer ""
    set inside 0
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            PORT - OBS {
                set inside 1
                set layer ""
                set metal2 {}
            }
            LAYER {
                set layer [lindex $words 1]
            }
            RECT {
                set rect [lrange $words 1 4]
                if {[llength $words] != 6 || [lindex $words 5] ne ";"} {
                    fail "unreadable RECT at line [expr {$index + 1}] of [relative $lef]" 1
                }
                foreach value $rect {
                    if {![string is double -strict $value]} {
                        fail "unreadable RECT at line [expr {$index + 1}] of [relative $lef]" 1
                    }
                }
                if {$inside && $layer eq "Metal2"} {
                    lappend metal2 $rect
                }
            }
            END {
                if {$inside && [llength $words] == 1} {
                    dict set holders $index $metal2
                    set inside 0
                }
            }
        }
        incr index
    }

    # each cut to its holder
    set cuts {}
    foreach area $areas {
        set cut [via_cut $area $mag]
        set found ""
        dict for {end rects} $holders {
            foreach rect $rects {
                if {[holds $rect $cut]} {
                    set found $end
                    break
                }
            }
            if {$found ne ""} break
        }
        if {$found eq ""} {
            fail [format "Via1 at (%.3f, %.3f) lies under no Metal2 of %s" \
                {*}[lrange $cut 0 1] [relative $lef]] 1
        }
        dict lappend cuts $found $cut
    }

    # insertion before each closing END
    set result {}
    set index 0
    foreach line $lines {
        if {[dict exists $cuts $index]} {
            lappend result "      LAYER Via1 ;"
            foreach cut [lsort -real -index 1 [lsort -real -index 0 [dict get $cuts $index]]] {
                lappend result [format "        RECT %.3f %.3f %.3f %.3f ;" {*}$cut]
            }
        }
        lappend result $line
        incr index
    }
    write_text $lef [join $result \n]
    return [llength $areas]
}

#-----------------------------------------------------------------------
# drc: batched library GDS, then the sign-off DRC and abutment checks
#-----------------------------------------------------------------------

proc kadet::library_gds {} {
    variable cells
    set folder [run_folder library-gds]
    set body "addpath [list [path mag]]\n"
    append body "cellname create kadet_library\n"
    append body "load kadet_library\n"
    set x 0
    foreach cell $cells {
        append body "box [set x]um 0um [set x]um 0um\n"
        append body "getcell $cell\n"
        set x [expr {$x + 20}]
    }
    append body "gds write kadet.gds\n"
    magic_read $folder $body "the library"
    commit [list [file join $folder kadet.gds] [path build gds kadet.gds]]
    puts "drc: build/gds/kadet.gds"
}

proc kadet::drc {} {
    variable config
    library_gds
    set status [catch {exec -ignorestderr signoff run [path $config] --only drc,abutment -D run=drc >@ stdout 2>@ stderr}]
    if {$status} {
        fail "sign-off DRC failed" 1
    }
}

#-----------------------------------------------------------------------
# install: copy generated views into their committed folders
#-----------------------------------------------------------------------

# A cell's views are complete when views has moved its GDS, LEF, CDL,
# extracted netlist and source layout into build/ together.  install
# refuses the whole library if one cell lacks them, and copies nothing.
# A drawn layout (build/mag) is copied into mag/; the LEF is copied
# into lef/ only when it was made from the layout that mag/ then holds,
# otherwise lef/ is kept and a line says to run views and install again.
# The Liberty of each corner, the Verilog models and the datasheets that
# char wrote are copied too, and one of them missing also stops install
# before anything is copied.
proc kadet::install {} {
    variable cells
    set copies {}
    set kept {}
    foreach cell $cells {
        set source [path build views $cell.mag]
        foreach view [list $source [path build gds $cell.gds] [path build lef $cell.lef] \
                          [path build cdl $cell.cdl] [path build extracted $cell.spice]] {
            if {![file isfile $view]} {
                fail "no complete views of $cell in build/ ([relative $view] is missing); run 'views $cell' first" 1
            }
        }
        set drawn [path build mag $cell.mag]
        if {[file isfile $drawn]} {
            lappend copies $drawn [path mag $cell.mag]
            set layout $drawn
        } else {
            set layout [path mag $cell.mag]
        }
        if {[file isfile $layout] && [read_text $layout "layout"] eq [read_text $source "layout"]} {
            lappend copies [path build lef $cell.lef] [path lef $cell.lef]
        } else {
            lappend kept $cell
        }
    }

    # views of the characteriser
    variable corners
    set wanted {}
    foreach corner $corners {
        set name [liberty::name $corner].lib
        lappend wanted [path build lib $name] [path lib $name] "'char --corner $corner'"
    }
    foreach cell [char::cells] {
        lappend wanted [path build verilog $cell.v] [path verilog $cell.v] "'char --corner typ'"
    }
    set both [join [lmap corner $corners {string cat "'char --corner $corner'"}] " and "]
    foreach cell [char::cells] {
        lappend wanted [path build doc $cell.md] [path doc datasheets $cell.md] $both
    }
    foreach {from to run} $wanted {
        if {![file isfile $from]} {
            fail "no complete characterisation in build/ ([relative $from] is missing); run $run first" 1
        }
        lappend copies $from $to
    }

    # study document, once study has read a whole sign-off run
    set study [path build doc study.rst]
    if {[file isfile $study]} {
        lappend copies $study [path doc study.rst]
    }

    # sizing tables, of each cell that size has run on
    foreach cell $cells {
        set sizing [path build sizing ${cell}_sizing.txt]
        if {[file isfile $sizing]} {
            lappend copies $sizing [path doc cells ${cell}_sizing.txt]
        }
    }

    foreach {from to} $copies {
        file mkdir [file dirname $to]
        file copy -force $from $to
        puts "install [relative $from] -> [relative $to]"
    }
    if {![file isfile $study]} {
        puts "install: doc/study.rst kept, no build/doc/study.rst; run 'study' after the whole sign-off run"
    }
    foreach cell $kept {
        puts "install: lef/$cell.lef kept, build/lef/$cell.lef was made from another layout; run 'views $cell' and 'install' again"
    }
}
