# kenrail layout drawing helpers

proc um {v} { return [format %.3fum [expr {round($v * 200) / 200.0}]] }

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc via1 {x y} {
    box values [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc via2 {x y} {
    box values [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc via3 {x y} {
    box values [um [expr {$x - 0.16}]] [um [expr {$y - 0.16}]] [um [expr {$x + 0.16}]] [um [expr {$y + 0.16}]]
    sky130::via3_draw
}

proc trunk_x {net} {
    global trunks trunk_pitch
    return [expr {0.6 + [lsearch -exact $trunks $net] * $trunk_pitch}]
}

# device geometry lookups
proc get {inst key} { global dev; return [dict get $dev($inst) $key] }

# A device whose fingers sit in separate diffusions has dx, the finger pitch, and two strips a finger.
proc strip_x {inst k} {
    global dev
    if {[dict exists $dev($inst) dx]} {
        set side [expr {$k % 2 ? 0.5 : -0.5}]
        return [expr {[gate_x $inst [expr {$k / 2}]] + $side * [get $inst pitch]}]
    }
    return [expr {[get $inst ox] + ($k - [get $inst nf] / 2.0) * [get $inst pitch]}]
}

proc gate_x {inst k} {
    global dev
    set step [expr {[dict exists $dev($inst) dx] ? [get $inst dx] : [get $inst pitch]}]
    return [expr {[get $inst ox] + ($k - ([get $inst nf] - 1) / 2.0) * $step}]
}

# extend source strips down to the guard ring
proc drop {inst strips} {
    foreach k $strips {
        set x [strip_x $inst $k]
        rect metal1 [expr {$x - 0.115}] [get $inst ring] [expr {$x + 0.115}] [expr {[get $inst dbot] + 0.1}]
    }
}

# tie the guard ring's bottom metal to its net
proc ring {inst net} {
    set x [expr {[get $inst llx] + 0.7}]
    via1 $x [get $inst ring]
    line $net [get $inst ring] [expr {$x + 0.13}]
}

proc seq {first last {step 1}} {
    set out {}
    for {set k $first} {$k <= $last} {incr k $step} { lappend out $k }
    return $out
}
