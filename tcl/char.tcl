#-----------------------------------------------------------------------
# char.tcl   KADET characteriser: decks, sessions and stored results
#-----------------------------------------------------------------------

namespace eval kadet::char {
    # kit grids of the x1 cells, ns and pF
    variable kit_slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable kit_loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
    variable kit_max_transition 2.5074

    # thresholds, as the kit's Liberty states them
    variable slew_low  0.2
    variable slew_high 0.8

    # edges that only lead up to a measurement, 20% to 80%, ns
    variable quick 0.05

    # searches
    variable first_steps  12
    variable seeded_steps 6
    variable widenings    3
    variable seed_width   0.064
    variable pushout      1.10
    variable end_share    0.10

    # ngspice
    variable max_step 20p
    variable options {
        delay "method=gear trtol=0.15 chgtol=1e-15"
        trial "method=gear trtol=0.15"
    }


    # cells that the characteriser knows, in Liberty order
    variable cells {inv_x2 buf_x4 tiehilo detff_jk_x1 detff_pe_x1}

    # keys that each kind of description must hold
    variable required {
        combinational {kind ports inputs outputs function arcs drive}
        tie           {kind ports inputs outputs function}
        detff         {kind ports inputs outputs clock data storage max_capacitance
                       max_transition setup_bracket hold_bracket}
    }
}

#-----------------------------------------------------------------------
# descriptions and grids
#-----------------------------------------------------------------------

