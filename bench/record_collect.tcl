package require Tcl 8.6

if {[llength $argv] < 4} {
    puts stderr "usage: tclsh bench/record_collect.tcl RECORD RUNS DOC CORNER..."
    exit 2
}
set corners [lassign $argv record runs doc]

# tables of each record's runs
#   a run that failed, or left a table out, gives no rows, is named in RECORD_runs.csv and makes the
#   exit status 1
set tables [dict create \
    tempco {tempco_model.csv tempco_transistors.csv} \
    ripple {ripple.csv droop.csv droop_events.csv droop_sequence.csv} \
    rate {droop_rate_model.csv}]
if {![dict exists $tables $record]} {
    puts stderr "record_collect: no record named $record (have [dict keys $tables])"
    exit 2
}

# the droop sequence is the same at every corner, so it is kept once and compared
set common {droop_sequence.csv}

proc read_lines {path} {
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    return $lines
}

proc write_lines {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

set failed {}
set collected_runs 0
set status_rows [list "corner,exit_status,wall_s,cpu_s,note"]
set collected [dict create]
foreach corner $corners {
    set run record_$record.$corner
    set note {}
    set exit_status {}
    set wall {}
    set cpu {}
    set found [dict create]
    if {![file readable [file join $runs $run.txt]]} {
        set note "no log of the run"
    } else {
        set log [read_lines [file join $runs $run.txt]]
        if {![regexp {^signoff sim exit status (\d+)$} [lindex $log end] -> exit_status]} {
            set note "the log does not end with the exit status"
        } elseif {$exit_status != 0} {
            set note "signoff sim failed"
        }
    }
    set times [file join $runs $run.time]
    if {[file readable $times] && [regexp {(\S+) (\S+) (\S+)} [lindex [read_lines $times] end] -> wall user system]} {
        set cpu [format %.1f [expr {$user + $system}]]
    }
    if {$note eq {}} {
        foreach name [dict get $tables $record] {
            set path [file join $runs $run $name]
            if {![file readable $path]} {
                set note "no $name"
                break
            }
            set lines [read_lines $path]
            if {[llength $lines] < 2} {
                set note "$name holds no rows"
                break
            }
            dict set found $name $lines
        }
    }
    if {$note eq {}} {
        dict for {name lines} $found {
            if {$name in $common} {
                if {[dict exists $collected $name] && [dict get $collected $name] ne $lines} {
                    set note "$name differs from that of the corners before"
                    break
                }
                dict set collected $name $lines
            } elseif {![dict exists $collected $name]} {
                dict set collected $name $lines
            } elseif {[lindex [dict get $collected $name] 0] ne [lindex $lines 0]} {
                set note "$name has another header than at the corners before"
                break
            } else {
                dict set collected $name [concat [dict get $collected $name] [lrange $lines 1 end]]
            }
        }
    }
    if {$note ne {}} {
        lappend failed "$corner: $note"
    } else {
        incr collected_runs
    }
    lappend status_rows [join [list $corner $exit_status $wall $cpu $note] ,]
}

dict for {name lines} $collected {
    write_lines [file join $doc $name] $lines
}
write_lines [file join $doc ${record}_runs.csv] $status_rows

# the model against the transistor figures of the droop_rate bench, at the rates that both hold
if {$record eq "rate" && [dict exists $collected droop_rate_model.csv]} {
    set source [file join $doc droop_rate_transistors.csv]
    if {![file readable $source]} {
        lappend failed "no $source to compare with"
    } else {
        set transistors [dict create]
        foreach line [lrange [read_lines $source] 1 end] {
            lassign [split $line ,] corner speed rate late
            dict set transistors $corner,$speed,[expr {double($rate)}] $late
        }
        set rows [list "corner,speed,rate_mv_per_us,model_late_mv,transistors_late_mv,difference_mv"]
        foreach line [lrange [dict get $collected droop_rate_model.csv] 1 end] {
            lassign [split $line ,] corner speed rate late
            set key $corner,$speed,[expr {double($rate)}]
            if {[dict exists $transistors $key]} {
                set other [dict get $transistors $key]
                lappend rows [join [list $corner $speed $rate $late $other [format %.4f [expr {$late - $other}]]] ,]
            }
        }
        if {[llength $rows] < 2} {
            lappend failed "no rate of the model matches one of $source"
        }
        write_lines [file join $doc droop_rate_agreement.csv] $rows
    }
}

foreach line $failed {
    puts stderr "record $record: $line"
}
puts "record $record: $collected_runs of [llength $corners] runs collected into $doc"
exit [expr {[llength $failed] > 0}]
