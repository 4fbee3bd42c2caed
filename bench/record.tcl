# sourcing the fixture again would restart its run count, and with it the names of the run files
if {![namespace exists ::fixture]} {
    source [file join [file dirname [file normalize [info script]]] fixture.tcl]
}

namespace eval ::record {
    variable base 1.8
}

# the corner, the model card of bench/model_fit.tcl and the 27 C code, as globals of the record

proc ::record::trimmed {} {
    upvar #0 corner corner model model found found code code card card loaded loaded
    set corner [fixture::setting SIGNOFF_CORNER]
    set model [list $card [dict get $loaded name]]
    set found [fixture::trim]
    set code [dict get $found code]
    fixture::figure code $code
}

# wrdata table of a long run
#   measure::read_table checks each field with a pattern and takes minutes on a million fields, so
#   here a field only has to be a finite double

proc ::record::read_table {path} {
    if {![file readable $path]} {
        error "record: no table at $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 3} {
        error "record: $path holds no data"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "record: $path has no header of vector names"
    }
    foreach name $names {
        if {[string is double -strict $name]} {
            error "record: $path has a number where its header belongs"
        }
    }
    set count [llength $names]
    set columns [lrepeat $count {}]

    set number 1
    set last -Inf
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} fields] || $fields != $count} {
            error "record: $path line $number has not $count fields"
        }
        set index 0
        foreach field $line {
            if {![string is double -strict $field] || [string match -nocase *n* $field]} {
                error "record: $path line $number has an unreadable field '$field'"
            }
            lset columns $index end+1 $field
            incr index
        }
        set time [lindex $line 0]
        if {$time < $last} {
            error "record: $path line $number goes back in time"
        }
        set last $time
    }

    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

# table in the run folder, one list a row

proc ::record::write_csv {name header rows} {
    set path [file join [fixture::setting SIGNOFF_DIR] $name]
    set handle [open $path w]
    puts $handle [join $header ,]
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            close $handle
            error "record: a row of $name has [llength $row] fields against [llength $header] columns"
        }
        puts $handle [join $row ,]
    }
    close $handle
    return $path
}

proc ::record::decimals {value digits} {
    format %.${digits}f $value
}

# 60 mV square at 10 MHz with 2 ns edges about 1.75 V, as bench/ripple.tcl puts it on the rail

proc ::record::ripple_rail {cycles {start 200e-6}} {
    set rail [list 0 0 10e-6 1.75 $start 1.75]
    set period 100e-9
    set edge 2e-9
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set t [expr {$start + $cycle * $period}]
        lappend rail [expr {$t + $edge}] 1.78 [expr {$t + $period / 2}] 1.78 \
            [expr {$t + $period / 2 + $edge}] 1.72 [expr {$t + $period}] 1.72
    }
    set stop [expr {$start + $cycles * $period}]
    lappend rail [expr {$stop + $edge}] 1.75 [expr {$stop + 1e-6}] 1.75
    dict create rail $rail start $start stop $stop
}

# falls of RESET_N through half the rail and its lowest share of the rail, from start to stop

proc ::record::ripple_outcome {table start stop} {
    set times [measure::column $table time]
    set outputs [measure::column $table v(reset_n)]
    set rails [measure::column $table v(vdd)]
    if {[measure::interpolate $times $outputs $start] < 0.8 * [measure::interpolate $times $rails $start]} {
        error "record: RESET_N is not released when the ripple starts"
    }
    set falls 0
    foreach {at direction} [measure::crossings $times [measure::half_rail_margin $outputs $rails] 0.0] {
        if {$direction eq "fall" && $at >= $start && $at <= $stop} {
            incr falls
        }
    }
    set lowest {}
    foreach t $times output $outputs rail $rails {
        if {$t >= $start && $t <= $stop} {
            lappend lowest [expr {100.0 * $output / $rail}]
        }
    }
    dict create resets $falls reset_min_pct [measure::worst $lowest min]
}

# droop sequence from the given seed with Tcl's srand and rand
#   each droop draws, in this order, its bottom (1.55 to 1.70 V), fall time (0.5 to 10 us), time
#   at the bottom (1 to 15 us), rise time back to 1.8 V (0.5 to 10 us) and the gap at 1.8 V before
#   the next droop (2 to 30 us), each uniform, rounded to 0.1 mV and 10 ns
#   droops are added while the last one ends within the length

proc ::record::droop_sequence {seed start length} {
    expr {srand($seed)}
    set droops {}
    set time $start
    while 1 {
        set bottom [expr {round((1.55 + 0.15 * rand()) * 1e4) / 1e4}]
        set fall [expr {round((0.5 + 9.5 * rand()) * 100) / 1e8}]
        set hold [expr {round((1.0 + 14.0 * rand()) * 100) / 1e8}]
        set rise [expr {round((0.5 + 9.5 * rand()) * 100) / 1e8}]
        set gap [expr {round((2.0 + 28.0 * rand()) * 100) / 1e8}]
        if {$time + $fall + $hold + $rise > $start + $length * (1 + 1e-9)} {
            break
        }
        lappend droops [dict create start $time bottom $bottom fall $fall hold $hold rise $rise gap $gap]
        set time [expr {$time + $fall + $hold + $rise + $gap}]
    }
    return $droops
}

