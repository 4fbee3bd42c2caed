source [file join [file dirname [info script]] fixture.tcl]

set code [dict get [fixture::trim] code]
set temp [fixture::setting SIGNOFF_TEMP]
set vdd [fixture::setting SIGNOFF_VDD]
set level 1.55

# RESET_N against 20% of the rail from 0.8 V up to just above the stop level, once the response is allowed
proc margins {table level allowed} {
    set margins {}
    set fell -1.0
    set previous 0.0
    foreach t [measure::column $table time] v [measure::column $table v(vdd)] o [measure::column $table v(reset_n)] {
        if {$previous > $level + 0.01 && $v <= $level + 0.01} {
            set fell $t
        }
        set previous $v
        if {$v < 0.8 || $v > $level + 0.01 || $t - $fell < $allowed} {
            continue
        }
        lappend margins [expr {20.0 - 100.0 * $o / $v}]
    }
    return $margins
}

# rail stops at 1.55 V, below the trip, after a cold start and after partial collapses
set rail [list 0 0 10e-6 $level 260e-6 $level \
    270e-6 $vdd 420e-6 $vdd 421e-6 1.0 441e-6 1.0 446e-6 $level 700e-6 $level \
    710e-6 $vdd 860e-6 $vdd 861e-6 1.3 866e-6 1.3 871e-6 $level 1120e-6 $level]

# dips from a settled 1.80 V with 10 ns edges that return below the trip, each followed by 150 us
# at 1.80 V so that the monitor is released again before the next
set release 150e-6
set dips {}
set time 160e-6
set dipped [list 0 0 10e-6 1.8 $time 1.8]
foreach depth {0.3 0.5 0.7} {
    foreach length {0.5e-6 5e-6 20e-6} {
        lappend dips $time
        lappend dipped [expr {$time + 10e-9}] $depth [expr {$time + $length}] $depth \
            [expr {$time + $length + 10e-9}] $level [expr {$time + $length + 100e-6}] $level \
            [expr {$time + $length + 101e-6}] 1.8 [expr {$time + $length + 101e-6 + $release}] 1.8
        set time [expr {$time + $length + 101e-6 + $release}]
    }
}

set all {}
foreach speed {1 0} {
    set mode [expr {$speed ? "fast" : "slow"}]
    set allowed [expr {$speed ? 1e-6 : 50e-6}]
    set table [fixture::run stop -rail $rail -code $code -temp $temp -speed [list 0 $speed] -step 0.5e-6]
    set margins [margins $table $level $allowed]
    fixture::figure collapse_${mode}_pct [measure::worst $margins min]
    lappend all {*}$margins

    set table [fixture::run stop -rail $dipped -code $code -temp $temp -speed [list 0 $speed] -step 1e-6]
    set times [measure::column $table time]
    set output [measure::column $table v(reset_n)]
    foreach start $dips {
        set before [measure::interpolate $times $output [expr {$start - 1e-6}]]
        if {$before < 0.8 * 1.8} {
            error "stop: RESET_N is at $before V before the dip at [expr {$start * 1e6}] us, so the monitor was not released again"
        }
    }
    set margins [margins $table $level $allowed]
    fixture::figure dip_${mode}_pct [measure::worst $margins min]
    lappend all {*}$margins
}
fixture::figure margin_pct [measure::worst $all min]
