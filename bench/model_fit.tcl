source [file join [file dirname [info script]] fixture.tcl]
source [file join [file dirname [info script]] fit.tcl]

set directory [fixture::setting SIGNOFF_DIR]
set corner_temp [fixture::setting SIGNOFF_TEMP]
set corner_rail [fixture::setting SIGNOFF_VDD]
set osdi [file join $fixture::root build model lizbrow.osdi]
if {![file readable $osdi]} {
    error "model: no compiled model at $osdi (make model)"
}

# the comparator and the reference are taken at the trip rail, where the comparator decides
set trip $fixture::target
set card [file join $directory lizbrow_model.params]
set names {vref0 vref_tc1 vref_tc2 vref_tc3 vref_line rail0 tnom}
for {set code 0} {$code < 32} {incr code} {
    lappend names [format ratio%02d $code]
}
foreach mode {fast slow} {
    lappend names offset_$mode offset_${mode}_tc1 offset_${mode}_tc2 \
        hysteresis_$mode hysteresis_${mode}_tc1 hysteresis_${mode}_tc2
}
lappend names tau_fast tau_slow bottom_conductance core_current_fast core_current_slow hold_level

# one block deck at a temperature, results in STEM.tbl or STEM.LABEL.tbl

proc block {name temp lines control {options {klu}}} {
    set stem [file join $::directory model_$name]
    set deck [list \
        "lizbrow model fit $name" \
        ".include [fixture::setting SIGNOFF_HEADER]" \
        ".include [fixture::setting SIGNOFF_NETLIST]" \
        ".temp $temp" \
        "" \
        {*}$lines \
        "" \
        ".options [join $options { }]" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        {*}[string map [list @STEM@ $stem] $control] \
        ".endc" \
        ".end"]
    fixture::simulate $stem $deck
    return $stem
}

# reference over temperature at the trip rail, and over the rail at the corner's temperature

set stem [block reference $corner_temp [list \
    "Vsupply supply 0 $trip" \
    "Rsupply supply vdd 1" \
    "Xbias vdd 0 pbias nbias lizbrow_self_bias" \
    "Xdelta vdd 0 pbias vref settle lizbrow_delta_vth" \
    "Xstart vdd 0 pbias vref ready settle lizbrow_startup" \
    "Cwire_vref vref 0 40f" \
    "Cwire_nbias nbias 0 10f" \
    "Cwire_pbias pbias vdd 10f" \
    "Cwire_ready ready 0 15f" \
    "Xready_load 0 ready 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58" \
    "" \
    "* the core also has a zero-current operating point, so the sweeps start from the live one" \
    ".nodeset v(nbias)=0.27 v(xbias.middle)=0.12 v(vref)=0.6"] {
    "dc temp 0 70 2.5"
    "wrdata @STEM@.temperature.tbl v(vref) v(ready) v(nbias) v(vdd)"
    "dc vsupply 1.45 1.98 0.01"
    "wrdata @STEM@.rail.tbl v(vref) v(ready) v(nbias) v(vdd)"
}]

foreach sweep {temperature rail} {
    set table($sweep) [measure::read_table $stem.$sweep.tbl]
    foreach ready [measure::column $table($sweep) v(ready)] rail [measure::column $table($sweep) v(vdd)] \
            nbias [measure::column $table($sweep) v(nbias)] {
        if {$ready < 0.8 * $rail || $nbias < 0.15} {
            error "model: the reference block is not live in its $sweep sweep (READY $ready V at a $rail V rail, NBIAS $nbias V)"
        }
    }
}

set temperatures [measure::column $table(temperature) temp-sweep]
set references [measure::column $table(temperature) v(vref)]
set vref [fit::polynomial $temperatures $references 3 27.0]
set vref_residual [fit::worst_residual $temperatures $references $vref 27.0]

set rails [measure::column $table(rail) v-sweep]
set line [fit::polynomial $rails [measure::column $table(rail) v(vref)] 1 $trip]

lassign $vref fitted(vref0) fitted(vref_tc1) fitted(vref_tc2) fitted(vref_tc3)
set fitted(vref_line) [lindex $line 1]
set fitted(rail0) $trip
set fitted(tnom) 27.0

proc reference_at {celsius rail} {
    expr {[fit::evaluate $::vref $celsius 27.0] + $::fitted(vref_line) * ($rail - $::trip)}
}

# divider ratio by code at the trip rail and 27 C, the bits from kit inverters

set lines [list "Vsupply supply 0 $trip" "Rsupply supply vdd 1" "Vcode code 0 0"]
for {set bit 4} {$bit >= 0} {incr bit -1} {
    set weight [expr {1 << $bit}]
    lappend lines "Bbit$bit bit${bit}_n 0 V = $trip * (1 - floor((v(code) + 0.5) / $weight) + 2 * floor((v(code) + 0.5) / [expr {2 * $weight}]))" \
        "Xdrive$bit bit${bit}_n 0 0 vdd vdd trim$bit sky130_fd_sc_hd__inv_1"
}
lappend lines "Xdivider vdd 0 trim4 trim3 trim2 trim1 trim0 sense lizbrow_divider"
set stem [block divider 27 $lines {
    "dc vcode 0 31 1"
    "wrdata @STEM@.tbl v(sense) v(vdd) i(vsupply)"
} {klu reltol=1e-6 vntol=1e-9}]

