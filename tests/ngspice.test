#-----------------------------------------------------------------------
# ngspice.test   KADET ngspice runner: start-up, header and job pool
#-----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set stand_in [file join $root tests cases ngspice bin]

proc probe {folder body} {
    lassign [in_scratch $folder $body] status stdout stderr
    return [list $status [string trim $stdout] [string trim $stderr]]
}

# Scratch kit whose .spiceinit holds the given lines; every osdi file it
# names under $PDK_ROOT/$PDK is made, except those in missing.
proc fake_kit {lines {missing {}}} {
    set kit [scratch]
    set folder [file join $kit ihp-sg13g2 libs.tech ngspice]
    file mkdir [file join $folder osdi] [file join $folder models]
    write_file [file join $folder models cornerMOSlv.lib] ""
    write_file [file join $folder .spiceinit] [join $lines \n]\n
    foreach line $lines {
        if {[regexp {osdi/(\S+\.osdi)} $line -> name] && $name ni $missing} {
            write_file [file join $folder osdi $name] ""
        }
    }
    return $kit
}

# Runs body with PDK_ROOT at the kit, in a scratch project.
proc with_kit {kit body} {
    probe [scratch] "set ::env(PDK_ROOT) [list $kit]\n$body"
}

#-----------------------------------------------------------------------
# start-up and header
#-----------------------------------------------------------------------

test ngspice-1.1 {the start-up loads every compiled model of the kit's own, on one thread} -body {
    set kit [fake_kit {
        "* a kit start-up"
        "osdi  '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/first.osdi'"
        "*osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/commented.osdi'"
        "osdi  '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/second.osdi'"
    }]
    lassign [with_kit $kit {
        kadet::ngspice::spiceinit [kadet::path]
        puts [kadet::read_text [kadet::path .spiceinit] start-up]
    }] status stdout
    list $status [string map [list $kit KIT] $stdout]
} -result {0 {* ngspice start-up for one KADET run
set num_threads=1
set ngbehavior=hsa
osdi 'KIT/ihp-sg13g2/libs.tech/ngspice/osdi/first.osdi'
osdi 'KIT/ihp-sg13g2/libs.tech/ngspice/osdi/second.osdi'}}

test ngspice-1.2 {a compiled model that the kit names but lacks fails} -body {
    set kit [fake_kit {"osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/gone.osdi'"} gone.osdi]
    lassign [with_kit $kit {kadet::ngspice::spiceinit [kadet::path]}] status stdout stderr
    list $status [string match "*loads */osdi/gone.osdi, which is missing" $stderr]
} -result {1 1}

test ngspice-1.3 {a kit start-up with no compiled model fails} -body {
    lassign [with_kit [fake_kit {"* nothing"}] {kadet::ngspice::spiceinit [kadet::path]}] status stdout stderr
    list $status [string match "*loads no compiled model" $stderr]
} -result {1 1}

test ngspice-1.4 {a kit without its start-up fails} -body {
    lassign [with_kit [scratch] {kadet::ngspice::osdi}] status stdout stderr
    list $status [string match "*the kit's ngspice start-up is missing*" $stderr]
} -result {1 1}

test ngspice-1.5 {the header gives the corner's models, temperature, supply and netlists} -body {
    lassign [with_kit [fake_kit {"osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/a.osdi'"}] {
        puts [join [kadet::ngspice::header {name slow process ss vdd 1.08 temp 125} {a.spice b.spice}] \n]
    }] status stdout
    list $status [regsub {^\.lib \S+/} $stdout {.lib }]
} -result {0 {.lib cornerMOSlv.lib mos_ss
.temp 125
.param vdd=1.08
.include a.spice
.include b.spice}}

test ngspice-1.6 {a kit without its model library fails} -body {
    lassign [with_kit [scratch] {kadet::ngspice::models tt}] status stdout stderr
    list $status [string match "*the kit's device models are missing*" $stderr]
} -result {1 1}

#-----------------------------------------------------------------------
# job pool, with a stand-in ngspice
#-----------------------------------------------------------------------

# Folders of n jobs in a scratch tree, each with its deck (the exit
# status that the stand-in takes) and a .spiceinit.
proc jobs {tree statuses} {
    set jobs {}
    set index 0
    foreach status $statuses {
        set folder [file join $tree job[incr index]]
        write_file [file join $folder deck.sp] "$status\n"
        write_file [file join $folder .spiceinit] "set num_threads=1\n"
        lappend jobs [dict create folder $folder deck deck.sp label job$index]
    }
    return $jobs
}

