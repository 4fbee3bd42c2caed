source [file join [file dirname [info script]] fixture.tcl]

set code [dict get [fixture::trim] code]
set temp [fixture::setting SIGNOFF_TEMP]

foreach speed {1 0} {
    set fast [fixture::thresholds ramp -code $code -temp $temp -speed 1 -fall {1.62 0.05} -rise {1.655 0.05}]
    if {$speed} {
        set rising($speed) [dict get $fast rise]
    } else {
        set rising($speed) [dict get [fixture::thresholds ramp -code $code -temp $temp -speed 0 \
            -fall [list [dict get $fast fall] 0.01] -rise [list [dict get $fast rise] 0.01]] rise]
    }
}

# 0 to 1.98 V ramps, held for the release
foreach speed {1 0} {
    foreach duration {10e-6 1e-3} {
        set rail [list 0 0 $duration 1.98 [expr {$duration + 100e-6}] 1.98]
        set table [fixture::run ramp -rail $rail -code $code -temp $temp -speed [list 0 $speed] \
            -step [expr {$duration < 1e-4 ? 50e-9 : 0.5e-6}] -save {v(xdut.vref)}]
        set times [measure::column $table time]
        set supply [measure::column $table v(vdd)]
        set output [measure::column $table v(reset_n)]
        set reference [measure::column $table v(xdut.vref)]
        set sense [measure::column $table v(xdut.sense)]

        set crossing [lindex [measure::crossings $times $supply $rising($speed)] 0]
        if {$crossing eq {}} {
            error "ramp: the rail never reaches $rising($speed) V"
        }
        set margin [measure::half_rail_margin $output $supply]
        set release {}
        foreach {at direction} [measure::crossings $times $margin 0.0] {
            if {$direction eq "rise" && [measure::interpolate $times $supply $at] >= 0.8} {
                set release $at
                break
            }
        }
        if {$release eq {}} {
            error "ramp: RESET_N never released within 100 us of the top of the ramp"
        }
        lappend releases [expr {($release - $crossing) * 1e6}]

        foreach t $times v $supply o $output r $reference s $sense {
            if {$v >= 0.8 && $t <= $crossing} {
                lappend holds [expr {100.0 * $o / $v}]
            }
            if {$t < $release} {
                lappend gaps [expr {($r - $s) * 1000}]
            }
        }
    }
}

fixture::figure hold_max_pct [measure::worst $holds max]
fixture::figure release_us [measure::worst $releases max]
fixture::figure vref_sense_min_mv [measure::worst $gaps min]
