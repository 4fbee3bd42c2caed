source [file join [file dirname [info script]] fixture.tcl]

# slow falling read of the ratecheck bench at half the rate, code 16, SPEED low
set rail [fixture::profile {{to 1.8 10e-6} {hold 150e-6} {slew 1.98 1e4} {hold 50e-6} {slew 1.59 10.0}}]
set stop 39.2e-3
set from 36.0e-3
set probes {v(xdut.vref) v(xdut.xcomparator.tail) v(xdut.xcomparator.outb) v(xdut.ready)}

# the same deck under each integration method
foreach method {trap gear} {
    set table [fixture::run slow_flip -rail $rail -stop $stop -code 16 -speed {0 0} -step 10e-6 \
        -save $probes -lines [list ".options method=$method"]]

    set times {}
    set rails {}
    set outputs {}
    set vrefs {}
    set excess -inf
    set lowest inf
    set ready inf
    foreach t [measure::column $table time] v [measure::column $table v(vdd)] \
            o [measure::column $table v(reset_n)] r [measure::column $table v(xdut.vref)] \
            tail [measure::column $table v(xdut.xcomparator.tail)] \
            b [measure::column $table v(xdut.xcomparator.outb)] \
            g [measure::column $table v(xdut.ready)] {
        if {$t < $from} {
            continue
        }
        lappend times $t
        lappend rails $v
        lappend outputs $o
        lappend vrefs $r
        set excess [expr {max($excess, $tail - $v)}]
        set lowest [expr {min($lowest, $b)}]
        set ready [expr {min($ready, $g / $v)}]
    }

    set falls {}
    foreach {t direction} [measure::crossings $times [measure::half_rail_margin $outputs $rails] 0.0] {
        if {$direction eq "fall"} {
            lappend falls $t
        }
    }
    if {![llength $falls]} {
        error "slow_flip: RESET_N never falls under $method"
    }
    set first [lindex $falls 0]

    # reference movement over the 50 us after the first edge
    set low inf
    set high -inf
    foreach t $times r $vrefs {
        if {$t >= $first - 10e-6 && $t <= $first + 50e-6} {
            set low [expr {min($low, $r)}]
            set high [expr {max($high, $r)}]
        }
    }

    fixture::figure falls_$method [llength $falls]
    fixture::figure fall_v_$method [measure::interpolate $times $rails $first]
    fixture::figure tail_over_rail_v_$method $excess
    fixture::figure outb_lowest_v_$method $lowest
    fixture::figure ready_lowest_share_$method $ready
    fixture::figure vref_move_mv_$method [expr {($high - $low) * 1000}]
}
