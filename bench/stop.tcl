source [file join [file dirname [info script]] fixture.tcl]

set code [dict get [fixture::trim] code]
set temp [fixture::setting SIGNOFF_TEMP]
set vdd [fixture::setting SIGNOFF_VDD]

# rail stops at 1.55 V, below the trip, after a cold start and after partial collapses
set level 1.55
set rail [list 0 0 10e-6 $level 260e-6 $level \
    270e-6 $vdd 420e-6 $vdd 421e-6 1.0 441e-6 1.0 446e-6 $level 700e-6 $level \
    710e-6 $vdd 860e-6 $vdd 861e-6 1.3 866e-6 1.3 871e-6 $level 1120e-6 $level]

set margins {}
foreach speed {1 0} {
    set table [fixture::run stop -rail $rail -code $code -temp $temp -speed [list 0 $speed] -step 0.2e-6]
    set allowed [expr {$speed ? 1e-6 : 50e-6}]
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
}
fixture::figure margin_pct [measure::worst $margins min]
