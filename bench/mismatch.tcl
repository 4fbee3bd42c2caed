source [file join [file dirname [info script]] fixture.tcl]

# the sample's mismatch stays on in the named blocks only
#   every other kit device gets mult=1e12, which scales its mismatch term to nothing and still
#   draws its random number, so each block keeps the draws of the whole-monitor run

proc block_netlist {blocks stem} {
    set text [fixture::read_file [fixture::setting SIGNOFF_NETLIST]]
    set cell {}
    set kept 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set cell $name
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set cell {}
        }
        if {[regexp -nocase {^\s*x\S*\s.*\msky130_fd_pr__} $line]} {
            if {$cell in $blocks} {
                incr kept
            } else {
                set line "[string trimright [lindex [split $line \;] 0]] mult=1e12"
            }
        }
        lappend lines $line
    }
    if {$kept == 0} {
        error "mismatch: no kit device found in $blocks"
    }
    set path [file join [fixture::setting SIGNOFF_DIR] $stem.spice]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

proc with_netlist {path script} {
    set whole $::env(SIGNOFF_NETLIST)
    set ::env(SIGNOFF_NETLIST) $path
    set status [catch {uplevel 1 $script} result options]
    set ::env(SIGNOFF_NETLIST) $whole
    return -options $options $result
}

# rail at which SENSE meets VREF, read at 1.62 V after a power-up
#   the comparator's own offset is left out here and read on its own below

set rail [fixture::profile {{to 1.8 10e-6} {hold 150e-6} {to 1.62 8e-6} {hold 132e-6}}]
set groups {
    self_bias lizbrow_self_bias
    delta_vth lizbrow_delta_vth
    startup lizbrow_startup
    divider lizbrow_divider
}
foreach {label block} $groups {
    set table [with_netlist [block_netlist [list $block] $label] {
        fixture::run mismatch_$label -rail $rail -speed {0 1} -save {v(xdut.vref)}
    }]
    set times [measure::column $table time]
    set at [expr {[fixture::end_time $rail] - 5e-6}]
    set vref [measure::interpolate $times [measure::column $table v(xdut.vref)] $at]
    set sense [measure::interpolate $times [measure::column $table v(xdut.sense)] $at]
    set vdd [measure::interpolate $times [measure::column $table v(vdd)] $at]
    fixture::figure ${label}_rail_v [expr {$vref * $vdd / $sense}]
}

# comparator and output stage on the untrimmed read
set path [block_netlist {lizbrow_comparator lizbrow_schmitt} comparator]
set levels [with_netlist $path {
    fixture::thresholds mismatch_comparator -fall {1.62 0.06} -extrapolate 0
}]
fixture::figure comparator_vfall_v [dict get $levels fall]
