#-----------------------------------------------------------------------
# rows.tcl   two rows on a shared VDD rail, gaps and fill
#-----------------------------------------------------------------------

set site   0.48
set height 5.04
set sites  {inv_x2 5 buf_x4 9 tiehilo 5 fill_1 1 fill_2 2 antenna_3 3}

# rows per top cell, lower row first; a number is an empty gap in sites
set cases {
    rows_gaps   {{inv_x2 2      inv_x2 1      buf_x4} {buf_x4 3         inv_x2 tiehilo}}
    rows_filled {{inv_x2 fill_2 inv_x2 fill_1 buf_x4} {buf_x4 antenna_3 inv_x2 tiehilo}}
}

# The upper row is flipped about its own origin and placed with that
# origin at y 10.08, so its VDD rail lands on the lower row's at y 5.04.
proc place_row {listing top row y orientation} {
    global site sites
    set position 0
    foreach item $row {
        if {[string is integer -strict $item]} {
            incr position $item
            continue
        }
        if {![dict exists $sites $item]} {
            error "no width for cell $item"
        }
        set x [format %.2f [expr {$position * $site}]]
        box ${x}um ${y}um ${x}um ${y}um
        if {$orientation eq "m0"} {
            getcell $item v child 0 0
        } else {
            getcell $item child 0 0
        }
        puts $listing [format "%-12s %-10s %6s %6s %s" $top $item $x $y $orientation]
        incr position [dict get $sites $item]
    }
}

proc build {} {
    global env cases height
    addpath $env(KADET_MAG)
    set listing [open placement.txt w]
    foreach {top rows} $cases {
        lassign $rows lower upper
        cellname create $top
        load $top
        place_row $listing $top $lower 0.00 r0
        place_row $listing $top $upper [format %.2f [expr {2 * $height}]] m0
        gds write $top.gds
    }
    close $listing
}

# Magic exits 0 after a script error, so the error goes to a file and
# only a finished run leaves the marker 'done'.
if {[catch build message]} {
    set handle [open error w]
    puts $handle $message
    close $handle
    quit -noprompt
}
close [open done w]
quit -noprompt