set table(divider) [measure::read_table $stem.tbl]
set previous 1.0
foreach code [measure::column $table(divider) v-sweep] sense [measure::column $table(divider) v(sense)] \
        rail [measure::column $table(divider) v(vdd)] current [measure::column $table(divider) i(vsupply)] {
    set code [expr {round($code)}]
    if {$sense <= 0 || $sense >= $rail} {
        error "model: the divider puts SENSE at $sense V with a $rail V rail at code $code"
    }
    set ratio [expr {$sense / $rail}]
    if {$ratio >= $previous} {
        error "model: the divider ratio does not fall from code [expr {$code - 1}] to code $code"
    }
    set fitted([format ratio%02d $code]) $ratio
    set previous $ratio
    if {$code == 16} {
        set fitted(bottom_conductance) [expr {-$current / $sense}]
    }
}

# comparator and Schmitt stage: triangles about VREF at the trip rail, each edge read at the
# threshold benches' rail rate and at half of it, then taken to zero rate

set span 0.015
set ratio $fitted(ratio16)

proc triangle {celsius speed} {
    set center [reference_at $celsius $::trip]
    set rate [expr {[fixture::rate $speed] * $::ratio}]
    set hold [expr {$speed ? 50e-6 : 200e-6}]
    set low [expr {$center - $::span}]
    set high [expr {$center + $::span}]
    set time $hold
    set points [list 0 $low $time $low]
    foreach scale {1.0 0.5} {
        foreach level [list $high $low] {
            set time [expr {$time + 2.0 * $::span / ($rate * $scale)}]
            lappend points $time $level
            set time [expr {$time + $hold}]
            lappend points $time $level
        }
    }
    return [list $center $points]
}

proc comparator_lines {rail center sense speed} {
    list \
        "Vsupply supply 0 $rail" \
        "Rsupply supply vdd 1" \
        "Vcomparator vdd vdd_comparator 0" \
        "" \
        "* reference through about the output resistance of the reference branch" \
        "Vreference reference 0 [fixture::number $center]" \
        "Rreference reference vref 1meg" \
        "Cvref vref 0 50f" \
        "" \
        "* SENSE through the Thevenin resistance of the divider, compensated" \
        "Vtop top 0 $sense" \
        "Rtop top sense 6.8meg" \
        "Rbottom sense 0 5.2meg" \
        "Ctop top sense 0.38p" \
        "Cbottom sense 0 0.5p" \
        "" \
        "Vspeed speed_in 0 [expr {$speed ? 0 : $rail}]" \
        "Xspeed speed_in 0 0 vdd vdd speed sky130_fd_sc_hd__inv_1" \
        "Xready 0 0 0 vdd vdd ready sky130_fd_sc_hd__inv_1" \
        "" \
        "Xcomparator vdd_comparator 0 vref sense speed ready out lizbrow_comparator" \
        "Xschmitt vdd 0 out reset_n lizbrow_schmitt" \
        "Xbuffer reset_n 0 0 vdd vdd buffered sky130_fd_sc_hd__buf_1" \
        "Xload buffered 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7"
}

# SENSE given at the top of the Thevenin divider of 5.2 over 12 Mohm
proc top_source {points} {
    set scaled {}
    foreach {time level} $points {
        lappend scaled $time [expr {$level * 12.0 / 5.2}]
    }
    fixture::pwl $scaled
}

foreach celsius {0 27 70} {
    foreach speed {1 0} {
        lassign [triangle $celsius $speed] center points
        set mode [expr {$speed ? "fast" : "slow"}]
        set step [expr {$speed ? 1e-6 : 10e-6}]
        set stop [fixture::end_time $points]
        set stem [block comparator_${mode}_t$celsius $celsius [comparator_lines $trip $center [top_source $points] $speed] [list \
            "save v(vdd) v(sense) v(vref) v(reset_n)" \
            "tran [fixture::number [expr {$step / 4}]] [fixture::number $stop] 0 [fixture::number $step]" \
            "wrdata @STEM@.tbl v(vdd) v(sense) v(vref) v(reset_n)"] {klu method=gear reltol=1e-4}]
        set read [measure::read_table $stem.tbl]
        set differences {}
        foreach sense [measure::column $read v(sense)] reference [measure::column $read v(vref)] {
            lappend differences [expr {$sense - $reference}]
        }
        dict set read difference $differences
        set points [fit::switch_points $read]
        if {[llength [dict get $points rise]] != 2 || [llength [dict get $points fall]] != 2} {
            error "model: the comparator at $celsius C, SPEED $speed switched up [llength [dict get $points rise]] and down [llength [dict get $points fall]] times on two triangles"
        }
        set rise [measure::extrapolate {*}[dict get $points rise]]
        set fall [measure::extrapolate {*}[dict get $points fall]]
        lappend offsets($mode) [expr {($rise + $fall) / 2.0}]
        lappend hystereses($mode) [expr {$rise - $fall}]
        lappend celsiuses($mode) $celsius
    }
}

