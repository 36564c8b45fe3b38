#-----------------------------------------------------------------------
# block.tcl   KADET routed block through OpenROAD-flow-scripts
#-----------------------------------------------------------------------

namespace eval kadet {
    variable flow_home_default /opt/orfs/flow
    variable block_design      pipeline
    variable block_steps       {synth floorplan place cts route finish}

    # views of the routed block, as the flow names them and as build/block
    # keeps them
    variable block_views {
        6_final.odb  odb
        6_final.gds  gds
        6_final.def  def
        6_final.v    v
        6_final.sdc  sdc
        6_final.spef spef
    }
}

proc kadet::flow_home {} {
    global env
    variable flow_home_default
    if {[info exists env(FLOW_HOME)] && $env(FLOW_HOME) ne ""} {
        return $env(FLOW_HOME)
    }
    return $flow_home_default
}

# Last line of a flow log that tells why a step stopped.
proc kadet::flow_problem {log} {
    if {[catch {set text [read_text $log "flow log"]}]} {
        return "no output"
    }
    set found ""
    foreach line [split $text \n] {
        if {[regexp {^\[ERROR|^Error|^ERROR|\*\*\* } $line]} {
            set found [string trim $line]
            break
        }
    }
    if {$found eq ""} {
        set found [string trim [lindex [split [string trim $text] \n] end]]
    }
    return $found
}

# The flow runs in build/run/block.  Its final views are moved into
# build/block only when every step has worked, and the routed check of
# the sign-off then runs under its own name, kadet-block, so that it
# does not empty the whole run's report.
proc kadet::block {} {
    variable cells
    variable block_design
    variable block_steps
    variable block_views

    # inputs
    set flow [flow_home]
    if {![file isfile [file join $flow Makefile]]} {
        fail "no OpenROAD-flow-scripts in $flow (set FLOW_HOME)" 1
    }
    foreach tool {make openroad yosys klayout signoff} {
        if {[auto_execok $tool] eq ""} {
            fail "missing tool: $tool" 1
        }
    }
    foreach cell $cells {
        if {![file isfile [path build gds $cell.gds]]} {
            fail "no GDS of $cell in build/gds: run 'tclsh kadet.tcl views all' first" 1
        }
    }
    set config [path block config.mk]
    if {![file isfile $config]} {
        fail "no block configuration: [relative $config]" 1
    }

    # flow steps
    set work [run_folder block]
    set cores [ngspice::cores]
    set pdk_root [pdk_root]
    foreach step $block_steps {
        set started [clock seconds]
        set log [file join $work $step.log]
        if {[catch {exec make --no-print-directory -f [file join $flow Makefile] \
                        DESIGN_CONFIG=$config WORK_HOME=$work FLOW_HOME=$flow \
                        PDK_ROOT=$pdk_root NUM_CORES=$cores $step >& $log}]} {
            fail "block $step failed: [flow_problem $log] (log: [relative $log])" 1
        }
        puts "block $step: [expr {[clock seconds] - $started}] s"
    }

    # final views
    set results [file join $work results kadet $block_design base]
    set pairs {}
    dict for {name extension} $block_views {
        lappend pairs [file join $results $name] [path build block $block_design.$extension]
    }
    commit $pairs
    puts "block views: [join [lmap {name extension} $block_views {string cat build/block/$block_design.$extension}] { }]"

    # routed check
    set log [path build block signoff.log]
    set status [catch {exec signoff run [path signoff kadet.toml] --only routed \
                           -D run=block >& $log}]
    set text [string trim [read_text $log "sign-off log"]]
    set verdict [lindex [split $text \n] end]
    foreach line [split $text \n] {
        if {[regexp {^\S+\s+routed\s} $line]} {
            puts "block routed: [string trim $line]"
        }
    }
    puts "block: $verdict"
    if {$status} {
        fail "the routed check failed (log: [relative $log])" 1
    }
}
