source [file join [file dirname [info script]] fixture.tcl]

set found [fixture::trim]
set code [dict get $found code]
set temp [fixture::setting SIGNOFF_TEMP]
set durations [expr {[llength $argv] ? $argv : {10e-6 100e-6 1e-3 10e-3 100e-3}}]

# zero-rate rising thresholds, since on a 100 ms ramp 1 mV of threshold is 50 us of release
set fast [fixture::thresholds ramps -code $code -temp $temp -speed 1 {*}[fixture::places $found]]
set rising(1) [dict get $fast rise]
set rising(0) [dict get [fixture::thresholds ramps -code $code -temp $temp -speed 0 \
    -fall [list [dict get $fast fall] 0.01] -rise [list [dict get $fast rise] 0.01]] rise]
fixture::figure vrise_fast_v $rising(1)
fixture::figure vrise_slow_v $rising(0)

# about 2000 steps a ramp, finer only on the shortest
foreach speed {1 0} {
    set mode [expr {$speed ? "fast" : "slow"}]
    foreach duration $durations {
        set step [expr {max(50e-9, $duration / 2000.0)}]
        set found [fixture::power_up ramps $duration $rising($speed) -code $code -temp $temp -speed $speed -step $step]
        set label [format %gus [expr {$duration * 1e6}]]
        fixture::figure hold_pct_${mode}_$label [dict get $found hold_pct]
        fixture::figure release_us_${mode}_$label [dict get $found release_us]
        lappend holds [dict get $found hold_pct]
        lappend releases [dict get $found release_us]
    }
}

fixture::figure hold_max_pct [measure::worst $holds max]
fixture::figure release_max_us [measure::worst $releases max]
