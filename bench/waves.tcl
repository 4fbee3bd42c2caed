source [file join [file dirname [info script]] fixture.tcl]

set found [fixture::trim]
set code [dict get $found code]
set temp [fixture::setting SIGNOFF_TEMP]
set directory [fixture::setting SIGNOFF_DIR]
set columns {v(vdd) v(reset_n) v(xdut.vref)}

# samples kept for a plot: one every span/count of time, and any that moves a column by more
# than the given step, together with the sample before it so that an edge stays square
proc decimate {table columns from to count step} {
    set interval [expr {($to - $from) / double($count)}]
    set rows {}
    foreach column $columns {
        lappend rows [measure::column $table $column]
    }
    set kept {}
    set last {}
    set previous {}
    set index -1
    foreach time [measure::column $table time] {
        incr index
        if {$time < $from || $time > $to} {
            continue
        }
        set values [lmap row $rows {lindex $row $index}]
        set keep [expr {$last eq {} || $time >= $to}]
        if {!$keep} {
            lassign $last last_time last_values
            set keep [expr {$time - $last_time >= $interval}]
            set moved 0
            foreach value $values last_value $last_values {
                if {abs($value - $last_value) > $step} {
                    set moved 1
                }
            }
            if {$moved && [lindex $previous 0] > $last_time} {
                lappend kept $previous
            }
            set keep [expr {$keep || $moved}]
        }
        if {$keep} {
            set last [list $time $values]
            lappend kept $last
        }
        set previous [list $time $values]
    }
    return $kept
}

proc write_wave {path samples origin} {
    set handle [open $path w]
    puts $handle "time_us,vdd_v,reset_n_v,vref_v"
    foreach sample $samples {
        lassign $sample time values
        puts $handle [join [concat [format %.6g [expr {($time - $origin) * 1e6}]] \
            [lmap value $values {format %.5g $value}]] ,]
    }
    close $handle
}

# first rise of RESET_N through half the rail once the rail is above 0.8 V, after a given time
proc release {table from} {
    set times [measure::column $table time]
    set supply [measure::column $table v(vdd)]
    set margin [measure::half_rail_margin [measure::column $table v(reset_n)] $supply]
    foreach {at direction} [measure::crossings $times $margin 0.0] {
        if {$direction eq "rise" && $at > $from && [measure::interpolate $times $supply $at] >= 0.8} {
            return [list $at [measure::interpolate $times $supply $at]]
        }
    }
    error "waves: RESET_N never released after [expr {$from * 1e6}] us"
}

# power-up from 0 to 1.8 V, SPEED high
#   the rail carries a point every 0.5 us about the expected rising threshold, so that a coarse
#   step on a long ramp still places the release finely
set rising [expr {[dict get $found vfall] + 0.035}]
foreach duration {10e-6 1e-3 100e-3} label {10us 1ms 100ms} {
    set hold [expr {max(100e-6, $duration / 10.0)}]
    set crossing [expr {$duration * $rising / 1.8}]
    set rail [list 0 0]
    set step [expr {max(50e-9, $duration / 2000.0)}]
    if {$step > 0.5e-6} {
        for {set t [expr {$crossing - 20e-6}]} {$t < min($duration, $crossing + 120e-6)} {set t [expr {$t + 0.5e-6}]} {
            lappend rail $t [expr {1.8 * $t / $duration}]
        }
    }
    lappend rail $duration 1.8 [expr {$duration + $hold}] 1.8
    set table [fixture::run waves -rail $rail -code $code -temp $temp -speed {0 1} -step $step -save {v(xdut.vref)}]

    lassign [release $table 0.0] at level
    fixture::figure release_${label}_rail_v $level
    fixture::figure release_${label}_us [expr {$at * 1e6}]
    fixture::figure vref_end_${label}_v [lindex [measure::column $table v(xdut.vref)] end]
    write_wave [file join $directory powerup_$label.csv] \
        [decimate $table $columns 0.0 [expr {$duration + $hold}] 300 0.02] 0.0
}

# a settled rail dips to 0.5 V for 5 us with 10 ns edges and returns to 1.8 V, SPEED high
set dip 400e-6
set length 5e-6
set back [expr {$dip + $length + 10e-9}]
set rail [list 0 0 10e-6 1.8 $dip 1.8 [expr {$dip + 10e-9}] 0.5 [expr {$dip + $length}] 0.5 \
    $back 1.8 [expr {$back + 300e-6}] 1.8]
set table [fixture::run waves -rail $rail -code $code -temp $temp -speed {0 1} -step 0.1e-6 -save {v(xdut.vref)}]

set times [measure::column $table time]
set output [measure::column $table v(reset_n)]
set before [measure::interpolate $times $output [expr {$dip - 1e-6}]]
if {$before < 0.8 * 1.8} {
    error "waves: RESET_N is at $before V before the dip, so the monitor never released"
}
set fall {}
foreach {at direction} [measure::crossings $times [measure::half_rail_margin $output [measure::column $table v(vdd)]] 0.0] {
    if {$direction eq "fall" && $at >= $dip} {
        set fall $at
        break
    }
}
if {$fall eq {}} {
    error "waves: RESET_N did not fall in the dip"
}
lassign [release $table $dip] at level
fixture::figure dip_fall_us [expr {($fall - $dip) * 1e6}]
fixture::figure dip_release_us [expr {($at - $back) * 1e6}]
write_wave [file join $directory dip.csv] \
    [decimate $table $columns [expr {$dip - 20e-6}] [lindex $times end] 300 0.02] $dip
