package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. crossings collect.tcl]
set cases [file join $here cases crossings]

proc row {low high} {
    dict create name row figure bench.value min $low max $high
}

# limits of the configuration

test rows-read {each row keeps its figure and limits} -body {
    lmap row [collect::rows [file join $cases rows.toml]] {
        list [dict get $row name] [dict get $row figure] [dict get $row min] [dict get $row max]
    }
} -result {{ramp_release powerup.release_us {} 50} {hysteresis_low powerup.hyst_mv 20 50}}

test rows-garbled {a limit that is not a number fails} -body {
    collect::rows [file join $cases garbled.toml]
} -returnCodes error -match glob -result {*has max 'fifty'*}

test rows-no-limit {a row with no limit fails} -body {
    collect::rows [file join $cases nolimit.toml]
} -returnCodes error -match glob -result {*no figure or no limit*}

# pass or fail

test judge-max {a lone max passes below and fails above} -body {
    list [collect::judge 49 [row {} 50]] [collect::judge 51 [row {} 50]]
} -result {pass fail}

test judge-min {a lone min passes above and fails below} -body {
    list [collect::judge 21 [row 20 {}]] [collect::judge 19 [row 20 {}]]
} -result {pass fail}

test judge-band {a band fails on either side} -body {
    list [collect::judge -11 [row -10 10]] [collect::judge 0 [row -10 10]] [collect::judge 11 [row -10 10]]
} -result {fail pass fail}

test judge-garbled {a value that is not a number fails} -body {
    collect::judge nan [row {} 50]
} -result fail

# figures from the logs

test figures-read {name = number lines only} -body {
    collect::figures "release_us = 62.5\nrow x = y\n  hyst_mv =  -3e-3  \nnote: a = b"
} -result {release_us 62.5 hyst_mv -3e-3}

test table-rows {a missed row and a crash both fail, and the crash names its cause} -body {
    lassign [collect::table [file join $cases runs] [file join $cases rows.toml]] text failures
    list $failures [regexp {\| ramp_release \| powerup.release_us \| at most 50 \| 62.5 fail \| crash \| fail \|} $text] \
        [regexp {sf_027C_1v80, exit status 1: .*exited with 1} $text]
} -result {3 1 1}

test table-no-status {a run log with no exit status fails} -body {
    collect::table [file join $cases nostatus] [file join $cases rows.toml]
} -returnCodes error -match glob -result {*no exit status*}

test table-empty {a folder with no runs fails} -body {
    collect::table [file join $cases absent] [file join $cases rows.toml]
} -returnCodes error -match glob -result {*no runs*}

cleanupTests
