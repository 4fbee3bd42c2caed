set cell lizbrow_comparator
source [file join [file dirname [info script]] draw.tcl]
file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain $cell.mag ${cell}_*.mag]

# metal2 stub from a via1 at (x, y) to the net's metal3 track
proc stub {x y net} {
    global track here ends
    set ty [dict get $track $net]
    dict lappend ends $here/$net $x
    via1 $x $y
    rect m2 [expr {$x - 0.13}] [expr {min($y, $ty)}] [expr {$x + 0.13}] [expr {max($y, $ty)}]
    via2 $x $ty
}

load $cell -silent
tech unlock *
set ends [dict create]

# input pair
# XMIA (SENSE) and XMIB (VREF) as two 2.5 um units each, crossed over two rows with a dummy at each row end,
# all in one well at VDD

# one channel under each row, so the crossed units never share a stub column
# outa and outb apart with the tail track between them, SENSE and VREF apart with a shield between them
set nets {VDD outa tail outb SENSE shield VREF}
set upper [dict create]
set lower [dict create]
foreach net $nets k {0 1 2 3 4 5 6} {
    dict set upper $net [expr {-1.0 * $k}]
    dict set lower $net [expr {-11.4 - 1.0 * $k}]
}

device unit sky130_fd_pr__pfet_01v8_lvt {w 2.5 l 2 nf 1 guard 0 topc 1 botc 0 full_metal 1}

# top row: dummy, A, B, dummy; bottom row: dummy, B, A, dummy
set drains {A outa B outb}
set gates {A SENSE B VREF}
foreach row {{dummy A B dummy} {dummy B A dummy}} channel [list $upper $lower] origin {2.43 -8.07} strip {1.25 -9.25} gate {3.82 -6.68} {
    set track $channel
    set here [expr {$channel eq $upper ? "pair" : "pair_lower"}]
    foreach unit $row k {0 1 2 3} {
        set x [expr {2.24 + 3.0 * $k}]
        place unit $x $origin
        if {$unit eq "dummy"} {
            stub [expr {$x - 1.145}] $strip VDD
            stub [expr {$x + 1.145}] $strip VDD
            stub $x $gate VDD
        } else {
            stub [expr {$x - 1.145}] $strip tail
            stub [expr {$x + 1.145}] $strip [dict get $drains $unit]
            stub $x $gate [dict get $gates $unit]
        }
    }
}

# n-well tap ring around both rows and the upper channel
ring n 0.265 -10.4 13.215 4.8 gt
set track $upper
set here pair
stub 0.5 4.8 VDD

# shields tied to VDD at the left end
foreach channel [list $upper $lower] {
    set top [dict get $channel VDD]
    set bottom [dict get $channel shield]
    rect m2 0.37 $bottom 0.63 $top
    via2 0.5 $top
    via2 0.5 $bottom
}

# metal4 straps that join the two channels at the right, SENSE between two VDD straps
set pair_strap [dict create]
foreach net {outa outb tail VDD SENSE VDD VREF} k {0 1 2 3 4 5 6} {
    set x [expr {14.0 + 0.8 * $k}]
    dict set pair_strap $net $x
    via3 $x [dict get $upper $net]
    via3 $x [dict get $lower $net]
    rect m4 [expr {$x - 0.2}] [dict get $lower $net] [expr {$x + 0.2}] [dict get $upper $net]
}

# the rest of the block in rows, each under its own channel of metal3 tracks
# a row lists each device by cell, left terminal, gate, right terminal and the gap before it
set sizes [dict create]
proc mosfet {name kind w l} {
    global sizes
    device $name $kind [list w $w l $l nf 1 guard 0 topc 1 botc 0 full_metal 1]
    dict set sizes $name [list [string index $kind 14] $w $l]
}

