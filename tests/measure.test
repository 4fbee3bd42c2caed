package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench measure.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc table {name} {
    measure::read_table [file join $::cases $name]
}

# reading tables

test read-columns {the header names the columns} -body {
    lsort [dict keys [table falling_ramp.tbl]]
} -result {time v(reset_n) v(vdd)}

test read-values {values keep their row order} -body {
    lindex [measure::column [table falling_ramp.tbl] v(vdd)] 2
} -result 1.618

test read-missing {a missing file fails} -body {
    measure::read_table [file join $cases absent.tbl]
} -returnCodes error -match glob -result {*no table*}

test read-nan {a nan field fails} -body {
    table garbled.tbl
} -returnCodes error -match glob -result {*unreadable field 'nan'*}

test read-short-row {a row with a field missing fails} -body {
    table short_row.tbl
} -returnCodes error -match glob -result {*line 3 has 2 fields*}

test read-no-header {a table without its header fails} -body {
    table no_header.tbl
} -returnCodes error -match glob -result {*number where its header belongs*}

test read-unknown-vector {asking for an absent vector fails} -body {
    measure::column [table falling_ramp.tbl] v(sense)
} -returnCodes error -match glob -result {*no vector v(sense)*}

# crossings

test crossings-both-ways {edges come back in time order with their direction} -body {
    measure::crossings {0 1 2 3} {0 2 2 0} 1.0
} -result {0.5 rise 2.5 fall}

# margin to half the rail

test margin-half-rail {the output is held against half the rail, not the whole} -body {
    measure::half_rail_margin {1.8 0.0 0.9} {1.8 1.8 1.8}
} -result {0.9 -0.9 0.0}

test margin-length {unequal sample counts fail} -body {
    measure::half_rail_margin {1.8 0.0} {1.8}
} -returnCodes error -match glob -result {*2 output samples against 1 rail samples*}

# thresholds

test threshold-fall {falling threshold on a falling ramp} -body {
    lassign [measure::threshold [table falling_ramp.tbl] fall] level at
    list [near $level 1.618 1e-9] [near $at 82e-6 1e-12]
} -result {1 1}

test threshold-fall-not-rail {the level is the rail, not the output or half of it} -body {
    lassign [measure::threshold [table falling_ramp.tbl] fall] level
    list [near $level 0.809 0.1] [near $level 1.618 1e-9]
} -result {0 1}

test threshold-swapped-edge {a rising read of a falling ramp fails} -body {
    measure::threshold [table falling_ramp.tbl] rise
} -returnCodes error -match glob -result {*never crosses half the rail on a rise edge*}

test threshold-triangle {both edges of a triangle, hysteresis positive} -body {
    set tri [table triangle.tbl]
    set rise [lindex [measure::threshold $tri rise] 0]
    set fall [lindex [measure::threshold $tri fall] 0]
    list [near $rise 1.655 1e-9] [near $fall 1.620 1e-9] [near [expr {($rise - $fall) * 1000}] 35 1e-6]
} -result {1 1 1}

test threshold-from {samples before -from are ignored} -body {
    measure::threshold [table triangle.tbl] rise -from 60e-6
} -returnCodes error -match glob -result {*never crosses*}

test threshold-chatter {two falling edges fail} -body {
    measure::threshold [table chatter.tbl] fall
} -returnCodes error -match glob -result {*2 times*chatter*}

test threshold-wrong-rail {an output that falls while the rail rises fails} -body {
    measure::threshold [table rising_rail_falling_output.tbl] fall
} -returnCodes error -match glob -result {*rail was not falling*}

test threshold-turn-after-edge {a rail that turns up 10 us after the output falls still reads the fall} -body {
    near [lindex [measure::threshold [table fall_before_turn.tbl] fall] 0] 1.62 0.0011
} -result 1

test threshold-supply-dip-at-edge {the supply-current dip of the rail at a slow rising edge still reads the rise} -body {
    near [lindex [measure::threshold [table rise_with_supply_dip.tbl] rise] 0] 1.6581793 0.000001
} -result 1

test threshold-bad-edge {an unknown edge name fails} -body {
    measure::threshold [table triangle.tbl] both
} -returnCodes error -match glob -result {*rise or fall*}

# side of a missed read

test miss-fall-above {a falling read whose output never released lies above its window} -body {
    measure::miss [table fall_never_released.tbl] fall
} -result above

test miss-fall-below {a falling read whose output never fell lies below its window} -body {
    measure::miss [table fall_never_fell.tbl] fall
} -result below

