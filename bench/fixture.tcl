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
#            -model {card name}: the Verilog-A model from that parameter card in place of the transistors
#            -reader command: reads the results table, measure::read_table unless given

proc ::fixture::run {name args} {
    variable root
    variable runs
    set options [dict merge {-speed {0 1} -code 16 -temp 27 -step 0.2e-6 -save {} -lines {} -model {}
        -reader measure::read_table} $args]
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
    set model [dict get $options -model]
    if {$model eq {}} {
        set vectors [concat {v(vdd) v(reset_n) v(xdut.sense)} [dict get $options -save]]
        set top [file join $root circuit lizbrow.spice]
        set device "Xdut vdd 0 speed trim4 trim3 trim2 trim1 trim0 reset_n lizbrow"
    } else {
        lassign $model card model_name
        set vectors [concat {v(vdd) v(reset_n)} [dict get $options -save]]
        set top $card
        set device "Ndut vdd 0 speed trim4 trim3 trim2 trim1 trim0 reset_n $model_name"
    }

    # a dead rail starts the transient from the all-zero state, since the operating point there
    # has a singular matrix and once settled with a node near 10 kV, where the xhigh_po body
    # resistance turns negative
    set start [expr {[lindex $rail 0] == 0 && [lindex $rail 1] == 0 ? " uic" : ""}]

    set speed {}
    foreach {time level} [dict get $options -speed] {
        lappend speed $time $level
    }

    set deck [list \
        "lizbrow bench $name" \
        ".include [setting SIGNOFF_HEADER]" \
        ".include [setting SIGNOFF_NETLIST]" \
        ".include $top" \
        ".temp [dict get $options -temp]" \
        "" \
        "* the trapezoidal rule rings the comparator's latch at the 10 us steps of slow reads, and with" \
        "* the default reltol a 1 us step across the output's fall once landed on a false solution that" \
        "* fired the start-up kick (doc/failures.rst)" \
        ".options klu method=gear reltol=1e-4" \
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
        $device \
        "" \
        "* output load" \
        "Xload reset_n 0 0 vdd vdd reset_buffered sky130_fd_sc_hd__buf_1" \
        "Xload_cap reset_n 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7" \
        {*}[dict get $options -lines] \
        "" \
        ".save [join $vectors { }]" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran [number [expr {[dict get $options -step] / 4}]] [number $stop] 0 [number [dict get $options -step]]$start" \
        "wrdata $stem.tbl [join $vectors { }]" \
        ".endc" \
        ".end"

    simulate $stem $deck
    set table [{*}[dict get $options -reader] $stem.tbl]
    set times [measure::column $table time]
    if {[lindex $times end] < $stop * (1 - 1e-6)} {
        error "fixture: $stem stopped at [lindex $times end] s of [number $stop] s"
    }
    if {$model eq {}} {
        check_sense $table $stem
    }
    return $table
}

# one ngspice run of a deck written as STEM.sp, which writes its results beside it

proc ::fixture::simulate {stem deck} {
    set handle [open $stem.sp w]
    puts $handle [join $deck \n]
    close $handle

    foreach old [glob -nocomplain $stem.tbl $stem.*.tbl] {
        file delete -force $old
    }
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
    return $log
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

# each edge is read again at half the rate from 10 mV before the first read to 5 mV past it, and the pair is
# extrapolated to zero rate, since at ss and 0 C halving 0.25 mV/us still moved the fast read 0.9 mV
#   -extrapolate 0 keeps the single read where it only places a window or a guard band
#   -nominal {edge volts} gives reads already made at the rate
#   -outside mark returns above or below for a threshold outside 0.8 to 1.98 V, else that fails
#   -step sets the simulator's largest step, by default about 0.25 mV of rail at the nominal rate
#   -model {card name} reads the Verilog-A model instead of the transistors
#   -settle is 400 us, since at ss and 0 C VREF still stands 1 mV above its final value 150 us
#   after power-up and settles with about 50 us, so shorter holds let each read see another VREF

proc ::fixture::thresholds {name args} {
    set options [dict merge {-code 16 -temp 27 -speed 1 -fall {} -rise {} -scale 1.0 -settle 400e-6
        -extrapolate 1 -nominal {} -outside fail -step {} -model {}} $args]
    set scale [dict get $options -scale]
    set nominal [dict get $options -nominal]

    set windows {}
    foreach edge {fall rise} {
        if {[dict get $options -$edge] ne {} && ![dict exists $nominal $edge]} {
            lassign [dict get $options -$edge] center window
            dict set windows $edge [list $center [expr {min(1.98, $center + $window)}] [expr {max(0.8, $center - $window)}]]
        }
    }
    set result $nominal
    if {[dict size $windows]} {
        set result [dict merge $result [read_windows $name $options $windows $scale]]
    }

    if {[dict get $options -extrapolate]} {
        set narrow {}
        dict for {edge value} $result {
            if {$value ni {above below}} {
                set above [expr {$edge eq "fall" ? 0.01 : 0.005}]
                set below [expr {$edge eq "fall" ? 0.005 : 0.01}]
                dict set narrow $edge [list $value [expr {min(1.98, $value + $above)}] [expr {max(0.8, $value - $below)}]]
            }
        }
        if {[dict size $narrow]} {
            set halved [read_windows $name $options $narrow [expr {$scale / 2.0}]]
            dict for {edge value} [dict get $halved] {
                if {$value in {above below}} {
                    error "fixture: $name read the $edge threshold at [dict get $result $edge] V but found it $value the range at half the rate"
                }
                set read [dict get $result $edge]
                dict set result $edge [measure::extrapolate $read $value]
                dict set result ${edge}_at_rate $read
                dict set result ${edge}_at_half_rate $value
            }
        }
    }

    foreach edge {fall rise} {
        if {[dict exists $result $edge] && [dict get $result $edge] in {above below}
                && [dict get $options -outside] ne "mark"} {
            error "fixture: $name found the $edge threshold [dict get $result $edge] the rail's range of 0.8 to 1.98 V"
        }
    }
    return $result
}

# one transient a try, windows as {center top bottom} by edge
#   a missed edge is widened fourfold on the side it missed, then to the end of the rail's range,
#   and read there as above or below

proc ::fixture::read_windows {name options windows scale} {
    set speed [dict get $options -speed]
    set rate [expr {[rate $speed] * $scale}]
    set quick 1e4

    # the reference is given time to recover from each quick slew before a window opens; at ss and
    # 0 C a 100 mV slew dips VREF 4.5 mV, and 180 us later it is still 0.3 mV low
    set recover 300e-6

    set result {}
    for {set attempt 0} {$attempt < 3} {incr attempt} {
        set segments [list {to 1.8 10e-6} [list hold [dict get $options -settle]]]
        set level 1.8
        set fallen 0
        set marks {}
        foreach edge {fall rise} {
            if {![dict exists $windows $edge]} {
                continue
            }
            lassign [dict get $windows $edge] center top bottom

            # a falling window opens released and a rising one opens reset
            if {$edge eq "fall"} {
                set release [expr {min(1.98, $center + 0.08)}]
                if {$level < $release && $top < $release} {
                    lappend segments [list slew $release $quick] [list hold $recover]
                }
                lappend segments [list slew $top $quick] [list hold $recover]
                set from [end_time [profile $segments]]
                lappend segments [list slew $bottom $rate]
                set fallen 1
                set level $bottom
            } else {
                set reset [expr {max(0.8, $center - 0.08)}]
                if {!$fallen && $bottom > $reset} {
                    lappend segments [list slew $reset $quick] [list hold $recover]
                }
                lappend segments [list slew $bottom $quick] [list hold $recover]
                set from [end_time [profile $segments]]
                lappend segments [list slew $top $rate]
                set level $top
            }
            lappend marks $edge $from [end_time [profile $segments]]
        }
        lappend segments {hold 2e-6}

        # about 0.25 mV of rail a step at the nominal rate, unless the caller sets it
        set step [dict get $options -step]
        if {$step eq {}} {
            set step [expr {$speed ? 1e-6 : 10e-6}]
        }
        set table [run $name -rail [profile $segments] -code [dict get $options -code] \
            -temp [dict get $options -temp] -speed [list 0 $speed] -step $step -model [dict get $options -model]]

        set retry 0
        foreach {edge from to} $marks {
            if {![catch {measure::threshold $table $edge -from $from} found]} {
                dict set result $edge [lindex $found 0]
                continue
            }
            if {![string match "*never crosses*" $found]} {
                error $found
            }
            set side [measure::miss $table $edge -from $from -to $to]
            lassign [dict get $windows $edge] center top bottom
            if {($side eq "above" && $top >= 1.98) || ($side eq "below" && $bottom <= 0.8)} {
                dict set result $edge $side
                dict unset windows $edge
                continue
            }
            if {$side eq "above"} {
                set top [expr {$attempt ? 1.98 : min(1.98, $center + 4.0 * ($top - $center))}]
            } else {
                set bottom [expr {$attempt ? 0.8 : max(0.8, $center - 4.0 * ($center - $bottom))}]
            }
            dict set windows $edge [list $center $top $bottom]
            set retry 1
        }
        if {!$retry} {
            return $result
        }
    }
    error "fixture: $name found no edge in windows widened to the rail's range"
}

# 27 C trim with SPEED high, reads placed by the nominal step and then by the reads so far

proc ::fixture::predict {known code} {
    if {[dict size $known] == 0} {
        return [expr {1.62 + 0.0155 * ($code - 16)}]
    }
    if {[dict size $known] == 1} {
        lassign $known known_code level
        return [expr {$level + 0.0155 * ($code - $known_code)}]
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
    set window [expr {[dict size $known] ? 0.03 : 0.12}]
    set center [predict $known $code]
    set vfall [dict get [thresholds trim -code $code -temp 27 -speed 1 -fall [list $center $window] \
        -extrapolate 0 -outside mark] fall]
    if {$vfall ni {above below}} {
        dict set known $code $vfall
    }
    return $vfall
}

# a coarse read of code 16 at four times the rate places the walk's start and the first window,
# and is not one of the search's reads

proc ::fixture::trim {} {
    variable known [dict create]
    variable target
    set coarse [dict get [thresholds trim -code 16 -temp 27 -speed 1 -fall {1.62 0.12} -scale 4 \
        -extrapolate 0 -outside mark] fall]
    switch -- $coarse {
        above { set start 0 }
        below { set start 31 }
        default {
            set start [expr {16 + round(($target - $coarse) / 0.0155)}]
            dict set known 16 $coarse
        }
    }
    measure::trim_walk ::fixture::read_fall_at_code $target $start
}

# fast windows about the 27 C trim read, wide enough for the temperature and rate that move it
proc ::fixture::places {found} {
    set fall [dict get $found vfall]
    list -fall [list $fall 0.02] -rise [list [expr {$fall + 0.035}] 0.025]
}

# power-up from 0 V to 1.98 V in the given time, held 100 us
#   hold: highest RESET_N as a share of the rail from 0.8 V up to the rising threshold
#   release: the last rise of RESET_N through half the rail, after the rail crosses the rising threshold
#   the rail carries a point every 0.5 us for 120 us after the crossing, so that a coarse step
#   on a long ramp still places the release finely

proc ::fixture::power_up {name duration rising args} {
    set options [dict merge {-code 16 -temp 27 -speed 1 -step 0.5e-6} $args]
    set step [dict get $options -step]
    set crossing [expr {$duration * $rising / 1.98}]
    set rail [list 0 0]
    if {$step > 0.5e-6} {
        for {set t [expr {$crossing - 20e-6}]} {$t < min($duration, $crossing + 120e-6)} {set t [expr {$t + 0.5e-6}]} {
            if {$t > 0} {
                lappend rail $t [expr {1.98 * $t / $duration}]
            }
        }
    }
    lappend rail $duration 1.98 [expr {$duration + 100e-6}] 1.98
    set table [run $name -rail $rail -code [dict get $options -code] -temp [dict get $options -temp] \
        -speed [list 0 [dict get $options -speed]] -step $step -save {v(xdut.vref)}]

    set times [measure::column $table time]
    set supply [measure::column $table v(vdd)]
    set output [measure::column $table v(reset_n)]
    set crossed [lindex [measure::crossings $times $supply $rising] 0]
    if {$crossed eq {}} {
        error "fixture: $name never reaches $rising V"
    }
    if {[lindex $output end] < 0.8 * [lindex $supply end]} {
        error "fixture: $name leaves RESET_N at [lindex $output end] V 100 us after the top of the ramp"
    }

    # an output high from the start has no release edge and is taken as released at once
    set release [lindex $times 0]
    foreach {at direction} [measure::crossings $times [measure::half_rail_margin $output $supply] 0.0] {
        if {$direction eq "rise"} {
            set release $at
        }
    }

    set holds {}
    set gaps {}
    foreach t $times v $supply o $output r [measure::column $table v(xdut.vref)] s [measure::column $table v(xdut.sense)] {
        if {$v >= 0.8 && $t <= $crossed} {
            lappend holds [expr {100.0 * $o / $v}]
        }
        if {$t < $release} {
            lappend gaps [expr {($r - $s) * 1000}]
        }
    }
    dict create hold_pct [measure::worst $holds max] release_us [expr {($release - $crossed) * 1e6}] \
        vref_sense_min_mv [measure::worst $gaps min]
}
