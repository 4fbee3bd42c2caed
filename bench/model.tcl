source [file join [file dirname [info script]] model_fit.tcl]

# fitted parameters as read back from the card

dict for {name value} [dict get $loaded parameters] {
    fixture::figure $name $value
}
fixture::figure vref_fit_residual_mv [expr {$vref_residual * 1000}]

# falling threshold at the 27 C code, transistors and then the model, both taken to zero rate

set found [fixture::trim]
set code [dict get $found code]
set transistors [dict get [fixture::thresholds trim -code $code -temp 27 -speed 1 \
    -nominal [list fall [dict get $found vfall]]] fall]
set model [dict get [fixture::thresholds model -code $code -temp 27 -speed 1 -fall [list $transistors 0.03] \
    -model [list $card [dict get $loaded name]]] fall]

fixture::figure code $code
fixture::figure vfall_transistors_v $transistors
fixture::figure vfall_model_v $model
fixture::figure error_mv [expr {($model - $transistors) * 1000}]
