source [file join [file dirname [info script]] fixture.tcl]

set found [fixture::trim]
set code [dict get $found code]

# the search reads at the fast rate, so the chosen code is read again at half of it
set read [fixture::thresholds trim -code $code -temp 27 -speed 1 -nominal [list fall [dict get $found vfall]]]
set vfall [dict get $read fall]

fixture::figure error_mv [expr {($vfall - $fixture::target) * 1000}]
fixture::figure code $code
fixture::figure step_mv [expr {[dict get $found step] * 1000}]
fixture::figure vfall_v $vfall
fixture::figure search_vfall_v [dict get $found vfall]