# Runs the pool in a child with the stand-in first on PATH, a callback
# that fails for a job whose log holds 'refuse', and prints each
# failure and the callbacks' order of jobs.
proc pool {statuses limit {tree ""}} {
    if {$tree eq ""} {
        set tree [scratch]
    }
    pool_of [jobs $tree $statuses] $limit
}

proc pool_of {jobs limit} {
    global stand_in env
    probe [scratch] "
        set ::env(PATH) [list $stand_in:$env(PATH)]
        set ::called {}
        proc collect {job log} {
            if {\[string match *refuse* \[kadet::read_text \$log log\]\]} {
                kadet::fail \"refused by the callback\" 1
            }
            lappend ::called \[dict get \$job label\]
        }
        set failures \[kadet::ngspice::pool [list $jobs] $limit collect\]
        foreach {job message} \$failures {
            puts \"\[dict get \$job label\]: \[regsub {see .*} \$message {see LOG}\]\"
        }
        puts \[lsort \$::called\]
        puts \$::env(OMP_NUM_THREADS)
    "
}

test ngspice-2.1 {every job runs, however many at a time} -body {
    list [pool {0 0 0 0 0} 1] [pool {0 0 0 0 0} 2] [pool {0 0 0} 8]
} -result {{0 {job1 job2 job3 job4 job5
1} {}} {0 {job1 job2 job3 job4 job5
1} {}} {0 {job1 job2 job3
1} {}}}

test ngspice-2.2 {a job whose ngspice exits non-zero fails and the others go on} -body {
    pool {0 3 0} 1
} -result {0 {job2: ngspice failed (child process exited abnormally); see LOG
job1 job3
1} {}}

test ngspice-2.3 {a callback that stops fails its job} -body {
    pool {0 refuse 0} 2
} -result {0 {job2: refused by the callback
job1 job3
1} {}}

test ngspice-2.4 {a job without its deck fails and the queue still drains} -body {
    set tree [scratch]
    set jobs [jobs $tree {0 0 0}]
    file delete [file join $tree job1 deck.sp]
    lassign [pool_of $jobs 1] status stdout
    list $status $stdout
} -match glob -result {0 {job1: no deck deck.sp or no .spiceinit in *
job2 job3
1}}

test ngspice-2.5 {the output of each job is kept in its folder} -body {
    set tree [scratch]
    pool {0 0} 2 $tree
    list [string trim [read_file [file join $tree job1 ngspice.out]]] \
        [string trim [read_file [file join $tree job2 ngspice.out]]]
} -result {{stand-in ran deck.sp with 0} {stand-in ran deck.sp with 0}}

test ngspice-2.6 {no more jobs run at once than the limit} -body {
    set tree [scratch]
    pool {0 0 0 0 0 0} 2 $tree
    set most 0
    set now 0
    foreach line [split [string trim [read_file [file join $tree job1 .. running]]] \n] {
        incr now [expr {$line eq "start" ? 1 : -1}]
        set most [expr {max($most, $now)}]
    }
    list $most $now
} -result {2 0}

test ngspice-2.7 {no jobs at a time fails} -body {
    lindex [pool {0} 0] 2
} -result {kadet: ngspice jobs at a time must be a whole number above 0}

test ngspice-2.8 {without ngspice on PATH nothing runs} -body {
    set jobs [jobs [scratch] {0}]
    probe [scratch] "
        set ::env(PATH) [list [scratch]]
        kadet::ngspice::pool [list $jobs] 1 {}
    "
} -result {1 {} {kadet: ngspice is not on PATH}}

test ngspice-2.9 {one deck run alone gives its output, or stops when ngspice fails} -body {
    set tree [scratch]
    set jobs [jobs $tree {0 5}]
    probe [scratch] "
        set ::env(PATH) [list $stand_in:$::env(PATH)]
        puts \[string trim \[kadet::ngspice::run [list [file join $tree job1]] deck.sp\]\]
        kadet::ngspice::run [list [file join $tree job2]] deck.sp
    "
} -match glob -result {1 {stand-in ran deck.sp with 0} {kadet: ngspice failed (child process exited abnormally); see *job2/ngspice.out}}

remove_scratch
cleanupTests
