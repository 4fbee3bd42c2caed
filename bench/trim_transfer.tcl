source [file join [file dirname [info script]] fixture.tcl]

set temp [fixture::setting SIGNOFF_TEMP]
set codes [expr {[llength $argv] ? $argv : {16 0 31 4 8 12 20 24 28}}]

# the nominal step places the first reads, then the line through the reads so far
proc predict {known code} {
    switch -- [dict size $known] {
        0 { return [expr {$fixture::target + 0.0136 * ($code - 16)}] }
        1 {
            lassign $known known_code level
            return [expr {$level + 0.0136 * ($code - $known_code)}]
        }
        default {
            set fit [measure::line_fit $known]
            return [expr {[dict get $fit offset] + [dict get $fit slope] * $code}]
        }
    }
}

# falling threshold at each code, SPEED high
set known [dict create]
foreach code $codes {
    set window [expr {[dict size $known] ? 0.03 : 0.12}]
    set center [predict $known $code]
    set vfall [dict get [fixture::thresholds trim_transfer -code $code -temp $temp -speed 1 \
        -fall [list $center $window]] fall]
    dict set known $code $vfall
    fixture::figure vfall_code${code}_v $vfall
}

# step of the line through every read, and the largest read off it
set fit [measure::line_fit $known]
set lowest [tcl::mathfunc::min {*}$codes]
set highest [tcl::mathfunc::max {*}$codes]
fixture::figure step_mv [expr {[dict get $fit slope] * 1000}]
fixture::figure span_mv [expr {([dict get $known $highest] - [dict get $known $lowest]) * 1000}]
fixture::figure line_error_max_mv [expr {[dict get $fit residual] * 1000}]