test miss-rise-above {a rising read whose output never rose lies above its window} -body {
    measure::miss [table rise_never_released.tbl] rise
} -result above

test miss-rise-below {a rising read whose output was high from its start lies below its window} -body {
    measure::miss [table rise_released_at_start.tbl] rise
} -result below

test miss-moved {an output that crosses half the rail is no miss} -body {
    measure::miss [table rising_rail_falling_output.tbl] rise
} -returnCodes error -match glob -result {*crosses half the rail but not on a rise edge*}

test miss-from {samples before -from are ignored, so a read that opens after the edge lies above} -body {
    measure::miss [table falling_ramp.tbl] fall -from 84e-6
} -result above

test miss-no-samples {a window that opens after the last samples fails} -body {
    measure::miss [table falling_ramp.tbl] fall -from 1e-3
} -returnCodes error -match glob -result {*no samples after*}

test miss-garbled {a garbled table fails} -body {
    measure::miss [table garbled.tbl] fall
} -returnCodes error -match glob -result {*unreadable field*}

# extrapolation to zero rate

test extrapolate-fall {a falling read lagging 2 mV at the rate and 1 mV at half of it} -body {
    near [measure::extrapolate 1.618 1.619] 1.620 1e-12
} -result 1

test extrapolate-rise {a rising read leading 3 mV at the rate and 1.5 mV at half of it} -body {
    near [measure::extrapolate 1.658 1.6565] 1.655 1e-12
} -result 1

test extrapolate-order {swapped reads move the other way} -body {
    near [measure::extrapolate 1.619 1.618] 1.617 1e-12
} -result 1

test extrapolate-garbled {a read that is no number fails} -body {
    measure::extrapolate 1.618 nan
} -returnCodes error -match glob -result {*'nan' is not a number*}

test extrapolate-missing {an empty read fails} -body {
    measure::extrapolate {} 1.618
} -returnCodes error -match glob -result {*'' is not a number*}

# worst case picks

test worst-max-ascending {largest of two, ascending} -body {
    measure::worst {1.61 1.64} max
} -result 1.64

test worst-max-descending {largest of two, descending} -body {
    measure::worst {1.64 1.61} max
} -result 1.64

test worst-min-ascending {smallest of two, ascending} -body {
    measure::worst {-3 7} min
} -result -3

test worst-min-descending {smallest of two, descending} -body {
    measure::worst {7 -3} min
} -result -3

test worst-empty {nothing to pick fails} -body {
    measure::worst {} min
} -returnCodes error -match glob -result {*no values*}

test worst-garbled {a word among the values fails} -body {
    measure::worst {1.6 nan} max
} -returnCodes error -match glob -result {*not a number*}

# trim search on linear thresholds

proc linear {offset step code} {
    expr {$offset + $step * $code}
}

test trim-nearest-below {the lower neighbour is nearer} -body {
    set found [measure::trim_search {linear 1.384 0.0155} 1.62]
    list [dict get $found code] [near [dict get $found error] -0.0035 1e-9] [near [dict get $found step] 0.0155 1e-9]
} -result {15 1 1}

test trim-nearest-above {the upper neighbour is nearer} -body {
    set found [measure::trim_search {linear 1.376 0.0155} 1.62]
    list [dict get $found code] [near [dict get $found error] 0.0040 1e-9]
} -result {16 1}

test trim-exact {a code that lands on the target} -body {
    set found [measure::trim_search {linear 1.31 0.01} 1.62]
    list [dict get $found code] [near [dict get $found error] 0 1e-9]
} -result {31 1}

test trim-step-factor {a step twice as large moves the code} -body {
    dict get [measure::trim_search {linear 1.372 0.031} 1.62] code
} -result 8

test trim-out-of-reach {a target above the top code gives the top code and its error} -body {
    set found [measure::trim_search {linear 1.0 0.01} 1.62]
    list [dict get $found code] [near [dict get $found error] -0.31 1e-9]
} -result {31 1}

test trim-swapped-sign {a threshold that falls with the code fails} -body {
    measure::trim_search {linear 1.9 -0.0155} 1.62
} -returnCodes error -match glob -result {*does not rise with the code*}

proc kinked {code} {
    if {$code == 15} {
        return 1.30
    }
    expr {1.372 + 0.0155 * $code}
}

test trim-non-monotonic {a read that breaks the order fails} -body {
    measure::trim_search kinked 1.62
} -returnCodes error -match glob -result {*falls from code 0 to code 15*}

