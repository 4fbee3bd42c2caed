source [file join [file dirname [info script]] model_fit.tcl]
source [file join [file dirname [info script]] record.tcl]

record::trimmed

# droop sequence and the rules that judge it
set seed 1
set lead 300e-6
set length 1e-3
set stretch 100e-6
set margin 0.010
set least 5e-6
set droops [record::droop_sequence $seed $lead $length]
set end [expr {$lead + $length}]
set stretch_end [expr {$lead + $stretch}]
set first [record::droops_until $droops $stretch_end]

set rows {}
set index 0
foreach droop $droops {
    set row [list $index [record::decimals [expr {[dict get $droop start] * 1e6}] 2] [dict get $droop bottom]]
    foreach key {fall hold rise gap} {
        lappend row [record::decimals [expr {[dict get $droop $key] * 1e6}] 2]
    }
    lappend rows $row
    incr index
}
record::write_csv droop_sequence.csv {index start_us bottom_v fall_us hold_us rise_us gap_us} $rows

# thresholds of the model at the corner's temperature, the falling one classing the droops
set levels(1) [fixture::thresholds model_threshold -model $model -code $code -temp $corner_temp -speed 1 \
    {*}[fixture::places $found]]
set levels(0) [fixture::thresholds model_threshold -model $model -code $code -temp $corner_temp -speed 0 \
    -fall [list [dict get $levels(1) fall] 0.01] -rise [list [dict get $levels(1) rise] 0.01]]

proc ripple_row {source cycles outcome} {
    global corner mode ripple_rows
    lappend ripple_rows [list $corner $mode $source [expr {$cycles / 10.0}] [dict get $outcome resets] \
        [record::decimals [dict get $outcome reset_min_pct] 4]]
}

proc droop_rows {source span droops outcomes vfall} {
    global corner mode droop_rows event_rows
    set summary [record::droop_summary $outcomes]
    set row [list $corner $mode $source [expr {$span * 1e6}] [record::decimals $vfall 5]]
    foreach key {count above below unjudged resets false missed held most_falls} {
        lappend row [dict get $summary $key]
    }
    lappend droop_rows [lappend row [record::decimals [dict get $summary lowest] 4]]
    foreach outcome $outcomes {
        set droop [lindex $droops [dict get $outcome index]]
        set times {}
        foreach key {reset release} {
            set at [dict get $outcome $key]
            lappend times [expr {$at eq {} ? {} : [record::decimals [expr {$at * 1e6}] 3]}]
        }
        lappend event_rows [list $corner $mode $source [expr {$span * 1e6}] [dict get $outcome index] \
            [dict get $droop bottom] [dict get $outcome class] [dict get $outcome released] [dict get $outcome falls] \
            {*}$times [record::decimals [dict get $outcome reset_n_min_pct] 4]]
    }
    return $summary
}

set ripple_rows {}
set droop_rows {}
set event_rows {}
foreach speed {1 0} {
    set mode [expr {$speed ? "fast" : "slow"}]
    set vfall [dict get $levels($speed) fall]
    fixture::figure vfall_${mode}_model_v $vfall
    fixture::figure vrise_${mode}_model_v [dict get $levels($speed) rise]

    # 1 ms of ripple on the model, then 10 us on the transistors and the model
    set long [record::ripple_rail 10000]
    set results [fixture::run ripple_model -rail [dict get $long rail] -code $code -temp $corner_temp \
        -speed [list 0 $speed] -step 50e-9 -model $model -reader record::read_table]
    set long_ripple [record::ripple_outcome $results [dict get $long start] [dict get $long stop]]
    ripple_row model 10000 $long_ripple
    fixture::figure ripple_${mode}_model_resets [dict get $long_ripple resets]
    fixture::figure ripple_${mode}_model_reset_min_pct [dict get $long_ripple reset_min_pct]

    set short [record::ripple_rail 100]
    foreach source {transistors model} {
        set options [expr {$source eq "model" ? [list -model $model] : {}}]
        set results [fixture::run ripple_$source -rail [dict get $short rail] -code $code -temp $corner_temp \
            -speed [list 0 $speed] -step 50e-9 -reader record::read_table {*}$options]
        set outcome($source) [record::ripple_outcome $results [dict get $short start] [dict get $short stop]]
        ripple_row $source 100 $outcome($source)
        fixture::figure ripple_${mode}_stretch_${source}_resets [dict get $outcome($source) resets]
        fixture::figure ripple_${mode}_stretch_${source}_reset_min_pct [dict get $outcome($source) reset_min_pct]
    }
    fixture::figure ripple_${mode}_stretch_difference_pct \
        [expr {[dict get $outcome(model) reset_min_pct] - [dict get $outcome(transistors) reset_min_pct]}]

    # the droop sequence on the model, then its first stretch on the transistors and the model
    set results [fixture::run droop_model -rail [record::droop_rail $droops $end] -code $code -temp $corner_temp \
        -speed [list 0 $speed] -step 0.2e-6 -model $model -reader record::read_table]
    set outcomes(sequence) [record::droop_outcomes $results $droops $end $vfall $margin $least]
    set sequence [droop_rows model $length $droops $outcomes(sequence) $vfall]
    foreach key {count above below resets false missed held} {
        fixture::figure droop_${mode}_model_$key [dict get $sequence $key]
    }
    fixture::figure droop_${mode}_model_reset_min_above_pct [dict get $sequence lowest]

    foreach source {transistors model} {
        set options [expr {$source eq "model" ? [list -model $model] : {}}]
        set results [fixture::run droop_$source -rail [record::droop_rail $first $stretch_end] -code $code \
            -temp $corner_temp -speed [list 0 $speed] -step 0.2e-6 -reader record::read_table {*}$options]
        set outcomes($source) [record::droop_outcomes $results $first $stretch_end $vfall $margin $least]
        set summary($source) [droop_rows $source $stretch $first $outcomes($source) $vfall]
        foreach key {resets false missed held} {
            fixture::figure droop_${mode}_stretch_${source}_$key [dict get $summary($source) $key]
        }
        fixture::figure droop_${mode}_stretch_${source}_reset_min_above_pct [dict get $summary($source) lowest]
    }

    # droops whose count of falls differs, and the largest gaps in reset and release time
    set differ 0
    set gaps(reset) {}
    set gaps(release) {}
    foreach model_outcome $outcomes(model) transistor_outcome $outcomes(transistors) {
        if {[dict get $model_outcome falls] != [dict get $transistor_outcome falls]} {
            incr differ
        }
        foreach key {reset release} {
            if {[dict get $model_outcome $key] ne {} && [dict get $transistor_outcome $key] ne {}} {
                set gap [expr {[dict get $model_outcome $key] - [dict get $transistor_outcome $key]}]
                lappend gaps($key) [expr {abs($gap) * 1e6}]
            }
        }
    }
    fixture::figure droop_${mode}_stretch_droops [llength $first]
    fixture::figure droop_${mode}_stretch_droops_differing $differ
    foreach key {reset release} {
        if {[llength $gaps($key)]} {
            fixture::figure droop_${mode}_stretch_${key}_gap_max_us [measure::worst $gaps($key) max]
        }
    }
}

record::write_csv ripple.csv {corner speed source length_us resets reset_n_min_pct} $ripple_rows
record::write_csv droop.csv {corner speed source length_us vfall_model_v droops above below unjudged resets
    false_resets missed_resets held most_falls reset_n_min_above_pct} $droop_rows
record::write_csv droop_events.csv {corner speed source length_us index bottom_v class released falls
    reset_us release_us reset_n_min_pct} $event_rows
