#-----------------------------------------------------------------------
# pin_access.test   figures table of the pin-access trial
#-----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set case [file join $root tests cases pin_access good]
set scratch_root [scratch]

# Copy of the case with its logs under their run names.  The case keeps
# them as .log.txt, because built logs are never tracked.
proc copy_case {name} {
    global case scratch_root
    set folder [file join $scratch_root $name]
    file delete -force $folder
    file mkdir $scratch_root
    file copy $case $folder
    foreach text [glob $folder/*/*.log.txt] {
        file rename $text [file rootname $text]
    }
    return $folder
}

set good [copy_case good]

# Copy of the good case with one file replaced; returns its folder.
proc variant {name file text} {
    set folder [copy_case $name]
    if {$text eq "-"} {
        file delete [file join $folder $file]
    } else {
        write_file [file join $folder $file] $text
    }
    return $folder
}

proc summary {folder} {
    global root
    lassign [child [file join $root tests pin_access summary.tcl] $folder] status stdout stderr
    return [list $status [string trim "$stdout$stderr"]]
}

# figures
test pin_access-1.1 {access points per pin of each side} -body {
    lassign [summary $good] status text
    list $status [regexp -line {^access points per class pin\s+8.67\s+13.40$} $text]
} -result {0 1}

test pin_access-1.2 {first-pass violations of each side and their kinds} -body {
    lassign [summary $good] status text
    list [regexp -line {^violations after the first iteration\s+6\s+1$} $text] \
         [regexp -line {^first-iteration violations, kadet: 2 Metal Spacing Metal2$} $text]
} -result {1 1}

# garbled or missing input
test pin_access-2.1 {a missing router counter fails} -body {
    summary [variant counter kit/place.log "#stdCellGenAp = 154\n"]
} -match glob -result {1 {summary: no #stdCellValidViaAp line in */kit/place.log}}

test pin_access-2.2 {an unreadable violation count fails} -body {
    summary [variant garbled kadet/full.figures "violations many\n"]
} -match glob -result {1 {summary: no figure violations in */kadet/full.figures}}

test pin_access-2.3 {a first pass that disagrees with the full run fails} -body {
    summary [variant disagree kadet/first.figures "violations 5\n"]
} -match glob -result {1 {summary: */kadet: the first-iteration run and the full run disagree on iteration 0}}

test pin_access-2.4 {a full run with no iteration fails} -body {
    summary [variant noiteration kit/full.log ""]
} -match glob -result {1 {summary: no iteration in */kit/full.log}}

test pin_access-2.5 {a missing file fails} -body {
    summary [variant missing kit/place.figures -]
} -match glob -result {1 {summary: missing file */kit/place.figures}}

remove_scratch
cleanupTests
