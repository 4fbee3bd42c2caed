source [file join [file dirname [info script]] fixture.tcl]

set found [fixture::trim]
set code [dict get $found code]
set temp [fixture::setting SIGNOFF_TEMP]

# each zero-rate read again from half the rates
set fast [fixture::thresholds ratecheck -code $code -temp $temp -speed 1 {*}[fixture::places $found] \
    -extrapolate 0]
set errors {}
foreach speed {1 0} {
    set mode [expr {$speed ? "fast" : "slow"}]
    set window [expr {$speed ? 0.02 : 0.01}]
    set places [list -fall [list [dict get $fast fall] $window] -rise [list [dict get $fast rise] $window]]
    set nominal [fixture::thresholds ratecheck -code $code -temp $temp -speed $speed {*}$places]
    set halved [fixture::thresholds ratecheck -code $code -temp $temp -speed $speed -scale 0.5 {*}$places]
    foreach edge {fall rise} {
        set error [expr {abs([dict get $nominal $edge] - [dict get $halved $edge]) * 1000}]
        fixture::figure ${edge}_${mode}_mv $error
        lappend errors $error

        # the single read's own change, for comparison
        set single [expr {abs([dict get $nominal ${edge}_at_rate] - [dict get $halved ${edge}_at_rate]) * 1000}]
        fixture::figure ${edge}_${mode}_single_mv $single
    }
}
fixture::figure rate_error_mv [measure::worst $errors max]