proc broken {code} {
    return garbled
}

test trim-garbled-read {a read that is no number fails} -body {
    measure::trim_search broken 1.62
} -returnCodes error -match glob -result {*gave 'garbled'*}

proc counted {code} {
    incr ::reads
    expr {1.372 + 0.0155 * $code}
}

test trim-read-count {each code is read once} -body {
    set ::reads 0
    set found [measure::trim_search counted 1.62]
    list $::reads [dict size [dict get $found reads]]
} -result {7 7}

# trim search with codes outside the rail's range (0.8 to 1.98 V)

proc ranged {offset step code} {
    set level [expr {$offset + $step * $code}]
    if {$level > 1.98} {
        return above
    }
    if {$level < 0.8} {
        return below
    }
    return $level
}

test trim-above-range {codes above the range at the top, answer in the middle} -body {
    set found [measure::trim_search {ranged 1.505 0.02} 1.62]
    list [dict get $found code] [near [dict get $found error] 0.005 1e-9] [near [dict get $found step] 0.02 1e-9] \
        [dict get $found reads 31]
} -result {6 1 1 above}

test trim-below-range {codes below the range at the bottom, answer near the top} -body {
    set found [measure::trim_search {ranged 0.7 0.035} 1.62]
    list [dict get $found code] [near [dict get $found error] -0.01 1e-9] [near [dict get $found step] 0.035 1e-9] \
        [dict get $found reads 0]
} -result {26 1 1 below}

test trim-both-ranges {codes outside the range at both ends} -body {
    set found [measure::trim_search {ranged 0.75 0.045} 1.62]
    list [dict get $found code] [near [dict get $found error] -0.015 1e-9] [dict get $found reads 0] [dict get $found reads 31]
} -result {19 1 below above}

test trim-step-beside-range {a code beside the range takes its step from its other neighbour} -body {
    set found [measure::trim_search {ranged 1.5 0.02} 1.975]
    list [dict get $found code] [near [dict get $found step] 0.02 1e-9] [dict get $found reads 25]
} -result {24 1 above}

