#-----------------------------------------------------------------------
# sizing.tcl   KADET DETFF sizing sweeps on the bench decks
#-----------------------------------------------------------------------

package require sha256

namespace eval kadet::sizing {
    # Q within this fraction of VDD from the written value's rail
    variable rail_fraction 0.1

    # max_capacitance is the extracted netlist's largest load at the
    # slow corner less 30%, rounded down to 5 fF, because the extraction
    # holds no wire resistance and the models no mismatch
    variable load_margin 0.30
    variable load_grain  5

    # every capture case and retention hold, with the value that Q must
    # hold after it
    variable cases {init 0 fall1 1 rise0 0 hold 0 rise1 1 fall0 0}
    variable holds {high1 1 low0 0 high0 0 low1 1}

    # keys of a sizing block and of each of its sweeps
    variable required   {capture retain long_stage loads slews sweeps}
    variable optional   {length_slew range}
    variable sweep_keys {title runs netlists corners params columns values}

    # column kinds, with the sweeps that may print them
    variable kinds {
        set      {capture loads}
        netlist  {capture loads}
        corner   {capture loads}
        captured {capture loads}
        pulse    {capture}
        delay    {capture}
        mismatch {capture}
        largest  {loads}
        stray    {loads}
    }

    # values that titles, headings and deck parameters may name
    variable placeholders {stage long_stage long_length deck_load deck_slew length_slew}

    # study of one cell
    variable cell         ""
    variable setup        {}
    variable facts        {}
    variable combinations {}
    variable run_tree     ""
    variable runs         {}
    variable by_text      {}
    variable count        0
}

#-----------------------------------------------------------------------
# command
#-----------------------------------------------------------------------

proc kadet::sizing::usage {} {
    return "usage: tclsh kadet.tcl size CELL \[--jobs N\]"
}

# Cells whose description holds a sizing block, in the library's order.
proc kadet::sizing::cells {} {
    set found {}
    foreach cell $kadet::cells {
        if {[dict exists [kadet::char::description $cell] sizing]} {
            lappend found $cell
        }
    }
    return $found
}

proc kadet::sizing::command {argv} {
    variable cell
    variable runs
    set jobs [kadet::ngspice::cores]
    set chosen {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -glob -- $word {
            --jobs {
                if {![llength $argv]} {
                    kadet::fail "--jobs needs a value"
                }
                set argv [lassign $argv value]
                if {![string is integer -strict $value] || $value < 1} {
                    kadet::fail "--jobs takes a whole number above 0"
                }
                set jobs $value
            }
            -* {
                kadet::fail "size: unknown word '$word'; [usage]"
            }
            default {
                lappend chosen $word
            }
        }
    }
    if {[llength $chosen] != 1} {
        kadet::fail "size takes one cell; [usage]"
    }
    set sized [cells]
    if {[lindex $chosen 0] ni $sized} {
        kadet::fail "unknown cell '[lindex $chosen 0]' (sized cells: [join $sized {, }])"
    }
    use [lindex $chosen 0]

    # tools and kit, before any run
    if {[auto_execok ngspice] eq ""} {
        kadet::fail "ngspice is not on PATH" 1
    }
    foreach corner [concat [corners] [combinations]] {
        kadet::ngspice::models [dict get [facts $corner] process]
    }
    kadet::ngspice::osdi
    kadet::take_lock

    set started [clock milliseconds]
    set planned [study $jobs]
    lassign [report $planned] text problems
    set file [kadet::path build sizing ${cell}_sizing.txt]
    file mkdir [file dirname $file]
    kadet::write_text $file.new $text
    file rename -force $file.new $file
    set seconds [expr {([clock milliseconds] - $started) / 1000}]
    puts "size: [dict size $runs] runs in $seconds s, tables in [kadet::relative $file]"
    if {[llength $problems]} {
        kadet::fail [join $problems "; "] 1
    }
}

# Makes a cell the one that every procedure below works on, with its
# checked sizing block, its corners, the supply and temperature
# combinations of its range and its own run tree.
proc kadet::sizing::use {name {folder ""}} {
    variable cell
    variable setup
    variable facts
    variable combinations
    variable run_tree
    variable runs
    variable by_text
    variable count
    variable schematic_text
    variable extracted_text
    if {$folder eq ""} {
        set folder [kadet::path cells]
    }
    set description [kadet::char::description $name $folder]
    set file [kadet::relative [file join $folder $name.tcl]]
    if {![dict exists $description sizing]} {
        kadet::fail "$file: sizing is missing" 1
    }
    set setup [check [dict get $description sizing] $file]
    set cell $name
    set facts {}
    foreach corner [dict keys $kadet::ngspice::corners] {
        dict set facts $corner [kadet::ngspice::corner $corner]
    }
    set combinations {}
    if {[dict exists $setup range]} {
        foreach combination [dict get $setup range] {
            lassign $combination process vdd temp
            dict set combinations [combination_name $combination] \
                [dict create process $process vdd $vdd temp $temp]
        }
    }
    set run_tree [kadet::path build sizing $name]
    set runs    {}
    set by_text {}
    set count   0
    unset -nocomplain schematic_text extracted_text
}

proc kadet::sizing::corners {} {
    variable facts
    return [dict keys $facts]
}

proc kadet::sizing::combinations {} {
    variable combinations
    return [dict keys $combinations]
}

# Name of a supply and temperature combination, spelt as the Liberty
# names of the corners spell theirs: ss 1.08 -40 is ss_1p08V_m40C.
proc kadet::sizing::combination_name {combination} {
    lassign $combination process vdd temp
    set volts [format %.2f $vdd]
    if {$volts != $vdd} {
        set volts [format %g $vdd]
    }
    return [string map {. p - m} "${process}_${volts}V_[format %g $temp]C"]
}

# Process, supply and temperature of a corner or of a combination of
# the range.  An unknown name stops with the runner's own message.
proc kadet::sizing::facts {corner} {
    variable facts
    variable combinations
    if {[dict exists $combinations $corner]} {
        return [dict get $combinations $corner]
    }
    if {![dict exists $facts $corner]} {
        kadet::ngspice::corner $corner
    }
    return [dict get $facts $corner]
}

proc kadet::sizing::vdd_of {corner} {
    return [dict get [facts $corner] vdd]
}

