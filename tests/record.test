package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench record.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc table {name} {
    record::read_table [file join $::cases $name]
}

# droops of the hand-written tables: one above 1.62 V, then one well below it

proc pair {} {
    list [dict create start 10e-6 bottom 1.65 fall 2e-6 hold 3e-6 rise 4e-6 gap 11e-6] \
        [dict create start 30e-6 bottom 1.58 fall 2e-6 hold 10e-6 rise 2e-6 gap 16e-6]
}

# reading long tables

test read-same {a table reads as measure::read_table reads it} -body {
    set path [file join $cases falling_ramp.tbl]
    set fast [record::read_table $path]
    set slow [measure::read_table $path]
    set same 1
    foreach name [dict keys $slow] {
        foreach a [dict get $fast $name] b [dict get $slow $name] {
            if {$a != $b} {
                set same 0
            }
        }
    }
    list [lsort [dict keys $fast]] $same
} -result {{time v(reset_n) v(vdd)} 1}

test read-nan {a nan field fails} -body {
    table garbled.tbl
} -returnCodes error -match glob -result {*unreadable field 'nan'*}

test read-short-row {a row with a field missing fails} -body {
    table short_row.tbl
} -returnCodes error -match glob -result {*line 3 has not 3 fields*}

test read-no-header {a table without its header fails} -body {
    table no_header.tbl
} -returnCodes error -match glob -result {*number where its header belongs*}

test read-missing {a missing file fails} -body {
    record::read_table [file join $cases absent.tbl]
} -returnCodes error -match glob -result {*no table*}

# ripple

test ripple-rail {the ripple starts at 1.75 V and alternates 1.78 and 1.72 V with 2 ns edges} -body {
    set ripple [record::ripple_rail 2 200e-6]
    set rail [dict get $ripple rail]
    list [lrange $rail 0 5] [lmap value [lrange $rail 6 13] {format %.9g $value}] [llength $rail] \
        [near [dict get $ripple stop] 200.2e-6 1e-15]
} -result {{0 0 10e-6 1.75 200e-6 1.75} {0.000200002 1.78 0.00020005 1.78 0.000200052 1.72 0.0002001 1.72} 26 1}

test ripple-outcome {one fall through half the rail, and the lowest share of the rail} -body {
    set outcome [record::ripple_outcome [table ripple_dip.tbl] 1e-6 5e-6]
    list [dict get $outcome resets] [near [dict get $outcome reset_min_pct] [expr {100 * 0.5 / 1.72}] 1e-9]
} -result {1 1}

test ripple-not-released {an output low as the ripple starts fails} -body {
    record::ripple_outcome [table droop_held.tbl] 20e-6 40e-6
} -returnCodes error -match glob -result {*not released*}

# droop sequence

test sequence-repeats {the same seed gives the same droops, another seed others} -body {
    list [expr {[record::droop_sequence 1 300e-6 1e-3] eq [record::droop_sequence 1 300e-6 1e-3]}] \
        [expr {[record::droop_sequence 1 300e-6 1e-3] eq [record::droop_sequence 2 300e-6 1e-3]}]
} -result {1 0}

test sequence-seed-1 {Tcl's rand gives seed 1 its first droop and its count} -body {
    set droops [record::droop_sequence 1 300e-6 1e-3]
    list [llength $droops] [lindex $droops 0]
} -result {28 {start 300e-6 bottom 1.5697 fall 7.68e-6 hold 7.42e-6 rise 5.56e-6 gap 8.13e-6}}

test sequence-ranges {every draw lies in its range, droops follow each other and the last ends in time} -body {
    set bad 0
    set next 300e-6
    foreach droop [record::droop_sequence 3 300e-6 1e-3] {
        dict with droop {
            if {$bottom < 1.55 || $bottom > 1.70 || $fall < 0.5e-6 || $fall > 10e-6 || $hold < 1e-6 || $hold > 15e-6
                    || $rise < 0.5e-6 || $rise > 10e-6 || $gap < 2e-6 || $gap > 30e-6 || abs($start - $next) > 1e-12} {
                incr bad
            }
            set next [expr {$start + $fall + $hold + $rise + $gap}]
            set last [expr {$start + $fall + $hold + $rise}]
        }
    }
    list $bad [expr {$last <= 1.3e-3 + 1e-12}]
} -result {0 1}

test rail-points {each droop adds four points, and the rail ends at 1.8 V at the end} -body {
    set rail [record::droop_rail [pair] 60e-6]
    list [llength $rail] [lrange $rail 4 11] [lrange $rail end-1 end]
} -result {22 {10e-6 1.8 1.2e-5 1.65 1.5e-5 1.65 1.9e-5 1.8} {60e-6 1.8}}

