package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::fit {}

proc ::fit::numbers {name values} {
    if {[llength $values] == 0} {
        error "fit: $name is empty"
    }
    foreach value $values {
        if {![measure::is_number $value]} {
            error "fit: $name holds '$value', not a number"
        }
    }
    return $values
}

# least squares y = c0 + c1 (x - center) + ... + cn (x - center)^n, coefficients from c0 up
#   x is scaled to about unit range before the normal equations, so a cubic over 0 to 70 C stays
#   well conditioned

proc ::fit::polynomial {xs ys degree {center 0.0}} {
    numbers x $xs
    numbers y $ys
    if {[llength $xs] != [llength $ys]} {
        error "fit: [llength $xs] x values against [llength $ys] y values"
    }
    if {![string is integer -strict $degree] || $degree < 0} {
        error "fit: degree '$degree' is not a whole number"
    }
    if {[llength [lsort -unique -real $xs]] <= $degree} {
        error "fit: a degree $degree fit needs [expr {$degree + 1}] distinct x values, not [llength [lsort -unique -real $xs]]"
    }

    set scale 0.0
    foreach x $xs {
        set scale [expr {max($scale, abs($x - $center))}]
    }
    if {$scale == 0.0} {
        set scale 1.0
    }

    # normal equations as an augmented matrix
    set size [expr {$degree + 1}]
    set matrix {}
    for {set row 0} {$row < $size} {incr row} {
        lappend matrix [lrepeat [expr {$size + 1}] 0.0]
    }
    foreach x $xs y $ys {
        set u [expr {($x - $center) / $scale}]
        set powers {}
        for {set k 0} {$k < $size} {incr k} {
            lappend powers [expr {$u ** $k}]
        }
        for {set row 0} {$row < $size} {incr row} {
            for {set column 0} {$column < $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] + [lindex $powers $row] * [lindex $powers $column]}]
            }
            lset matrix $row $size [expr {[lindex $matrix $row $size] + [lindex $powers $row] * $y}]
        }
    }

    set solution [solve $matrix]
    set coefficients {}
    for {set k 0} {$k < $size} {incr k} {
        lappend coefficients [expr {[lindex $solution $k] / $scale ** $k}]
    }
    return $coefficients
}

# gaussian elimination with partial pivoting on an augmented matrix

proc ::fit::solve {matrix} {
    set size [llength $matrix]
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        if {[lindex $matrix $best $pivot] == 0.0} {
            error "fit: the normal equations are singular"
        }
        if {$best != $pivot} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $best]
            lset matrix $best $swap
        }
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            for {set column $pivot} {$column <= $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
            }
        }
    }

    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $size]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $matrix $row $column] * [lindex $solution $column]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

proc ::fit::evaluate {coefficients x {center 0.0}} {
    set value 0.0
    foreach coefficient [lreverse $coefficients] {
        set value [expr {$value * ($x - $center) + $coefficient}]
    }
    return $value
}

proc ::fit::worst_residual {xs ys coefficients {center 0.0}} {
    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs($y - [evaluate $coefficients $x $center]))}]
    }
    return $worst
}

# time average over a window, trapezoidal, for samples at uneven steps

proc ::fit::average {times values from to} {
    numbers times $times
    numbers values $values
    if {[llength $times] != [llength $values]} {
        error "fit: [llength $times] times against [llength $values] values"
    }
    if {!($to > $from)} {
        error "fit: the window from $from to $to s is empty"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "fit: the window from $from to $to s lies outside the samples"
    }
    set area 0.0
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne {} && $time > $previous_time} {
            set start [expr {max($from, $previous_time)}]
            set end [expr {min($to, $time)}]
            if {$end > $start} {
                set slope [expr {($value - $previous_value) / ($time - $previous_time)}]
                set low [expr {$previous_value + $slope * ($start - $previous_time)}]
                set high [expr {$previous_value + $slope * ($end - $previous_time)}]
                set area [expr {$area + 0.5 * ($low + $high) * ($end - $start)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    expr {$area / ($to - $from)}
}

# single pole that crosses half way in the given delay after a full-swing step

proc ::fit::time_constant {delay} {
    numbers delay [list $delay]
    if {$delay <= 0} {
        error "fit: a delay of $delay s gives no time constant"
    }
    expr {$delay / log(2.0)}
}

# input difference at each output edge of a triangle read, as {rise fall} lists in time order
#   the output is read against half the rail, as the threshold reads are

proc ::fit::switch_points {table args} {
    set options [dict merge {-from -inf -input difference -output v(reset_n) -rail v(vdd)} $args]
    set times [measure::column $table time]
    set inputs [measure::column $table [dict get $options -input]]
    set margin [measure::half_rail_margin [measure::column $table [dict get $options -output]] \
        [measure::column $table [dict get $options -rail]]]
    set points [dict create rise {} fall {}]
    foreach {at direction} [measure::crossings $times $margin 0.0] {
        if {$at >= [dict get $options -from]} {
            dict lappend points $direction [measure::interpolate $times $inputs $at]
        }
    }
    return $points
}

# parameter card: one .model line and one name=value a continuation line

proc ::fit::write_card {path name module parameters {comment {}}} {
    set lines {}
    foreach line [split $comment \n] {
        if {$line ne {}} {
            lappend lines "* $line"
        }
    }
    lappend lines ".model $name $module"
    dict for {key value} $parameters {
        numbers $key [list $value]
        lappend lines [format "+ %s=%.10g" $key $value]
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc ::fit::read_card {path module {required {}}} {
    if {![file exists $path]} {
        error "fit: no parameter file at $path"
    }
    if {![file readable $path]} {
        error "fit: parameter file $path is not readable"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set name {}
    set parameters [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        if {$name eq {}} {
            if {![regexp -nocase {^\.model\s+(\S+)\s+(\S+)\s*$} $line -> name kind] || $kind ne $module} {
                error "fit: $path line $number is no .model card of $module"
            }
            continue
        }
        if {![regexp {^\+\s*(\w+)\s*=\s*(\S+)$} $line -> key value] || ![measure::is_number $value]} {
            error "fit: $path line $number is not '+ name=number'"
        }
        dict set parameters [string tolower $key] $value
    }
    if {$name eq {}} {
        error "fit: $path holds no .model card"
    }
    foreach key $required {
        if {![dict exists $parameters $key]} {
            error "fit: $path lacks the parameter $key"
        }
    }
    dict create name $name parameters $parameters
}
