source [file join [file dirname [info script]] fixture.tcl]

# a rail step with 10 ns edges, after a settled power-up

proc step_delay {code temp speed {top 1.8} {bottom 1.5}} {
    set start 200e-6
    set window [expr {$speed ? 10e-6 : 100e-6}]
    set rail [list 0 0 10e-6 $top $start $top [expr {$start + 10e-9}] $bottom [expr {$start + $window}] $bottom]
    set table [fixture::run delay -rail $rail -code $code -temp $temp -speed [list 0 $speed] \
        -step [expr {$speed ? 0.1e-6 : 0.2e-6}]]

    set times [measure::column $table time]
    set output [measure::column $table v(reset_n)]
    set before [measure::interpolate $times $output [expr {$start - 1e-6}]]
    if {$before < 0.8 * $top} {
        error "delay: RESET_N is at $before V before the step, so the monitor never released"
    }
    set margin [measure::half_rail_margin $output [measure::column $table v(vdd)]]
    foreach {at direction} [measure::crossings $times $margin 0.0] {
        if {$direction eq "fall" && $at >= $start} {
            return [expr {($at - $start) * 1e6}]
        }
    }
    error "delay: RESET_N did not fall within [expr {$window * 1e6}] us of the step"
}

set temp [fixture::setting SIGNOFF_TEMP]

# with codes given, each code untrimmed, stepped from 180 mV above its nominal threshold to 120 mV
# below it as 1.8 to 1.5 V does at 1.62 V; else the 27 C code and the 1.8 to 1.5 V step
if {[llength $argv]} {
    foreach code $argv {
        set nominal [expr {1.62 + 0.0136 * ($code - 16)}]
        set top [expr {min(1.98, $nominal + 0.18)}]
        set bottom [expr {$nominal - 0.12}]
        set fast [step_delay $code $temp 1 $top $bottom]
        set slow [step_delay $code $temp 0 $top $bottom]
        fixture::figure fast_us_code$code $fast
        fixture::figure slow_us_code$code $slow
        lappend fasts $fast
        lappend slows $slow
    }
    fixture::figure fast_us_max [measure::worst $fasts max]
    fixture::figure slow_us_max [measure::worst $slows max]
} else {
    set code [dict get [fixture::trim] code]
    fixture::figure fast_us [step_delay $code $temp 1]
    fixture::figure slow_us [step_delay $code $temp 0]
}
