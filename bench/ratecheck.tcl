source [file join [file dirname [info script]] fixture.tcl]

set code [dict get [fixture::trim] code]
set temp [fixture::setting SIGNOFF_TEMP]

# each threshold read again at half the rate
set fast [fixture::thresholds ratecheck -code $code -temp $temp -speed 1 -fall {1.62 0.05} -rise {1.655 0.05}]
set errors {}
foreach speed {1 0} {
    set window [expr {$speed ? 0.02 : 0.01}]
    set places [list -fall [list [dict get $fast fall] $window] -rise [list [dict get $fast rise] $window]]
    set nominal [fixture::thresholds ratecheck -code $code -temp $temp -speed $speed {*}$places]
    set halved [fixture::thresholds ratecheck -code $code -temp $temp -speed $speed -scale 0.5 {*}$places]
    foreach edge {fall rise} {
        set error [expr {abs([dict get $nominal $edge] - [dict get $halved $edge]) * 1000}]
        fixture::figure ${edge}_[expr {$speed ? "fast" : "slow"}]_mv $error
        lappend errors $error
    }
}
fixture::figure rate_error_mv [measure::worst $errors max]