mosfet tail sky130_fd_pr__pfet_01v8_lvt 2 2
mosfet ready_pull sky130_fd_pr__pfet_01v8_lvt 1 0.5
mosfet pswitch sky130_fd_pr__pfet_01v8 1 0.5
mosfet plong sky130_fd_pr__pfet_01v8 4 2
mosfet pstack sky130_fd_pr__pfet_01v8 2 0.5
mosfet diode sky130_fd_pr__nfet_01v8_lvt 2 1
mosfet cross sky130_fd_pr__nfet_01v8_lvt 2.4 1
mosfet copy sky130_fd_pr__nfet_01v8_lvt 0.5 1
mosfet driver sky130_fd_pr__nfet_01v8_lvt 0.5 0.5
mosfet fast sky130_fd_pr__nfet_01v8_lvt 1 0.5
mosfet fast_driver sky130_fd_pr__nfet_01v8_lvt 4 0.5
mosfet nswitch sky130_fd_pr__nfet_01v8 1 0.5
mosfet bias_diode sky130_fd_pr__nfet_01v8_lvt 1 2
mosfet bias_mirror sky130_fd_pr__nfet_01v8_lvt 2 2

# bias mirror, ten units about the diode between dummies
set leg_row {{bias_mirror VSS VSS VSS 0}}
foreach unit {mirror mirror mirror mirror mirror diode mirror mirror mirror mirror mirror} {
    if {$unit eq "diode"} {
        lappend leg_row {bias_diode VSS bias_gate bias_gate 0.6}
    } else {
        lappend leg_row {bias_mirror bias_source bias_gate pbias 0.6}
    }
}
lappend leg_row {bias_mirror VSS VSS VSS 0.6}

# tail copies and bias leg, ten units of tail and four of tail_fast about the bias unit
set tail_row {{tail VDD VDD VDD 0}}
foreach drain {tail tail tail_fast tail tail tail_fast tail pbias tail tail_fast tail tail tail_fast tail tail} {
    lappend tail_row [list tail VDD pbias $drain 0.42]
}
lappend tail_row {tail VDD VDD VDD 0.42}
lappend tail_row {pswitch tail_fast speed_slow tail 1.2}

set misc_row {
    {ready_pull VDD READY ready_n 0}
    {pswitch VDD SPEED speed_n 1.2}
    {pstack load ready_n OUT 0.6}
    {plong VDD mirror mirror 0.6}
    {plong VDD mirror load 0.6}
}

# diodes and cross devices about the row centre, every pair of units on one centroid, each drain on the left
set load_row {{diode VSS VSS VSS 0}}
foreach unit {
    {diode outa outa loada} {cross outb outa crossb} {cross outa outb crossa} {diode outb outb loadb}
    {diode outb outb loadb} {cross outa outb crossa} {cross outb outa crossb} {diode outa outa loada}
} {
    lappend load_row [concat $unit 0.6]
}
lappend load_row {diode VSS VSS VSS 0.6}

# second stage copies under the loads, then the logic inverters and switches
set stage_row {
    {copy sensea outa mirror 0}
    {fast sensea_fast_source outa sensea_fast 0.6}
    {driver drive outa OUT 0.6}
    {fast_driver drive_fast_source outa drive_fast 0.6}
    {fast senseb_fast_source outb senseb_fast 0.6}
    {copy senseb outb mirror 0.6}
    {fast VSS ready_n OUT 0.6}
    {nswitch sensea_fast SPEED mirror 1.2}
    {nswitch drive_fast SPEED OUT 0.6}
    {nswitch senseb_fast SPEED mirror 0.6}
    {nswitch VSS READY ready_n 0.6}
    {nswitch VSS SPEED speed_n 0.6}
}

