package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::fixture {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable runs 0
    variable target 1.62
}

proc ::fixture::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "fixture: $name is not set (run under signoff)"
    }
    return $::env($name)
}

proc ::fixture::number {value} {
    format %.10g $value
}

proc ::fixture::pwl {points} {
    set words {}
    foreach {time value} $points {
        lappend words [number $time] [number $value]
    }
    return "PWL([join $words { }])"
}

# rail profile from 0 V: segments {to LEVEL SECONDS}, {slew LEVEL V_PER_S} and {hold SECONDS}

proc ::fixture::profile {segments} {
    set time 0.0
    set level 0.0
    set points [list 0 0]
    foreach segment $segments {
        lassign $segment kind a b
        switch -- $kind {
            to {
                set time [expr {$time + $b}]
                set level $a
            }
            slew {
                set time [expr {$time + abs($a - $level) / $b}]
                set level $a
            }
            hold {
                set time [expr {$time + $a}]
            }
            default {
                error "fixture: unknown segment $kind"
            }
        }
        lappend points $time $level
    }
    return $points
}

proc ::fixture::end_time {points} {
    lindex $points end-1
}

# one transient of the whole monitor
#   options: -rail points -speed points (time, 0 or 1) -code 0..31 -temp C
#            -stop s -step s -save {vectors} -lines {netlist lines}

proc ::fixture::run {name args} {
    variable root
    variable runs
    set options [dict merge {-speed {0 1} -code 16 -temp 27 -step 0.2e-6 -save {} -lines {}} $args]
    foreach key {-rail} {
        if {![dict exists $options $key]} {
            error "fixture: run $name needs $key"
        }
    }
    set rail [dict get $options -rail]
    set stop [expr {[dict exists $options -stop] ? [dict get $options -stop] : [end_time $rail]}]
    set code [dict get $options -code]
    if {$code < 0 || $code > 31} {
        error "fixture: code $code is outside 0 to 31"
    }

    set directory [setting SIGNOFF_DIR]
    incr runs
    set stem [file join $directory [format %s_%03d $name $runs]]
    set vectors [concat {v(vdd) v(reset_n) v(xdut.sense)} [dict get $options -save]]

    set speed {}
    foreach {time level} [dict get $options -speed] {
        lappend speed $time $level
    }

    set deck [list \
        "lizbrow bench $name" \
        ".include [setting SIGNOFF_HEADER]" \
        ".include [setting SIGNOFF_NETLIST]" \
        ".include [file join $root circuit lizbrow.spice]" \
        ".temp [dict get $options -temp]" \
        "" \
        "* rail through its feed resistance" \
        "Vrail rail 0 [pwl $rail]" \
        "Rfeed rail vdd 1" \
        "" \
        "* pins from kit inverters on the rail" \
        "Vspeed_control speed_control 0 [pwl [edges $speed 10e-9]]" \
        "Bspeed speed_bar 0 V = v(vdd) * (1 - v(speed_control))" \
        "Xspeed_driver speed_bar 0 0 vdd vdd speed sky130_fd_sc_hd__inv_1"]
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set input [expr {($code >> $bit) & 1 ? "0" : "vdd"}]
        lappend deck "Xtrim${bit}_driver $input 0 0 vdd vdd trim$bit sky130_fd_sc_hd__inv_1"
    }
    lappend deck \
        "" \
        "Xdut vdd 0 speed trim4 trim3 trim2 trim1 trim0 reset_n lizbrow" \
        "" \
        "* output load" \
        "Xload reset_n 0 0 vdd vdd reset_buffered sky130_fd_sc_hd__buf_1" \
        "Xload_cap reset_n 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7" \
        {*}[dict get $options -lines] \
        "" \
        ".save [join $vectors { }]" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran [number [expr {[dict get $options -step] / 4}]] [number $stop] 0 [number [dict get $options -step]]" \
        "wrdata $stem.tbl [join $vectors { }]" \
        ".endc" \
        ".end"

    set handle [open $stem.sp w]
    puts $handle [join $deck \n]
    close $handle

    file delete -force $stem.tbl
    set status [catch {exec ngspice -b -o $stem.log $stem.sp >@ stdout 2>@ stderr} message]
    set log [read_file $stem.log]
    if {$status} {
        error "fixture: ngspice failed on $stem.sp: $message"
    }
    foreach pattern {{(?i)\merror\M} {(?i)\mfatal\M} {(?i)aborted} {(?i)timestep too small}} {
        if {[regexp $pattern $log line]} {
            error "fixture: $stem.log reports a failure ($line)"
        }
    }

    set table [measure::read_table $stem.tbl]
    set times [measure::column $table time]
    if {[lindex $times end] < $stop * (1 - 1e-6)} {
        error "fixture: $stem stopped at [lindex $times end] s of [number $stop] s"
    }
    check_sense $table $stem
    return $table
}

