package require Tcl 8.6
package provide lizbrow::measure 1.0

namespace eval ::measure {
    namespace export read_table column crossings threshold miss extrapolate worst trim_search line_fit
}

proc ::measure::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# wrdata table with wr_singlescale and wr_vecnames

proc ::measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: no table at $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 3} {
        error "measure: $path holds no data"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "measure: $path has no header of vector names"
    }
    foreach name $names {
        if {[is_number $name]} {
            error "measure: $path has a number where its header belongs"
        }
        dict set table $name {}
    }

    set number 1
    set last {}
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "measure: $path line $number has [llength $fields] fields, not [llength $names]"
        }
        foreach name $names field $fields {
            if {![is_number $field]} {
                error "measure: $path line $number has an unreadable field '$field'"
            }
            dict lappend table $name [expr {double($field)}]
        }
        set time [lindex $fields 0]
        if {$last ne {} && $time < $last} {
            error "measure: $path line $number goes back in time"
        }
        set last $time
    }
    return $table
}

proc ::measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no vector $name (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# sign changes of y - level, linearly interpolated

proc ::measure::crossings {xs ys level} {
    set found {}
    set previous_x {}
    foreach x $xs y $ys {
        set d [expr {$y - $level}]
        if {$previous_x ne {}} {
            if {$previous_d < 0 && $d >= 0} {
                lappend found [expr {$previous_x + ($x - $previous_x) * (-$previous_d) / ($d - $previous_d)}] rise
            } elseif {$previous_d >= 0 && $d < 0} {
                lappend found [expr {$previous_x + ($x - $previous_x) * $previous_d / ($previous_d - $d)}] fall
            }
        }
        set previous_x $x
        set previous_d $d
    }
    return $found
}

# output less half the rail, sample by sample

proc ::measure::half_rail_margin {outputs rails} {
    if {[llength $outputs] != [llength $rails]} {
        error "measure: [llength $outputs] output samples against [llength $rails] rail samples"
    }
    set margin {}
    foreach output $outputs rail $rails {
        lappend margin [expr {$output - 0.5 * $rail}]
    }
    return $margin
}

proc ::measure::interpolate {xs ys at} {
    set previous_x {}
    foreach x $xs y $ys {
        if {$previous_x ne {} && $at >= $previous_x && $at <= $x} {
            if {$x == $previous_x} {
                return $y
            }
            return [expr {$previous_y + ($y - $previous_y) * ($at - $previous_x) / ($x - $previous_x)}]
        }
        set previous_x $x
        set previous_y $y
    }
    error "measure: $at lies outside [lindex $xs 0] to [lindex $xs end]"
}

# rail level where the output crosses half the rail on the given edge
#   edge fall: output falls while the rail falls (falling threshold)
#   edge rise: output rises while the rail rises (rising threshold)
# options: -from time (ignore earlier samples), -rail name, -output name, -time name

proc ::measure::threshold {table edge args} {
    set options [dict merge {-from -inf -time time -rail v(vdd) -output v(reset_n)} $args]
    if {$edge ni {rise fall}} {
        error "measure: edge must be rise or fall, not $edge"
    }
    set times [column $table [dict get $options -time]]
    set rail [column $table [dict get $options -rail]]
    set output [column $table [dict get $options -output]]

    set from [dict get $options -from]
    set xs {}
    set outputs {}
    set levels {}
    foreach t $times v $rail o $output {
        if {$t >= $from} {
            lappend xs $t
            lappend outputs $o
            lappend levels $v
        }
    }
    set margin [half_rail_margin $outputs $levels]
    if {[llength $xs] < 2} {
        error "measure: no samples after $from"
    }

    set edges {}
    foreach {t direction} [crossings $xs $margin 0.0] {
        if {$direction eq $edge} {
            lappend edges $t
        }
    }
    if {[llength $edges] == 0} {
        error "measure: the output never crosses half the rail on a $edge edge"
    }
    if {[llength $edges] > 1} {
        error "measure: the output crosses half the rail [llength $edges] times on a $edge edge (chatter)"
    }

    set at [lindex $edges 0]
    set level [interpolate $xs $levels $at]

    # the rail must move the same way as the output edge, read 5 us to each side of it, so that
    # neither the supply-current spike of the flip in the feed resistor nor a turn of the rail
    # shortly after the edge counts
    set before [interpolate $xs $levels [expr {max([lindex $xs 0], $at - 5e-6)}]]
    set after [interpolate $xs $levels [expr {min([lindex $xs end], $at + 5e-6)}]]
    if {$edge eq "fall" && !($after < $before)} {
        error "measure: the output fell while the rail was not falling"
    }
    if {$edge eq "rise" && !($after > $before)} {
        error "measure: the output rose while the rail was not rising"
    }
    return [list $level $at]
}

# side of the window that a threshold lies on when its read found no edge
#   above: the output stayed low (never released up to the top of a falling read, never rose on a rising one)
#   below: the output stayed high (never fell by the bottom of a falling read, already high on a rising one)

proc ::measure::miss {table edge args} {
    set options [dict merge {-from -inf -to inf -time time -rail v(vdd) -output v(reset_n)} $args]
    if {$edge ni {rise fall}} {
        error "measure: edge must be rise or fall, not $edge"
    }
    set outputs {}
    set levels {}
    foreach t [column $table [dict get $options -time]] v [column $table [dict get $options -rail]] \
            o [column $table [dict get $options -output]] {
        if {$t >= [dict get $options -from] && $t <= [dict get $options -to]} {
            lappend outputs $o
            lappend levels $v
        }
    }
    if {[llength $outputs] < 2} {
        error "measure: no samples after [dict get $options -from]"
    }
    set high 0
    set low 0
    foreach margin [half_rail_margin $outputs $levels] {
        incr [expr {$margin >= 0 ? "high" : "low"}]
    }
    if {$high && $low} {
        error "measure: the output crosses half the rail but not on a $edge edge"
    }
    return [expr {$low ? "above" : "below"}]
}

# threshold at zero rate from reads at a rate and at half of it, for a lag proportional to the rate

proc ::measure::extrapolate {nominal halved} {
    foreach value [list $nominal $halved] {
        if {![is_number $value]} {
            error "measure: '$value' is not a number"
        }
    }
    expr {2.0 * $halved - $nominal}
}

proc ::measure::worst {values mode} {
    if {[llength $values] == 0} {
        error "measure: no values to pick from"
    }
    foreach value $values {
        if {![is_number $value]} {
            error "measure: '$value' is not a number"
        }
    }
    switch -- $mode {
        min { return [tcl::mathfunc::min {*}$values] }
        max { return [tcl::mathfunc::max {*}$values] }
        default { error "measure: mode must be min or max, not $mode" }
    }
}

# code whose falling threshold lies nearest the target
#   read: command prefix called with a code, returns the falling threshold in V, or above or below
#   when it lies outside the rail's range
#   the threshold must rise with the code

proc ::measure::rank {value} {
    switch -- $value {
        below { return -Inf }
        above { return Inf }
        default { return $value }
    }
}

proc ::measure::trim_read {read cache_name code} {
    upvar 1 $cache_name cache
    if {![dict exists $cache $code]} {
        set value [{*}$read $code]
        if {$value ni {above below} && ![is_number $value]} {
            error "measure: the read of code $code gave '$value'"
        }
        dict set cache $code $value
    }
    return [dict get $cache $code]
}

# nearer of two neighbouring codes that bracket the target

proc ::measure::trim_pick {read cache_name target below above} {
    upvar 1 $cache_name cache
    set lower [trim_read $read cache $below]
    set upper [trim_read $read cache $above]
    if {$lower eq "below" && $upper eq "above"} {
        error "measure: no code reads a threshold inside the rail's range near $target V (code $below lies below it, code $above above it)"
    }
    if {$upper eq "above" || ($lower ne "below" && abs($lower - $target) < abs($upper - $target))} {
        return $below
    }
    return $above
}

# step to a neighbour read inside the range, and the order of every read

proc ::measure::trim_result {read cache_name target code low high} {
    upvar 1 $cache_name cache
    set vfall [trim_read $read cache $code]
    set neighbours [expr {$code < $high ? [list [expr {$code + 1}] [expr {$code - 1}]] : [list [expr {$code - 1}]]}]
    set step {}
    foreach neighbour $neighbours {
        if {$neighbour < $low} {
            continue
        }
        set other [trim_read $read cache $neighbour]
        if {$other ni {above below}} {
            set step [expr {($other - $vfall) / ($neighbour - $code)}]
            break
        }
    }
    if {$step eq {}} {
        error "measure: no neighbour of code $code reads inside the rail's range, so its step is unknown"
    }

    set previous {}
    foreach known [lsort -integer [dict keys $cache]] {
        if {$previous ne {} && [rank [dict get $cache $known]] < [rank [dict get $cache $previous]]} {
            error "measure: the threshold falls from code $previous to code $known"
        }
        set previous $known
    }
    return [dict create code $code vfall $vfall error [expr {$vfall - $target}] step $step reads $cache]
}

proc ::measure::trim_search {read target {low 0} {high 31}} {
    set cache [dict create]
    set bottom [trim_read $read cache $low]
    set top [trim_read $read cache $high]
    if {$bottom eq $top && $bottom in {above below}} {
        error "measure: the threshold lies $bottom the rail's range at every code from $low to $high, so no code reaches $target V"
    }
    if {!([rank $top] > [rank $bottom])} {
        error "measure: the threshold does not rise with the code ($bottom V at $low, $top V at $high)"
    }

    # smallest code at or above the target
    if {$target <= [rank $bottom]} {
        set code $low
    } elseif {$target > [rank $top]} {
        set code $high
    } else {
        set below $low
        set above $high
        while {$above - $below > 1} {
            set middle [expr {($below + $above) / 2}]
            if {[rank [trim_read $read cache $middle]] >= $target} {
                set above $middle
            } else {
                set below $middle
            }
        }
        set code [trim_pick $read cache $target $below $above]
    }
    trim_result $read cache $target $code $low $high
}

# the same choice, reached by a walk from a predicted code, so a good prediction costs two or
# three reads instead of seven
#   at an end of the range the far end is read too, so that a range that misses the target fails
#   as in the search

proc ::measure::trim_walk {read target start {low 0} {high 31}} {
    set cache [dict create]
    set code [expr {max($low, min($high, $start))}]

    if {[rank [trim_read $read cache $code]] >= $target} {
        while {$code > $low && [rank [trim_read $read cache [expr {$code - 1}]]] >= $target} {
            incr code -1
        }
        if {$code > $low} {
            set code [trim_pick $read cache $target [expr {$code - 1}] $code]
        } elseif {[trim_read $read cache $low] eq "above"} {
            set top [trim_read $read cache $high]
            if {$top eq "above"} {
                error "measure: the threshold lies above the rail's range at every code from $low to $high, so no code reaches $target V"
            }
            error "measure: the threshold does not rise with the code (above V at $low, $top V at $high)"
        }
    } else {
        while {$code < $high && [rank [trim_read $read cache [expr {$code + 1}]]] < $target} {
            incr code
        }
        if {$code < $high} {
            set code [trim_pick $read cache $target $code [expr {$code + 1}]]
        } elseif {[trim_read $read cache $high] eq "below"} {
            set bottom [trim_read $read cache $low]
            if {$bottom eq "below"} {
                error "measure: the threshold lies below the rail's range at every code from $low to $high, so no code reaches $target V"
            }
            error "measure: the threshold does not rise with the code ($bottom V at $low, below V at $high)"
        }
    }
    trim_result $read cache $target $code $low $high
}

# least-squares line through {x y} pairs, as a dict of slope, the y of the line at x = 0, and
# the largest distance of a pair from the line in y

proc ::measure::line_fit {pairs} {
    if {[llength $pairs] % 2} {
        error "measure: a line needs x and y pairs, not [llength $pairs] values"
    }
    set count [expr {[llength $pairs] / 2}]
    if {$count < 2} {
        error "measure: a line needs at least two points"
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach {x y} $pairs {
        foreach value [list $x $y] {
            if {![is_number $value]} {
                error "measure: '$value' is not a number"
            }
        }
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set covariance 0.0
    set variance 0.0
    foreach {x y} $pairs {
        set covariance [expr {$covariance + ($x - $mean_x) * ($y - $mean_y)}]
        set variance [expr {$variance + ($x - $mean_x) ** 2}]
    }
    if {$variance == 0} {
        error "measure: every point has the same x, so the line has no slope"
    }
    set slope [expr {$covariance / $variance}]
    set offset [expr {$mean_y - $slope * $mean_x}]
    set residual 0.0
    foreach {x y} $pairs {
        set residual [expr {max($residual, abs($y - $offset - $slope * $x))}]
    }
    dict create slope $slope offset $offset residual $residual
}
