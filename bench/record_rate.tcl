source [file join [file dirname [info script]] model_fit.tcl]
source [file join [file dirname [info script]] record.tcl]

record::trimmed

# the reads of bench/droop_rate.tcl on the model, against the model's own zero-rate threshold
#   pole_mv is the lateness of the model's single pole alone, rate times tau ln 2
set rates {0.01 0.03 0.1 0.3 1 3 5 10}
set parameters [dict get $loaded parameters]
set fast [fixture::thresholds model_rate -model $model -code $code -temp $corner_temp -speed 1 \
    {*}[fixture::places $found]]
set rows {}
foreach speed {1 0} {
    set mode [expr {$speed ? "fast" : "slow"}]
    if {$speed} {
        set zero [dict get $fast fall]
    } else {
        set zero [dict get [fixture::thresholds model_rate -model $model -code $code -temp $corner_temp -speed 0 \
            -fall [list [dict get $fast fall] 0.01]] fall]
    }
    fixture::figure fall_${mode}_zero_rate_v $zero
    set tau [dict get $parameters tau_$mode]
    foreach rate $rates {
        # rate in mV/us is 1000 times V/s
        set scale [expr {$rate * 1000.0 / [fixture::rate $speed]}]
        set step [expr {min(10e-6, 0.25e-3 / ($rate * 1000.0))}]
        set window [expr {0.01 + 4e-6 * $rate * 1000.0}]
        set read [fixture::thresholds model_rate -model $model -code $code -temp $corner_temp -speed $speed \
            -scale $scale -extrapolate 0 -step $step -fall [list [expr {$zero - $window / 2.0}] $window]]
        set late [expr {($zero - [dict get $read fall]) * 1000.0}]
        set pole [expr {$rate * 1000.0 * $tau * log(2.0) * 1000.0}]
        fixture::figure fall_${mode}_[string map {. p} $rate]_mv_per_us_late_mv $late
        lappend rows [list $corner $mode $rate [record::decimals $late 4] [record::decimals $pole 4]]
    }
}
record::write_csv droop_rate_model.csv {corner speed rate_mv_per_us late_mv pole_mv} $rows
