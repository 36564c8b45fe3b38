#-----------------------------------------------------------------------
# views.test   KADET build steps: commit, Magic runs, layout stamps
#-----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set scratch_root [file join $root build test views-[pid]]

proc scratch {} {
    set folder [file join $::scratch_root [incr ::scratch_count]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# commit moves all or nothing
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
    list $status [read_file $folder/out/a.lef] [string match "*missing*b.lef*" $stderr]
} -result {1 {old a} 1}

# layout stamps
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
    lindex [in_scratch $folder {kadet::normalise_mag [kadet::path cell.mag]}] 0
} -result 1

test views-2.3 {a layout of another kit fails} -setup {
    set folder [scratch]
    write_file $folder/cell.mag "magic\ntech nokit\ntimestamp 1\n<< end >>\n"
} -body {
    lindex [in_scratch $folder {kadet::normalise_mag [kadet::path cell.mag]}] 0
} -result 1

test views-2.4 {a missing layout fails} -setup {
    set folder [scratch]
} -body {
    lindex [in_scratch $folder {kadet::normalise_mag [kadet::path cell.mag]}] 0
} -result 1

# Magic runs
test views-3.1 {a Magic script that errors fails the step} -setup {
    set folder [scratch]
} -body {
    lassign [in_scratch $folder {
        kadet::magic [kadet::run_folder broken] {no_such_magic_command 1 2 3}
    }] status stdout stderr
    list $status [file exists $folder/build/run/broken/done]
} -result {1 0}

test views-3.2 {a Magic script that works writes its marker} -setup {
    set folder [scratch]
} -body {
    lassign [in_scratch $folder {
        kadet::magic [kadet::run_folder fine] {load empty -force}
    }] status
    list $status [file exists $folder/build/run/fine/done]
} -result {0 1}

test views-3.3 {a missing layout script fails draw} -setup {
    set folder [scratch]
} -body {
    lindex [in_scratch $folder {kadet::draw inv_x2}] 0
} -result 1

test views-3.4 {views of a cell with no layout fails} -setup {
    set folder [scratch]
} -body {
    lindex [in_scratch $folder {kadet::views inv_x2}] 0
} -result 1

file delete -force $scratch_root
cleanupTests
