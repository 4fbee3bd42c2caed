package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench fit.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc all_near {values expected tolerance} {
    foreach value $values other $expected {
        if {![near $value $other $tolerance]} {
            return 0
        }
    }
    return 1
}

# polynomial fits

test polynomial-exact {a quadratic about x = 1 is given back from five samples} -body {
    set xs {0 1 2 3 4}
    set ys {}
    foreach x $xs {
        lappend ys [expr {2.0 + 3.0 * ($x - 1) - 0.5 * ($x - 1) ** 2}]
    }
    all_near [fit::polynomial $xs $ys 2 1.0] {2.0 3.0 -0.5} 1e-9
} -result 1

test polynomial-least-squares {a line through four scattered points} -body {
    all_near [fit::polynomial {0 1 2 3} {1 3 2 4} 1] {1.3 0.8} 1e-12
} -result 1

test polynomial-center {the center moves the constant term, not the slope} -body {
    all_near [fit::polynomial {0 1 2 3} {1 3 2 4} 1 1.5] {2.5 0.8} 1e-12
} -result 1

test polynomial-orders {reference over temperature, sorted and reversed, gives the same cubic} -body {
    set celsius {0 17.5 35 52.5 70}
    set volts {0.59054 0.58713 0.58454 0.58392 0.58567}
    set sorted [fit::polynomial $celsius $volts 3 27.0]
    set reversed [fit::polynomial [lreverse $celsius] [lreverse $volts] 3 27.0]
    list [all_near $sorted $reversed 1e-12] [near [fit::worst_residual $celsius $volts $sorted 27.0] 0 1e-4]
} -result {1 1}

test polynomial-evaluate {the fit is evaluated about its center} -body {
    near [fit::evaluate {2.0 3.0 -0.5} 3.0 1.0] 6.0 1e-12
} -result 1

test polynomial-empty {no samples fail} -body {
    fit::polynomial {} {} 1
} -returnCodes error -match glob -result {*x is empty*}

test polynomial-garbled {a sample that is no number fails} -body {
    fit::polynomial {0 1 2} {0.59 nan 0.58} 1
} -returnCodes error -match glob -result {*y holds 'nan', not a number*}

test polynomial-lengths {unequal sample counts fail} -body {
    fit::polynomial {0 27 70} {0.59 0.585} 1
} -returnCodes error -match glob -result {*3 x values against 2 y values*}

test polynomial-too-few {a cubic from three temperatures fails} -body {
    fit::polynomial {0 27 70} {0.59 0.585 0.586} 3
} -returnCodes error -match glob -result {*needs 4 distinct x values, not 3*}

test polynomial-repeated {repeated x values count once} -body {
    fit::polynomial {27 27 27} {0.58 0.59 0.60} 1
} -returnCodes error -match glob -result {*needs 2 distinct x values, not 1*}

test polynomial-degree {a degree that is no whole number fails} -body {
    fit::polynomial {0 1 2} {0 1 2} 1.5
} -returnCodes error -match glob -result {*degree '1.5'*}

# time averages

test average-ramp {a ramp averages to its value at the middle of the window, across uneven steps} -body {
    near [fit::average {0 1 4 10} {0 1 4 10} 0.5 9.0] 4.75 1e-12
} -result 1

test average-step {a step weighs by the time on each side, not by the sample count} -body {
    near [fit::average {0 1 1.001 2 3 4} {2 2 4 4 4 4} 0 4] 3.49975 1e-12
} -result 1

test average-outside {a window beyond the samples fails} -body {
    fit::average {0 1 2} {1 1 1} 1 3
} -returnCodes error -match glob -result {*lies outside the samples*}

test average-empty-window {a window of no length fails} -body {
    fit::average {0 1 2} {1 1 1} 1 1
} -returnCodes error -match glob -result {*is empty*}

test average-garbled {unequal sample counts fail} -body {
    fit::average {0 1 2} {1 1} 0 1
} -returnCodes error -match glob -result {*3 times against 2 values*}

# pole from a delay

test time-constant {half way after ln 2 time constants} -body {
    near [fit::time_constant [expr {log(2.0) * 1e-6}]] 1e-6 1e-18
} -result 1

test time-constant-negative {a delay that is not positive fails} -body {
    fit::time_constant -1e-6
} -returnCodes error -match glob -result {*gives no time constant*}

test time-constant-garbled {a delay that is no number fails} -body {
    fit::time_constant {}
} -returnCodes error -match glob -result {*delay holds ''*}

# switching points of a triangle

test switch-points {the input difference at each output edge, rise and fall apart} -body {
    set points [fit::switch_points [measure::read_table [file join $cases comparator_triangle.tbl]]]
    list [all_near [dict get $points rise] {0.0075} 1e-12] [all_near [dict get $points fall] {-0.0025} 1e-12]
} -result {1 1}

test switch-points-from {edges before -from are left out} -body {
    fit::switch_points [measure::read_table [file join $cases comparator_triangle.tbl]] -from 4.0
} -result {rise {} fall -0.0025}

test switch-points-no-input {a table without the input column fails} -body {
    fit::switch_points [measure::read_table [file join $cases falling_ramp.tbl]]
} -returnCodes error -match glob -result {*no vector difference*}

# parameter cards

test card-round-trip {a written card reads back with its name and values} -body {
    close [file tempfile path]
    fit::write_card $path lizbrow_fitted lizbrow {vref0 0.5853 ratio16 0.36006 tau_fast 5.2e-07} "fitted at tt_027C_1v80"
    set card [fit::read_card $path lizbrow {vref0 ratio16 tau_fast}]
    file delete $path
    list [dict get $card name] [dict get $card parameters]
} -result {lizbrow_fitted {vref0 0.5853 ratio16 0.36006 tau_fast 5.2e-07}}

test card-missing {a missing parameter file fails} -body {
    fit::read_card [file join $cases absent.params] lizbrow
} -returnCodes error -match glob -result {*no parameter file at*absent.params}

test card-garbled {a value that is no number fails with its line} -body {
    fit::read_card [file join $cases garbled_card.params] lizbrow
} -returnCodes error -match glob -result {*line 4 is not '+ name=number'}

test card-other-module {a card of another module fails} -body {
    fit::read_card [file join $cases model_card.params] monitor
} -returnCodes error -match glob -result {*line 2 is no .model card of monitor}

test card-lacking {a card without a required parameter fails} -body {
    close [file tempfile path]
    fit::write_card $path lizbrow_fitted lizbrow {vref0 0.5853}
    set status [catch {fit::read_card $path lizbrow {vref0 tau_fast}} message]
    file delete $path
    list $status $message
} -match glob -result {1 {*lacks the parameter tau_fast}}

test card-write-garbled {a value that is no number is never written} -body {
    close [file tempfile path]
    set status [catch {fit::write_card $path lizbrow_fitted lizbrow {vref0 {}}} message]
    file delete $path
    list $status $message
} -match glob -result {1 {*vref0 holds ''*}}

cleanupTests