proc ::fixture::read_file {path} {
    if {![file readable $path]} {
        error "fixture: no $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# square control edges: hold each level until the next, with a finite edge

proc ::fixture::edges {points edge} {
    set out {}
    set previous {}
    foreach {time level} $points {
        if {$previous ne {} && $level != $previous} {
            lappend out $time $previous [expr {$time + $edge}] $level
        } elseif {$previous eq {}} {
            lappend out $time $level
        }
        set previous $level
    }
    return $out
}

# res_xhigh_po can settle on an operating point far outside the rails
#   the bound is the highest rail of the run, since SENSE rightly lags a collapsing rail on its capacitors

proc ::fixture::check_sense {table stem} {
    set top [measure::worst [measure::column $table v(vdd)] max]
    foreach sense [measure::column $table v(xdut.sense)] {
        if {$sense < -0.3 || $sense > $top + 0.3} {
            error "fixture: $stem has SENSE at $sense V, outside -0.3 V to [expr {$top + 0.3}] V"
        }
    }
}

proc ::fixture::figure {name value} {
    if {![measure::is_number $value]} {
        error "fixture: figure $name is '$value'"
    }
    puts [format "%s = %.6g" $name $value]
}

# threshold reads on slow rail ramps, each across a window about the expected level
#   fast mode at 0.25 mV/us and slow mode at 0.02 mV/us, since at 1 and 0.04 mV/us halving the
#   rate still moved the typical reads by 0.9 and 0.4 mV

proc ::fixture::rate {speed} {
    expr {$speed ? 250.0 : 20.0}
}

proc ::fixture::thresholds {name args} {
    set options [dict merge {-code 16 -temp 27 -speed 1 -fall {} -rise {} -scale 1.0 -settle 150e-6} $args]
    set speed [dict get $options -speed]
    set rate [expr {[rate $speed] * [dict get $options -scale]}]
    set quick 1e4

    # the reference is given time to recover from each quick slew before a window opens
    set recover 50e-6

    for {set attempt 0} {$attempt < 2} {incr attempt} {
        set widen [expr {$attempt ? 4.0 : 1.0}]
        set segments [list {to 1.8 10e-6} [list hold [dict get $options -settle]]]
        set marks {}
        if {[dict get $options -fall] ne {}} {
            lassign [dict get $options -fall] center window
            set window [expr {$window * $widen}]
            lappend segments [list slew [expr {min(1.98, $center + $window)}] $quick]
            lappend segments [list hold $recover]
            lappend marks fall [end_time [profile $segments]]
            lappend segments [list slew [expr {$center - $window}] $rate]
        }
        if {[dict get $options -rise] ne {}} {
            lassign [dict get $options -rise] center window
            set window [expr {$window * $widen}]
            lappend segments [list slew [expr {$center - $window}] $quick]
            lappend segments [list hold $recover]
            lappend marks rise [end_time [profile $segments]]
            lappend segments [list slew [expr {min(1.98, $center + $window)}] $rate]
        }
        lappend segments {hold 2e-6}

        # about 0.25 mV of rail a step at the nominal rate
        set step [expr {$speed ? 1e-6 : 10e-6}]
        set table [run $name -rail [profile $segments] -code [dict get $options -code] \
            -temp [dict get $options -temp] -speed [list 0 $speed] -step $step]
        set result {}
        set missed 0
        foreach {edge from} $marks {
            if {[catch {measure::threshold $table $edge -from $from} found]} {
                if {[string match "*never crosses*" $found]} {
                    set missed 1
                    break
                }
                error $found
            }
            dict set result $edge [lindex $found 0]
        }
        if {!$missed} {
            return $result
        }
    }
    error "fixture: $name found no $edge edge in a window four times as wide"
}

# 27 C trim with SPEED high, reads placed by the nominal step and then by the reads so far

proc ::fixture::predict {known code} {
    if {[dict size $known] < 2} {
        return [expr {1.62 + 0.0155 * ($code - 16)}]
    }
    set codes [lsort -integer [dict keys $known]]
    set below [lindex $codes 0]
    set above [lindex $codes end]
    foreach known_code $codes {
        if {$known_code <= $code} { set below $known_code }
    }
    foreach known_code [lreverse $codes] {
        if {$known_code >= $code} { set above $known_code }
    }
    if {$below == $above} {
        return [dict get $known $below]
    }
    if {$below > $code || $above < $code} {
        set below [lindex $codes 0]
        set above [lindex $codes end]
    }
    set low [dict get $known $below]
    set high [dict get $known $above]
    expr {$low + ($high - $low) * ($code - $below) / double($above - $below)}
}

proc ::fixture::read_fall_at_code {code} {
    variable known
    set window [expr {[dict size $known] < 2 ? 0.12 : 0.03}]
    set center [predict $known $code]
    set vfall [dict get [thresholds trim -code $code -temp 27 -speed 1 -fall [list $center $window]] fall]
    dict set known $code $vfall
    return $vfall
}

proc ::fixture::trim {} {
    variable known [dict create]
    variable target
    measure::trim_search ::fixture::read_fall_at_code $target
}