#-----------------------------------------------------------------------
# sizing block
#-----------------------------------------------------------------------

proc kadet::sizing::positive {value} {
    return [expr {[string is double -strict $value] && $value > 0}]
}

proc kadet::sizing::instance_name {word} {
    return [regexp {^[A-Za-z][A-Za-z0-9_]*$} $word]
}

# A list that must read as one, with at least one element.
proc kadet::sizing::items {value what file text} {
    if {[catch {llength $value} count] || $count == 0} {
        kadet::fail "$file: $what is $text" 1
    }
    return $value
}

# Checked sizing block of a description file.
proc kadet::sizing::check {value file} {
    variable required
    variable optional
    set found [kadet::pairs $value sizing $file]
    foreach key $required {
        if {![dict exists $found $key]} {
            kadet::fail "$file: sizing $key is missing" 1
        }
    }
    foreach key [dict keys $found] {
        if {$key ni [concat $required $optional]} {
            kadet::fail "$file: sizing $key is no key of a sizing block" 1
        }
    }

    # benches and long stage
    foreach key {capture retain} {
        if {![regexp {^\w+$} [dict get $found $key]]} {
            kadet::fail "$file: sizing $key is no bench name" 1
        }
    }
    foreach device [items [dict get $found long_stage] "sizing long_stage" $file "a list of instance names"] {
        if {![instance_name $device]} {
            kadet::fail "$file: sizing long_stage is a list of instance names" 1
        }
    }

    # load search and clock edges
    set loads [kadet::pairs [dict get $found loads] "sizing loads" $file]
    if {[lsort [dict keys $loads]] ne {count first step}
            || ![positive [dict get $loads first]] || ![positive [dict get $loads step]]
            || ![string is integer -strict [dict get $loads count]] || [dict get $loads count] < 1} {
        kadet::fail "$file: sizing loads is {first FF step FF count N}" 1
    }
    foreach slew [items [dict get $found slews] "sizing slews" $file "a list of clock edges in ps"] {
        if {![positive $slew]} {
            kadet::fail "$file: sizing slews is a list of clock edges in ps" 1
        }
    }
    if {[dict exists $found length_slew] && ![positive [dict get $found length_slew]]} {
        kadet::fail "$file: sizing length_slew is a clock edge in ps" 1
    }
    if {[dict exists $found range]} {
        check_range [dict get $found range] $file
    }

    # sweeps
    set sweeps [kadet::pairs [dict get $found sweeps] "sizing sweeps" $file]
    if {![dict size $sweeps]} {
        kadet::fail "$file: sizing sweeps holds no sweep" 1
    }
    dict for {name sweep} $sweeps {
        if {![regexp {^\w+$} $name]} {
            kadet::fail "$file: sizing sweep '$name' has no one-word name" 1
        }
        dict set sweeps $name [check_sweep $sweep "sizing sweep $name" $file [dict exists $found length_slew]]
    }
    dict set found sweeps $sweeps
    dict set found loads $loads
    return $found
}

# Supply and temperature combinations of a sizing block, each with one
# of the corners' processes.
proc kadet::sizing::check_range {value file} {
    set processes [lsort -unique [lmap {corner entry} $kadet::ngspice::corners {dict get $entry process}]]
    set span [kadet::ngspice::span]
    set supplies [dict get $span vdd]
    set temperatures [dict get $span temp]
    set names {}
    foreach combination [items $value "sizing range" $file "a list of {process vdd temp}"] {
        if {[catch {llength $combination} count] || $count != 3} {
            kadet::fail "$file: sizing range holds '$combination', not {process vdd temp}" 1
        }
        lassign $combination process vdd temp
        if {$process ni $processes} {
            kadet::fail "$file: sizing range names the unknown process '$process'" 1
        }
        if {![positive $vdd]} {
            kadet::fail "$file: sizing range gives '$combination' no supply in V" 1
        }
        if {![string is double -strict $temp]} {
            kadet::fail "$file: sizing range gives '$combination' no temperature in C" 1
        }
        if {$vdd < [lindex $supplies 0] || $vdd > [lindex $supplies end]
                || $temp < [lindex $temperatures 0] || $temp > [lindex $temperatures end]} {
            kadet::fail "$file: sizing range gives '$combination' outside the corners' span of\
                [lindex $supplies 0] to [lindex $supplies end] V and\
                [lindex $temperatures 0] to [lindex $temperatures end] C" 1
        }
        set name [combination_name $combination]
        if {$name in $names} {
            kadet::fail "$file: sizing range names '$combination' twice" 1
        }
        lappend names $name
    }
}

