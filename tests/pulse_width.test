#-----------------------------------------------------------------------
# pulse_width.test   the min_pulse_width bench: Liberty, deck, verdicts
#-----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set bench [file join $root benches pulse_width.tcl]
source $bench

# Liberty of one DETFF in the characteriser's form, with the
# min_pulse_width values high and low (ns) and max_capacitance (pF).
proc sample_liberty {{high 0.1774} {low 0.1926} {max 0.105} {extra ""}} {
    return [string map [list @HIGH@ $high @LOW@ $low @MAX@ $max @EXTRA@ $extra] {
library (sample) {
  /* a comment */
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (mpw_constraint_1) {
    variable_1 : constrained_pin_transition;
  }
  cell (detff_pe_x1) {
    area : 29.03;
    pin (CK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_1) {
          index_1 ("0.0186");
          values ( \
            "@HIGH@" \
          );
        }
        fall_constraint (mpw_constraint_1) {
          index_1 ("0.0186");
          values ( \
            "@LOW@" \
          );
        }
      }
      @EXTRA@
    }
    pin (Q) {
      direction : output;
      max_capacitance : @MAX@;
    }
  }
}
}]
}

proc facts_of {text} {
    if {[catch {pw::liberty_facts $text detff_pe_x1 CK Q} result]} {
        return "error: $result"
    }
    return $result
}

# Records of every instance: each Q crosses at its late (ns after the
# opening edge, or no crossing for -1), crosses back at again (ns, or
# -1) and ends at its rail, unless ends gives {name voltage ...}.
proc sample_records {facts lates {agains {}} {ends {}}} {
    set records {}
    foreach trial [pw::trials $facts] {
        set name [dict get $trial name]
        set late [dict get $lates [dict get $trial kind]]
        if {[dict exists $lates $name]} {
            set late [dict get $lates $name]
        }
        set mid [expr {$late < 0 ? -1 : ($late + $pw::tt) * 1e-9}]
        set again [expr {[dict exists $agains $name] ? [dict get $agains $name] * 1e-9 : -1}]
        set end [expr {[dict get $trial value] ? 1.2 : 0.0}]
        if {[dict exists $ends $name]} {
            set end [dict get $ends $name]
        }
        dict set records $name [list $mid $again $end]
    }
    return $records
}

proc judged {records} {
    lassign [pw::judge $records [facts_of [sample_liberty]] 1.2] figures
    return [list [dict get $figures written] [dict get $figures failed_high] [dict get $figures failed_low]]
}

set facts [facts_of [sample_liberty]]

#-----------------------------------------------------------------------
# Liberty
#-----------------------------------------------------------------------

test pulse_width-1.1 {the Liberty gives both levels, the slew, its full ramp and max_capacitance} -body {
    list [dict get $facts high] [dict get $facts low] [dict get $facts slew] \
        [format %.4f [dict get $facts ramp]] [dict get $facts max_capacitance]
} -result {0.1774 0.1926 0.0186 0.0310 0.105}

test pulse_width-1.2 {the committed typical Liberty reads for both DETFFs} -body {
    set text [read_file [file join $root lib kadet_typ_1p20V_25C.lib]]
    lmap cell {detff_pe_x1 detff_jk_x1} {
        set found [pw::liberty_facts $text $cell CK Q]
        expr {[dict get $found high] > 0 && [dict get $found low] > 0 && [dict get $found max_capacitance] > 0.01}
    }
} -result {1 1}

test pulse_width-1.3 {a cell without a min_pulse_width fails} -body {
    facts_of [string map {min_pulse_width hold_rising} [sample_liberty]]
} -result {error: pin CK of detff_pe_x1 has 0 min_pulse_width groups, one wanted}

test pulse_width-1.4 {two min_pulse_width groups fail} -body {
    facts_of [sample_liberty 0.1774 0.1926 0.105 \
        {timing () { related_pin : "CK"; timing_type : min_pulse_width; }}]
} -result {error: pin CK of detff_pe_x1 has 2 min_pulse_width groups, one wanted}

