package require Tcl 8.6

namespace eval ::collect {}

proc ::collect::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc ::collect::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# rows of the configuration: name, figure, min and max

proc ::collect::rows {config} {
    set rows {}
    set row {}
    foreach line [split [read_file $config] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {[dict size $row]} {
                lappend rows $row
            }
            set row [expr {$line eq {[[spec]]} ? [dict create name {} figure {} min {} max {}] : {}}]
            continue
        }
        if {![dict size $row] || ![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            continue
        }
        set value [string trim $value {" }]
        if {$key in {name figure min max}} {
            if {$key in {min max} && ![is_number $value]} {
                error "collect: row [dict get $row name] has $key '$value'"
            }
            dict set row $key $value
        }
    }
    if {[dict size $row]} {
        lappend rows $row
    }
    foreach row $rows {
        if {[dict get $row figure] eq {} || ([dict get $row min] eq {} && [dict get $row max] eq {})} {
            error "collect: row '[dict get $row name]' in $config has no figure or no limit"
        }
    }
    return $rows
}

# figures printed as "name = number" in a bench log

proc ::collect::figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value] && [is_number $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc ::collect::judge {value row} {
    if {![is_number $value]} {
        return fail
    }
    set low [dict get $row min]
    set high [dict get $row max]
    if {($low ne {} && $value < $low) || ($high ne {} && $value > $high)} {
        return fail
    }
    return pass
}

proc ::collect::limit {row} {
    set low [dict get $row min]
    set high [dict get $row max]
    if {$low ne {} && $high ne {}} {
        return "$low to $high"
    }
    expr {$low ne {} ? "at least $low" : "at most $high"}
}

# one run: exit status, figures, and the first error line of a crash

proc ::collect::run {folder name} {
    set log [file join $folder $name.txt]
    set text [read_file $log]
    if {![regexp {signoff sim exit status (\d+)} $text -> status]} {
        error "collect: $log has no exit status"
    }
    set bench [lindex [split $name .] 0]
    set logs [glob -nocomplain -directory [file join $folder work $name build signoff] */spec/$bench/*/run.log */spec/$bench/*/command.log]
    set figures [dict create]
    foreach path $logs {
        set figures [dict merge $figures [figures [read_file $path]]]
    }
    set problem {}
    if {[dict size $figures] == 0 || [regexp {exited with|not measured|timed out} $text]} {
        set problem [lindex [split [string trim $text] \n] 0]
    }
    dict create status $status figures $figures problem $problem
}

proc ::collect::cell {value} {
    expr {[is_number $value] ? [format %.5g $value] : $value}
}

proc ::collect::table {folder config} {
    set rows [rows $config]
    set runs [dict create]
    set corners {}
    set benches {}
    foreach log [lsort [glob -nocomplain -directory $folder *.txt]] {
        set name [file rootname [file tail $log]]
        lassign [split $name .] bench corner
        if {$corner eq {}} {
            continue
        }
        dict set runs $bench $corner [run $folder $name]
        if {$corner ni $corners} { lappend corners $corner }
        if {$bench ni $benches} { lappend benches $bench }
    }
    if {![dict size $runs]} {
        error "collect: no runs in $folder"
    }
    set failures 0
    set lines [list "# Crossing corners" "" "Schematic runs of $config, one run a bench and corner." "" "## Rows" ""]
    lappend lines "| Row | Figure | Limit | [join $corners { | }] | Status |" \
        "|---|---|---|[string repeat ---| [llength $corners]]---|"
    foreach row $rows {
        lassign [split [dict get $row figure] .] bench figure
        set cells {}
        set verdict pass
        set judged 0
        foreach corner $corners {
            if {![dict exists $runs $bench $corner]} {
                lappend cells "not run"
                continue
            }
            set result [dict get $runs $bench $corner]
            if {![dict exists $result figures $figure]} {
                lappend cells crash
                set verdict fail
                continue
            }
            set value [dict get $result figures $figure]
            incr judged
            if {[judge $value $row] eq "fail"} {
                lappend cells "[cell $value] fail"
                set verdict fail
            } else {
                lappend cells [cell $value]
            }
        }
        if {!$judged && $verdict eq "pass"} {
            set verdict "not run"
        }
        if {$verdict ne "pass"} {
            incr failures
        }
        lappend lines "| [dict get $row name] | [dict get $row figure] | [limit $row] | [join $cells { | }] | $verdict |"
    }

    foreach bench $benches {
        set names {}
        dict for {corner result} [dict get $runs $bench] {
            foreach name [dict keys [dict get $result figures]] {
                if {$name ni $names} { lappend names $name }
            }
        }
        lappend lines "" "## $bench" "" "| Figure | [join $corners { | }] |" "|---|[string repeat ---| [llength $corners]]"
        foreach name $names {
            set cells {}
            foreach corner $corners {
                set value "not run"
                if {[dict exists $runs $bench $corner]} {
                    set result [dict get $runs $bench $corner]
                    set value [expr {[dict exists $result figures $name] ? [cell [dict get $result figures $name]] : "-"}]
                }
                lappend cells $value
            }
            lappend lines "| $name | [join $cells { | }] |"
        }
        dict for {corner result} [dict get $runs $bench] {
            if {[dict get $result problem] ne {}} {
                lappend lines "" "$corner, exit status [dict get $result status]: [dict get $result problem]"
                incr failures
            } elseif {[dict get $result status] != 0} {
                lappend lines "" "$corner, exit status [dict get $result status]"
            }
        }
    }
    list [join $lines \n] $failures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh crossings/collect.tcl RUN_FOLDER CONFIG TABLE"
        exit 2
    }
    lassign $argv folder config output
    lassign [::collect::table $folder $config] text failures
    set handle [open $output w]
    puts $handle $text
    close $handle
    puts "$output: $failures rows or runs failed"
    exit [expr {$failures > 0}]
}
