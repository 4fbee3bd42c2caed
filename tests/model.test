package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench measure.tcl]
set cases [file join $here cases]
set osdi [file join $here .. build model lizbrow.osdi]

# ngspice loads the compiled model from a start-up file of its own, as it does under signoff
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lizbrow_model_test_[pid]]
file mkdir [file join $work init]
set handle [open [file join $work init .spiceinit] w]
puts $handle "set num_threads=1\nosdi '$osdi'"
close $handle
set ::env(SPICE_USERINIT_DIR) [file join $work init]
cd $work

proc simulate {name} {
    if {![file readable $::osdi]} {
        error "no compiled model at $::osdi (make model)"
    }
    file delete -force $name.tbl
    exec ngspice -b -o $name.log [file join $::cases $name.sp]
    set handle [open $name.log r]
    set log [read $handle]
    close $handle
    if {[regexp {(?i)\m(error|fatal)\M.*} $log line]} {
        error "ngspice: $line"
    }
    measure::read_table $name.tbl
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc fall {table output} {
    lindex [measure::threshold $table fall -output $output] 0
}

proc rise {table output} {
    lindex [measure::threshold $table rise -output $output] 0
}

# trim pins

test trim-codes {code 16 trips at (VREF - hysteresis / 2) / ratio16, code 17 at the same over ratio17} -body {
    set table [simulate model_trim]
    list [near [fall $table v(reset16)] 1.65 0.0005] [near [fall $table v(reset17)] [expr {0.594 / 0.356}] 0.0005]
} -result {1 1}

test trim-half-rail {a trim pin at half the rail weighs half, so the ratio is the mean of its two codes} -body {
    set table [simulate model_trim]
    near [fall $table v(reset_half)] [expr {0.594 / 0.358}] 0.0005
} -result 1

# hysteresis as a bistable state

test triangle-single-edges {each speed falls once and rises once on a slow triangle, 33.3 mV apart} -body {
    set table [simulate model_triangle]
    set found {}
    foreach output {v(reset_fast) v(reset_slow)} {
        set falling [fall $table $output]
        set rising [rise $table $output]
        lappend found [near $falling 1.65 0.0005] [near [expr {($rising - $falling) * 1000}] [expr {12.0 / 0.36}] 0.5]
    }
    set found
} -result {1 1 1 1}

test triangle-levels {RESET_N sits at the rail when high and at VSS when low} -body {
    set table [simulate model_triangle]
    set times [measure::column $table time]
    set rail [measure::column $table v(vdd)]
    set output [measure::column $table v(reset_fast)]
    list [near [measure::interpolate $times $output 50e-6] 1.70 1e-4] [near [measure::interpolate $times $output 1.15e-3] 0.0 1e-4]
} -result {1 1}

# temperature

test temperature-reference {at 77 C a reference rising 0.1 mV/K from 27 C moves the trip by 5 mV over the ratio} -body {
    set table [simulate model_temperature]
    list [near [fall $table v(reset_flat)] 1.65 0.0005] [near [fall $table v(reset_warm)] [expr {0.599 / 0.36}] 0.0005]
} -result {1 1}

# rails outside the range

test rail-hold-level {a comparator that already reads rail good still holds RESET_N low up to the hold level} -body {
    set table [simulate model_rail]
    near [rise $table v(reset_low)] 0.8 0.002
} -result 1

test rail-above-range {at 2.5 V RESET_N stays at the rail and the current follows the divider and core terms} -body {
    set table [simulate model_rail]
    set times [measure::column $table time]
    set output [measure::interpolate $times [measure::column $table v(reset_n)] 190e-6]
    set current [measure::interpolate $times [measure::column $table supply] 190e-6]
    list [near $output 2.5 1e-3] [near $current [expr {2e-7 * 0.36 * 2.5 + 1.2e-6}] 0.01e-6]
} -result {1 1}

cd $here
file delete -force $work
cleanupTests