test pulse_width-1.5 {a missing max_capacitance fails} -body {
    facts_of [string map {{max_capacitance : 0.105;} {}} [sample_liberty]]
} -result {error: 0 attributes max_capacitance in pin Q of detff_pe_x1, one wanted}

test pulse_width-1.6 {a value that is no positive number fails} -body {
    list [facts_of [sample_liberty abc]] [facts_of [sample_liberty 0.1774 -0.2]]
} -result {{error: the value of rise_constraint of the min_pulse_width of detff_pe_x1 is no positive number: 'abc'} {error: the value of fall_constraint of the min_pulse_width of detff_pe_x1 is no positive number: '-0.2'}}

test pulse_width-1.7 {an unclosed group fails} -body {
    facts_of [string range [string trim [sample_liberty]] 0 end-1]
} -result {error: group 'library (sample)' has no closing brace}

test pulse_width-1.8 {a time unit other than 1ns fails} -body {
    facts_of [string map {{"1ns"} {"1ps"}} [sample_liberty]]
} -result {error: time_unit is not 1ns}

test pulse_width-1.9 {a missing cell fails} -body {
    facts_of [string map {detff_pe_x1 detff_jk_x1} [sample_liberty]]
} -result {error: 0 groups cell (detff_pe_x1) in library, one wanted}

test pulse_width-1.10 {an empty text fails} -body {
    facts_of ""
} -result {error: 0 library groups, one wanted}

#-----------------------------------------------------------------------
# levels tried
#-----------------------------------------------------------------------

test pulse_width-2.1 {below 40 ps the 2 ps margin is the larger, above it 5%} -body {
    lmap mpw {0.039 0.040 0.041 0.2} {format %.5f [pw::tried $mpw]}
} -result {0.04100 0.04200 0.04305 0.21000}

test pulse_width-2.2 {each level is tried at 10 fF and max_capacitance, writing 1 and 0, with a 3 ns reference} -body {
    lmap trial [pw::trials $facts] {
        dict with trial {}
        list $name [format %.4g $pf] [format %.5f $width]
    }
} -result {{high_10_ref_1 0.01 3.00000} {high_10_ref_0 0.01 3.00000} {high_10_trial_1 0.01 0.18627} {high_10_trial_0 0.01 0.18627} {high_max_ref_1 0.105 3.00000} {high_max_ref_0 0.105 3.00000} {high_max_trial_1 0.105 0.18627} {high_max_trial_0 0.105 0.18627} {low_10_ref_1 0.01 3.00000} {low_10_ref_0 0.01 3.00000} {low_10_trial_1 0.01 0.20223} {low_10_trial_0 0.01 0.20223} {low_max_ref_1 0.105 3.00000} {low_max_ref_0 0.105 3.00000} {low_max_trial_1 0.105 0.20223} {low_max_trial_0 0.105 0.20223}}

test pulse_width-2.3 {the high trial's CK rises at the test edge and falls after the tried level} -body {
    set text [pw::deck [kadet::char::description detff_pe_x1] $facts 1.2 header.spice cells.spice]
    regexp -line {^Vck_high_trial .*$} $text line
    set line
} -result {Vck_high_trial ck_high_trial 0 PWL(0 {vdd} {0.5n-ramp/2} {vdd} {0.5n+ramp/2} 0 {4n-ramp/2} 0 {4n+ramp/2} {vdd} {4.18627n-ramp/2} {vdd} {4.18627n+ramp/2} 0)}

