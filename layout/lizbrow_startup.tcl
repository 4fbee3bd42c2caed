set cell lizbrow_startup
source [file join [file dirname [info script]] draw.tcl]
file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain $cell.mag ${cell}_*.mag]

# metal2 stub from a via1 at (x, y) to the net's metal3 track; each track ends past its last stub
proc stub {x y net} {
    global track reach
    set ty [dict get $track $net]
    via1 $x $y
    rect m2 [expr {$x - 0.13}] [expr {min($y, $ty)}] [expr {$x + 0.13}] [expr {max($y, $ty)}]
    via2 $x $ty
    if {![dict exists $reach $net] || [dict get $reach $net] < $x} {
        dict set reach $net $x
    }
}

# one device with source left, drain right and the gate contact on top
proc transistor {name x y source gate drain} {
    global geometry
    lassign [dict get $geometry $name] half contact top
    place $name $x $y
    stub [expr {$x - $half}] [expr {$y + $contact}] $source
    stub [expr {$x + $half}] [expr {$y + $contact}] $drain
    stub $x [expr {$y + $top}] $gate
}

load $cell -silent
tech unlock *

# channel tracks, PBIAS between two VDD tracks as in the self-bias block
# READY runs between SETTLE and VSS, away from armed and holding, whose coupling lifted it past half
# the rail while the rail was under 0.4 V
set track [dict create VDD 0 PBIAS -1 shield -2 dead -3 proven -4 falling -5 armed -6 holding -7 \
    charging -8 reader -9 VREF -10 SETTLE -11 READY -12 VSS -13]
set reach [dict create]

# devices
device unit sky130_fd_pr__pfet_01v8_lvt {w 0.5 l 2 nf 1 guard 0 topc 1 botc 0 full_metal 1}
device settle sky130_fd_pr__nfet_01v8_lvt {w 2 l 2 nf 1 guard 0 topc 1 botc 0 full_metal 1}
device mp21 sky130_fd_pr__pfet_01v8_lvt {w 0.42 l 1 nf 1 guard 0 topc 1 botc 0 full_metal 1}
device inverter_p sky130_fd_pr__pfet_01v8 {w 0.42 l 1 nf 1 guard 0 topc 1 botc 0 full_metal 1}
device mp15 sky130_fd_pr__pfet_01v8_lvt {w 2 l 0.5 nf 1 guard 0 topc 1 botc 0 full_metal 1}
device inverter_n sky130_fd_pr__nfet_01v8 {w 0.42 l 1 nf 1 guard 0 topc 1 botc 0 full_metal 1}
device mn20 sky130_fd_pr__nfet_01v8 {w 2 l 1 nf 1 guard 0 topc 1 botc 0 full_metal 1}
device reader sky130_fd_pr__nfet_01v8 {w 0.42 l 4 nf 1 guard 0 topc 1 botc 0 full_metal 1}
device kick sky130_fd_pr__nfet_01v8 {w 0.42 l 8 nf 1 guard 0 topc 1 botc 0 full_metal 1}
device proof sky130_fd_pr__cap_mim_m3_1 {w 7 l 7}

# contact offsets from each device's origin: source and drain along, their via up, the gate via up
set geometry [dict create \
    unit {1.145 -0.18 0.39} settle {1.145 0.645 1.12} \
    mp21 {0.645 -0.18 0.35} inverter_p {0.645 -0.18 0.35} \
    inverter_n {0.645 -0.155 0.33} mn20 {0.645 0.645 1.12} \
    reader {2.145 -0.155 0.33} kick {4.145 -0.155 0.33}]

# core unit row on PBIAS at the height of the self-bias and delta-Vth mirror rows
# holding, charging, dead and proven units spread about the centre, with dummies at the ends
set py 2.115
set pfirst 1.975
set units {dummy holding charging holding holding dead holding proven holding holding charging holding dummy}
foreach drain $units k [lsearch -all $units *] {
    set x [expr {$pfirst + 3.0 * $k}]
    if {$drain eq "dummy"} {
        place unit $x $py
        foreach sx [list [expr {$x - 1.145}] $x [expr {$x + 1.145}]] sy [list [expr {$py - 0.18}] [expr {$py + 0.39}] [expr {$py - 0.18}]] {
            stub $sx $sy VDD
        }
    } else {
        transistor unit $x $py VDD PBIAS $drain
    }
}
set plast [expr {$pfirst + 3.0 * ([llength $units] - 1)}]
set pring [list [expr {$pfirst - 1.975}] [expr {$py - 1.115}] [expr {$plast + 1.975}] [expr {$py + 1.24}]]
ring n {*}$pring gb
stub [expr {$pfirst - 1.8}] [expr {$py - 1.115}] VDD

# the shield joins VDD at the left end
rect m2 [expr {$pfirst - 1.93}] -2.0 [expr {$pfirst - 1.67}] 0
via2 [expr {$pfirst - 1.8}] -2

# logic pfets in a ring of their own, diffusion bottoms level with the unit row
set lx1 41.2
set bottom [expr {$py - 0.43}]
transistor mp21 42.675 [expr {$bottom + 0.39}] VDD VDD dead
transistor inverter_p 45.3 [expr {$bottom + 0.39}] VDD holding falling
# mp17's drain stub reaches the READY track, so it stands clear of the settle row's gate and drain stubs
transistor inverter_p 48.405 [expr {$bottom + 0.39}] VDD armed READY

