set cell lizbrow_self_bias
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

# channel tracks, PBIAS between two VDD tracks
set track [dict create VDD 0 PBIAS -1 shield -2 cascode -3 NBIAS -4 divider_top -5 middle -6 VSS -7]

# devices
device mirror sky130_fd_pr__pfet_01v8_lvt {w 0.5 l 2 nf 1 guard 0 topc 1 botc 0 full_metal 1}
device divider sky130_fd_pr__nfet_01v8_lvt {w 6 l 0.35 nf 8 guard 0 topc 1 botc 0 full_metal 1}
device mn1 sky130_fd_pr__nfet_01v8_lvt {w 4 l 2 nf 1 guard 0 topc 1 botc 0 full_metal 1}
device mnc1 sky130_fd_pr__nfet_01v8_lvt {w 1 l 4 nf 1 guard 0 topc 1 botc 0 full_metal 1}
device mnc2 sky130_fd_pr__nfet_01v8_lvt {w 1 l 1 nf 1 guard 0 topc 1 botc 0 full_metal 1}
device decap sky130_fd_pr__cap_mim_m3_1 {w 8 l 8}

# nfet row, diffusion tops aligned at ny
set ny -9.125
set nx 3.0
set mn1_x [expr {$nx + 24.2}]
set mnc1_x [expr {$mn1_x + 4.2}]
set mnc2_x [expr {$mnc1_x + 3.7}]

# mn2 and mn3 interleaved, eight 6 um fingers each
foreach k {0 1 2 3} net {MN2 MN3 MN2 MN3} {
    set x [expr {$nx + 6.4 * $k}]
    place divider $x [expr {$ny - 2.845}]
    if {$net eq "MN2"} {
        set even middle
        set odd divider_top
        set gate NBIAS
    } else {
        set even VSS
        set odd middle
        set gate middle
    }
    for {set i 0} {$i <= 8} {incr i} {
        set sx [expr {$x + 0.64 * ($i - 4)}]
        stub $sx [expr {$ny - 0.2}] [expr {$i % 2 ? $odd : $even}]
    }
    rect m1 [expr {$x - 2.395}] [expr {$ny + 0.16}] [expr {$x + 3.33}] [expr {$ny + 0.39}]
    stub [expr {$x + 3.2}] [expr {$ny + 0.275}] $gate
}

# single devices: source left, drain right
foreach {name x w left right gate} [list \
        mn1 $mn1_x 4 VSS NBIAS NBIAS \
        mnc1 $mnc1_x 1 NBIAS cascode cascode \
        mnc2 $mnc2_x 1 divider_top PBIAS cascode] {
    set half [dict get {mn1 1.145 mnc1 2.145 mnc2 0.645} $name]
    place $name $x [expr {$ny - $w / 2.0 + 0.155}]
    stub [expr {$x - $half}] [expr {$ny - 0.2}] $left
    stub [expr {$x + $half}] [expr {$ny - 0.2}] $right
    stub $x [expr {$ny + 0.275}] $gate
}

# substrate ring around the nfets
set nring [list [expr {$nx - 3.39}] [expr {$ny - 6.685}] [expr {$mnc2_x + 1.475}] [expr {$ny + 1.125}]]
ring p {*}$nring gt
stub [expr {$mnc2_x + 1.2}] [expr {$ny + 1.125}] VSS

# mirror row: dummy, MP1_0, MP1_1, MP2, MP1_2, MP1_3, dummy
set py 2.115
set px [expr {$mnc2_x + 1.475 - 0.685 - 1.29}]
set units {dummy cascode cascode PBIAS cascode cascode dummy}
set pfirst [expr {$px - 3.0 * ([llength $units] - 1)}]
foreach drain $units k {0 1 2 3 4 5 6} {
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

# n-well tap ring around the mirror row
set pring [list [expr {$pfirst - 1.975}] [expr {$py - 1.115}] [expr {$px + 1.975}] [expr {$py + 1.24}]]
ring n {*}$pring gb
stub [expr {$pfirst - 1.8}] [expr {$py - 1.115}] VDD

# the mirror well runs on under the channel, so the PBIAS wires there face VDD rather than the substrate
rect nwell -1.5 -7.5 [expr {[lindex $pring 2] + 0.265}] [lindex $pring 1]

# decoupling mim
# the schematic puts VDD on the top plate, so the bottom plate carries PBIAS; a VDD metal2 plane and
# the well under it take the bottom plate's capacitance instead of the substrate
set cx -8.5
set cy -1.0
place decap $cx $cy h
rect nwell [expr {$cx - 6.8}] [expr {$cy - 6.1}] -1.4 [expr {$cy + 6.1}]
rect m2 [expr {$cx - 6.5}] [expr {$cy - 5.8}] -1.3 [expr {$cy + 5.8}]
rect m2 -1.3 -2.2 -0.8 0.2
via2 -1.0 0
via2 -1.0 -2
rect m4 [expr {$cx + 3.0}] -0.3 -1.7 0.3
via3 -1.9 0

# tracks
# VDD, PBIAS and the shield run to the well edge and meet the delta-Vth block's tracks when the blocks abut
set edge [expr {[lindex $pring 2] + 0.265}]
set right [expr {$edge - 0.5}]
set left -2.2
foreach net {VDD shield} {
    set ty [dict get $track $net]
    rect m3 $left [expr {$ty - 0.25}] $edge [expr {$ty + 0.25}]
}
rect m3 [expr {$cx + 4.9}] -1.25 $edge -0.75
foreach net {cascode NBIAS divider_top middle VSS} {
    set ty [dict get $track $net]
    rect m3 $left [expr {$ty - 0.25}] $right [expr {$ty + 0.25}]
}

# ports on the tracks
foreach net {VDD VSS PBIAS NBIAS} index {1 2 3 4} {
    set ty [dict get $track $net]
    box values [expr {$right - 0.4}]um [expr {$ty - 0.2}]um [expr {$right - 0.1}]um [expr {$ty + 0.2}]um
    label $net c m3
    port make $index
}

# inner nets keep their names for probes
foreach net {cascode divider_top middle} {
    set ty [dict get $track $net]
    box values [expr {$right - 0.4}]um [expr {$ty - 0.2}]um [expr {$right - 0.1}]um [expr {$ty + 0.2}]um
    label $net c m3
}

# where the delta-Vth block's mirror well abuts, for layout/abutment.tcl
property abutment_edge_um $edge

select top cell
drc style drc(full)
drc check
drc catchup
puts "drc count: [drc list count total]"
puts [drc listall why]
save $cell
gds write $cell.gds
quit -noprompt