test pulse_width-2.4 {the low trial's CK falls at the test edge; each instance has its own load} -body {
    set text [pw::deck [kadet::char::description detff_pe_x1] $facts 1.2 header.spice cells.spice]
    regexp -line {^Vck_low_trial .*$} $text line
    list $line [regexp -all -line {^Xlow_max_trial_0 d0 ck_low_trial q_low_max_trial_0 vdd 0 detff_pe_x1$} $text] \
        [regexp -all -line {^Clow_max_trial_0 q_low_max_trial_0 0 0.105p$} $text] \
        [regexp -all -line {^C\S+ q_\S+ 0 0.01p$} $text] [regexp -all -line {^X} $text]
} -result {{Vck_low_trial ck_low_trial 0 PWL(0 0 {0.5n-ramp/2} 0 {0.5n+ramp/2} {vdd} {4n-ramp/2} {vdd} {4n+ramp/2} 0 {4.20223n-ramp/2} 0 {4.20223n+ramp/2} {vdd})} 1 1 8 16}

test pulse_width-2.5 {the CK ramp is the Liberty's slew over the 20% to 80% share, D's 100 ps} -body {
    set text [pw::deck [kadet::char::description detff_pe_x1] $facts 1.2 header.spice cells.spice]
    regexp -all -inline -line {^\.param .*$} $text
} -result {{.param ramp=0.031n dramp=0.1n}}

#-----------------------------------------------------------------------
# verdicts
#-----------------------------------------------------------------------

test pulse_width-3.1 {a trial no later than 1.1 times its reference passes, just past it fails} -body {
    list [lindex [pw::verdict {4.4399e-9 -1 0} 0 1.2 0.4] 1] [lindex [pw::verdict {4.4401e-9 -1 0} 0 1.2 0.4] 1]
} -result {1 0}

test pulse_width-3.2 {a Q that crosses back fails} -body {
    list [lindex [pw::verdict {4.3e-9 -1 1.2} 1 1.2 0.3] 1] [lindex [pw::verdict {4.3e-9 4.5e-9 1.2} 1 1.2 0.3] 1]
} -result {1 0}

test pulse_width-3.3 {Q must end within 10% of its rail, for 1 and for 0} -body {
    list [lindex [pw::verdict {4.3e-9 -1 1.08} 1 1.2 0.3] 1] [lindex [pw::verdict {4.3e-9 -1 1.0799} 1 1.2 0.3] 1] \
        [lindex [pw::verdict {4.3e-9 -1 0.12} 0 1.2 0.3] 1] [lindex [pw::verdict {4.3e-9 -1 0.1201} 0 1.2 0.3] 1]
} -result {1 0 1 0}

test pulse_width-3.4 {a Q that never crosses fails, and so does a trial whose reference failed} -body {
    list [pw::verdict {-1 -1 0} 0 1.2 0.4] [lindex [pw::verdict {4.3e-9 -1 0} 0 1.2 -1] 1] \
        [lindex [pw::verdict {4.3e-9 -1 0} 0 1.2 ""] 1]
} -result {{-1 0} 0 1}

test pulse_width-3.5 {every trial at its reference's clock-to-Q writes} -body {
    judged [sample_records $facts {ref 0.3 trial 0.3}]
} -result {1 0 0}

test pulse_width-3.6 {a late high trial fails the high level only, a late low trial the low level only} -body {
    list [judged [sample_records $facts {ref 0.3 trial 0.3 high_max_trial_0 0.34}]] \
        [judged [sample_records $facts {ref 0.3 trial 0.3 low_10_trial_1 0.34}]]
} -result {{0 1 0} {0 0 1}}

test pulse_width-3.7 {a reference that does not write fails its trial} -body {
    judged [sample_records $facts {ref 0.3 trial 0.3 low_max_ref_0 -1}]
} -result {0 0 1}

test pulse_width-3.8 {the figures give the Liberty's levels and the tried ones in ps} -body {
    lassign [pw::judge [sample_records $facts {ref 0.3 trial 0.3}] $facts 1.2] figures lines
    list [lmap {name value} $figures {list $name [format %.2f $value]}] [llength $lines]
} -result {{{written 1.00} {mpw_high_ps 177.40} {tried_high_ps 186.27} {failed_high 0.00} {mpw_low_ps 192.60} {tried_low_ps 202.23} {failed_low 0.00} {max_capacitance_ff 105.00}} 17}

#-----------------------------------------------------------------------
# records of the deck's output
#-----------------------------------------------------------------------

