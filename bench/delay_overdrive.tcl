source [file join [file dirname [info script]] fixture.tcl]

set found [fixture::trim]
set code [dict get $found code]
set temp [fixture::setting SIGNOFF_TEMP]
set overdrives [expr {[llength $argv] ? $argv : {5 10 20 50 100 200 300}}]

# a step with 10 ns edges from a settled 1.8 V
#   the window grows fourfold once if RESET_N has not fallen in it, because near the threshold the
#   delay is not known ahead. The rail is held 500 us before the step, because at ss and 0 C VREF
#   is still about 1 mV high 150 us after power-up, which would take 3 mV off a 5 mV overdrive.
proc step_delay {code temp speed bottom} {
    set start 500e-6
    set window [expr {$speed ? 20e-6 : 200e-6}]
    for {set attempt 0} {$attempt < 2} {incr attempt} {
        set rail [list 0 0 10e-6 1.8 $start 1.8 [expr {$start + 10e-9}] $bottom [expr {$start + $window}] $bottom]
        set table [fixture::run delay_overdrive -rail $rail -code $code -temp $temp -speed [list 0 $speed] \
            -step [expr {$speed ? 0.1e-6 : 0.2e-6}]]

        set times [measure::column $table time]
        set output [measure::column $table v(reset_n)]
        set before [measure::interpolate $times $output [expr {$start - 1e-6}]]
        if {$before < 0.8 * 1.8} {
            error "delay_overdrive: RESET_N is at $before V before the step, so the monitor never released"
        }
        set margin [measure::half_rail_margin $output [measure::column $table v(vdd)]]
        foreach {at direction} [measure::crossings $times $margin 0.0] {
            if {$direction eq "fall" && $at >= $start} {
                return [expr {($at - $start) * 1e6}]
            }
        }
        set window [expr {$window * 4}]
    }
    error "delay_overdrive: RESET_N did not fall within [expr {$window / 4 * 1e6}] us of a step to $bottom V"
}

# zero-rate falling thresholds, the slow window placed by the fast read
set fast [fixture::thresholds delay_overdrive -code $code -temp $temp -speed 1 \
    -fall [list [dict get $found vfall] 0.02]]
set slow [fixture::thresholds delay_overdrive -code $code -temp $temp -speed 0 \
    -fall [list [dict get $fast fall] 0.01]]
set falling(1) [dict get $fast fall]
set falling(0) [dict get $slow fall]

foreach speed {1 0} {
    set mode [expr {$speed ? "fast" : "slow"}]
    fixture::figure vfall_${mode}_v $falling($speed)
    foreach overdrive $overdrives {
        set delay [step_delay $code $temp $speed [expr {$falling($speed) - $overdrive / 1000.0}]]
        fixture::figure ${mode}_us_od${overdrive}mv $delay
    }
}