proc kadet::sizing::check_sweep {value what file has_length_slew} {
    variable sweep_keys
    variable kinds
    variable placeholders
    set found [kadet::pairs $value $what $file]
    foreach key $sweep_keys {
        if {![dict exists $found $key]} {
            kadet::fail "$file: $what $key is missing" 1
        }
    }
    foreach key [dict keys $found] {
        if {$key ni $sweep_keys} {
            kadet::fail "$file: $what $key is no key of a sweep" 1
        }
    }
    set texts [items [dict get $found title] "$what title" $file "a list of lines"]

    # runs, netlists, corners and deck parameters
    set runs [dict get $found runs]
    if {$runs ni {capture loads}} {
        kadet::fail "$file: $what runs is capture or loads" 1
    }
    set netlists [items [dict get $found netlists] "$what netlists" $file "schematic, extracted or both"]
    if {[llength [lsort -unique $netlists]] != [llength $netlists]
            || [llength [lsearch -all -inline -not -regexp $netlists {^(schematic|extracted)$}]]} {
        kadet::fail "$file: $what netlists is schematic, extracted or both" 1
    }
    set corners [items [dict get $found corners] "$what corners" $file "a list of corners"]
    foreach corner $corners {
        if {![dict exists $kadet::ngspice::corners $corner]} {
            kadet::fail "$file: $what corners names the unknown corner '$corner'" 1
        }
    }
    if {[llength [lsort -unique $corners]] != [llength $corners]} {
        kadet::fail "$file: $what corners names a corner twice" 1
    }
    set params [kadet::pairs [dict get $found params] "$what params" $file]
    dict for {param setting} $params {
        if {![regexp {^\w+$} $param] || [llength $setting] != 1} {
            kadet::fail "$file: $what params gives '$param' no single value" 1
        }
        lappend texts $setting
    }

    # columns
    set columns [kadet::pairs [dict get $found columns] "$what columns" $file]
    set sets 0
    dict for {heading column} $columns {
        lappend texts $heading
        set words [items $column "$what column '$heading'" $file "a kind and its words"]
        set arguments [lrange $words 1 end]
        set kind [lindex $words 0]
        if {![dict exists $kinds $kind]} {
            kadet::fail "$file: $what column '$heading' has the unknown kind '$kind'" 1
        }
        if {$runs ni [dict get $kinds $kind]} {
            kadet::fail "$file: $what column '$heading' is no column of a $runs sweep" 1
        }
        switch -- $kind {
            set {
                if {![llength $arguments] || [llength $arguments] % 2} {
                    kadet::fail "$file: $what column '$heading' sets pairs of device and w or l" 1
                }
                foreach {device key} $arguments {
                    if {$key ni {w l} || !([instance_name $device]
                            || ([llength $device] == 4 && [string is wordchar [join $device ""]]))} {
                        kadet::fail "$file: $what column '$heading' sets pairs of device and w or l" 1
                    }
                }
                incr sets
            }
            delay {
                if {[llength $arguments] != 1 || ![regexp {^\w+$} $arguments]} {
                    kadet::fail "$file: $what column '$heading' is delay and one figure name" 1
                }
            }
            pulse - captured {
                set forms [dict get {pulse {rise fall} captured {10 max}} $kind]
                if {$kind eq "captured" && $runs eq "loads"} {
                    set forms 10
                }
                if {[llength $arguments] != 1 || $arguments ni $forms} {
                    kadet::fail "$file: $what column '$heading' is $kind [join $forms { or }]" 1
                }
            }
            default {
                if {[llength $arguments]} {
                    kadet::fail "$file: $what column '$heading' is $kind alone" 1
                }
            }
        }
    }
    set used [lmap {heading column} $columns {lindex $column 0}]
    if {[llength [lsearch -all $used corner]] != 1} {
        kadet::fail "$file: $what columns need one corner column" 1
    }
    set shown [llength [lsearch -all $used netlist]]
    if {$shown > 1 || ([llength $netlists] > 1 && !$shown)} {
        kadet::fail "$file: $what columns need one netlist column when it runs on both netlists" 1
    }
    if {!$sets} {
        kadet::fail "$file: $what columns set no device" 1
    }

    # values, one a set column in each row
    foreach row [items [dict get $found values] "$what values" $file "a list of rows"] {
        if {[llength $row] != $sets || [llength [lmap value $row {if {[positive $value]} continue; set value}]]} {
            kadet::fail "$file: $what values holds rows of $sets positive numbers, one a set column, not '$row'" 1
        }
    }

    # named values
    foreach text $texts {
        foreach name [regexp -all -inline {<[^<>]*>} $text] {
            set name [string range $name 1 end-1]
            if {$name eq "length_slew" && !$has_length_slew} {
                kadet::fail "$file: $what names <length_slew>, and sizing length_slew is missing" 1
            }
            if {$name ni $placeholders && ![regexp {^[A-Za-z][A-Za-z0-9_]*\.[wl]$} $name]} {
                kadet::fail "$file: $what names <$name>, which is no known value" 1
            }
        }
    }
    dict set found params $params
    return $found
}

# Text with each <name> replaced by its value.
proc kadet::sizing::expand {text} {
    set result ""
    while {[regexp -indices {<([^<>]*)>} $text whole inner]} {
        append result [string range $text 0 [lindex $whole 0]-1]
        append result [value_of [string range $text {*}$inner]]
        set text [string range $text [lindex $whole 1]+1 end]
    }
    return $result$text
}

proc kadet::sizing::value_of {name} {
    variable setup
    set long_stage [dict get $setup long_stage]
    switch -- $name {
        stage       {return [string range [lindex $long_stage 0] 1 end-1]}
        long_stage  {return [join $long_stage { and }]}
        long_length {return [long_length [schematic]]}
        deck_load   {return [deck_value [bench_text [dict get $setup capture]] max_capacitance fF]}
        deck_slew   {return [deck_value [bench_text [dict get $setup capture]] max_transition ps]}
        length_slew {return [dict get $setup length_slew]}
        default {
            lassign [split $name .] device key
            return [device_size [schematic] $device $key]
        }
    }
}

#-----------------------------------------------------------------------
# netlists and decks
#-----------------------------------------------------------------------

# Index of a device's line in a netlist split into lines.
proc kadet::sizing::device_index {lines device} {
    if {![instance_name $device]} {
        kadet::fail "device name $device is not a SPICE instance name" 1
    }
    set found [lsearch -all -regexp -nocase $lines "^$device\\s"]
    if {[llength $found] != 1} {
        kadet::fail "device $device: [llength $found] lines in the netlist, one expected" 1
    }
    return [lindex $found 0]
}

# w= or l= of a device, in um.
proc kadet::sizing::device_size {netlist device key} {
    set lines [split $netlist \n]
    set line [lindex $lines [device_index $lines $device]]
    if {![regexp -nocase "\\s$key=(\\S+)u(\\s|$)" $line -> value]
            || ![string is double -strict $value]} {
        kadet::fail "device $device has no $key= in um" 1
    }
    return $value
}

# Sets w= or l= (in um) of named devices.  changes is a flat list of
# device, key and value.
proc kadet::sizing::resize {netlist changes} {
    if {[llength $changes] % 3 != 0} {
        kadet::fail "size changes must come as device, key and value: $changes" 1
    }
    set lines [split $netlist \n]
    foreach {device key value} $changes {
        set index [device_index $lines $device]
        if {$key ni {w l}} {
            kadet::fail "device $device: size key $key is not w or l" 1
        }
        if {![positive $value]} {
            kadet::fail "device $device: $key=$value is not a positive number of um" 1
        }

        set line [lindex $lines $index]
        if {[regsub -nocase "\\s$key=\\S+" $line " $key=[format %g $value]u" line] != 1} {
            kadet::fail "device $device has no $key= to set" 1
        }
        lset lines $index $line
    }
    return [join $lines \n]
}