foreach mode {fast slow} {
    lassign [fit::polynomial $celsiuses($mode) $offsets($mode) 2 27.0] \
        fitted(offset_$mode) fitted(offset_${mode}_tc1) fitted(offset_${mode}_tc2)
    lassign [fit::polynomial $celsiuses($mode) $hystereses($mode) 2 27.0] \
        fitted(hysteresis_$mode) fitted(hysteresis_${mode}_tc1) fitted(hysteresis_${mode}_tc2)
}

# delay at the corner: SENSE stepped from 58 mV above VREF to 50 mV below it with a 10 ns edge,
# as a 1.8 to 1.5 V rail step moves it at a ratio of 0.36

foreach speed {1 0} {
    set mode [expr {$speed ? "fast" : "slow"}]
    set center [reference_at $corner_temp $corner_rail]
    set start [expr {$speed ? 20e-6 : 100e-6}]
    set window [expr {$speed ? 10e-6 : 100e-6}]
    set points [list 0 [expr {$center + 0.058}] $start [expr {$center + 0.058}] \
        [expr {$start + 10e-9}] [expr {$center - 0.05}] [expr {$start + $window}] [expr {$center - 0.05}]]
    set step [expr {$window / 5000.0}]
    set stem [block step_$mode $corner_temp [comparator_lines $corner_rail $center [top_source $points] $speed] [list \
        "save v(vdd) v(reset_n)" \
        "tran [fixture::number [expr {$step / 4}]] [fixture::number [expr {$start + $window}]] 0 [fixture::number $step]" \
        "wrdata @STEM@.tbl v(vdd) v(reset_n)"] {klu method=gear reltol=1e-4}]
    set read [measure::read_table $stem.tbl]
    set times [measure::column $read time]
    set output [measure::column $read v(reset_n)]
    if {[measure::interpolate $times $output [expr {$start - 1e-6}]] < 0.8 * $corner_rail} {
        error "model: RESET_N is not high before the $mode step"
    }
    set delay {}
    foreach {at direction} [measure::crossings $times [measure::half_rail_margin $output [measure::column $read v(vdd)]] 0.0] {
        if {$direction eq "fall" && $at > $start && $delay eq {}} {
            set delay [expr {$at - $start}]
        }
    }
    if {$delay eq {}} {
        error "model: RESET_N did not fall within [expr {$window * 1e6}] us of the $mode step"
    }
    set fitted(tau_$mode) [fit::time_constant $delay]
}

# supply current of the monitor at code 0 and the corner's rail, as the current bench takes it, less
# the divider's share

foreach speed {1 0} {
    set mode [expr {$speed ? "fast" : "slow"}]
    set read [fixture::run supply -rail [list 0 0 10e-6 $corner_rail 500e-6 $corner_rail] -code 0 \
        -temp $corner_temp -speed [list 0 $speed] -step 0.5e-6 -save {i(vrail)}]
    set times [measure::column $read time]
    if {[lindex [measure::column $read v(reset_n)] end] < 0.8 * $corner_rail} {
        error "model: RESET_N is not high at the end of the $mode supply run"
    }
    set supply [expr {-[fit::average $times [measure::column $read i(vrail)] 400e-6 500e-6]}]
    set rail [fit::average $times [measure::column $read v(vdd)] 400e-6 500e-6]
    set fitted(core_current_$mode) [expr {$supply - $fitted(bottom_conductance) * $fitted(ratio00) * $rail}]
}

# hold level: the lowest rail at which the Schmitt stage lifts RESET_N with its input pulled high

set ramp 1e-3
set stem [block hold $corner_temp [list \
    "Vsupply supply 0 PWL(0 0 [fixture::number $ramp] $corner_rail)" \
    "Rsupply supply vdd 1" \
    "Rpull in vdd 10meg" \
    "Xschmitt vdd 0 in reset_n lizbrow_schmitt" \
    "Xbuffer reset_n 0 0 vdd vdd buffered sky130_fd_sc_hd__buf_1" \
    "Xload buffered 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7"] [list \
    "save v(vdd) v(reset_n)" \
    "tran 0.5u [fixture::number $ramp] 0 0.5u uic" \
    "wrdata @STEM@.tbl v(vdd) v(reset_n)"]]
set read [measure::read_table $stem.tbl]
set fitted(hold_level) [lindex [measure::threshold $read rise -from [expr {$ramp * 0.1 / $corner_rail}]] 0]

# parameter card, read back as the model deck will see it

set values {}
foreach name $names {
    dict set values $name $fitted($name)
}
fit::write_card $card lizbrow_fitted lizbrow $values \
    "lizbrow model parameters from block runs at [fixture::setting SIGNOFF_CORNER], written by bench/model_fit.tcl"
set loaded [fit::read_card $card lizbrow $names]
