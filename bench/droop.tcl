source [file join [file dirname [info script]] fixture.tcl]

set found [fixture::trim]
set code [dict get $found code]
set temp [fixture::setting SIGNOFF_TEMP]
set thresholds [fixture::thresholds droop -code $code -temp $temp -speed 1 {*}[fixture::places $found]]
set vfall [dict get $thresholds fall]
set vrise [dict get $thresholds rise]

# slow droops through both thresholds must give exactly one edge each way
set counts {}
foreach rate {1000.0 200.0} {
    set top [expr {$vrise + 0.04}]
    set bottom [expr {$vfall - 0.04}]
    set rail [fixture::profile [list {to 1.8 10e-6} {hold 150e-6} [list slew $top 1e4] \
        [list slew $bottom $rate] {hold 5e-6} [list slew $top $rate] {hold 5e-6}]]
    set table [fixture::run droop -rail $rail -code $code -temp $temp -speed {0 1} -step 0.2e-6]
    set margin [measure::half_rail_margin [measure::column $table v(reset_n)] [measure::column $table v(vdd)]]
    set falls 0
    set rises 0
    set start [lindex $rail 6]
    foreach {at direction} [measure::crossings [measure::column $table time] $margin 0.0] {
        if {$at >= $start} {
            incr [expr {$direction eq "fall" ? "falls" : "rises"}]
        }
    }
    lappend counts $falls $rises
}
fixture::figure edges_min [measure::worst $counts min]
fixture::figure edges_max [measure::worst $counts max]