# Instance name of the one device of a model with the given gate and
# the given pair of drain and source nets, in either order, so that a
# device is found in the extracted netlist, whose names are X0, X1 and
# so on, as well as in the schematic.
proc kadet::sizing::device_by_nets {netlist model gate pair} {
    set found {}
    foreach line [split $netlist \n] {
        set fields [regexp -inline -all {\S+} $line]
        if {[llength $fields] < 6} {
            continue
        }
        lassign $fields name drain node source bulk type
        if {![string match -nocase x* $name] || $type ne $model || $node ne $gate} {
            continue
        }
        if {[lsort [list $drain $source]] eq [lsort $pair]} {
            lappend found $name
        }
    }
    if {[llength $found] != 1} {
        kadet::fail "[llength $found] $model devices with gate $gate between [join $pair { and }], one expected" 1
    }
    return [lindex $found 0]
}

# Instance name of a sweep's device, which is named, or given as
# {model gate net net} for device_by_nets to find.
proc kadet::sizing::find_device {netlist device} {
    if {[llength $device] == 4} {
        lassign $device model gate first second
        return [device_by_nets $netlist $model $gate [list $first $second]]
    }
    return $device
}

# Channel length of the long delay-chain stage.  The stage is named,
# not searched for, so a schematic that moves the long channel to
# another stage stops the sweep.
proc kadet::sizing::long_length {netlist} {
    variable setup
    set long_stage [dict get $setup long_stage]
    set lengths {}
    foreach device $long_stage {
        lappend lengths [device_size $netlist $device l]
    }
    if {[llength [lsort -unique -real $lengths]] != 1 || [lindex $lengths 0] <= 0.13} {
        kadet::fail "[join $long_stage { and }] have L = [join $lengths { and }] um, not one long channel" 1
    }
    return [lindex $lengths 0]
}

# Sets the value of one .param line of a deck.
proc kadet::sizing::set_param {deck name value} {
    set count [regsub -all -line -nocase "^(\\.param\[ \t\]+$name\[ \t\]*=\[ \t\]*)\\S+\[ \t\]*$" $deck "\\1$value" deck]
    if {$count != 1} {
        kadet::fail "the deck has $count .param lines for $name, one expected" 1
    }
    return $deck
}

# Value of one .param line of a deck, in fF or ps, without its unit.
proc kadet::sizing::deck_value {deck name unit} {
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\d+(?:\\.\\d+)?)[string index $unit 0]\\s*\$" $deck -> value]} {
        kadet::fail "the capture deck has no .param $name in $unit" 1
    }
    return $value
}

# Hold time of the retention deck, as a number and its unit.
proc kadet::sizing::hold_text {deck} {
    if {![regexp -line {^\.param\s+hold\s*=\s*(\d+(?:\.\d+)?)(m|u|n)\s*$} $deck -> value unit]} {
        kadet::fail "the retention deck has no .param hold in ms, us or ns" 1
    }
    return "$value ${unit}s"
}

proc kadet::sizing::bench_text {bench} {
    return [kadet::read_text [kadet::path benches $bench.sp] "bench deck"]
}

# The bench deck with the corner's models, temperature, supply and the
# cell netlist in front, and its .param lines set from params.
proc kadet::sizing::deck_text {bench corner params} {
    variable cell
    set deck [bench_text $bench]
    foreach {name value} $params {
        set deck [set_param $deck $name $value]
    }
    set facts [facts $corner]
    set lines [split $deck \n]
    set header [list [lindex $lines 0] \
                    "* sizing run at [dict get $facts process], [dict get $facts vdd] V, [dict get $facts temp] C" \
                    {*}[kadet::ngspice::header $facts [list $cell.spice]]]
    return [join [concat $header [lrange $lines 1 end]] \n]
}

# The schematic, read once so that every run of a study starts from
# the same text.
proc kadet::sizing::schematic {} {
    variable cell
    variable schematic_text
    if {![info exists schematic_text]} {
        set schematic_text [kadet::read_text [kadet::path spice $cell.spice] "schematic"]
    }
    return $schematic_text
}

proc kadet::sizing::check_schematic {} {
    variable cell
    if {[kadet::read_text [kadet::path spice $cell.spice] "schematic"] ne [schematic]} {
        kadet::fail "spice/$cell.spice changed during the sweeps" 1
    }
}

# Netlist that signoff extract wrote, refused by the characteriser's
# own check when it is stale.
proc kadet::sizing::extracted {} {
    variable cell
    variable extracted_text
    if {![info exists extracted_text]} {
        set extracted_text [kadet::read_text [kadet::char::netlist $cell] "extracted netlist"]
    }
    return $extracted_text
}

proc kadet::sizing::netlist_text {netlist} {
    return [expr {$netlist eq "extracted" ? [extracted] : [schematic]}]
}

#-----------------------------------------------------------------------
# figures
#-----------------------------------------------------------------------

# Figures printed by one ngspice run, as a dict of name to number, or
# to "failed" for a measure that found nothing.  Any other error, an
# unread line among the measurements, or an output cut short fails.
proc kadet::sizing::parse_output {text} {
    set figures {}
    set section none
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[regexp {^\s*Measurements for Transient Analysis} $line]} {
            if {$section ne "none"} {
                kadet::fail "a second measurement section" 1
            }
            set section measurements
            continue
        }
        if {[regexp {^Total analysis time} $line]} {
            if {$section ne "measurements"} {
                kadet::fail "no measurement section before the end of the run" 1
            }
            set section done
            continue
        }

        # failed measures, before or in the measurement section
        if {[regexp {^Error: measure\s+(\w+)\s} $line -> name]} {
            dict set figures [string tolower $name] failed
            continue
        }
        if {[regexp {^\s*\.meas\S*\s.*failed!$} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*error|fatal|aborted|timestep too small} $line]} {
            kadet::fail "ngspice error: [string trim $line]" 1
        }
        if {$section ne "measurements" || $line eq ""} {
            continue
        }

        # a param measure over a failed one
        if {[regexp {^Netlist line no\. \d+:$|^Undefined parameter \[\w+\]$|^ Expression err: |^Cannot compute substitute$} $line]} {
            continue
        }
        if {![regexp {^(\w+)\s+=\s+(\S+)(.*)$} $line -> name value rest]} {
            kadet::fail "unread line among the measurements: $line" 1
        }
        set name [string tolower $name]
        if {$value eq "failed" && [string trim $rest] eq ""} {
            dict set figures $name failed
            continue
        }
        if {![string is double -strict $value]
                || ![regexp {^(\s+targ=\s*\S+\s+trig=\s*\S+)?$} $rest]} {
            kadet::fail "unread figure line: $line" 1
        }
        if {[dict exists $figures $name] && [dict get $figures $name] ne "failed"} {
            kadet::fail "figure $name printed twice" 1
        }
        dict set figures $name $value
    }
    if {$section eq "none"} {
        kadet::fail "no measurements in the output" 1
    }
    if {$section ne "done"} {
        kadet::fail "the output ends inside the measurements" 1
    }
    return $figures
}

