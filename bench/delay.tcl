source [file join [file dirname [info script]] fixture.tcl]

set code [dict get [fixture::trim] code]
set temp [fixture::setting SIGNOFF_TEMP]

# 1.8 to 1.5 V with 10 ns edges, after a settled power-up
foreach speed {1 0} name {fast_us slow_us} {
    set start 200e-6
    set window [expr {$speed ? 10e-6 : 100e-6}]
    set rail [list 0 0 10e-6 1.8 $start 1.8 [expr {$start + 10e-9}] 1.5 [expr {$start + $window}] 1.5]
    set table [fixture::run delay -rail $rail -code $code -temp $temp -speed [list 0 $speed] \
        -step [expr {$speed ? 20e-9 : 0.2e-6}]]

    set times [measure::column $table time]
    set output [measure::column $table v(reset_n)]
    set supply [measure::column $table v(vdd)]
    set before [measure::interpolate $times $output [expr {$start - 1e-6}]]
    if {$before < 0.8 * 1.8} {
        error "delay: RESET_N is at $before V before the step, so the monitor never released"
    }
    set margin {}
    foreach o $output v $supply {
        lappend margin [expr {$o - 0.5 * $v}]
    }
    set edge {}
    foreach {at direction} [measure::crossings $times $margin 0.0] {
        if {$direction eq "fall" && $at >= $start} {
            set edge $at
            break
        }
    }
    if {$edge eq {}} {
        error "delay: RESET_N did not fall within [expr {$window * 1e6}] us of the step"
    }
    fixture::figure $name [expr {($edge - $start) * 1e6}]
}
