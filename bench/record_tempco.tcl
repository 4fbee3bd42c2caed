source [file join [file dirname [info script]] model_fit.tcl]
source [file join [file dirname [info script]] record.tcl]

record::trimmed

# model at every degree, each fast read placed by the one before and each slow read by the fast one
set places [fixture::places $found]
set rows {}
for {set temp 0} {$temp <= 70} {incr temp} {
    set levels(fast) [fixture::thresholds model_tempco -model $model -code $code -temp $temp -speed 1 {*}$places]
    set levels(slow) [fixture::thresholds model_tempco -model $model -code $code -temp $temp -speed 0 \
        -fall [list [dict get $levels(fast) fall] 0.01] -rise [list [dict get $levels(fast) rise] 0.01]]
    set places [list -fall [list [dict get $levels(fast) fall] 0.01] -rise [list [dict get $levels(fast) rise] 0.01]]
    foreach mode {fast slow} {
        set fall [dict get $levels($mode) fall]
        set rise [dict get $levels($mode) rise]
        set model_level($temp,$mode,fall) $fall
        set model_level($temp,$mode,rise) $rise
        lappend rows [list $corner $code $temp $mode [record::decimals $fall 6] [record::decimals $rise 6] \
            [record::decimals [expr {($rise - $fall) * 1000}] 3]]
        lappend model_falls($mode) $fall
        lappend model_rises($mode) $rise
        lappend model_hystereses($mode) [expr {($rise - $fall) * 1000}]
    }
}
record::write_csv tempco_model.csv {corner code temp_c speed vfall_v vrise_v hysteresis_mv} $rows

foreach mode {fast slow} {
    fixture::figure vfall_${mode}_min_v [measure::worst $model_falls($mode) min]
    fixture::figure vfall_${mode}_max_v [measure::worst $model_falls($mode) max]
    fixture::figure vrise_${mode}_min_v [measure::worst $model_rises($mode) min]
    fixture::figure vrise_${mode}_max_v [measure::worst $model_rises($mode) max]
    fixture::figure hyst_${mode}_min_mv [measure::worst $model_hystereses($mode) min]
    fixture::figure hyst_${mode}_max_mv [measure::worst $model_hystereses($mode) max]
}

# transistors at three of those temperatures, placed as bench/tempco.tcl places them
set rows {}
set errors {}
foreach temp {0 35 70} {
    set levels(fast) [fixture::thresholds tempco -code $code -temp $temp -speed 1 {*}[fixture::places $found]]
    set levels(slow) [fixture::thresholds tempco -code $code -temp $temp -speed 0 \
        -fall [list [dict get $levels(fast) fall] 0.01] -rise [list [dict get $levels(fast) rise] 0.01]]
    foreach mode {fast slow} {
        set row [list $corner $temp $mode]
        foreach edge {fall rise} {
            set transistors [dict get $levels($mode) $edge]
            set level $model_level($temp,$mode,$edge)
            set error [expr {($level - $transistors) * 1000}]
            lappend row [record::decimals $transistors 6] [record::decimals $level 6] [record::decimals $error 3]
            lappend errors $error
            fixture::figure v${edge}_${mode}_t${temp}_transistors_v $transistors
            fixture::figure v${edge}_${mode}_t${temp}_error_mv $error
        }
        lappend rows $row
    }
}
record::write_csv tempco_transistors.csv {corner temp_c speed vfall_transistors_v vfall_model_v fall_error_mv
    vrise_transistors_v vrise_model_v rise_error_mv} $rows

fixture::figure error_min_mv [measure::worst $errors min]
fixture::figure error_max_mv [measure::worst $errors max]