# A figure that may have failed, as a number or "failed".
proc kadet::sizing::figure_or_failed {figures name} {
    if {![dict exists $figures $name]} {
        kadet::fail "figure $name is missing" 1
    }
    set value [dict get $figures $name]
    if {$value ne "failed" && ![string is double -strict $value]} {
        kadet::fail "figure $name = $value is not a number" 1
    }
    return $value
}

proc kadet::sizing::figure {figures name} {
    set value [figure_or_failed $figures $name]
    if {$value eq "failed"} {
        kadet::fail "figure $name failed" 1
    }
    return $value
}

proc kadet::sizing::delay_text {figures name} {
    set value [figure_or_failed $figures $name]
    return [expr {$value eq "failed" ? "failed" : [format %.0f $value]}]
}

# Greater of the two differences between the rising and the falling
# clock edge for the same Q edge at 10 fF, in ps.
proc kadet::sizing::mismatch {figures} {
    set values {}
    foreach case {rise1 fall1 rise0 fall0} {
        lappend values [figure_or_failed $figures tcq_${case}_10_ps]
    }
    if {"failed" in $values} {
        return failed
    }
    lassign $values rise1 fall1 rise0 fall0
    return [format %.0f [expr {max(abs($rise1 - $fall1), abs($rise0 - $fall0))}]]
}

#-----------------------------------------------------------------------
# judgements
#-----------------------------------------------------------------------

# 1 when a node voltage is within rail_fraction of VDD from the rail of
# the bit, the same test as the decks' pass marks.
proc kadet::sizing::on_rail {value vdd bit} {
    variable rail_fraction
    foreach {what number} [list value $value vdd $vdd] {
        if {![string is double -strict $number]} {
            kadet::fail "$what $number is not a number" 1
        }
    }
    switch -- $bit {
        1       {return [expr {$value > (1.0 - $rail_fraction) * $vdd}]}
        0       {return [expr {$value < $rail_fraction * $vdd}]}
        default {kadet::fail "bit $bit is not 0 or 1" 1}
    }
}

# Judges each instance of the capture deck from the printed Q values,
# and stops when the deck's own captured disagrees.
proc kadet::sizing::judge_capture {figures vdd} {
    variable cases
    set result {}
    foreach instance {10 max} {
        set passed 1
        foreach {case bit} $cases {
            set passed [expr {$passed && [on_rail [figure $figures q_${case}_$instance] $vdd $bit]}]
        }
        dict set result $instance $passed
    }
    set both [expr {[dict get $result 10] && [dict get $result max]}]
    set printed [figure $figures captured]
    if {$printed != $both} {
        kadet::fail "the deck prints captured = $printed, the Q values give $both" 1
    }
    return $result
}

proc kadet::sizing::judge_retention {figures vdd} {
    variable holds
    set passed 1
    foreach {hold bit} $holds {
        set passed [expr {$passed && [on_rail [figure $figures q_$hold] $vdd $bit]}]
    }
    set printed [figure $figures retained]
    if {$printed != $passed} {
        kadet::fail "the deck prints retained = $printed, the Q values give $passed" 1
    }
    return $passed
}

# Greatest load below which every load captured, from a list of
# {load captured} in any order, with the passing loads above the first
# failing one.  The greatest is "none" when the least load fails.
proc kadet::sizing::largest_load {results} {
    if {![llength $results]} {
        kadet::fail "no load results" 1
    }
    set loads {}
    foreach pair $results {
        if {[llength $pair] != 2} {
            kadet::fail "load result $pair is not a load and a pass mark" 1
        }
        lassign $pair load passed
        if {![string is double -strict $load]} {
            kadet::fail "load $load is not a number" 1
        }
        if {$passed ni {0 1}} {
            kadet::fail "pass mark $passed of load $load is not 0 or 1" 1
        }
        if {$load in $loads} {
            kadet::fail "load $load given twice" 1
        }
        lappend loads $load
    }

    set largest none
    set stray {}
    set failed 0
    foreach pair [lsort -real -index 0 $results] {
        lassign $pair load passed
        if {!$passed} {
            set failed 1
        } elseif {$failed} {
            lappend stray $load
        } else {
            set largest $load
        }
    }
    return [list $largest $stray]
}

proc kadet::sizing::max_capacitance {largest} {
    variable load_margin
    variable load_grain
    if {![string is double -strict $largest] || $largest <= 0} {
        kadet::fail "no load captured at the slow corner, so there is no max_capacitance" 1
    }
    set value [expr {int(floor($largest * (1.0 - $load_margin) / $load_grain + 1e-9)) * $load_grain}]
    if {$value <= 0} {
        kadet::fail "the slow corner's largest load $largest fF leaves no max_capacitance" 1
    }
    return $value
}

#-----------------------------------------------------------------------
# runs
#-----------------------------------------------------------------------

# Plans one run on the schematic with changed sizes and returns its
# name.
proc kadet::sizing::plan {bench corner {changes {}} {params {}}} {
    return [plan_on [resize [schematic] $changes] $bench $corner $params]
}

# Plans one run on a netlist and returns its name.  Runs with the same
# deck and netlist are planned once.
proc kadet::sizing::plan_on {netlist bench corner {params {}}} {
    variable runs
    variable by_text
    variable count
    set deck [deck_text $bench $corner $params]
    set key [list $deck $netlist]
    if {[dict exists $by_text $key]} {
        return [dict get $by_text $key]
    }
    set name [format "%03d_%s_%s" [incr count] $bench $corner]
    dict set runs $name [dict create deck $deck netlist $netlist corner $corner]
    dict set by_text $key $name
    return $name
}