proc first_nets {rows} {
    set nets {}
    foreach unit $rows {
        foreach net [lrange $unit 1 3] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# a row of devices, diffusion tops aligned, its tracks above and its guard ring around it
# returns the y under its ring
set channels {}
set left_edge 0.3
proc draw_row {name units top kind supply} {
    global sizes track channels here
    set here $name

    # tracks, supply first
    set nets [first_nets $units]
    set nets [concat $supply [lsearch -all -inline -not -exact $nets $supply]]
    set track [dict create]
    set y [expr {$top - 0.25}]
    foreach net $nets {
        dict set track $net $y
        set y [expr {$y - 1.0}]
    }
    lappend channels $name $track
    set ring_top [expr {$y + 1.0 - 0.9 - 0.25}]
    set dtop [expr {$ring_top - 1.2}]

    set x 0.3
    set deepest 0
    set first ""
    foreach unit $units {
        lassign $unit device left gate right gap
        lassign [dict get $sizes $device] type w l
        set sd [expr {$l / 2.0 + 0.145}]
        set reach [expr {max($sd, 0.6)}]
        set half [expr {max($l / 2.0 + 0.29, $reach + 0.13)}]
        if {$first eq ""} {
            set x [expr {$x + 1.6 + $half}]
            set first [expr {$x - $half}]
        } else {
            set x [expr {$x + $gap + $half}]
        }
        if {$type eq "p"} {
            place $device $x [expr {$dtop - $w / 2.0 + 0.18}]
            set gy [expr {$dtop + 0.32}]
        } else {
            place $device $x [expr {$dtop - $w / 2.0 + 0.155}]
            set gy [expr {$dtop + 0.275}]
        }
        foreach side {-1 1} net [list $left $right] {
            set sx [expr {$x + $side * $reach}]
            if {$reach > $sd} {
                rect m1 [expr {min($x + $side * ($sd - 0.115), $sx)}] [expr {$dtop - 0.36}] [expr {max($x + $side * ($sd - 0.115), $sx)}] [expr {$dtop - 0.04}]
            }
            stub $sx [expr {$dtop - 0.2}] $net
        }
        stub $x $gy $gate
        set deepest [expr {max($deepest, $w)}]
        set x [expr {$x + $half}]
    }

    set x1 [expr {$first - 0.685}]
    set x2 [expr {$x + 0.685}]
    set y1 [expr {$dtop - $deepest - 0.685}]
    ring $kind $x1 $y1 $x2 [expr {$dtop + 1.2}] gb
    stub [expr {$x1 + 0.175}] $y1 $supply
    return [expr {$y1 - 0.9}]
}

# the tail row above the pair and the loads under it keep tail, outa and outb short
# the bias mirror sits above the tail row, so pbias stays short and light on VSS
draw_row leg $leg_row 26.0 p VSS
draw_row tail $tail_row 16.8 n VDD
set bottom [draw_row load $load_row -18.4 p VSS]
set bottom [draw_row stage $stage_row $bottom p VSS]
set bottom [draw_row misc $misc_row $bottom n VDD]

# resistors
# snakes of xhigh_po with their heads at the top, a segment count and length giving each its schematic l
# Magic's extracted l adds 1.2 um for the heads and 0.13 um for each bend, so the pieces are cut short by as much
proc resistor {name total segments} {
    set piece [expr {round(100.0 * ($total - 1.2 - 0.13 * ($segments - 1)) / $segments) / 100.0}]
    device $name sky130_fd_pr__res_xhigh_po_0p35 [list w 0.35 l $piece nx $segments snake 1 guard 0 full_metal 1]
    return [list $segments [expr {$piece + 2.68}]]
}

set shapes [dict create]
foreach {name total segments} {
    bias 940 20 bias_source 250 6 slow 800 16 copy_source 819.2 16 driver_source 409.6 8 fast_source 204.8 4
    fast_driver_source 51.2 2 diode_source 102.4 2 cross_source 85.33 2
} {
    dict set shapes $name [resistor $name $total $segments]
}

# a bank of resistors, heads aligned under its tracks, with metal1 landings on the heads
# each entry names its shape, left net and right net
proc draw_bank {name units top jumpers} {
    global shapes track channels here
    set here $name
    set nets {}
    foreach unit $units {
        foreach net [lrange $unit 1 2] {
            if {$net ni $nets && $net ni $jumpers} {
                lappend nets $net
            }
        }
    }
    set nets [concat VSS [lsearch -all -inline -not -exact $nets VSS]]
    set track [dict create]
    set y [expr {$top - 0.25}]
    foreach net $nets {
        dict set track $net $y
        set y [expr {$y - 1.0}]
    }
    lappend channels $name $track
    set ring_top [expr {$y + 1.0 - 0.9 - 0.25}]
    set head [expr {$ring_top - 1.4}]

    set x 2.5
    set tallest 0
    set previous ""
    foreach unit $units {
        lassign $unit shape left right
        lassign [dict get $shapes $shape] segments height
        set width [expr {($segments - 1) * 0.83 + 0.35}]
        set centre [expr {$x + $width / 2.0}]
        # flattened, since Magic writes no URPM implant for a resistor left in a subcell
        flatten -doinplace [place $shape $centre [expr {$head - $height / 2.0}] v]
        foreach side {-1 1} net [list $left $right] {
            set tx [expr {$centre + $side * ($segments - 1) * 0.415}]
            rect li [expr {$tx - 0.175}] $head [expr {$tx + 0.175}] [expr {$head + 0.6}]
            rect viali [expr {$tx - 0.085}] [expr {$head + 0.255}] [expr {$tx + 0.085}] [expr {$head + 0.425}]
            rect m1 [expr {$tx - 0.115}] [expr {$head + 0.195}] [expr {$tx + 0.115}] [expr {$head + 0.485}]
            if {$net in $jumpers} {
                via1 $tx [expr {$head + 0.34}]
                if {$side == -1} {
                    rect m2 [lindex $previous 0] [expr {$head + 0.21}] $tx [expr {$head + 0.47}]
                } else {
                    set previous [list $tx]
                }
            } else {
                stub $tx [expr {$head + 0.34}] $net
            }
        }
        set tallest [expr {max($tallest, $height)}]
        set x [expr {$x + $width + 1.5}]
    }
    set x1 1.0
    set x2 [expr {$x - 0.5}]
    set y1 [expr {$head - $tallest - 1.2}]
    ring p $x1 $y1 $x2 $ring_top gb
    stub [expr {$x1 + 0.175}] $y1 VSS
    return [expr {$y1 - 0.9}]
}

# each snake has its first head on the net that the schematic names first, so the extracted netlist keeps the
# schematic's terminal order; with four of them reversed, ngspice's operating point at ss and 0 C put crossa near
# 57 kV, where the voltage term of the xhigh_po body resistance turns negative, and the latch never released
set bottom [draw_bank source {
    {slow speed_n speed_slow} {copy_source sensea VSS} {copy_source senseb VSS} {driver_source drive VSS}
    {fast_source sensea_fast_source VSS} {fast_source senseb_fast_source VSS} {fast_driver_source drive_fast_source VSS}
    {diode_source loada VSS} {cross_source crossa VSS} {cross_source crossb VSS} {diode_source loadb VSS}
    {bias_source bias_source VSS}
} $bottom {}]
set bottom [draw_bank bias {
    {bias VDD bias1} {bias bias1 bias2} {bias bias2 bias3} {bias bias3 bias_gate}
} $bottom {bias1 bias2 bias3}]

# straps
# every net on more than one channel gets a metal4 strap near the middle of its stubs, with a via3 on each of its tracks
# the band of the pair's own straps stays clear
# outa and outb leave the pair from its lower channel, so their straps do not cross the lower row
set channels [concat [list pair $upper pair_lower $lower] $channels]
set reach [dict create]
set spread [dict create]
proc strapped {name net} {
    expr {!(($name eq "pair" && $net in {outa outb}) || ($name eq "pair_lower" && $net ni {outa outb}))}
}
foreach {name channel} $channels {
    dict for {net y} $channel {
        if {![strapped $name $net]} {
            continue
        }
        dict lappend reach $net $y
        if {[dict exists $ends $name/$net]} {
            dict lappend spread $net {*}[dict get $ends $name/$net]
        }
    }
}
set wanted {}
dict for {net ys} $reach {
    if {[llength $ys] > 1 && $net ne "shield"} {
        set xs [lsort -real [dict get $spread $net]]
        lappend wanted [list $net [lindex $xs [expr {[llength $xs] / 2}]]]
    }
}
set strap [dict create]
set x 0.4
foreach item [lsort -real -index 1 $wanted] {
    lassign $item net middle
    set x [expr {max($middle, $x + 0.8)}]
    if {$x > 13.4 && $x < 19.4} {
        set x 19.4
    }
    dict set strap $net $x
    set ys [dict get $reach $net]
    foreach y $ys {
        via3 $x $y
    }
    rect m4 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$ys]
}

# tracks span their stubs and straps
# supplies, ports and mim plates come in from the left edge, every other track starts at its first stub
set fed {pair/VREF pair/SENSE pair/shield pair_lower/shield pair_lower/VREF misc/SPEED misc/READY misc/OUT tail/pbias source/speed_slow}
set starts [dict create]
foreach {name channel} $channels {
    dict for {net y} $channel {
        set xs {}
        if {[dict exists $ends $name/$net]} {
            lappend xs {*}[dict get $ends $name/$net]
        }
        if {[dict exists $strap $net] && [strapped $name $net]} {
            lappend xs [dict get $strap $net]
        }
        if {$name in {pair pair_lower} && [dict exists $pair_strap $net]} {
            lappend xs [dict get $pair_strap $net]
        }
        if {($name eq "pair" && $net in {VDD shield SENSE VREF}) || ($name eq "pair_lower" && $net in {VDD shield})} {
            lappend xs 18.8
        }
        set start [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        if {$net in {VDD VSS} || "$name/$net" in $fed} {
            set start $left_edge
        }
        dict set starts $name/$net $start
        rect m3 $start [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.2}]
    }
}

# decoupling, slow-switch and reference mims, left of the channels that carry their nets
# the bottom plate joins its track in metal3, the top plate reaches its track through a metal4 bar
foreach {name size} {bias_mim 14 slow_mim 10 reference_mim 12} {
    device $name sky130_fd_pr__cap_mim_m3_1 [list w $size l $size]
}
foreach {name size top_channel top_net bottom_channel bottom_net} {
    bias_mim 14 tail pbias tail VDD
    slow_mim 10 source speed_slow source VSS
    reference_mim 12 pair_lower VREF load VSS
} {
    set ty [dict get $channels $top_channel $top_net]
    set by [dict get $channels $bottom_channel $bottom_net]
    set half [expr {$size / 2.0}]
    set cx [expr {-1.8 - $half}]
    set cy [expr {($ty + $by) / 2.0}]
    place $name $cx $cy h
    rect m3 [expr {$cx + $half}] [expr {$by - 0.25}] $left_edge [expr {$by + 0.25}]
    rect m4 [expr {$cx + $half - 2.0}] [expr {$ty - 0.25}] [expr {$left_edge + 0.4}] [expr {$ty + 0.25}]
    via3 [expr {$left_edge + 0.2}] $ty
}

# ports on the tracks, in the order of the schematic
set index 1
foreach {net channel} {VDD pair VSS load VREF pair SENSE pair SPEED misc READY misc OUT misc} {
    set ty [dict get [dict get $channels $channel] $net]
    box values [expr {$left_edge + 0.4}]um [expr {$ty - 0.1}]um [expr {$left_edge + 0.7}]um [expr {$ty + 0.1}]um
    label $net c m3
    port make $index
    incr index
}

# inner nets keep their names for probes, labelled at the start of their tracks
foreach {net channel} {tail pair outa pair outb pair pbias tail tail_fast tail mirror misc ready_n misc speed_n misc speed_slow tail} {
    set ty [dict get [dict get $channels $channel] $net]
    set x [dict get $starts $channel/$net]
    box values [expr {$x + 0.1}]um [expr {$ty - 0.1}]um [expr {$x + 0.4}]um [expr {$ty + 0.1}]um
    label $net c m3
}

select top cell
drc style drc(full)
drc check
drc catchup
puts "drc count: [drc list count total]"
puts [drc listall why]
save $cell
gds write $cell.gds
quit -noprompt
