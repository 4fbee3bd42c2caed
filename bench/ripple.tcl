source [file join [file dirname [info script]] fixture.tcl]

set code [dict get [fixture::trim] code]
set temp [fixture::setting SIGNOFF_TEMP]

# 60 mV square at 10 MHz with 2 ns edges about 1.75 V
set start 200e-6
set rail [list 0 0 10e-6 1.75 $start 1.75]
set period 100e-9
set edge 2e-9
for {set cycle 0} {$cycle < 100} {incr cycle} {
    set t [expr {$start + $cycle * $period}]
    lappend rail [expr {$t + $edge}] 1.78 [expr {$t + $period / 2}] 1.78 \
        [expr {$t + $period / 2 + $edge}] 1.72 [expr {$t + $period}] 1.72
}
set stop [expr {$start + 100 * $period}]
lappend rail [expr {$stop + $edge}] 1.75 [expr {$stop + 1e-6}] 1.75

set table [fixture::run ripple -rail $rail -code $code -temp $temp -speed {0 1} -step 50e-9]
set lowest {}
foreach t [measure::column $table time] o [measure::column $table v(reset_n)] v [measure::column $table v(vdd)] {
    if {$t >= $start && $t <= $stop} {
        lappend lowest [expr {100.0 * $o / $v}]
    }
}
if {[measure::interpolate [measure::column $table time] [measure::column $table v(reset_n)] [expr {$start - 1e-6}]] < 1.4} {
    error "ripple: RESET_N is not released at 1.75 V before the ripple starts"
}
fixture::figure reset_min_pct [measure::worst $lowest min]
