#-----------------------------------------------------------------------
# views.tcl   KADET layout drawing, views, DRC and install steps
#-----------------------------------------------------------------------

#-----------------------------------------------------------------------
# draw: paint build/mag/CELL.mag from its script
#-----------------------------------------------------------------------

proc kadet::draw {cell} {
    set folder [run_folder draw-$cell]
    set template [path tcl magic template.tcl]
    set script [path mag $cell.tcl]
    if {![file exists $script]} {
        fail "no layout script for $cell: $script" 1
    }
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
    set text [read_text $mag "layout"]
    if {![string match "magic\ntech ihp-sg13g2\n*" $text]} {
        fail "not an ihp-sg13g2 Magic layout: $mag" 1
    }
    if {![regsub -line {^timestamp [0-9]+$} $text {timestamp 0} text]} {
        fail "no timestamp line in $mag" 1
    }
    set handle [open $mag w]
    puts -nonewline $handle $text
    close $handle
}

#-----------------------------------------------------------------------
# views: GDS, LEF and CDL from the .mag, then the sign-off extraction
#-----------------------------------------------------------------------

proc kadet::views {cell} {
    variable config
    set mag [path mag $cell.mag]
    if {![file exists $mag]} {
        fail "no layout for $cell: $mag" 1
    }
    set folder [run_folder views-$cell]
    magic $folder "
        load [list $mag]
        select top cell
        gds write $cell.gds
        lef write $cell.lef
        extract all
        ext2spice lvs
        ext2spice -o $cell.cdl
    "
    normalise_lef [file join $folder $cell.lef]
    commit [list \
        [file join $folder $cell.gds] [path build gds $cell.gds] \
        [file join $folder $cell.lef] [path build lef $cell.lef] \
        [file join $folder $cell.cdl] [path build cdl $cell.cdl]]

    set log [file join $folder extract.log]
    if {[catch {exec -ignorestderr signoff extract [path $config] $cell >& $log} message]} {
        fail "signoff extract failed for $cell, see $log" 1
    }
    if {![file exists [path build extracted $cell.spice]]} {
        fail "signoff extract wrote no netlist for $cell" 1
    }
    puts "views $cell: build/gds/$cell.gds build/lef/$cell.lef build/cdl/$cell.cdl build/extracted/$cell.spice"
}

# Magic writes every layer of a pin's net into its port, GatPoly too,
# and the NOWIREEXTENSIONATPIN statement, which LEF 5.6 made obsolete
# and OpenROAD warns about.  No router uses GatPoly, so its shapes are
# dropped as in the kit's own LEF, and so is the statement.
proc kadet::normalise_lef {lef} {
    set text [read_text $lef "LEF"]
    if {![regexp -line {^\s*SIZE\s} $text]} {
        fail "no SIZE line in $lef" 1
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
    set handle [open $lef w]
    puts -nonewline $handle $text
    close $handle
}

#-----------------------------------------------------------------------
# drc: batched library GDS, then the sign-off DRC and abutment checks
#-----------------------------------------------------------------------

proc kadet::library_gds {} {
    variable cells
    set folder [run_folder library-gds]
    set body "addpath [list [path mag]]\n"
    append body "load kadet_library -force\n"
    set x 0
    foreach cell $cells {
        append body "box [set x]um 0um [set x]um 0um\n"
        append body "getcell $cell\n"
        set x [expr {$x + 20}]
    }
    append body "gds write kadet.gds\n"
    magic $folder $body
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

proc kadet::install {} {
    variable cells
    set copied 0
    foreach cell $cells {
        foreach {from to} [list build/mag/$cell.mag mag/$cell.mag build/lef/$cell.lef lef/$cell.lef] {
            if {[file exists [path $from]]} {
                file copy -force [path $from] [path $to]
                puts "install $from -> $to"
                incr copied
            }
        }
    }
    if {$copied == 0} {
        fail "nothing to install, run 'views all' first" 1
    }
}
