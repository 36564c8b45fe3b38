#-----------------------------------------------------------------------
# heights.tcl   template height of each cell against the specification
#-----------------------------------------------------------------------

# Height limits from the specification's [[spec]] rows whose figure is
# CELL.height_um.  Returns a dict of cell -> {min max}.
proc kadet::spec_heights {limits} {
    set lines [split [read_text $limits "limits file"] \n]

    set rows {}
    set row {}
    set inside 0
    foreach line [concat $lines {{[[end]]}}] {
        set line [string trim [regsub {#.*$} $line {}]]
        if {[string match {\[*\]} $line]} {
            if {$inside && [dict exists $row figure]} {
                lappend rows $row
            }
            set inside [expr {$line eq {[[spec]]}}]
            set row {}
            continue
        }
        if {!$inside || $line eq ""} continue
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            fail "unreadable line in $limits: $line" 1
        }
        dict set row $key [string trim $value {"}]
    }

    set heights {}
    foreach row $rows {
        if {![regexp {^([a-z0-9_]+)\.height_um$} [dict get $row figure] -> cell]} continue
        foreach bound {min max} {
            if {![dict exists $row $bound] || ![string is double -strict [dict get $row $bound]]} {
                fail "height row of $cell has no numeric $bound in $limits" 1
            }
        }
        dict set heights $cell [list [dict get $row min] [dict get $row max]]
    }
    if {![dict size $heights]} {
        fail "no height rows in $limits" 1
    }
    return $heights
}

# SIZE of the one MACRO in a LEF file, as {width height}.
proc kadet::lef_size {lef} {
    set text [read_text $lef "LEF"]
    set sizes [regexp -all -inline -line {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$} $text]
    if {[llength $sizes] != 3} {
        fail "expected one SIZE line in $lef" 1
    }
    lassign $sizes -> width height
    if {![string is double -strict $width] || ![string is double -strict $height]} {
        fail "unreadable SIZE in $lef" 1
    }
    return [list $width $height]
}

# Compares each cell's LEF height with its row and its width with the
# site.  A cell in unlisted that has no row is held to the one height
# that every row gives, the template's.  Prints a line per cell and
# returns the number of failures.
proc kadet::check_heights {limits lefs {unlisted {}}} {
    variable site_width
    set heights [spec_heights $limits]
    set template [lsort -unique [dict values $heights]]
    set failures 0
    foreach lef $lefs {
        set cell [file rootname [file tail $lef]]
        set source ""
        if {![dict exists $heights $cell]} {
            if {$cell ni $unlisted} {
                fail "no height row for $cell in [relative $limits]" 1
            }
            if {[llength $template] != 1} {
                fail "the height rows of [relative $limits] differ, so $cell has no template height" 1
            }
            dict set heights $cell [lindex $template 0]
            set source ", template"
        }
        lassign [dict get $heights $cell] low high
        lassign [lef_size $lef] width height
        set sites [expr {$width / $site_width}]
        set reasons {}
        if {$height < $low - 1e-6 || $height > $high + 1e-6} {
            lappend reasons "height off its row"
        }
        if {$width < $site_width - 1e-6} {
            lappend reasons "narrower than one site"
        } elseif {abs($sites - round($sites)) > 1e-6} {
            lappend reasons "width off the site grid"
        }
        set verdict [expr {[llength $reasons] ? "fail" : "pass"}]
        set line [format "%-5s %-12s height %.3f um (%s to %s%s), width %.3f um = %s sites" \
                      $verdict $cell $height $low $high $source $width [format %.2f $sites]]
        if {[llength $reasons]} {
            append line ": " [join $reasons ", "]
        }
        puts $line
        if {$verdict eq "fail"} {
            incr failures
        }
    }
    return $failures
}