proc kadet::sizing::folder {name} {
    variable run_tree
    return [file join $run_tree $name]
}

# Runs every planned run that has no figures yet through the project's
# runner, jobs at a time, and returns the failures as {run message ...}.
proc kadet::sizing::execute {jobs} {
    variable runs
    variable cell
    set queue {}
    dict for {name run} $runs {
        if {[dict exists $run figures]} {
            continue
        }
        set folder [folder $name]
        file delete -force $folder
        file mkdir $folder
        kadet::write_text [file join $folder deck.sp] [dict get $run deck]
        kadet::write_text [file join $folder $cell.spice] [dict get $run netlist]
        kadet::ngspice::spiceinit $folder
        lappend queue [dict create folder $folder deck deck.sp label $name name $name]
    }
    if {![llength $queue]} {
        return {}
    }
    set failures {}
    foreach {job message} [kadet::ngspice::pool $queue $jobs kadet::sizing::collect size] {
        lappend failures [dict get $job name] $message
    }
    return $failures
}

# Reads the figures of a run that ngspice ended cleanly.
proc kadet::sizing::collect {job log} {
    variable runs
    set text [kadet::read_text $log "ngspice output"]
    if {[catch {parse_output $text} figures]} {
        kadet::fail "$figures; see [kadet::relative $log]" 1
    }
    dict set runs [dict get $job name] figures $figures
}

# Runs every planned run, and stops with every failure named.
proc kadet::sizing::run_all {jobs} {
    variable runs
    set pending 0
    dict for {name run} $runs {
        incr pending [expr {![dict exists $run figures]}]
    }
    set failures [execute $jobs]
    if {[llength $failures]} {
        foreach {name message} $failures {
            puts stderr "size: run $name: $message"
        }
        kadet::fail "[expr {[llength $failures] / 2}] of $pending ngspice runs failed; no table was written" 1
    }
}

proc kadet::sizing::figures_of {name} {
    variable runs
    if {![dict exists $runs $name figures]} {
        kadet::fail "run $name has no figures" 1
    }
    return [dict get $runs $name figures]
}

# Pass marks of a capture run, with its name in any error.
proc kadet::sizing::capture_of {name} {
    variable runs
    set corner [dict get $runs $name corner]
    if {[catch {judge_capture [figures_of $name] [vdd_of $corner]} result]} {
        kadet::fail "run $name: $result" 1
    }
    return $result
}

proc kadet::sizing::pulse_of {name edge} {
    if {[catch {format %.0f [figure [figures_of $name] pulse_${edge}_ps]} result]} {
        kadet::fail "run $name: $result" 1
    }
    return $result
}

#-----------------------------------------------------------------------
# sweeps
#-----------------------------------------------------------------------

proc kadet::sizing::loads {} {
    variable setup
    set first [dict get $setup loads first]
    set step [dict get $setup loads step]
    set loads {}
    for {set index 0} {$index < [dict get $setup loads count]} {incr index} {
        lappend loads [expr {$first + $index * $step}]
    }
    return $loads
}

proc kadet::sizing::load_range {} {
    variable setup
    return "[dict get $setup loads first] to [lindex [loads] end] fF in [dict get $setup loads step] fF steps"
}

# Plans a load search on a netlist, returned as a list of load and run
# name.  Both instances get 50 ps clock edges, so that the search does
# not depend on the deck's max_transition, which is set from it.
proc kadet::sizing::plan_loads {corner netlist {params {}}} {
    variable setup
    set planned {}
    foreach load [loads] {
        lappend planned $load [plan_on $netlist [dict get $setup capture] $corner \
                                   [list {*}$params max_capacitance ${load}f max_transition 50p]]
    }
    return $planned
}

# Result of a load search, as whether every run captured at 10 fF, the
# largest load and the stray passing loads.
proc kadet::sizing::search_result {planned} {
    set light 1
    set results {}
    foreach {load name} $planned {
        set capture [capture_of $name]
        set light [expr {$light && [dict get $capture 10]}]
        lappend results [list $load [dict get $capture max]]
    }
    return [list $light {*}[largest_load $results]]
}

# Plans every run of one sweep of the sizing block.  Returns its rows,
# netlist by netlist, setting by setting and corner by corner, each a
# dict of the netlist, the set values, the corner and the run, or for a
# load search the list of loads and runs.
proc kadet::sizing::plan_sweep {sweep} {
    variable setup
    set spec [dict get $setup sweeps $sweep]
    set params {}
    dict for {param value} [dict get $spec params] {
        lappend params $param [expand $value]
    }
    set sets {}
    dict for {heading column} [dict get $spec columns] {
        if {[lindex $column 0] eq "set"} {
            lappend sets [lrange $column 1 end]
        }
    }
    set rows {}
    foreach netlist [dict get $spec netlists] {
        set text [netlist_text $netlist]
        foreach values [dict get $spec values] {
            set changes {}
            foreach pairs $sets value $values {
                foreach {device key} $pairs {
                    lappend changes [find_device $text $device] $key $value
                }
            }
            set changed [resize $text $changes]
            foreach corner [dict get $spec corners] {
                if {[dict get $spec runs] eq "loads"} {
                    set run [plan_loads $corner $changed $params]
                } else {
                    set run [plan_on $changed [dict get $setup capture] $corner $params]
                }
                lappend rows [dict create netlist $netlist values $values corner $corner run $run]
            }
        }
    }
    return $rows
}

