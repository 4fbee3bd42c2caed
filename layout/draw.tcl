# shared helpers of the layout scripts, sourced by each after it sets cell: paint and vias in um,
# one kit-generated device a subcell, its placement, and a guard ring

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

# guard ring of diffusion kind n or p about a box, contacted on the given sides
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
