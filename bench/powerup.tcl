source [file join [file dirname [info script]] fixture.tcl]

# code 16 with no trim search, so that a skew beyond the trim range still gets its power-up
set code 16
set temp [fixture::setting SIGNOFF_TEMP]

# wide fast read, since code 16 moves with the skew, then the slow read about it
set fast [dict get [fixture::thresholds powerup -code $code -temp $temp -speed 1 -rise {1.64 0.34}] rise]
set slow [dict get [fixture::thresholds powerup -code $code -temp $temp -speed 0 -rise [list $fast 0.02]] rise]
set rising(1) $fast
set rising(0) $slow
fixture::figure vrise_fast_v $fast
fixture::figure vrise_slow_v $slow

# 0 to 1.98 V in 10 us, held for the release
foreach speed {1 0} {
    set label [expr {$speed ? "fast" : "slow"}]
    set rail {0 0 10e-6 1.98 110e-6 1.98}
    set table [fixture::run powerup -rail $rail -code $code -temp $temp -speed [list 0 $speed] \
        -step 50e-9 -save {v(xdut.vref)}]
    set times [measure::column $table time]
    set supply [measure::column $table v(vdd)]
    set output [measure::column $table v(reset_n)]

    set crossing [lindex [measure::crossings $times $supply $rising($speed)] 0]
    if {$crossing eq {}} {
        error "powerup: the rail never reaches $rising($speed) V"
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
        error "powerup: RESET_N never released within 100 us of the top of the ramp"
    }

    set holds {}
    foreach t $times v $supply o $output {
        if {$v >= 0.8 && $t <= $crossing} {
            lappend holds [expr {100.0 * $o / $v}]
        }
    }
    set hold [measure::worst $holds max]
    set delay [expr {($release - $crossing) * 1e6}]
    fixture::figure hold_${label}_pct $hold
    fixture::figure release_${label}_us $delay
    fixture::figure vref_end_${label}_v [lindex [measure::column $table v(xdut.vref)] end]
    lappend all_holds $hold
    lappend releases $delay
}

fixture::figure hold_max_pct [measure::worst $all_holds max]
fixture::figure release_us [measure::worst $releases max]
