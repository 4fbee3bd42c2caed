set cell lizbrow_delta_vth
source [file join [file dirname [info script]] draw.tcl]
file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain $cell.mag ${cell}_*.mag]

# metal2 stub from a via1 at (x, y) to the net's metal3 track
proc stub {x y net} {
    global track
    set ty [dict get $track $net]
    via1 $x $y
    rect m2 [expr {$x - 0.13}] [expr {min($y, $ty)}] [expr {$x + 0.13}] [expr {max($y, $ty)}]
    via2 $x $ty
}

load $cell -silent
tech unlock *

# channel tracks, PBIAS between two VDD tracks as in the self-bias block
set track [dict create VDD 0 PBIAS -1 shield -2 VREF -3 SETTLE -4 VSS -5]

# devices
device mirror sky130_fd_pr__pfet_01v8_lvt {w 0.5 l 2 nf 1 guard 0 topc 1 botc 0 full_metal 1}
device threshold sky130_fd_pr__pfet_01v8 {w 40 l 0.5 nf 5 guard 0 topc 1 botc 0 full_metal 1}
device settle sky130_fd_pr__nfet_01v8_lvt {w 2 l 2 nf 1 guard 0 topc 1 botc 0 full_metal 1}
device filter sky130_fd_pr__cap_mim_m3_1 {w 4 l 4}

# mirror row at the left edge, at the height of the self-bias mirror row so the two wells abut
set py 2.115
set units {dummy VREF VREF VREF VREF dummy}
set pfirst 2.24
foreach drain $units k {0 1 2 3 4 5} {
    set x [expr {$pfirst + 3.0 * $k}]
    place mirror $x $py
    if {$drain eq "dummy"} {
        foreach sx [list [expr {$x - 1.145}] $x [expr {$x + 1.145}]] sy [list [expr {$py - 0.18}] [expr {$py + 0.39}] [expr {$py - 0.18}]] {
            stub $sx $sy VDD
        }
    } else {
        stub [expr {$x - 1.145}] [expr {$py - 0.18}] VDD
        stub [expr {$x + 1.145}] [expr {$py - 0.18}] $drain
        stub $x [expr {$py + 0.39}] PBIAS
    }
}
set plast [expr {$pfirst + 3.0 * ([llength $units] - 1)}]
set pring [list [expr {$pfirst - 1.975}] [expr {$py - 1.115}] [expr {$plast + 1.975}] [expr {$py + 1.24}]]
ring n {*}$pring gb
stub [expr {$pfirst - 1.8}] [expr {$py - 1.115}] VDD
# the mirror well runs on under the VDD and PBIAS tracks, so PBIAS faces VDD rather than the substrate
rect nwell 0 -2.6 [expr {[lindex $pring 2] + 0.265}] [lindex $pring 1]

# mp4 as five 40 um fingers with shared diffusions, turned to lie along the channel
# narrower fingers change the model's width terms and moved VREF by -4 mV at tt, so the schematic's width is kept
# sources on VREF, in its own well tied to VREF
set tx 42.4
set tcentre 3.805
place threshold $tx $tcentre 90
for {set i 0} {$i <= 5} {incr i} {
    stub [expr {$tx - 19.6 + 0.8 * $i}] [expr {$tcentre - 0.79 * ($i - 2.5)}] [expr {$i % 2 ? "SETTLE" : "VREF"}]
}
rect m1 [expr {$tx + 20.025}] 1.5 [expr {$tx + 20.255}] [expr {$tcentre + 1.81}]
stub [expr {$tx + 20.14}] 1.6 VSS
set tring [list [expr {$tx - 21.0}] 1.0 [expr {$tx + 21.0}] [expr {$tcentre + 2.805}]]
ring n {*}$tring gb
stub [expr {$tx - 20.5}] 1.0 VREF

# settle diode row: dummy, six MN4 units, dummy
set ny -7.125
set units {dummy SETTLE SETTLE SETTLE SETTLE SETTLE SETTLE dummy}
foreach drain $units k {0 1 2 3 4 5 6 7} {
    set x [expr {$pfirst + 3.0 * $k}]
    place settle $x [expr {$ny - 0.845}]
    if {$drain eq "dummy"} {
        set drain VSS
    }
    stub [expr {$x - 1.145}] [expr {$ny - 0.2}] VSS
    stub [expr {$x + 1.145}] [expr {$ny - 0.2}] $drain
    stub $x [expr {$ny + 0.275}] $drain
}
set nlast [expr {$pfirst + 3.0 * ([llength $units] - 1)}]
set nring [list [expr {$pfirst - 1.975}] [expr {$ny - 2.685}] [expr {$nlast + 1.975}] [expr {$ny + 1.125}]]
ring p {*}$nring gt
stub [expr {$nlast + 1.8}] [expr {$ny + 1.125}] VSS

# output filter, bottom plate on VSS
set cx 32.5
set cy -5.0
place filter $cx $cy
rect m4 [expr {$cx - 4.5}] -3.3 [expr {$cx - 2.0}] -2.7
via3 [expr {$cx - 4.3}] -3

# tracks
set left 0
set right [expr {[lindex $pring 2] + 0.265}]
foreach net {VDD PBIAS shield} {
    set ty [dict get $track $net]
    rect m3 $left [expr {$ty - 0.25}] $right [expr {$ty + 0.25}]
}
rect m2 [expr {$right - 0.6}] -2.2 [expr {$right - 0.2}] 0.2
via2 [expr {$right - 0.4}] 0
via2 [expr {$right - 0.4}] -2
foreach net {VREF SETTLE} {
    set ty [dict get $track $net]
    rect m3 [expr {$left + 0.5}] [expr {$ty - 0.25}] [expr {$cx - 4.07}] [expr {$ty + 0.25}]
}
rect m3 [expr {$left + 0.5}] -5.25 [expr {[lindex $tring 2] + 0.2}] -4.75

# ports on the tracks
foreach net {VDD VSS PBIAS VREF SETTLE} index {1 2 3 4 5} {
    set ty [dict get $track $net]
    box values [expr {$left + 0.6}]um [expr {$ty - 0.2}]um [expr {$left + 0.9}]um [expr {$ty + 0.2}]um
    label $net c m3
    port make $index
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
