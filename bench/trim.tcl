source [file join [file dirname [info script]] fixture.tcl]

set found [fixture::trim]
fixture::figure error_mv [expr {[dict get $found error] * 1000}]
fixture::figure code [dict get $found code]
fixture::figure step_mv [expr {[dict get $found step] * 1000}]
fixture::figure vfall_v [dict get $found vfall]
