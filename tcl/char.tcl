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

    # longest CK level tried for min_pulse_width, ns; the shortest is
    # two ramps, so that the level has a top
    variable pulse_top    2.0

    # ngspice
    variable max_step 20p
    variable options {
        delay "method=gear trtol=0.15 chgtol=1e-15"
        trial "method=gear trtol=0.15"
    }


    # keys of every description, and those of each kind
    variable common {kind title ports}
    variable required {
        combinational {banner sentence footprint inputs outputs function arcs drive}
        tie           {banner sentence footprint inputs outputs function}
        detff         {banner sentence footprint inputs outputs clock data storage
                       max_capacitance max_transition setup_bracket hold_bracket}
        fill          {}
        antenna       {}
    }
    variable optional {
        detff {sizing capture_misses}
    }

    # kinds that the characteriser measures
    variable measured {combinational tie detff}
}

#-----------------------------------------------------------------------
# descriptions and grids
#-----------------------------------------------------------------------

# A description is a Tcl list of keys and values, with comment lines.
proc kadet::char::description {cell {folder ""}} {
    variable common
    variable required
    variable optional
    if {$folder eq ""} {
        set folder [kadet::path cells]
    }
    set file [file join $folder $cell.tcl]
    set name [kadet::relative $file]
    set text [kadet::read_text $file "description of $cell"]
    set lines [lmap line [split $text \n] {
        if {[string match #* [string trim $line]]} continue
        set line
    }]
    set found [kadet::pairs [join $lines \n] "" $name]
    if {![dict exists $found kind] || ![dict exists $required [dict get $found kind]]} {
        kadet::fail "$name: kind is one of [join [dict keys $required] {, }]" 1
    }
    set kind [dict get $found kind]
    set keys [concat $common [dict get $required $kind]]
    foreach key $keys {
        if {![dict exists $found $key]} {
            kadet::fail "$name: $key is missing" 1
        }
    }
    set allowed [concat $keys [expr {[dict exists $optional $kind] ? [dict get $optional $kind] : {}}]]
    foreach key [dict keys $found] {
        if {$key ni $allowed} {
            kadet::fail "$name: $key is no key of a $kind description" 1
        }
    }
    check_ports $found $name
    if {$kind eq "detff"} {
        foreach key {max_capacitance max_transition} {
            set value [dict get $found $key]
            if {![string is double -strict $value] || $value <= 0} {
                kadet::fail "$name: $key is no positive number" 1
            }
        }
        set storage [dict get $found storage]
        if {[catch {llength $storage} count] || $count == 0 || $count % 2} {
            kadet::fail "$name: storage is a list of node and Q or !Q" 1
        }
        foreach {node sense} $storage {
            if {$sense ni {Q !Q}} {
                kadet::fail "$name: storage gives node $node the level '$sense', not Q or !Q" 1
            }
        }
        foreach key {setup_bracket hold_bracket} {
            lassign [dict get $found $key] low high
            if {[llength [dict get $found $key]] != 2 || ![string is double -strict $low]
                || ![string is double -strict $high] || $low >= $high} {
                kadet::fail "$name: $key is {low high}, ns" 1
            }
        }
        foreach key {clock data} {
            if {[dict get $found $key] ni [dict get $found inputs]} {
                kadet::fail "$name: the $key pin [dict get $found $key] is no input" 1
            }
        }
        if {[dict exists $found capture_misses]} {
            check_misses [dict get $found capture_misses] $name
        }
    }
    dict set found cell $cell
    return $found
}

# Combinations at which the whole sign-off run misses the cell's
# capture_range row, each named as the run names it, "CORNER temp=T
# vdd=V", with a sign-off corner and T and V inside the corners' span
# (kadet::ngspice::span), each once.
proc kadet::char::check_misses {misses name} {
    if {[catch {llength $misses} count] || $count == 0} {
        kadet::fail "$name: capture_misses is no list of combinations" 1
    }
    lassign [dict get [kadet::ngspice::span] vdd] least_vdd most_vdd
    lassign [dict get [kadet::ngspice::span] temp] least_temp most_temp
    foreach miss $misses {
        if {![regexp {^(\w+) temp=(-?[0-9]+) vdd=([0-9]+(\.[0-9]+)?)$} $miss -> corner temp vdd]} {
            kadet::fail "$name: capture_misses holds '$miss', not 'CORNER temp=T vdd=V'" 1
        }
        if {$corner ni $kadet::corners} {
            kadet::fail "$name: capture_misses names the corner '$corner', not one of [join $kadet::corners {, }]" 1
        }
        if {$temp < $least_temp || $temp > $most_temp || $vdd < $least_vdd || $vdd > $most_vdd} {
            kadet::fail "$name: capture_misses holds '$miss', outside $least_temp to $most_temp C and $least_vdd to $most_vdd V" 1
        }
        if {[llength [lsearch -all -exact $misses $miss]] > 1} {
            kadet::fail "$name: capture_misses names '$miss' twice" 1
        }
    }
}

# Ports in schematic order: VDD, VSS and every input and output once,
# and nothing else.
proc kadet::char::check_ports {found name} {
    set ports [dict get $found ports]
    if {[catch {llength $ports} count] || $count == 0} {
        kadet::fail "$name: ports is no list of pin names" 1
    }
    set signals {}
    foreach key {inputs outputs} {
        if {[dict exists $found $key]} {
            lappend signals {*}[dict get $found $key]
        }
    }
    foreach pin [list {*}$signals VDD VSS] {
        if {[llength [lsearch -all -exact $ports $pin]] != 1} {
            kadet::fail "$name: ports must name $pin once" 1
        }
    }
    if {[dict get $found kind] in {fill antenna}} {
        return
    }
    foreach port $ports {
        if {$port ni [list {*}$signals VDD VSS]} {
            kadet::fail "$name: port $port is neither an input, an output nor a supply" 1
        }
    }
}

# Instance line of a cell from its ports in schematic order.  A port's
# node is its name in lower case, VSS is ground and VDD the node vdd;
# nodes maps a port to another node.
proc kadet::char::instance {name description {nodes {}}} {
    set line [list X$name]
    foreach port [dict get $description ports] {
        if {[dict exists $nodes $port]} {
            lappend line [dict get $nodes $port]
        } elseif {$port eq "VSS"} {
            lappend line 0
        } else {
            lappend line [string tolower $port]
        }
    }
    lappend line [dict get $description cell]
    return [join $line " "]
}

# Cells that the characteriser measures, in the library's order, which
# is also the order of the Liberty.
proc kadet::char::cells {} {
    variable measured
    set found {}
    foreach cell $kadet::cells {
        if {[dict get [description $cell] kind] in $measured} {
            lappend found $cell
        }
    }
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

# A corner of the runner's table, checked against the limits file.
proc kadet::char::corner {name} {
    return [kadet::ngspice::corner $name]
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

# Circuit file: header, the cell, its sources and load.  Delay and
# leakage circuits take the tighter options, since a 20% to 80% slew of
# under 20 ps at a light load came out 8 ps long with ngspice's default
# truncation tolerance; trials need only the verdict.
proc kadet::char::circuit {folder name title corner netlist params body} {
    variable options
    set kind [expr {[string match trial_* $name] ? "trial" : "delay"}]
    set lines [list "* $title" {*}[kadet::ngspice::header $corner [list $netlist]] \
                   ".option [dict get $options $kind]"]
    foreach {key value} $params {
        lappend lines ".param $key=$value"
    }
    lappend lines {*}$body ".end"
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
    set dut    [instance dut $description]
    set in [string tolower $input]
    set out [string tolower $output]

    set body [list \
        "Vvdd vdd 0 {vdd}" \
        [pwl $in $in 0 {hp 1 2*hp 0} ramp] \
        $dut \
        "Cload $out 0 {load}"]
    circuit $folder delay.cir "$cell delays" $corner $netlist \
        {ramp 100p hp 4n load 1f} $body

    foreach bit {0 1} {
        state_circuit $folder leakage_$bit.cir "$cell leakage, $input at $bit" $corner $netlist \
            [list "Vvdd vdd 0 {vdd}" $dut] [list $in $bit] {}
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
    state_circuit $folder leakage_0.cir "$cell leakage" $corner $netlist \
        [list "Vvdd vdd 0 {vdd}" [instance dut $description]] {} {}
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
    set dut  [instance dut $description [list [dict get $description clock] ck \
                  [dict get $description data] d [lindex [dict get $description outputs] 0] q]]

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

    # pulse-width trials at the first constraint slew: instance a writes
    # 1 and b writes 0 at the edge at tt, which opens a level of width w;
    # the edge at t0 stored the other values.  Each level is tried with
    # the first grid load and with max_capacitance on Q.
    variable pulse_top
    set ramp [expr {[lindex [dict get $grids constraint] 0] / 0.6}]
    set pulse(t0) [format %.4g [expr {0.1 + $ramp / 2}]]
    set pulse(td) [format %.4g [expr {$pulse(t0) + $far_hold}]]
    set pulse(tt) [format %.4g [expr {$pulse(td) + $far_setup}]]
    set pulse(stop) [format %.4g [expr {$pulse(tt) + $pulse_top + 3.0}]]
    set pulse(low) [format %.4g [expr {2 * $ramp}]]
    set pulse(ramp) [format %.6g $ramp]
    foreach level {high low} {
        set start [expr {$level eq "high" ? 1 : 0}]
        set clock [list $pulse(t0)n [expr {1 - $start}] $pulse(tt)n $start "$pulse(tt)n+w" [expr {1 - $start}]]
        foreach {tag load} [pulse_loads $description $grids] {
            set body [list "Vvdd vdd 0 {vdd}" [pwl ck ck $start $clock ramp]]
            foreach name {a b} value {1 0} {
                lappend body [pwl d$name d$name [expr {1 - $value}] [list $pulse(td)n $value] dramp] \
                    [instance $name $description [list [dict get $description clock] ck \
                        [dict get $description data] d$name [lindex [dict get $description outputs] 0] q$name]] \
                    "C$name q$name 0 ${load}p"
            }
            circuit $folder trial_pulse_${level}_$tag.cir "$cell trial, CK $level for w, $load pF on Q" \
                $corner $netlist [list ramp $pulse(ramp)n dramp 100p w [expr {$pulse_top + 1.0}]n] $body
        }
    }

    set lines [preamble $cell $corner $grids {
        si li ramp load hp stop dramp point at di ci dr from ref refok trials low high
        steps width widened bracketed x pass good_high step found refa refb}]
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
    foreach level {high low} {
        foreach tag {first max} {
            lappend lines {*}[detff_pulse ${level}_$tag $vdd [array get pulse]]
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
        {*}[bisection const.steps $trial "  "] \
        "  let const.found = const.high" \
        "  echo \"KADET constraint $name \$&const.di \$&const.ci \$&const.found \$&const.low \$&const.bracketed \$&const.step \$&const.trials \$&const.ref \$&const.refok\"" \
        "  let const.point = const.point + 1" \
        "end"
    return $lines
}

# Control lines of a bisection while the search is bracketed: count
# steps, each a trial at the middle that moves const.high on a pass and
# const.low on a failure.  The trial lines come as they are.
proc kadet::char::bisection {count trial indent} {
    set lines [list "${indent}let const.step = 0" \
                   "${indent}while (const.step < $count) & (const.bracketed = 1)" \
                   "$indent  let const.x = (const.low + const.high) / 2"]
    lappend lines {*}$trial
    foreach line {
        "if const.pass = 1" "  let const.high = const.x" "else" "  let const.low = const.x" "end"
        "let const.step = const.step + 1"
    } {
        lappend lines "$indent  $line"
    }
    lappend lines "${indent}end"
    return $lines
}

# Loads of the pulse-width searches, pF, as {first F max M}: the first
# of the delay grid and max_capacitance.  The write of a pulsed cell
# slows with its load, and the Liberty's min_pulse_width, which has no
# load index, holds at every load up to max_capacitance.
proc kadet::char::pulse_loads {description grids} {
    return [list first [lindex [dict get $grids loads] 0] max [dict get $description max_capacitance]]
}

# Search for the shortest CK level of one kind, high or low, with one
# of the loads of pulse_loads (trial circuit trial_pulse_KIND.cir, KIND
# as high_first), at which the edge that opens it still writes both
# values by the trial rule, bisected by count between two ramps and
# pulse_top.  A pulsed cell's own pulse is cut short by the edge that
# closes the level, so it writes late or not at all below the limit.
proc kadet::char::detff_pulse {kind vdd times} {
    variable max_step
    variable first_steps
    variable pulse_top
    variable pushout
    dict with times {}
    set from [format %.6ge-9 [expr {$tt - $ramp / 2}]]
    set name pulse_$kind
    set final_a "qa_end >= [bound high $vdd]"
    set final_b "qb_end <= [bound low $vdd]"

    # crossings of both instances after the test edge
    set measures {}
    foreach q {qa qb} sense {rise fall} {
        lappend measures \
            "  let ${q}_mid = -1" \
            "  meas tran ${q}_mid when v($q)=[expr {$vdd / 2}] $sense=1 from=$from" \
            "  let ${q}_again = -1" \
            "  meas tran ${q}_again when v($q)=[expr {$vdd / 2}] cross=2 from=$from" \
            "  let ${q}_end = -1" \
            "  meas tran ${q}_end find v($q) at=${stop}n"
    }

    # one trial at const.x; sets const.pass
    set trial [list \
        "    alterparam w = \$&const.x" \
        "    reset" \
        "    tran 1p ${stop}n 0 $max_step" \
        {*}[lmap line $measures {string cat "  " $line}] \
        "    let late_a = qa_mid - ${tt}e-9" \
        "    let push_a = $pushout * const.refa - late_a" \
        "    let settle_a = qa_end - [bound high $vdd]" \
        "    let late_b = qb_mid - ${tt}e-9" \
        "    let push_b = $pushout * const.refb - late_b" \
        "    let settle_b = [bound low $vdd] - qb_end" \
        "    let const.pass = 0" \
        "    if (qa_mid > 0) & (push_a >= 0) & (qa_again < 0) & (settle_a >= 0) & (qb_mid > 0) & (push_b >= 0) & (qb_again < 0) & (settle_b >= 0)" \
        "      let const.pass = 1" \
        "    end" \
        "    echo \"KADET ptrial $name \$&const.x \$&late_a \$&push_a \$&qa_again \$&settle_a \$&late_b \$&push_b \$&qb_again \$&settle_b \$&const.pass\"" \
        "    destroy all" \
        "    let const.trials = const.trials + 1"]

    set lines [list "* $name" "source trial_$name.cir" "setplot const" \
                   "alterparam w = [expr {$pulse_top + 1.0}]e-9" \
                   "reset" \
                   "tran 1p ${stop}n 0 $max_step" \
                   {*}$measures \
                   "let const.refa = qa_mid - ${tt}e-9" \
                   "let const.refb = qb_mid - ${tt}e-9" \
                   "let const.refok = 0" \
                   "if (qa_mid > 0) & (qb_mid > 0) & (qa_again < 0) & (qb_again < 0) & ($final_a) & ($final_b)" \
                   "  let const.refok = 1" \
                   "end" \
                   "destroy all" \
                   "let const.trials = 0" \
                   "let const.low = ${low}e-9" \
                   "let const.high = ${pulse_top}e-9" \
                   "let const.bracketed = -1" \
                   "let const.x = const.high"]
    lappend lines {*}$trial
    lappend lines "let const.good_high = const.pass" "let const.x = const.low"
    lappend lines {*}$trial
    lappend lines \
        "if (const.good_high = 1) & (const.pass = 0)" \
        "  let const.bracketed = 1" \
        "end" \
        {*}[bisection $first_steps $trial ""] \
        "echo \"KADET pulse $name \$&const.high \$&const.low \$&const.bracketed \$&const.step \$&const.trials \$&const.refa \$&const.refb \$&const.refok\""
    return $lines
}

#-----------------------------------------------------------------------
# sessions
#-----------------------------------------------------------------------

# Results of a finished session, stored beside its deck.
proc kadet::char::collect {session log} {
    set folder [dict get $session folder]
    set where [kadet::relative $log]
    set text [kadet::read_text $log "ngspice output"]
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
    set cells [cells]
    set chosen_corners {}
    set chosen $cells
    set jobs [kadet::ngspice::cores]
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
                kadet::ngspice::spiceinit $folder
                deck_[dict get $description kind] $folder $description [dict get $facts $corner] $netlist $grids
                lappend sessions [dict create cell $cell corner $corner corner_facts [dict get $facts $corner] \
                                      folder $folder deck char.sp label "$cell at $corner" \
                                      description $description grids $grids netlist $netlist]
            }
        }
        # DETFFs first, since they take the longest
        set sessions [lsort -command kadet::char::longest_first $sessions]
        puts "char: [llength $sessions] sessions at [join $chosen_corners {, }], $jobs at a time"
        flush stdout
        set failed [kadet::ngspice::pool $sessions $jobs kadet::char::collect char]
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
    set cells [cells]
    set name [kadet::liberty::name $corner]
    set file [kadet::path build lib $name.lib]
    file mkdir [file dirname $file]
    kadet::write_text $file.new [kadet::liberty::library $corner $cells $results]
    file rename -force $file.new $file
    puts "char: wrote [kadet::relative $file]"
    views_after $corner $results
}

#-----------------------------------------------------------------------
# views after a corner
#-----------------------------------------------------------------------

# Verilog models from the typical results; datasheets once the results
# of both corners are stored.
proc kadet::char::views_after {corner results} {
    set cells [cells]
    if {$corner eq "typ"} {
        set files {}
        foreach cell $cells {
            set found [results_of $results $corner $cell]
            lappend files [kadet::path build verilog $cell.v] \
                [kadet::verilog::model [description $cell] $found]
        }
        publish $files
        puts "char: wrote [llength $cells] Verilog models in build/verilog"
    }

    set both {}
    foreach name {typ slow} {
        if {$name eq $corner} {
            dict set both $name $results
            continue
        }
        foreach cell $cells {
            if {![file isfile [results_file $name $cell]]} {
                puts "char: datasheets wait for the $name results"
                return
            }
        }
        foreach cell $cells {
            dict set both $name $cell [load $name $cell]
        }
    }
    set files {}
    foreach cell $cells {
        lappend files [kadet::path build doc $cell.md] \
            [kadet::datasheet::page [description $cell] \
                 [results_of [dict get $both typ] typ $cell] \
                 [results_of [dict get $both slow] slow $cell]]
    }
    publish $files
    puts "char: wrote [llength $cells] datasheets in build/doc"
}

proc kadet::char::results_of {results corner cell} {
    if {![dict exists $results $cell]} {
        kadet::fail "no stored results of $cell at $corner were handed on" 1
    }
    set found [dict get $results $cell]
    if {[catch {dict get $found cell} name] || $name ne $cell
            || [catch {dict get $found corner} stored] || $stored ne $corner} {
        kadet::fail "[kadet::relative [results_file $corner $cell]]: the stored results are not those of $cell at $corner" 1
    }
    return $found
}

# Writes {file text ...} once every text is made, each through a
# temporary file, so that a failed cell leaves the last set whole.
proc kadet::char::publish {files} {
    foreach {file text} $files {
        file mkdir [file dirname $file]
        kadet::write_text $file.new $text
    }
    foreach {file text} $files {
        file rename -force $file.new $file
    }
}