# mp15's gate contact sits beside its source, since the two stubs would be closer than metal2 spacing
set mp15_x 50.75
set mp15_y [expr {$bottom + 1.18}]
place mp15 $mp15_x $mp15_y
stub [expr {$mp15_x - 0.395}] [expr {$mp15_y - 0.9}] VDD
stub [expr {$mp15_x + 0.395}] [expr {$mp15_y - 0.9}] armed
rect m1 [expr {$mp15_x - 1.03}] [expr {$mp15_y + 1.025}] [expr {$mp15_x - 0.23}] [expr {$mp15_y + 1.255}]
stub [expr {$mp15_x - 0.9}] [expr {$mp15_y + 1.14}] proven

set lring [list $lx1 [lindex $pring 1] [expr {$mp15_x + 0.54 + 0.685}] [expr {$mp15_y + 1.305 + 0.685}]]
ring n {*}$lring gb
stub [expr {$lx1 + 0.175}] [lindex $lring 1] VDD
rect nwell [expr {[lindex $pring 2] - 0.5}] [expr {[lindex $pring 1] - 0.3}] [expr {$lx1 + 0.5}] [lindex $lring 3]

# settle row: sixteen MN9 units about MN10, dummies at the ends
# its drains sit 1.5 um along from the unit row's, so the stubs of the two rows never meet
set nfirst 3.475
set ntop -14.0
set nbottom [expr {$ntop - 0.685 - 1.285 - 1.155 - 0.685}]
set settle_y [expr {$ntop - 0.685 - 1.285}]
set units {dummy charging charging charging charging charging charging charging charging holding \
    charging charging charging charging charging charging charging charging dummy}
foreach drain $units k [lsearch -all $units *] {
    set x [expr {$nfirst + 3.0 * $k}]
    if {$drain eq "dummy"} {
        transistor settle $x $settle_y VSS VSS VSS
    } else {
        transistor settle $x $settle_y VSS SETTLE $drain
    }
}
set nlast [expr {$nfirst + 3.0 * ([llength $units] - 1)}]
set sring [list [expr {$nfirst - 1.975}] $nbottom [expr {$nlast + 1.975}] $ntop]
ring p {*}$sring gt
stub [expr {$nfirst - 1.8}] $ntop VSS

# logic nfets, poly tops level with the settle row's
set gx1 60.7
set thin [expr {$ntop - 0.685 - 0.495}]
set x [expr {$gx1 + 0.685}]
foreach {name source gate drain} {
    kick VSS armed PBIAS
    mn20 VSS VREF dead
    inverter_n VSS armed READY
    inverter_n VSS holding falling
    inverter_n VSS falling proven
    inverter_n VSS charging proven
    inverter_n VSS dead proven
    reader reader proven armed
    reader VSS proven reader} {
    set half [expr {[lindex [dict get $geometry $name] 0] + 0.145}]
    set x [expr {$x + $half}]
    transistor $name $x [expr {$name eq "mn20" ? $settle_y : $thin}] $source $gate $drain
    set x [expr {$x + $half + 1.0}]
}
set gring [list $gx1 $nbottom [expr {$x - 1.0 + 0.685}] $ntop]
ring p {*}$gring gt
stub [expr {$gx1 + 0.175}] $ntop VSS

# PBIAS ends at the kick, the first logic nfet, and the unit well runs on under the VDD, PBIAS and
# shield tracks that far, so PBIAS faces VDD rather than the substrate
set right [expr {[dict get $reach PBIAS] + 1.0}]
rect nwell [lindex $pring 0] -2.6 [expr {$right + 0.5}] [lindex $pring 1]

# proof capacitor right of the logic pfets
# both plates reach their tracks on metal4, which crosses the metal3 tracks freely
set cx 57.5
set cy 5.2
place proof $cx $cy
rect m4 [expr {$cx - 0.3}] -4.0 [expr {$cx + 0.3}] [expr {$cy - 3.0}]
via3 $cx -4
rect m3 [expr {$cx + 4.43}] [expr {$cy - 3.7}] [expr {$cx + 5.5}] [expr {$cy - 2.7}]
via3 [expr {$cx + 5.1}] [expr {$cy - 3.2}]
rect m4 [expr {$cx + 4.8}] -13.0 [expr {$cx + 5.4}] [expr {$cy - 3.2}]
via3 [expr {$cx + 5.1}] -13

# tracks
# VDD, PBIAS and the shield run side by side, and the shield meets VDD again at their right end
foreach net {VDD PBIAS shield} {
    dict set reach $net $right
}
rect m2 [expr {$right - 0.6}] -2.2 [expr {$right - 0.2}] 0.2
via2 [expr {$right - 0.4}] 0
via2 [expr {$right - 0.4}] -2
dict for {net ty} $track {
    rect m3 0 [expr {$ty - 0.25}] [expr {[dict get $reach $net] + 0.4}] [expr {$ty + 0.25}]
}

# ports on the tracks
foreach net {VDD VSS PBIAS VREF READY SETTLE} index {1 2 3 4 5 6} {
    set ty [dict get $track $net]
    box values 0.1um [expr {$ty - 0.2}]um 0.4um [expr {$ty + 0.2}]um
    label $net c m3
    port make $index
}

# inner nets keep their names for probes
foreach net {dead proven falling armed holding charging reader} {
    set ty [dict get $track $net]
    box values 0.1um [expr {$ty - 0.2}]um 0.4um [expr {$ty + 0.2}]um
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
