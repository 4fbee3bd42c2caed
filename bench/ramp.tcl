source [file join [file dirname [info script]] fixture.tcl]

set found [fixture::trim]
set code [dict get $found code]
set temp [fixture::setting SIGNOFF_TEMP]

# rising thresholds, the slow window placed by the fast read
set fast [fixture::thresholds ramp -code $code -temp $temp -speed 1 {*}[fixture::places $found] -extrapolate 0]
set rising(1) [dict get $fast rise]
set rising(0) [dict get [fixture::thresholds ramp -code $code -temp $temp -speed 0 -extrapolate 0 \
    -fall [list [dict get $fast fall] 0.01] -rise [list [dict get $fast rise] 0.01]] rise]

# 0 to 1.98 V ramps, held for the release
foreach speed {1 0} {
    foreach duration {10e-6 1e-3} {
        set found [fixture::power_up ramp $duration $rising($speed) -code $code -temp $temp -speed $speed \
            -step [expr {$duration < 1e-4 ? 50e-9 : 0.5e-6}]]
        lappend holds [dict get $found hold_pct]
        lappend releases [dict get $found release_us]
        lappend gaps [dict get $found vref_sense_min_mv]
    }
}

fixture::figure hold_max_pct [measure::worst $holds max]
fixture::figure release_us [measure::worst $releases max]
fixture::figure vref_sense_min_mv [measure::worst $gaps min]