proc output_of {records {tail "PWQ done"}} {
    set lines {}
    dict for {name values} $records {
        lappend lines "PWQ $name [join $values { }]"
    }
    lappend lines $tail
    return [join $lines \n]
}

proc records_of {text} {
    global facts
    if {[catch {pw::records $text $facts} result]} {
        return "error: $result"
    }
    return [dict size $result]
}

test pulse_width-4.1 {a whole output gives every record} -body {
    records_of [output_of [sample_records $facts {ref 0.3 trial 0.3}]]
} -result 16

test pulse_width-4.2 {a missing record fails} -body {
    records_of [output_of [dict remove [sample_records $facts {ref 0.3 trial 0.3}] low_10_trial_1]]
} -result {error: no record of low_10_trial_1}

test pulse_width-4.3 {a garbled number fails} -body {
    set records [sample_records $facts {ref 0.3 trial 0.3}]
    dict set records high_10_ref_1 {4.3e-9 -1 nan}
    records_of [output_of $records]
} -result {error: record of high_10_ref_1 holds 'nan', not a number}

test pulse_width-4.4 {a repeated record fails} -body {
    set text [output_of [sample_records $facts {ref 0.3 trial 0.3}]]
    records_of "PWQ high_10_ref_1 4.3e-9 -1 1.2\n$text"
} -result {error: two records of high_10_ref_1}

test pulse_width-4.5 {an output that stops before its end fails} -body {
    records_of [output_of [sample_records $facts {ref 0.3 trial 0.3}] ""]
} -result {error: the deck did not reach its end}

test pulse_width-4.6 {a record of the wrong length fails} -body {
    records_of "PWQ high_10_ref_1 4.3e-9 -1\n[output_of [sample_records $facts {ref 0.3 trial 0.3}]]"
} -result {error: record 'PWQ high_10_ref_1 4.3e-9 -1' is not 'PWQ NAME MID AGAIN END'}

#-----------------------------------------------------------------------
# the command
#-----------------------------------------------------------------------

# Runs the bench with the SIGNOFF_ variables of settings; returns
# {status stderr}.
proc bench_run {settings args} {
    global bench env
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    array set env $settings
    set result [child $bench {*}$args]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    array set env $saved
    return [list [lindex $result 0] [string trim [lindex $result 2]]]
}

set typ_settings [list SIGNOFF_CORNER typ SIGNOFF_VDD 1.2 SIGNOFF_TEMP 25 SIGNOFF_DIR [scratch] \
                      SIGNOFF_HEADER header.spice SIGNOFF_NETLIST cells.spice]

test pulse_width-5.1 {a missing SIGNOFF_ variable fails} -body {
    bench_run [dict remove $typ_settings SIGNOFF_NETLIST] detff_pe_x1
} -result {1 {pulse_width: SIGNOFF_NETLIST is not set}}

test pulse_width-5.2 {a supply other than the corner's fails} -body {
    bench_run [dict replace $typ_settings SIGNOFF_VDD 1.08] detff_pe_x1
} -result {1 {pulse_width: corner typ: SIGNOFF_VDD is '1.08', the runner's vdd is 1.20}}

test pulse_width-5.3 {an unknown corner fails} -body {
    bench_run [dict replace $typ_settings SIGNOFF_CORNER nokit] detff_pe_x1
} -result {1 {pulse_width: unknown corner 'nokit' (corners: typ, slow, fast)}}

test pulse_width-5.4 {a cell without a description, a cell that is no DETFF and a missing cell name fail} -body {
    list [bench_run $typ_settings detff_xx_x1] [bench_run $typ_settings inv_x2] [bench_run $typ_settings]
} -result {{1 {pulse_width: description of detff_xx_x1 is missing: cells/detff_xx_x1.tcl}} {1 {pulse_width: inv_x2 is no DETFF}} {1 {pulse_width: usage: tclsh benches/pulse_width.tcl CELL}}}

cleanupTests
remove_scratch