test rail-end-on-droop {a droop that ends at the end adds no second point at that time} -body {
    set rail [record::droop_rail [lrange [pair] 0 0] 19e-6]
    list [llength $rail] [lindex $rail end-1]
} -result {12 1.9e-5}

test droops-until {only droops that end by the time are kept} -body {
    llength [record::droops_until [pair] 43e-6]
} -result 1

# classes and outcomes

test dwell-below {time under a level from the hold and the share of each edge below it} -body {
    near [record::dwell [lindex [pair] 1] 1.61] [expr {10e-6 + 4e-6 * 0.03 / 0.22}] 1e-15
} -result 1

test classes {above the threshold, below it by the margin for long enough, and the rest} -body {
    set short [dict create start 0 bottom 1.60 fall 1e-6 hold 1e-6 rise 1e-6 gap 5e-6]
    set near [dict create start 0 bottom 1.615 fall 1e-6 hold 20e-6 rise 1e-6 gap 5e-6]
    lmap droop [concat [pair] [list $short $near]] {record::droop_class $droop 1.62 0.01 5e-6}
} -result {above below unjudged unjudged}

test outcomes-false-and-missed {a fall in the droop above is false, and no fall in the droop below is missed} -body {
    set outcomes [record::droop_outcomes [table droop_pair.tbl] [pair] 60e-6 1.62 0.01 5e-6]
    list [lmap outcome $outcomes {dict get $outcome falls}] [lmap outcome $outcomes {dict get $outcome false}] \
        [lmap outcome $outcomes {dict get $outcome missed}] \
        [near [dict get [lindex $outcomes 0] reset_n_min_pct] [expr {100 * 0.01 / 1.65}] 1e-9]
} -result {{1 0} {1 0} {0 1} 1}

test outcomes-times {the first fall and the last rise of RESET_N, from the droop's start} -body {
    set outcome [lindex [record::droop_outcomes [table droop_pair.tbl] [pair] 60e-6 1.62 0.01 5e-6] 0]
    list [near [dict get $outcome reset] [expr {5e-6 + 0.5e-6 * 0.825 / 1.64}] 1e-12] \
        [near [dict get $outcome release] [expr {7e-6 + 0.5e-6 * 0.815 / 1.64}] 1e-12] \
        [dict get [lindex [record::droop_outcomes [table droop_pair.tbl] [pair] 60e-6 1.62 0.01 5e-6] 1] reset]
} -result {1 1 {}}

test outcomes-held {a droop that starts in reset is held, not missed} -body {
    set outcomes [record::droop_outcomes [table droop_held.tbl] [pair] 60e-6 1.62 0.01 5e-6]
    lmap outcome $outcomes {list [dict get $outcome released] [dict get $outcome missed]}
} -result {{1 0} {0 0}}

test summary-counts {the summary adds the outcomes up, the lowest taken over released droops above} -body {
    set summary [record::droop_summary [record::droop_outcomes [table droop_pair.tbl] [pair] 60e-6 1.62 0.01 5e-6]]
    list [dict get $summary count] [dict get $summary above] [dict get $summary below] [dict get $summary resets] \
        [dict get $summary false] [dict get $summary missed] [dict get $summary held] \
        [near [dict get $summary lowest] [expr {100 * 0.01 / 1.65}] 1e-9]
} -result {2 1 1 1 1 1 0 1}

test summary-none-above {without a released droop above, the lowest stays at 100} -body {
    dict get [record::droop_summary [lrange [record::droop_outcomes [table droop_pair.tbl] [pair] 60e-6 1.62 0.01 5e-6] 1 1]] lowest
} -result 100.0

# collecting the runs of a record, one of which failed

proc collect {} {
    set output [file join $::here .. build tests records]
    file delete -force $output
    file mkdir $output
    file copy [file join $::cases records droop_rate_transistors.csv] $output
    set status [catch {exec [info nameofexecutable] [file join $::here .. bench record_collect.tcl] rate \
        [file join $::cases records] $output c1 c2 2>@1} message]
    set tables {}
    foreach name {droop_rate_model.csv rate_runs.csv droop_rate_agreement.csv} {
        set handle [open [file join $output $name] r]
        lappend tables [split [string trim [read $handle]] \n]
        close $handle
    }
    list $status $message $tables
}

test collect-failed-run {a failed run gives no rows, is named, and fails the collection} -body {
    lassign [collect] status message tables
    list $status [string match "*c2: signoff sim failed*" $message] [llength [lindex $tables 0]] \
        [lrange [lindex $tables 1] 1 end]
} -result {1 1 3 {c1,0,12.5,11.5, {c2,1,,,signoff sim failed}}}

test collect-agreement {the model is compared at the rates that the transistor table holds} -body {
    lindex [collect] 2 2
} -result {corner,speed,rate_mv_per_us,model_late_mv,transistors_late_mv,difference_mv c1,fast,1,0.5,3.5,-3.0000}

cleanupTests
