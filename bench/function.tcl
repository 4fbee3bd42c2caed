source [file join [file dirname [info script]] fixture.tcl]

set found [fixture::trim]
set code [dict get $found code]
set temp [fixture::setting SIGNOFF_TEMP]
set vdd [fixture::setting SIGNOFF_VDD]
set thresholds [fixture::thresholds function -code $code -temp $temp -speed 1 {*}[fixture::places $found] \
    -extrapolate 0]
set vfall [dict get $thresholds fall]
set vrise [dict get $thresholds rise]

# levels of the sequences
#   inside the band the rail sits about half the hysteresis from either threshold, so the 40 mV
#   guard would leave it unchecked, and those stretches take a 10 mV guard
set guard 0.04
set band_guard 0.01
set places [list VDD $vdd ABOVE [expr {$vfall + $guard}] BELOW [expr {$vfall - $guard}] \
    NEAR [expr {$vfall - 0.005}] MIDDLE [expr {($vfall + $vrise) / 2}]]

# rail, SPEED and guard from segments {to LEVEL SECONDS} {hold SECONDS} {speed 0|1} {guard VOLTS}
proc sequence {segments places guard} {
    set rail [list 0 0]
    set speed [list 0 1]
    set guards [list 0 $guard]
    set time 0.0
    foreach segment [string map $places $segments] {
        lassign $segment kind a b
        switch -- $kind {
            to { set time [expr {$time + $b}]; lappend rail $time $a }
            hold { set time [expr {$time + $a}]; lappend rail $time [lindex $rail end] }
            speed { lappend speed $time $a }
            guard { lappend guards $time $a }
        }
    }
    list $rail $speed $guards
}

proc level_at {points at} {
    set level [lindex $points 1]
    foreach {time value} $points {
        if {$time <= $at} {
            set level $value
        }
    }
    return $level
}

# expected level from an ideal monitor with the measured thresholds
#   unchecked: below 0.8 V, within the guard of the threshold that the state faces, and while
#   the monitor is allowed to respond (1 us fast or 50 us slow to fall, 50 us to release)
proc margins {table speed guards vfall vrise} {
    set state 0
    set changed 0.0
    set margins {}
    foreach t [measure::column $table time] v [measure::column $table v(vdd)] o [measure::column $table v(reset_n)] {
        if {$state && $v <= $vfall} {
            set state 0
            set changed $t
        } elseif {!$state && $v >= $vrise} {
            set state 1
            set changed $t
        }
        set guard [level_at $guards $t]
        if {$v < 0.8 || ($state && $v < $vfall + $guard) || (!$state && $v > $vrise - $guard)} {
            continue
        }
        set allowed [expr {$state || [level_at $speed $t] < 0.5 ? 50e-6 : 1e-6}]
        if {$t - $changed < $allowed} {
            continue
        }
        set share [expr {100.0 * $o / $v}]
        lappend margins [expr {$state ? $share - 80.0 : 20.0 - $share}]
    }
    return $margins
}

# power-up, brown-outs, recovery and SPEED changes both ways
#   above the falling threshold released, 40 mV and 5 mV below it reset, inside the band after a droop
set segments {
    {to VDD 10e-6} {hold 150e-6}
    {to 1.5 1e-6} {hold 20e-6} {to VDD 1e-6} {hold 80e-6}
    {speed 0} {hold 20e-6}
    {to 1.5 1e-6} {hold 80e-6} {to VDD 1e-6} {hold 80e-6}
    {to 0 1e-6} {hold 20e-6} {to VDD 10e-6} {hold 150e-6}
    {to ABOVE 2e-6} {hold 20e-6} {speed 1} {hold 20e-6} {speed 0} {hold 20e-6}
    {to BELOW 2e-6} {hold 80e-6} {speed 1} {hold 20e-6} {speed 0} {hold 20e-6} {speed 1} {hold 20e-6}
    {to NEAR 2e-6} {hold 40e-6} {speed 0} {hold 60e-6} {speed 1} {hold 60e-6}
    {to VDD 2e-6} {hold 80e-6} {to 1.5 1e-6} {hold 20e-6} {to MIDDLE 2e-6} {guard 0.01} {hold 40e-6}
    {speed 0} {hold 60e-6} {speed 1} {hold 60e-6} {guard 0.04}
    {to VDD 2e-6} {hold 80e-6}}
lassign [sequence $segments $places $guard] rail speed guards
set table [fixture::run function -rail $rail -speed $speed -code $code -temp $temp -step 0.2e-6]
set margins [margins $table $speed $guards $vfall $vrise]
fixture::figure sequence_pct [measure::worst $margins min]

# a 1 ms power-up to the middle of the band, SPEED changed both ways there, then released
set segments {
    {guard 0.01} {to MIDDLE 1e-3} {hold 60e-6} {speed 0} {hold 60e-6} {speed 1} {hold 60e-6} {guard 0.04}
    {to VDD 10e-6} {hold 150e-6}}
lassign [sequence $segments $places $guard] rail speed guards
set table [fixture::run function -rail $rail -speed $speed -code $code -temp $temp -step 1e-6]
set band [margins $table $speed $guards $vfall $vrise]
fixture::figure band_power_up_pct [measure::worst $band min]

fixture::figure margin_pct [measure::worst [concat $margins $band] min]