# rail of a power-up to 1.8 V in 10 us, the droops, then 1.8 V until the end

proc ::record::droop_rail {droops end} {
    variable base
    set rail [list 0 0 10e-6 $base]
    foreach droop $droops {
        dict with droop {
            lappend rail $start $base [expr {$start + $fall}] $bottom \
                [expr {$start + $fall + $hold}] $bottom [expr {$start + $fall + $hold + $rise}] $base
        }
    }
    if {$end > [lindex $rail end-1]} {
        lappend rail $end $base
    }
    return $rail
}

# the droops that end by the given time

proc ::record::droops_until {droops end} {
    set kept {}
    foreach droop $droops {
        dict with droop {
            if {$start + $fall + $hold + $rise <= $end} {
                lappend kept $droop
            }
        }
    }
    return $kept
}

# time that a droop keeps the rail below a level

proc ::record::dwell {droop level} {
    variable base
    dict with droop {
        if {$bottom >= $level} {
            return 0.0
        }
        expr {$hold + ($fall + $rise) * ($level - $bottom) / ($base - $bottom)}
    }
}

# class of a droop against the falling threshold
#   above: the bottom stays above the threshold, so any fall of RESET_N is a false reset
#   below: the rail stays under the threshold less the margin for at least the given time, so
#   RESET_N must fall unless it is already low
#   unjudged: the droops between the two

proc ::record::droop_class {droop vfall margin least} {
    if {[dict get $droop bottom] > $vfall} {
        return above
    }
    if {[dwell $droop [expr {$vfall - $margin}]] >= $least} {
        return below
    }
    return unjudged
}

# each droop's outcome, over the time from its start to the next droop's start or the end
#   released: RESET_N above half the rail as the droop starts
#   falls: falls of RESET_N through half the rail in that time
#   reset and release: times of the first fall and the last rise after the droop's start, or empty
#   false: an above droop with a fall; missed: a below droop that started released and had none

proc ::record::droop_outcomes {table droops end vfall margin least} {
    set times [measure::column $table time]
    set outputs [measure::column $table v(reset_n)]
    set rails [measure::column $table v(vdd)]
    set edges [measure::crossings $times [measure::half_rail_margin $outputs $rails] 0.0]

    set outcomes {}
    set count [llength $droops]
    for {set index 0} {$index < $count} {incr index} {
        set droop [lindex $droops $index]
        set from [dict get $droop start]
        set to [expr {$index + 1 < $count ? [dict get [lindex $droops [expr {$index + 1}]] start] : $end}]
        set output [measure::interpolate $times $outputs $from]
        set released [expr {$output > 0.5 * [measure::interpolate $times $rails $from]}]
        set falls 0
        set reset {}
        set release {}
        foreach {at direction} $edges {
            if {$at >= $from && $at < $to} {
                if {$direction eq "fall"} {
                    incr falls
                    if {$reset eq {}} {
                        set reset [expr {$at - $from}]
                    }
                } else {
                    set release [expr {$at - $from}]
                }
            }
        }
        set lowest {}
        foreach t $times output $outputs rail $rails {
            if {$t >= $from && $t < $to} {
                lappend lowest [expr {100.0 * $output / $rail}]
            }
        }
        set class [droop_class $droop $vfall $margin $least]
        lappend outcomes [dict create index $index class $class released $released falls $falls \
            reset $reset release $release \
            reset_n_min_pct [measure::worst $lowest min] \
            false [expr {$class eq "above" && $falls > 0}] \
            missed [expr {$class eq "below" && $released && $falls == 0}]]
    }
    return $outcomes
}

# counts over the outcomes; lowest is over the above droops that started released, or 100 without one

proc ::record::droop_summary {outcomes} {
    set summary [dict create count [llength $outcomes] above 0 below 0 unjudged 0 resets 0 false 0 missed 0 \
        held 0 most_falls 0 lowest 100.0]
    foreach outcome $outcomes {
        dict with outcome {
            dict incr summary $class
            dict incr summary resets $falls
            dict incr summary false $false
            dict incr summary missed $missed
            if {!$released} {
                dict incr summary held
            }
            dict set summary most_falls [expr {max([dict get $summary most_falls], $falls)}]
            if {$class eq "above" && $released} {
                dict set summary lowest [expr {min([dict get $summary lowest], $reset_n_min_pct)}]
            }
        }
    }
    return $summary
}
