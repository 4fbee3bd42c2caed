set cell lizbrow_comparator_pair
file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain $cell.mag ${cell}_*.mag]

# paint and via helpers, in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# one generated device a subcell, placed by its origin
proc device {name kind params} {
    global cell
    load ${cell}_$name -silent
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
    save ${cell}_$name
    load $cell -silent
}

proc place {name x y {orient ""}} {
    global cell
    box values ${x}um ${y}um ${x}um ${y}um
    if {$orient eq ""} {
        getcell ${cell}_$name child 0 0 parent ${x}um ${y}um
    } else {
        getcell ${cell}_$name $orient child 0 0 parent ${x}um ${y}um
    }
}

# metal2 stub from a via1 at (x, y) to the net's metal3 track
proc stub {x y net} {
    global track
    set ty [dict get $track $net]
    via1 $x $y
    rect m2 [expr {$x - 0.13}] [expr {min($y, $ty)}] [expr {$x + 0.13}] [expr {max($y, $ty)}]
    via2 $x $ty
}

proc ring {kind x1 y1 x2 y2 side} {
    box values [expr {($x1 + $x2) / 2.0}]um [expr {($y1 + $y2) / 2.0}]um [expr {($x1 + $x2) / 2.0}]um [expr {($y1 + $y2) / 2.0}]um
    if {$kind eq "n"} {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    set params [dict merge $sky130::ruleset $types [list full_metal 1 via$side 100]]
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $params
}

load $cell -silent
tech unlock *

# input pair of lizbrow_comparator, drawn ahead of the rest of the block
# XMIA (SENSE) and XMIB (VREF) as two 2.5 um units each, crossed over two rows with a dummy at each row end,
# all in one well at VDD

# one channel under each row, so the crossed units never share a stub column
# SENSE and VREF apart with a VDD track between them
set nets {VDD tail outa outb SENSE shield VREF}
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
stub 0.5 4.8 VDD

# shields tied to VDD at the left end
foreach channel [list $upper $lower] {
    set top [dict get $channel VDD]
    set bottom [dict get $channel shield]
    rect m2 0.37 $bottom 0.63 $top
    via2 0.5 $top
    via2 0.5 $bottom
}

# tracks, and metal4 straps that join the two channels at the right, SENSE between two VDD straps
foreach net $nets {
    foreach channel [list $upper $lower] {
        set ty [dict get $channel $net]
        rect m3 0.3 [expr {$ty - 0.25}] 19.1 [expr {$ty + 0.25}]
    }
}
foreach net {outa outb tail VDD SENSE VDD VREF} k {0 1 2 3 4 5 6} {
    set x [expr {14.0 + 0.8 * $k}]
    via3 $x [dict get $upper $net]
    via3 $x [dict get $lower $net]
    rect m4 [expr {$x - 0.2}] [dict get $lower $net] [expr {$x + 0.2}] [dict get $upper $net]
}

# pins on the upper tracks
foreach net {VDD tail outa outb SENSE VREF} index {1 2 3 4 5 6} {
    set ty [dict get $upper $net]
    box values 0.7um [expr {$ty - 0.2}]um 1.0um [expr {$ty + 0.2}]um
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
