source [file join [file dirname [info script]] fixture.tcl]

# falling threshold against droop rate, both speeds, at the 27 C code
#   each read is a single falling ramp at its rate; the zero-rate threshold is the fixture's read
#   extrapolated from its nominal and halved rates, and a figure is how far below it the rate read
#   falls, in mV of rail (positive is late)
#   the simulator's step is held to about 0.25 mV of rail at every rate

set found [fixture::trim]
set code [dict get $found code]
set temp [fixture::setting SIGNOFF_TEMP]
set rates [expr {[llength $argv] ? $argv : {0.01 0.1 1 5 10}}]

set fast [fixture::thresholds droop_rate -code $code -temp $temp -speed 1 {*}[fixture::places $found]]
foreach speed {1 0} {
    set mode [expr {$speed ? "fast" : "slow"}]
    if {$speed} {
        set zero [dict get $fast fall]
    } else {
        set zero [dict get [fixture::thresholds droop_rate -code $code -temp $temp -speed 0 \
            -fall [list [dict get $fast fall] 0.01]] fall]
    }
    fixture::figure fall_${mode}_zero_rate_v $zero
    foreach rate $rates {
        # rate in mV/us is 1000 times V/s
        set scale [expr {$rate * 1000.0 / [fixture::rate $speed]}]
        set step [expr {min(10e-6, 0.25e-3 / ($rate * 1000.0))}]
        set window [expr {0.01 + 4e-6 * $rate * 1000.0}]
        set read [fixture::thresholds droop_rate -code $code -temp $temp -speed $speed -scale $scale \
            -extrapolate 0 -step $step -fall [list [expr {$zero - $window / 2.0}] $window]]
        set label [string map {. p} $rate]
        set late [expr {($zero - [dict get $read fall]) * 1000.0}]
        fixture::figure fall_${mode}_${label}_mv_per_us_late_mv $late
        lappend lates($mode) $late
    }
    fixture::figure late_max_${mode}_mv [measure::worst $lates($mode) max]
}