# Plans and runs every sweep, the cell's own ones first, and returns
# the run names in a dict keyed by table and corner or combination.
proc kadet::sizing::study {jobs} {
    variable setup
    variable run_tree
    set capture [dict get $setup capture]
    set retain [dict get $setup retain]
    set planned {}

    # netlists, checked before any run
    long_length [schematic]
    dict set planned schematic [sha2::sha256 -hex [schematic]]
    dict set planned extracted [sha2::sha256 -hex [extracted]]

    # the cell's own sweeps
    foreach sweep [dict keys [dict get $setup sweeps]] {
        dict set planned sweeps $sweep [plan_sweep $sweep]
    }

    # schematic and extracted netlist unchanged, load search and retention
    foreach corner [corners] {
        dict set planned loads $corner [plan_loads $corner [schematic]]
        dict set planned retain $corner [plan $retain $corner]
        dict set planned extracted_loads $corner [plan_loads $corner [extracted]]
        dict set planned extracted_retain $corner [plan_on [extracted] $retain $corner]
    }
    file delete -force $run_tree
    run_all $jobs
    check_schematic

    # clock slew at max_capacitance, and the capture deck unchanged, on
    # the extracted netlist
    set largest [lindex [search_result [dict get $planned extracted_loads slow]] 1]
    set load [max_capacitance $largest]
    dict set planned max_capacitance $load
    foreach slew [dict get $setup slews] {
        foreach corner [corners] {
            dict set planned slew $slew $corner [plan_on [extracted] $capture $corner \
                [list max_capacitance ${load}f slew ${slew}p max_transition ${slew}p]]
        }
    }
    foreach corner [corners] {
        dict set planned deck $corner [plan_on [extracted] $capture $corner]
    }
    foreach combination [combinations] {
        dict set planned range $combination [plan_on [extracted] $capture $combination]
    }
    run_all $jobs
    check_schematic
    return $planned
}

#-----------------------------------------------------------------------
# tables
#-----------------------------------------------------------------------

# Plain-text table, every column as wide as its widest cell.
proc kadet::sizing::table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set column 0
        foreach cell $row {
            lset widths $column [expr {max([lindex $widths $column], [string length $cell])}]
            incr column
        }
    }
    set rule {}
    foreach width $widths {
        lappend rule [string repeat - $width]
    }
    set lines {}
    foreach row [concat [list $header $rule] $rows] {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format "%-*s" $width $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
    }
    return [join $lines \n]
}

proc kadet::sizing::yes_no {passed} {
    return [expr {$passed ? "yes" : "no"}]
}

proc kadet::sizing::load_text {largest} {
    if {$largest eq "none"} {
        return "none"
    }
    if {$largest == [lindex [loads] end]} {
        return "$largest or more"
    }
    return $largest
}

proc kadet::sizing::stray_text {stray} {
    return [expr {[llength $stray] ? [join $stray ,] : "-"}]
}

proc kadet::sizing::letter {index} {
    return [format %c [expr {97 + $index}]]
}

# One cell of a sweep's table from the run, or the load search, of
# its row.
proc kadet::sizing::cell_text {runs run column} {
    set words [lassign $column kind]
    switch -- $kind {
        captured {
            if {$runs eq "loads"} {
                return [yes_no [lindex [search_result $run] 0]]
            }
            return [yes_no [dict get [capture_of $run] $words]]
        }
        largest {
            return [load_text [lindex [search_result $run] 1]]
        }
        stray {
            return [stray_text [lindex [search_result $run] 2]]
        }
        pulse {
            return [pulse_of $run $words]
        }
        delay {
            set status [catch {delay_text [figures_of $run] $words} result]
        }
        mismatch {
            set status [catch {mismatch [figures_of $run]} result]
        }
    }
    if {$status} {
        kadet::fail "run $run: $result" 1
    }
    return $result
}

# Title and table of one sweep of the sizing block.
proc kadet::sizing::sweep_table {sweep rows letter} {
    variable setup
    set spec [dict get $setup sweeps $sweep]
    set lines [lmap line [dict get $spec title] {expand $line}]
    lset lines 0 "($letter) [lindex $lines 0]"
    set headings {}
    dict for {heading column} [dict get $spec columns] {
        lappend headings [expand $heading]
    }
    set body {}
    foreach row $rows {
        set cells {}
        set values [dict get $row values]
        dict for {heading column} [dict get $spec columns] {
            switch -- [lindex $column 0] {
                set {
                    set values [lassign $values value]
                    lappend cells $value
                }
                netlist - corner {
                    lappend cells [dict get $row [lindex $column 0]]
                }
                default {
                    lappend cells [cell_text [dict get $spec runs] [dict get $row run] $column]
                }
            }
        }
        lappend body $cells
    }
    return [list "" {*}$lines "" [table $headings $body]]
}

# Table rows of load searches keyed by corner.
proc kadet::sizing::search_rows {searches} {
    set rows {}
    dict for {corner loads} $searches {
        lassign [search_result $loads] captured largest stray
        lappend rows [list $corner [yes_no $captured] [load_text $largest] [stray_text $stray]]
    }
    return $rows
}

proc kadet::sizing::corner_text {corner} {
    set facts [facts $corner]
    return "$corner ([dict get $facts process], [format %.2f [dict get $facts vdd]] V, [dict get $facts temp] C)"
}

# Captured at 10 fF and at max_capacitance and the two pulses of one
# run of the capture deck, and whether both instances captured.
proc kadet::sizing::capture_cells {name} {
    set marks [capture_of $name]
    set cells [list [yes_no [dict get $marks 10]] [yes_no [dict get $marks max]] \
                   [pulse_of $name rise] [pulse_of $name fall]]
    return [list $cells [expr {[dict get $marks 10] && [dict get $marks max]}]]
}

# Title and table of the unchanged capture deck at each combination of
# the range, keyed by combination, and a problem for each combination
# that does not capture.
proc kadet::sizing::range_table {planned letter} {
    set rows {}
    set problems {}
    dict for {combination name} $planned {
        set facts [facts $combination]
        set process [dict get $facts process]
        set vdd [format %.2f [dict get $facts vdd]]
        set temp [dict get $facts temp]
        lassign [capture_cells $name] cells captured
        lappend rows [list $process $vdd $temp {*}$cells]
        if {!$captured} {
            lappend problems "the capture deck does not capture at $process $vdd V $temp C"
        }
    }
    set header {process "VDD (V)" "temperature (C)" "captured 10 fF" "captured max" "pulse after rise" "pulse after fall"}
    set lines [list "" "($letter) capture deck unchanged at supply and temperature combinations" \
                   "inside the corners' span, extracted netlist" "" [table $header $rows]]
    return [list $lines $problems]
}

