source [file join [file dirname [info script]] fixture.tcl]

set found [fixture::trim]
set code [dict get $found code]
set temperatures {0 17.5 35 52.5 70}

# the 27 C read places the fast windows, and fast reads place the slow ones
foreach temp $temperatures {
    set fast [fixture::thresholds tempco -code $code -temp $temp -speed 1 \
        {*}[fixture::places $found]]
    set slow [fixture::thresholds tempco -code $code -temp $temp -speed 0 \
        -fall [list [dict get $fast fall] 0.01] -rise [list [dict get $fast rise] 0.01]]
    foreach speed {fast slow} {
        set levels [set $speed]
        set label [string map {. p} $temp]
        fixture::figure vfall_${speed}_t${label}_v [dict get $levels fall]
        fixture::figure vrise_${speed}_t${label}_v [dict get $levels rise]
        lappend falls [dict get $levels fall]
        lappend hysteresis [expr {([dict get $levels rise] - [dict get $levels fall]) * 1000}]
    }
    lappend shifts [expr {abs([dict get $slow fall] - [dict get $fast fall]) * 1000}]
}

fixture::figure vfall_min_v [measure::worst $falls min]
fixture::figure vfall_max_v [measure::worst $falls max]
fixture::figure hyst_min_mv [measure::worst $hysteresis min]
fixture::figure hyst_max_mv [measure::worst $hysteresis max]
fixture::figure speed_shift_max_mv [measure::worst $shifts max]
