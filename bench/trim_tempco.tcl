# tempco with the trim result printed as well

# tempco.tcl sources fixture.tcl afresh, so the wrapper goes in after that source returns
proc wrap_trim {command code result operation} {
    if {[file tail [lindex $command end]] ne "fixture.tcl" || [info commands ::fixture::trim_once] ne ""} {
        return
    }
    rename ::fixture::trim ::fixture::trim_once
    proc ::fixture::trim {} {
        set found [::fixture::trim_once]
        ::fixture::figure trim_error_mv [expr {[dict get $found error] * 1000}]
        ::fixture::figure trim_code [dict get $found code]
        ::fixture::figure trim_step_mv [expr {[dict get $found step] * 1000}]
        return $found
    }
}
trace add execution source leave wrap_trim

source [file join [file dirname [info script]] tempco.tcl]