test trim-all-above {every code above the range fails} -body {
    measure::trim_search {ranged 2.0 0.01} 1.62
} -returnCodes error -match glob -result {*lies above the rail's range at every code from 0 to 31*}

test trim-all-below {every code below the range fails} -body {
    measure::trim_search {ranged 0.2 0.01} 1.62
} -returnCodes error -match glob -result {*lies below the rail's range at every code from 0 to 31*}

proc split_range {code} {
    expr {$code < 16 ? "below" : "above"}
}

test trim-no-code-inside {a range that jumps over the rail's range fails} -body {
    measure::trim_search split_range 1.62
} -returnCodes error -match glob -result {*no code reads a threshold inside the rail's range*code 15 lies below it, code 16 above it*}

proc above_then_inside {code} {
    expr {$code == 0 ? "above" : 1.372 + 0.0155 * $code}
}

test trim-above-below-inside {a code above the range under codes inside it fails} -body {
    measure::trim_search above_then_inside 1.62
} -returnCodes error -match glob -result {*does not rise with the code*}

proc inside_then_below {code} {
    expr {$code == 23 ? "below" : 1.372 + 0.0155 * $code}
}

test trim-below-above-inside {a code below the range over codes inside it fails} -body {
    measure::trim_search inside_then_below 1.62
} -returnCodes error -match glob -result {*falls from code 15 to code 23*}

# trim walk from a predicted code

test walk-down-nearest-below {a start above the target walks down to the nearer lower code} -body {
    set found [measure::trim_walk {linear 1.384 0.0155} 1.62 20]
    list [dict get $found code] [near [dict get $found error] -0.0035 1e-9] [near [dict get $found step] 0.0155 1e-9]
} -result {15 1 1}

test walk-up-nearest-above {a start below the target walks up to the nearer upper code} -body {
    set found [measure::trim_walk {linear 1.376 0.0155} 1.62 10]
    list [dict get $found code] [near [dict get $found error] 0.0040 1e-9]
} -result {16 1}

test walk-agrees-with-search {the walk and the search choose the same code from any start} -body {
    set codes {}
    foreach offset {1.30 1.372 1.384 1.42 1.5} {
        foreach start {0 9 16 23 31} {
            set walked [dict get [measure::trim_walk [list linear $offset 0.0155] 1.62 $start] code]
            set searched [dict get [measure::trim_search [list linear $offset 0.0155] 1.62] code]
            if {$walked != $searched} {
                lappend codes "$offset $start $walked $searched"
            }
        }
    }
    set codes
} -result {}

test walk-read-count {a start on the answer costs three reads} -body {
    set ::reads 0
    set found [measure::trim_walk counted 1.62 16]
    list [dict get $found code] $::reads [dict size [dict get $found reads]]
} -result {16 3 3}

test walk-ends {a target beyond either end gives that end} -body {
    list [dict get [measure::trim_walk {linear 1.0 0.01} 1.62 16] code] \
        [dict get [measure::trim_walk {linear 1.7 0.01} 1.62 16] code]
} -result {31 0}

test walk-swapped-sign {a threshold that falls with the code fails} -body {
    measure::trim_walk {linear 1.9 -0.0155} 1.62 16
} -returnCodes error -match glob -result {*falls from code*}

test walk-garbled-read {a read that is no number fails} -body {
    measure::trim_walk broken 1.62 16
} -returnCodes error -match glob -result {*gave 'garbled'*}

test walk-above-range {a start above the range walks into it} -body {
    set found [measure::trim_walk {ranged 1.505 0.02} 1.62 31]
    list [dict get $found code] [near [dict get $found error] 0.005 1e-9] [dict get $found reads 31]
} -result {6 1 above}

test walk-below-range {a start below the range walks into it} -body {
    set found [measure::trim_walk {ranged 0.7 0.035} 1.62 0]
    list [dict get $found code] [near [dict get $found error] -0.01 1e-9] [dict get $found reads 0]
} -result {26 1 below}

test walk-all-above {every code above the range fails} -body {
    measure::trim_walk {ranged 2.0 0.01} 1.62 16
} -returnCodes error -match glob -result {*lies above the rail's range at every code from 0 to 31*}

test walk-all-below {every code below the range fails} -body {
    measure::trim_walk {ranged 0.2 0.01} 1.62 16
} -returnCodes error -match glob -result {*lies below the rail's range at every code from 0 to 31*}

test walk-no-code-inside {a range that jumps over the rail's range fails} -body {
    measure::trim_walk split_range 1.62 4
} -returnCodes error -match glob -result {*no code reads a threshold inside the rail's range*code 15 lies below it, code 16 above it*}

test walk-above-below-inside {a start above the range under codes inside it fails} -body {
    measure::trim_walk above_then_inside 1.62 0
} -returnCodes error -match glob -result {*does not rise with the code (above V at 0, 1.85* V at 31)*}

test walk-reads-locally {a walk reads only the codes about its start} -body {
    lsort -integer [dict keys [dict get [measure::trim_walk above_then_inside 1.62 16] reads]]
} -result {15 16 17}

# line fit

test line-exact {points on a line give its slope and offset and no residual} -body {
    set fit [measure::line_fit {0 1.4 16 1.616 31 1.8185}]
    list [near [dict get $fit slope] 0.0135 1e-12] [near [dict get $fit offset] 1.4 1e-12] \
        [near [dict get $fit residual] 0.0 1e-12]
} -result {1 1 1}

test line-falling {a falling line keeps its sign} -body {
    near [dict get [measure::line_fit {0 2.0 10 1.0}] slope] -0.1 1e-12
} -result 1

test line-residual {one point off the line sets the residual in either order} -body {
    set forward [measure::line_fit {0 0.0 1 1.0 2 2.0 3 3.0 4 6.0}]
    set backward [measure::line_fit {4 6.0 3 3.0 2 2.0 1 1.0 0 0.0}]
    list [near [dict get $forward slope] 1.4 1e-12] [near [dict get $forward offset] -0.4 1e-12] \
        [near [dict get $forward residual] 0.8 1e-12] [near [dict get $backward residual] 0.8 1e-12]
} -result {1 1 1 1}

test line-one-point {a single point fails} -body {
    measure::line_fit {16 1.62}
} -returnCodes error -match glob -result {*at least two points*}

test line-same-x {points that share one x fail} -body {
    measure::line_fit {16 1.62 16 1.63}
} -returnCodes error -match glob -result {*same x*}

test line-odd-count {a lone value without its pair fails} -body {
    measure::line_fit {0 1.4 16}
} -returnCodes error -match glob -result {*x and y pairs, not 3 values*}

test line-garbled {a value that is no number fails} -body {
    measure::line_fit {0 1.4 16 nan}
} -returnCodes error -match glob -result {*'nan' is not a number*}

cleanupTests