# The report's tables, and a list of the capture deck's problems.
proc kadet::sizing::report {planned} {
    variable cell
    variable setup
    variable load_margin
    variable runs
    variable holds
    set capture [dict get $setup capture]
    set slews [dict get $setup slews]
    set sweeps [dict keys [dict get $setup sweeps]]
    set first [llength $sweeps]
    lassign [lmap index {0 1 2 3 4 5} {letter [expr {$first + $index}]}] \
        loads_letter extracted_letter slew_letter retain_letter deck_letter range_letter
    set named [lmap corner [corners] {corner_text $corner}]

    # introduction
    set text {}
    lappend text "Generated by tclsh kadet.tcl size $cell"
    lappend text ""
    set sentences [list \
        "$cell sizing study, corners [join [lrange $named 0 end-1] {, }] and [lindex $named end]." \
        "Tables (a) to ($loads_letter) and the schematic rows of ($retain_letter) run on the schematic, the others on the netlist that signoff extract wrote from the committed layout." \
        "Capture means that Q ends every half period of the capture deck within 10% of the written value's rail." \
        "Loads are in fF, pulse widths and clock-to-Q in ps."]
    lappend text {*}[kadet::wrap [join $sentences "  "] 73]
    lappend text "Schematic spice/$cell.spice, SHA-256 [string range [dict get $planned schematic] 0 15]."
    lappend text "Extracted netlist build/extracted/$cell.spice, SHA-256 [string range [dict get $planned extracted] 0 15]."

    # the cell's own sweeps
    set index 0
    foreach sweep $sweeps {
        lappend text {*}[sweep_table $sweep [dict get $planned sweeps $sweep] [letter $index]]
        incr index
    }

    # load searches, schematic and extracted netlist unchanged
    set header {corner "captured 10 fF" "largest load" "passing above a failure"}
    lappend text "" "($loads_letter) largest load that captures with 50 ps clock edges, schematic unchanged," "[load_range]" ""
    lappend text [table $header [search_rows [dict get $planned loads]]]
    set rows [search_rows [dict get $planned extracted_loads]]
    set slow_largest [lindex [search_result [dict get $planned extracted_loads slow]] 1]
    set load [dict get $planned max_capacitance]
    lappend text "" "($extracted_letter) largest load that captures with 50 ps clock edges, extracted netlist" \
        "build/extracted/$cell.spice, [load_range]" ""
    lappend text [table $header $rows]
    lappend text "" "max_capacitance = [load_text $slow_largest] fF at slow on the extracted netlist less [expr {round($load_margin * 100)}]%, rounded down to 5 fF: $load fF"

    # clock slew
    set rows {}
    set results {}
    dict for {slew by_corner} [dict get $planned slew] {
        set every 1
        dict for {corner name} $by_corner {
            set marks [capture_of $name]
            lappend rows [list $slew $corner [pulse_of $name rise] [pulse_of $name fall] \
                              [yes_no [dict get $marks 10]] [yes_no [dict get $marks max]]]
            set every [expr {$every && [dict get $marks 10] && [dict get $marks max]}]
        }
        lappend results [list $slew $every]
    }
    lassign [largest_load $results] largest_slew stray
    lappend text "" "($slew_letter) clock slew (0% to 100%) at max_capacitance = $load fF, extracted netlist" ""
    lappend text [table {"slew (ps)" corner "pulse after rise" "pulse after fall" "captured 10 fF" "captured max"} $rows]
    lappend text "" "largest slew that captures at every corner, with every smaller one: $largest_slew ps (of [join $slews {, }] ps)"

    # retention
    set rows {}
    foreach {key netlist} {retain schematic extracted_retain extracted} {
        dict for {corner name} [dict get $planned $key] {
            set figures [figures_of $name]
            if {[catch {judge_retention $figures [vdd_of $corner]} retained]} {
                kadet::fail "run $name: $retained" 1
            }
            set row [list $netlist $corner]
            foreach {hold bit} $holds {
                set value [figure $figures q_$hold]
                lappend row [format %.3f [expr {abs($value) < 0.0005 ? 0.0 : $value}]]
            }
            lappend rows [concat $row [yes_no $retained]]
        }
    }
    set hold [hold_text [bench_text [dict get $setup retain]]]
    lappend text "" "($retain_letter) retention with CK stopped, Q in V 1 ns before the end of each $hold hold," \
        "each value written over the opposite one, with D at the opposite value during the hold" ""
    lappend text [table {netlist corner "1, CK high" "0, CK low" "0, CK high" "1, CK low" retained} $rows]

    # capture deck unchanged
    set deck [bench_text $capture]
    set deck_load [deck_value $deck max_capacitance fF]
    set problems {}
    if {$deck_load != $load} {
        lappend problems "the capture deck holds max_capacitance = $deck_load fF, the study gives $load fF"
    }
    set rows {}
    set delays {}
    dict for {corner name} [dict get $planned deck] {
        lassign [capture_cells $name] cells captured
        lappend rows [list $corner {*}$cells]
        if {!$captured} {
            lappend problems "the capture deck does not capture at $corner"
        }
        set figures [figures_of $name]
        foreach instance {10 max} {
            set row [list $corner [expr {$instance eq "max" ? $deck_load : 10}]]
            foreach case {fall1 rise0 rise1 fall0} {
                lappend row [delay_text $figures tcq_${case}_${instance}_ps]
            }
            lappend delays $row
        }
    }
    lappend text "" "($deck_letter) capture deck unchanged, max_capacitance = $deck_load fF, extracted netlist" ""
    lappend text [table {corner "captured 10 fF" "captured max" "pulse after rise" "pulse after fall"} $rows]
    lappend text "" "clock-to-Q in the capture deck, by the clock edge and the value written," \
        "from the 50% point of CK, whose edges take 50 ps at 10 fF and max_transition" \
        "at max_capacitance" ""
    lappend text [table {corner load "1 on fall" "0 on rise" "1 on rise" "0 on fall"} $delays]

    # capture deck unchanged inside the corners' span
    if {[dict exists $planned range]} {
        lassign [range_table [dict get $planned range] $range_letter] lines found
        lappend text {*}$lines
        lappend problems {*}$found
    }

    lappend text "" "[dict size $runs] ngspice runs, one thread each."
    return [list [join $text \n]\n $problems]
}