# A description is a Tcl list of keys and values, with comment lines.
proc kadet::char::description {cell {folder ""}} {
    variable required
    if {$folder eq ""} {
        set folder [kadet::path cells]
    }
    set file [file join $folder $cell.tcl]
    set text [kadet::read_text $file "description of $cell"]
    set lines [lmap line [split $text \n] {
        if {[string match #* [string trim $line]]} continue
        set line
    }]
    set body [join $lines \n]
    if {[catch {llength $body} count] || $count % 2} {
        kadet::fail "[kadet::relative $file]: not a list of keys and values" 1
    }
    set found [dict create {*}$body]
    if {![dict exists $found kind] || ![dict exists $required [dict get $found kind]]} {
        kadet::fail "[kadet::relative $file]: kind is one of [join [dict keys $required] {, }]" 1
    }
    foreach key [dict get $required [dict get $found kind]] {
        if {![dict exists $found $key]} {
            kadet::fail "[kadet::relative $file]: $key is missing" 1
        }
    }
    if {[dict get $found kind] eq "detff"} {
        foreach key {max_capacitance max_transition} {
            set value [dict get $found $key]
            if {![string is double -strict $value] || $value <= 0} {
                kadet::fail "[kadet::relative $file]: $key is no positive number" 1
            }
        }
        set storage [dict get $found storage]
        if {[catch {llength $storage} count] || $count == 0 || $count % 2} {
            kadet::fail "[kadet::relative $file]: storage is a list of node and Q or !Q" 1
        }
        foreach {node sense} $storage {
            if {$sense ni {Q !Q}} {
                kadet::fail "[kadet::relative $file]: storage gives node $node the level '$sense', not Q or !Q" 1
            }
        }
        foreach key {setup_bracket hold_bracket} {
            lassign [dict get $found $key] low high
            if {[llength [dict get $found $key]] != 2 || ![string is double -strict $low]
                || ![string is double -strict $high] || $low >= $high} {
                kadet::fail "[kadet::relative $file]: $key is {low high}, ns" 1
            }
        }
    }
    dict set found cell $cell
    return $found
}

# Seven points from first to last, each the same ratio above the one
# before.
proc kadet::char::geometric {first last {count 7}} {
    set ratio [expr {pow(double($last) / $first, 1.0 / ($count - 1))}]
    set points {}
    for {set at 0} {$at < $count} {incr at} {
        lappend points [format %.4g [expr {$first * pow($ratio, $at)}]]
    }
    lset points end [format %.4g $last]
    return $points
}

# Slews and loads of a cell's tables.  Combinational cells take the
# kit's slews and its x1 loads times their drive.  A DETFF's slews run
# up to max_transition and its loads up to max_capacitance.
proc kadet::char::grids {description} {
    variable kit_slews
    variable kit_loads
    variable kit_max_transition
    switch -- [dict get $description kind] {
        combinational {
            set drive [dict get $description drive]
            set slews $kit_slews
            set loads [lmap load $kit_loads {format %.4g [expr {$load * $drive}]}]
            set limit $kit_max_transition
        }
        detff {
            set top [dict get $description max_capacitance]
            set limit [dict get $description max_transition]
            set slews [geometric [lindex $kit_slews 0] $limit]
            set loads [list [lindex $kit_loads 0]]
            foreach load [lrange $kit_loads 1 end] {
                lappend loads [format %.4g [expr {$load * $top / [lindex $kit_loads end]}]]
            }
        }
        default {
            return {}
        }
    }
    foreach name {slews loads} {
        set values [set $name]
        foreach before [lrange $values 0 end-1] after [lrange $values 1 end] {
            if {$after <= $before} {
                set limit [expr {$name eq "slews" ? "max_transition" : "max_capacitance"}]
                kadet::fail "[dict get $description cell]: the $name of its tables do not rise ([join $values {, }]); is $limit too small?" 1
            }
        }
    }
    set constraint [list [lindex $slews 0] [lindex $slews 3] [lindex $slews end]]
    return [dict create slews $slews loads $loads constraint $constraint max_transition $limit]
}

#-----------------------------------------------------------------------
# corners and netlists
#-----------------------------------------------------------------------

# Corners of the locked limits file: name, process, vdd and temp.
proc kadet::char::corners {{file ""}} {
    if {$file eq ""} {
        set file [kadet::path signoff kadet.limits.toml]
    }
    set text [kadet::read_text $file "limits file"]
    set found {}
    foreach block [lrange [split [string map {{[[corner]]} \x01} $text] \x01] 1 end] {
        set block [lindex [split [string map {"\n\[" \x02} $block] \x02] 0]
        set entry {}
        foreach line [split $block \n] {
            if {[regexp {^\s*(\w+)\s*=\s*"?([^"#]*?)"?\s*(#.*)?$} $line -> key value]} {
                dict set entry $key $value
            }
        }
        foreach key {name process vdd temp} {
            if {![dict exists $entry $key]} {
                kadet::fail "[kadet::relative $file]: a corner has no $key" 1
            }
        }
        dict set found [dict get $entry name] $entry
    }
    return $found
}

proc kadet::char::corner {name} {
    set all [corners]
    if {![dict exists $all $name]} {
        kadet::fail "unknown corner '$name' (corners: [join [dict keys $all] {, }])"
    }
    return [dict get $all $name]
}

# The netlist that signoff extract wrote.  It must come from the layout
# in mag/, as the copy that views keeps in build/views shows, and be
# newer than the schematic that it was matched against.
proc kadet::char::netlist {cell} {
    set file [kadet::path build extracted $cell.spice]
    set again "run 'tclsh kadet.tcl views $cell'"
    if {![file isfile $file]} {
        kadet::fail "no extracted netlist for $cell: [kadet::relative $file] is missing; $again" 1
    }
    set layout [kadet::path mag $cell.mag]
    set used [kadet::path build views $cell.mag]
    if {![file isfile $used] || ![file isfile $layout]
        || [kadet::read_text $used layout] ne [kadet::read_text $layout layout]} {
        kadet::fail "the extracted netlist of $cell is stale: it was not made from [kadet::relative $layout]; $again" 1
    }
    set schematic [kadet::path spice $cell.spice]
    if {[file exists $schematic] && [file mtime $schematic] > [file mtime $file]} {
        kadet::fail "the extracted netlist of $cell is stale: [kadet::relative $schematic] is newer; $again" 1
    }
    return $file
}

#-----------------------------------------------------------------------
# deck pieces
#-----------------------------------------------------------------------

proc kadet::char::models {process} {
    set file [file join [kadet::pdk_root] ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    if {![file exists $file]} {
        kadet::fail "the kit's device models are missing: $file" 1
    }
    return ".lib $file mos_$process"
}

proc kadet::char::spiceinit {folder} {
    set osdi [file join [kadet::pdk_root] ihp-sg13g2 libs.tech ngspice osdi]
    set lines [list "* ngspice start-up for one characterisation session" \
                   "set num_threads=1" "set ngbehavior=hsa"]
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        lappend lines "osdi '[file join $osdi $model.osdi]'"
    }
    kadet::write_text [file join $folder .spiceinit] [join $lines \n]\n
}

# Circuit file: header, the cell, its sources and load.  Delay and
# leakage circuits take the tighter options, since a 20% to 80% slew of
# under 20 ps at a light load came out 8 ps long with ngspice's default
# truncation tolerance; trials need only the verdict.
proc kadet::char::circuit {folder name title corner netlist params body} {
    variable options
    set kind [expr {[string match trial_* $name] ? "trial" : "delay"}]
    set lines [list "* $title" [models [dict get $corner process]] \
                   ".option [dict get $options $kind]" \
                   ".temp [dict get $corner temp]" \
                   ".param vdd=[dict get $corner vdd]"]
    foreach {key value} $params {
        lappend lines ".param $key=$value"
    }
    lappend lines ".include $netlist" {*}$body ".end"
    kadet::write_text [file join $folder $name] [join $lines \n]\n
}

# Circuit of one static state: inputs at their levels and the named
# nodes started at theirs by .ic.  A long transient with no fine step
# then settles the state.  An operating point would not do: with only
# the latch nodes set, op found detff_jk_x1's latch at mid-rail at the
# slow corner, and a node of detff_pe_x1 (b with Q at 1, which M17
# charges to a threshold below VDD) takes about 100 us to settle.
proc kadet::char::state_circuit {folder name title corner netlist body levels nodes} {
    foreach {node bit} $levels {
        lappend body "V$node $node 0 [level $bit]"
    }
    set sets {}
    foreach {node bit} $nodes {
        lappend sets "v($node)=[expr {$bit ? [dict get $corner vdd] : 0}]"
    }
    if {[llength $sets]} {
        lappend body ".ic [join $sets { }]"
    }
    circuit $folder $name $title $corner $netlist {} $body
}

# Control lines that take each state's supply current, the mean over
# the last tenth of 400 us.
proc kadet::char::state_lines {states} {
    set lines {}
    foreach state $states {
        lappend lines "source leakage_$state.cir" "tran 1u 400u 0 20u" \
            "meas tran i$state avg i(vvdd) from=360u to=400u" \
            "echo \"KADET leakage $state \$&i$state\"" "destroy all"
    }
    return $lines
}

# PWL source from a start level and a list of {time-expression level}
# changes; each change is a ramp of the named length centred on its time.
proc kadet::char::pwl {name node start changes ramp} {
    set points [list 0 [level $start]]
    set now $start
    foreach {time to} $changes {
        lappend points "{$time-$ramp/2}" [level $now] "{$time+$ramp/2}" [level $to]
        set now $to
    }
    return "V$name $node 0 PWL([join $points { }])"
}

proc kadet::char::level {bit} {
    return [expr {$bit ? "{vdd}" : "0"}]
}

# ngspice vector of numbers in ns, in seconds.
proc kadet::char::compose {name values} {
    return "compose $name values [join [lmap value $values {format %.6ge-9 $value}] { }]"
}

# Opening lines of a control block.  Vectors that live across
# transients are made in the constant plot, which destroy leaves.
proc kadet::char::preamble {cell corner grids names} {
    set lines [list "* $cell characterisation at [dict get $corner name]" ".control" \
                   "set noaskquit" "setplot const"]
    foreach name $names {
        lappend lines "let $name = 0"
    }
    if {[dict size $grids]} {
        lappend lines [compose slews [dict get $grids slews]] \
            [compose loads [dict get $grids loads]] \
            [compose cslews [dict get $grids constraint]]
    }
    return $lines
}

# Opening of the loop over a delay grid: the point's ramp, load and half
# period, and one transient of so many half periods.  The half period
# lets Q settle at the heaviest load before the next edge.
proc kadet::char::grid_loop {halves} {
    variable max_step
    return [list "source delay.cir" \
                "let const.si = 0" \
                "while const.si < 7" \
                "  let const.li = 0" \
                "  while const.li < 7" \
                "    let const.ramp = const.slews\[const.si\] / 0.6" \
                "    let const.load = const.loads\[const.li\] * 1e-3" \
                "    let const.hp = 3e-9 + 3 * const.ramp + const.load * 25e3" \
                "    alterparam ramp = \$&const.ramp" \
                "    alterparam hp = \$&const.hp" \
                "    alterparam load = \$&const.load" \
                "    reset" \
                "    let const.stop = $halves * const.hp" \
                "    tran 1p \$&const.stop 0 $max_step"]
}

#-----------------------------------------------------------------------
# combinational cells
#-----------------------------------------------------------------------

# One transient for each grid point: the input rises at hp and falls
# at 2 hp.  Energies are taken over each half period, the input's
# charge at the lightest load, and leakage in its own transient.
proc kadet::char::deck_combinational {folder description corner netlist grids} {
    variable max_step
    set cell   [dict get $description cell]
    set input  [lindex [dict get $description inputs] 0]
    set output [lindex [dict get $description outputs] 0]
    set ports  [dict get $description ports]
    set nodes  [lmap port $ports {string tolower $port}]
    set nodes  [lmap node $nodes {expr {$node eq "vdd" ? "vdd" : $node eq "vss" ? "0" : $node}}]
    set in [string tolower $input]
    set out [string tolower $output]

    set body [list \
        "Vvdd vdd 0 {vdd}" \
        [pwl $in $in 0 {hp 1 2*hp 0} ramp] \
        "Xdut [join $nodes { }] $cell" \
        "Cload $out 0 {load}"]
    circuit $folder delay.cir "$cell delays" $corner $netlist \
        {ramp 100p hp 4n load 1f} $body

    foreach bit {0 1} {
        state_circuit $folder leakage_$bit.cir "$cell leakage, $input at $bit" $corner $netlist \
            [list "Vvdd vdd 0 {vdd}" "Xdut [join $nodes { }] $cell"] [list $in $bit] {}
    }

    set vdd [dict get $corner vdd]
    set lines [preamble $cell $corner $grids {si li ramp load hp stop}]
    lappend lines {*}[grid_loop 3] \
                   "    let t1 = const.hp" \
                   "    let t2 = 2 * const.hp" \
                   "    let from1 = t1 - const.ramp / 2" \
                   "    let from2 = t2 - const.ramp / 2" \
                   "    let to1 = t1 + const.hp / 2" \
                   "    let to2 = t2 + const.hp / 2"
    # the output's first edge follows the input's rise
    set first [expr {[lindex [dict get $description arcs] 0 2] eq "negative_unate" ? "fall" : "rise"}]
    set second [expr {$first eq "fall" ? "rise" : "fall"}]
    foreach {edge from name} [list $first from1 a $second from2 b] {
        foreach {share key} {0.5 mid 0.2 low 0.8 high} {
            set value [expr {$edge eq "rise" ? $share : 1 - $share}]
            lappend lines "    let ${name}_$key = -1" \
                "    meas tran ${name}_$key when v($out)=[expr {$value * $vdd}] $edge=1 from=\$&$from"
        }
    }
    lappend lines \
        "    let e1 = -1" \
        "    meas tran e1 integ i(vvdd) from=\$&from1 to=\$&to1" \
        "    let e2 = -1" \
        "    meas tran e2 integ i(vvdd) from=\$&from2 to=\$&to2" \
        "    let c1 = -1" \
        "    meas tran c1 integ i(v$in) from=\$&from1 to=\$&to1" \
        "    let c2 = -1" \
        "    meas tran c2 integ i(v$in) from=\$&from2 to=\$&to2" \
        "    let w1 = to1 - from1" \
        "    let w2 = to2 - from2" \
        "    echo \"KADET delay \$&const.si \$&const.li \$&t1 \$&t2 \$&a_mid \$&a_low \$&a_high \$&b_mid \$&b_low \$&b_high \$&e1 \$&e2 \$&c1 \$&c2 \$&w1 \$&w2\"" \
        "    destroy all" \
        "    let const.li = const.li + 1" \
        "  end" \
        "  let const.si = const.si + 1" \
        "end" \
        {*}[state_lines {0 1}] \
        "echo \"KADET end\"" \
        "quit" ".endc" ".end"
    kadet::write_text [file join $folder char.sp] [join $lines \n]\n
}

#-----------------------------------------------------------------------
# tie cells
#-----------------------------------------------------------------------

proc kadet::char::deck_tie {folder description corner netlist grids} {
    set cell [dict get $description cell]
    set nodes [lmap port [dict get $description ports] {
        set node [string tolower $port]
        expr {$node eq "vss" ? "0" : $node}
    }]
    state_circuit $folder leakage_0.cir "$cell leakage" $corner $netlist \
        [list "Vvdd vdd 0 {vdd}" "Xdut [join $nodes { }] $cell"] {} {}
    set lines [preamble $cell $corner {} {}]
    lappend lines "source leakage_0.cir" "tran 1u 400u 0 20u" \
        "meas tran i0 avg i(vvdd) from=360u to=400u"
    foreach output [dict get $description outputs] {
        set node [string tolower $output]
        lappend lines "meas tran level_$node find v($node) at=399u" \
            "echo \"KADET level $output \$&level_$node\""
    }
    lappend lines "echo \"KADET leakage 0 \$&i0\"" "echo \"KADET end\"" "quit" ".endc" ".end"
    kadet::write_text [file join $folder char.sp] [join $lines \n]\n
}

#-----------------------------------------------------------------------
# DETFFs
#-----------------------------------------------------------------------

# Static states of a DETFF, as CK D Q.
namespace eval kadet::char {
    variable leakage_states {000 001 010 011 100 101 110 111}
}

# Delay transient: CK starts high and has seven edges, hp apart, from a
# fall.  D is set hp/2 before each edge, so that the edges give, in
# turn: Q = 0, rise to rise, fall to fall, a rise that stores the same
# value, fall to rise, rise to fall, and a fall that stores the same.
proc kadet::char::deck_detff {folder description corner netlist grids} {
    variable max_step
    variable quick
    variable leakage_states
    set cell [dict get $description cell]
    set vdd  [dict get $corner vdd]
    set dut  "Xdut d ck q vdd 0 $cell"

    # delays, slews, energies and pin charges
    set clock {}
    set data {}
    set level 1
    set values {0 1 0 0 1 0 0}
    for {set edge 0} {$edge < 7} {incr edge} {
        set level [expr {1 - $level}]
        lappend clock "[expr {$edge + 1}]*hp" $level
    }
    set now 0
    for {set edge 1} {$edge < 7} {incr edge} {
        set want [lindex $values $edge]
        if {$want != $now} {
            lappend data "[expr {$edge + 0.5}]*hp" $want
            set now $want
        }
    }
    set body [list "Vvdd vdd 0 {vdd}" [pwl ck ck 1 $clock ramp] [pwl d d 0 $data dramp] \
                  $dut "Cload q 0 {load}"]
    circuit $folder delay.cir "$cell delays" $corner $netlist \
        [list ramp 100p dramp [format %.6gn [expr {$quick / 0.6}]] hp 4n load 1f] $body

    # leakage: Q and the storage nodes of the description set by nodeset
    foreach state $leakage_states {
        lassign [split $state {}] ck d q
        set nodes [list q $q]
        foreach {node sense} [dict get $description storage] {
            lappend nodes xdut.$node [expr {$sense eq "Q" ? $q : 1 - $q}]
        }
        state_circuit $folder leakage_$state.cir "$cell leakage, CK D Q = $state" $corner $netlist \
            [list "Vvdd vdd 0 {vdd}" $dut "Cload q 0 [lindex [dict get $grids loads] 0]p"] \
            [list ck $ck d $d] $nodes
    }

    # constraint trials: the test edge at tt captures v; the edge at t0
    # stored the other value.  D moves to v at tt - s and back at tt + h.
    lassign [dict get $description setup_bracket] setup_low setup_high
    lassign [dict get $description hold_bracket] hold_low hold_high
    set far_setup [expr {$setup_high + 0.3}]
    set far_hold  [expr {$hold_high + 0.3}]
    set ramp_top [expr {[lindex [dict get $grids constraint] end] / 0.6}]
    set t0 [format %.4g [expr {0.1 + $ramp_top / 2}]]
    set tt [format %.4g [expr {$t0 + $far_setup + 1.0 + 1.5 * $ramp_top}]]
    set stop(setup) [format %.4g [expr {$tt + 2.0 + $ramp_top / 2}]]
    set stop(hold)  [format %.4g [expr {$tt + $far_hold + 1.5 + $ramp_top / 2}]]
    foreach test {rise fall} {
        foreach value {1 0} {
            set start [expr {$test eq "rise" ? 1 : 0}]
            set clock [list ${t0}n [expr {1 - $start}] ${tt}n $start]
            set data [list "${tt}n-s" $value "${tt}n+h" [expr {1 - $value}]]
            set body [list "Vvdd vdd 0 {vdd}" [pwl ck ck $start $clock ramp] \
                          [pwl d d [expr {1 - $value}] $data dramp] \
                          $dut "Cload q 0 [lindex [dict get $grids loads] 0]p"]
            circuit $folder trial_${test}_$value.cir "$cell trial, CK $test, D to $value" \
                $corner $netlist [list ramp 100p dramp 100p s ${far_setup}n h ${far_hold}n] $body
        }
    }

    set lines [preamble $cell $corner $grids {
        si li ramp load hp stop dramp point at di ci dr from ref refok trials low high
        steps width widened bracketed x pass good_high step found}]
    lappend lines "let const.dramp = [expr {$quick / 0.6}]e-9"
    lappend lines {*}[detff_delays $vdd]
    lappend lines {*}[detff_leakage]
    foreach kind {setup hold} {
        foreach test {rise fall} {
            foreach edge {rise fall} {
                lappend lines {*}[detff_constraint $description $kind $test $edge $vdd \
                                      [list t0 $t0 tt $tt stop $stop($kind) \
                                           far_setup $far_setup far_hold $far_hold]]
            }
        }
    }
    lappend lines "echo \"KADET end\"" "quit" ".endc" ".end"
    kadet::write_text [file join $folder char.sp] [join $lines \n]\n
}

proc kadet::char::detff_delays {vdd} {
    set lines [grid_loop 7.5]
    set fields {}
    # arcs: edge number, Q's edge
    foreach {name edge sense} {rr 1 rise ff 2 fall fr 4 rise rf 5 fall} {
        lappend lines "    let t_$name = [expr {$edge + 1}] * const.hp" \
            "    let from_$name = t_$name - const.ramp / 2"
        foreach {share key} {0.5 mid 0.2 low 0.8 high} {
            set value [expr {$sense eq "rise" ? $share : 1 - $share}]
            lappend lines "    let ${name}_$key = -1" \
                "    meas tran ${name}_$key when v(q)=[expr {$value * $vdd}] $sense=1 from=\$&from_$name"
            lappend fields ${name}_$key
        }
        lappend fields t_$name
    }
    # supply charge over each clock edge's half period, and CK's charge
    foreach edge {1 2 3 4 5 6} {
        lappend lines "    let from$edge = [expr {$edge + 1}] * const.hp - const.ramp / 2 - 10e-12" \
            "    let to$edge = [expr {$edge + 1.5}] * const.hp - 100e-12" \
            "    let e$edge = 0" \
            "    meas tran e$edge integ i(vvdd) from=\$&from$edge to=\$&to$edge" \
            "    let c$edge = 0" \
            "    meas tran c$edge integ i(vck) from=\$&from$edge to=\$&to$edge" \
            "    let w$edge = to$edge - from$edge"
        lappend fields e$edge c$edge w$edge
    }
    # D alone moves before edges 1 and 2
    foreach edge {1 2} {
        lappend lines "    let dfrom$edge = [expr {$edge + 0.5}] * const.hp - const.dramp / 2 - 10e-12" \
            "    let dto$edge = [expr {$edge + 1}] * const.hp - const.ramp / 2 - 50e-12" \
            "    let de$edge = 0" \
            "    meas tran de$edge integ i(vvdd) from=\$&dfrom$edge to=\$&dto$edge" \
            "    let dc$edge = 0" \
            "    meas tran dc$edge integ i(vd) from=\$&dfrom$edge to=\$&dto$edge" \
            "    let dw$edge = dto$edge - dfrom$edge"
        lappend fields de$edge dc$edge dw$edge
    }
    lappend lines "    echo \"KADET delay \$&const.si \$&const.li [join [lmap field $fields {string cat {$&} $field}] { }]\"" \
        "    destroy all" \
        "    let const.li = const.li + 1" \
        "  end" \
        "  let const.si = const.si + 1" \
        "end"
    return $lines
}

proc kadet::char::detff_leakage {} {
    variable leakage_states
    return [state_lines $leakage_states]
}

# One constraint table: kind setup or hold, the test edge of CK, and
# the edge of D that the table is for.  Grid points run in a snake, so
# that each search is seeded from the point before.
proc kadet::char::detff_constraint {description kind test edge vdd times} {
    variable max_step
    variable first_steps
    variable seeded_steps
    variable widenings
    variable seed_width
    variable pushout
    variable end_share
    dict with times {}
    set finish [format %.4g [expr {$stop + 0.1}]]

    # setup: D moves to the captured value; hold: D leaves it
    if {$kind eq "setup"} {
        set value [expr {$edge eq "rise" ? 1 : 0}]
        set param s
        lassign [dict get $description setup_bracket] low high
    } else {
        set value [expr {$edge eq "rise" ? 0 : 1}]
        set param h
        lassign [dict get $description hold_bracket] low high
    }
    set sense [expr {$value ? "rise" : "fall"}]
    set final [expr {$value ? "q_end >= [bound high $vdd]" : "q_end <= [bound low $vdd]"}]
    set settle [expr {$value ? "q_end - [bound high $vdd]" : "[bound low $vdd] - q_end"}]
    set name ${kind}_${test}_$edge

    # one trial at const.x; sets const.pass
    set trial [list \
        "    alterparam $param = \$&const.x" \
        "    reset" \
        "    tran 1p ${finish}n 0 $max_step" \
        "    let q_mid = -1" \
        "    meas tran q_mid when v(q)=[expr {$vdd / 2}] $sense=1 from=\$&const.from" \
        "    let q_again = -1" \
        "    meas tran q_again when v(q)=[expr {$vdd / 2}] cross=2 from=\$&const.from" \
        "    let q_end = -1" \
        "    meas tran q_end find v(q) at=${stop}n" \
        "    let late = q_mid - ${tt}e-9" \
        "    let push = $pushout * const.ref - late" \
        "    let settle = $settle" \
        "    let const.pass = 0" \
        "    if (q_mid > 0) & (push >= 0) & (q_again < 0) & (settle >= 0)" \
        "      let const.pass = 1" \
        "    end" \
        "    echo \"KADET trial $name \$&const.point \$&const.x \$&late \$&push \$&q_again \$&settle \$&const.pass\"" \
        "    destroy all" \
        "    let const.trials = const.trials + 1"]

    set lines [list "* $name" "source trial_${test}_$value.cir" \
                   "setplot const" \
                   "compose order values 0 1 2 5 4 3 6 7 8" \
                   "let const.point = 0" \
                   "while const.point < 9" \
                   "  let const.at = const.order\[const.point\]" \
                   "  let const.di = floor(const.at / 3)" \
                   "  let const.ci = const.at - 3 * const.di" \
                   "  let const.ramp = const.cslews\[const.ci\] / 0.6" \
                   "  let const.dr = const.cslews\[const.di\] / 0.6" \
                   "  alterparam ramp = \$&const.ramp" \
                   "  alterparam dramp = \$&const.dr" \
                   "  alterparam s = ${far_setup}e-9" \
                   "  alterparam h = ${far_hold}e-9" \
                   "  let const.from = ${tt}e-9 - const.ramp / 2" \
                   "  reset" \
                   "  tran 1p ${finish}n 0 $max_step" \
                   "  let q_ref = -1" \
                   "  meas tran q_ref when v(q)=[expr {$vdd / 2}] $sense=1 from=\$&const.from" \
                   "  let const.ref = q_ref - ${tt}e-9" \
                   "  let q_again = -1" \
                   "  meas tran q_again when v(q)=[expr {$vdd / 2}] cross=2 from=\$&const.from" \
                   "  let q_end = -1" \
                   "  meas tran q_end find v(q) at=${stop}n" \
                   "  let const.refok = 0" \
                   "  if (q_ref > 0) & (q_again < 0) & ($final)" \
                   "    let const.refok = 1" \
                   "  end" \
                   "  destroy all" \
                   "  let const.trials = 0" \
                   "  if const.point = 0" \
                   "    let const.low = ${low}e-9" \
                   "    let const.high = ${high}e-9" \
                   "    let const.steps = $first_steps" \
                   "    let const.width = 0" \
                   "  else" \
                   "    let const.low = const.found - $seed_width * 1e-9" \
                   "    let const.high = const.found + $seed_width * 1e-9" \
                   "    let const.steps = $seeded_steps" \
                   "    let const.width = $seed_width * 1e-9" \
                   "  end" \
                   "  let const.widened = 0" \
                   "  let const.bracketed = 0" \
                   "  while const.bracketed = 0" \
                   "    let const.x = const.high"]
    lappend lines {*}$trial
    lappend lines \
        "    let const.good_high = const.pass" \
        "    let const.x = const.low"
    lappend lines {*}$trial
    lappend lines \
        "    if (const.good_high = 1) & (const.pass = 0)" \
        "      let const.bracketed = 1" \
        "    else" \
        "      if (const.width = 0) | (const.widened >= $widenings)" \
        "        let const.bracketed = -1" \
        "      else" \
        "        let const.width = 2 * const.width" \
        "        let const.low = const.low - const.width" \
        "        let const.high = const.high + const.width" \
        "        let const.widened = const.widened + 1" \
        "      end" \
        "    end" \
        "  end" \
        "  let const.step = 0" \
        "  while (const.step < const.steps) & (const.bracketed = 1)" \
        "    let const.x = (const.low + const.high) / 2"
    lappend lines {*}$trial
    lappend lines \
        "    if const.pass = 1" \
        "      let const.high = const.x" \
        "    else" \
        "      let const.low = const.x" \
        "    end" \
        "    let const.step = const.step + 1" \
        "  end" \
        "  let const.found = const.high" \
        "  echo \"KADET constraint $name \$&const.di \$&const.ci \$&const.found \$&const.low \$&const.bracketed \$&const.step \$&const.trials \$&const.ref \$&const.refok\"" \
        "  let const.point = const.point + 1" \
        "end"
    return $lines
}

#-----------------------------------------------------------------------
# sessions
#-----------------------------------------------------------------------

namespace eval kadet::char {
    variable queue   {}
    variable running 0
    variable done    0
    variable total   0
    variable failed  {}
    variable started
    variable logs
}

proc kadet::char::cores {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

# Runs every session, at most jobs at a time, and returns the failures
# as {session message}.
proc kadet::char::run_sessions {sessions jobs} {
    global env
    variable queue $sessions
    variable running 0
    variable done 0
    variable total [llength $sessions]
    variable failed {}
    set env(OMP_NUM_THREADS) 1
    while {$running < $jobs && [llength $queue]} {
        launch
    }
    while {$running} {
        vwait kadet::char::running
    }
    return $failed
}

# ngspice's output comes through the pipe and is copied into the run
# folder's ngspice.out.  A shell redirection would close the pipe at the
# start, and the close that waits for the process would then hold up
# every other session.
proc kadet::char::launch {} {
    variable queue
    variable running
    variable started
    variable logs
    set queue [lassign $queue session]
    set folder [dict get $session folder]
    set here [pwd]
    cd $folder
    set pipe [open [list | ngspice -b char.sp 2>@1] r]
    cd $here
    set logs($pipe) [open [file join $folder ngspice.out] w]
    fconfigure $pipe -blocking 0 -translation binary
    fconfigure $logs($pipe) -translation binary
    set started($pipe) [clock milliseconds]
    fileevent $pipe readable [list kadet::char::finished $pipe $session]
    incr running
}

proc kadet::char::finished {pipe session} {
    variable queue
    variable running
    variable done
    variable total
    variable failed
    variable started
    variable logs
    puts -nonewline $logs($pipe) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    close $logs($pipe)
    unset logs($pipe)
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    set seconds [expr {([clock milliseconds] - $started($pipe)) / 1000}]
    unset started($pipe)
    set name "[dict get $session cell] at [dict get $session corner]"
    if {$status} {
        lappend failed $session "ngspice failed ([lindex [split $message \n] 0]); see [kadet::relative [dict get $session folder]]/ngspice.out"
    } elseif {[catch {collect $session} message options]} {
        lappend failed $session [lindex [kadet::failure $message $options] 1]
    }
    incr done
    puts "char: $done of $total done ($name, $seconds s)"
    flush stdout
    if {[llength $queue]} {
        launch
    }
    incr running -1
}

# Results of a finished session, stored beside its deck.
proc kadet::char::collect {session} {
    set folder [dict get $session folder]
    set where [kadet::relative $folder]/ngspice.out
    set text [kadet::read_text [file join $folder ngspice.out] "ngspice output"]
    set found [results $text [dict get $session description] [dict get $session corner_facts] \
                   [dict get $session grids] $where]
    dict set found netlist [kadet::relative [dict get $session netlist]]
    if {![regexp -line {^\*\* ngspice-(\S+)} $text -> version]
        && ![regexp -line {^ngspice-(\S+) done} $text -> version]} {
        kadet::fail "$where: no ngspice version in the output" 1
    }
    dict set found ngspice $version
    store [results_file [dict get $session corner] [dict get $session cell]] $found
}

# Run folder of one session: emptied, except for the last results.
proc kadet::char::session_folder {corner cell} {
    set folder [kadet::path build char $corner $cell]
    file mkdir $folder
    foreach item [glob -nocomplain -directory $folder * .spiceinit] {
        if {[file tail $item] ne "results"} {
            file delete -force $item
        }
    }
    return $folder
}

#-----------------------------------------------------------------------
# command
#-----------------------------------------------------------------------

proc kadet::char::longest_first {a b} {
    set rank {detff 0 combinational 1 tie 2}
    return [expr {[dict get $rank [dict get $a description kind]] - [dict get $rank [dict get $b description kind]]}]
}

proc kadet::char::usage {} {
    return "usage: tclsh kadet.tcl char --corner typ|slow|typ,slow \[--cells CELL,...\] \[--jobs N\] \[--write-only\]"
}

proc kadet::char::command {argv} {
    variable cells
    set chosen_corners {}
    set chosen $cells
    set jobs [cores]
    set write_only 0
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            --corner - --cells - --jobs {
                if {![llength $argv]} {
                    kadet::fail "$word needs a value"
                }
                set argv [lassign $argv value]
                switch -- $word {
                    --corner { set chosen_corners [split $value ,] }
                    --cells  { set chosen [split $value ,] }
                    --jobs   {
                        if {![string is integer -strict $value] || $value < 1} {
                            kadet::fail "--jobs takes a whole number above 0"
                        }
                        set jobs $value
                    }
                }
            }
            --write-only {
                set write_only 1
            }
            default {
                kadet::fail "char: unknown word '$word'; [usage]"
            }
        }
    }
    if {![llength $chosen_corners]} {
        kadet::fail "char needs --corner; [usage]"
    }
    if {![llength $chosen]} {
        kadet::fail "--cells names no cell"
    }
    foreach {what list} [list corner $chosen_corners cell $chosen] {
        if {[llength [lsort -unique $list]] != [llength $list]} {
            kadet::fail "a $what is named twice: [join $list ,]"
        }
    }
    set facts {}
    foreach name $chosen_corners {
        dict set facts $name [corner $name]
    }
    foreach cell $chosen {
        if {$cell ni $cells} {
            kadet::fail "unknown cell '$cell' (characterised cells: [join $cells {, }])"
        }
    }
    kadet::take_lock

    # all sessions of every corner share the workers
    if {!$write_only} {
        set sessions {}
        foreach corner $chosen_corners {
            foreach cell $chosen {
                set description [description $cell]
                set netlist [netlist $cell]
                set grids [grids $description]
                set folder [session_folder $corner $cell]
                spiceinit $folder
                deck_[dict get $description kind] $folder $description [dict get $facts $corner] $netlist $grids
                lappend sessions [dict create cell $cell corner $corner corner_facts [dict get $facts $corner] \
                                      folder $folder description $description grids $grids netlist $netlist]
            }
        }
        # DETFFs first, since they take the longest
        set sessions [lsort -command kadet::char::longest_first $sessions]
        puts "char: [llength $sessions] sessions at [join $chosen_corners {, }], $jobs at a time"
        flush stdout
        set failed [run_sessions $sessions $jobs]
        if {[llength $failed]} {
            foreach {session message} $failed {
                puts stderr "char: [dict get $session cell] at [dict get $session corner]: $message"
            }
            kadet::fail "[expr {[llength $failed] / 2}] of [llength $sessions] sessions failed; no view was written" 1
        }
    }
    # every corner's stored results are read before any view is written
    set results {}
    foreach corner $chosen_corners {
        foreach cell $cells {
            dict set results $corner $cell [load $corner $cell]
        }
    }
    foreach corner $chosen_corners {
        write_views $corner [dict get $results $corner]
    }
}

# Liberty of the corner from every cell's stored results; then the
# Verilog models from the typical results and the datasheets, when the
# results of both corners are there.
proc kadet::char::write_views {corner results} {
    variable cells
    set name [kadet::liberty::name $corner]
    set file [kadet::path build lib $name.lib]
    file mkdir [file dirname $file]
    kadet::write_text $file.new [kadet::liberty::library $corner $cells $results]
    file rename -force $file.new $file
    puts "char: wrote [kadet::relative $file]"
    views_after $corner $results
}
