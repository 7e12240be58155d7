# kenrail_bias layout

# start from an empty folder
drc off
snap internal
file mkdir build/layout
cd build/layout
foreach f [glob -nocomplain *.mag] { file delete $f }
load kenrail_bias

# device rows
# Repeat multiplied devices as units so that the multiplier pair (MN1, MN2) can be interleaved.
# Each entry holds the name, kind, w, l, drain, gate and source.
set pfets {}
set nrow1 {}
set nrow2 {}
set nrow3 {}
set nrow4 {}
set res {}

proc units {list name kind w l d g s m} {
    upvar $list rows
    for {set i 0} {$i < $m} {incr i} { lappend rows [list ${name}_$i $kind $w $l $d $g $s] }
}

# PB diode, its copy and the start-up pfets
# Place the start-up's fast nets (X, Y and their inverses) at the right end, next to the metal4
# columns, because their wiring capacitance sets the start-up's timing.
units pfets MP3A p 2 2 M3 PB VIN 5
units pfets MP3B p 2 2 PB PB M3 5
units pfets MP4A p 2 2 M4 PB VIN 5
units pfets MP4B p 2 2 NB PB M4 5
foreach {n k w l d g s} {
    MJS p 2 0.5 J1 ENB_I VIN       MJ p 0.42 1.5 NB XB J1      MSS p 1 0.5 A1 XB VIN
    MEP p 0.42 0.5 ENL ENB_I VIN
} { units pfets $n $k $w $l $d $g $s 1 }
units pfets MRP p 2 2 RP RP A1 2
units pfets MYP p 2 2 Y PB VIN 8
foreach {n k w l d g s} {
    MYIP p 0.42 0.5 YB Y VIN       MYH p 0.42 0.5 Y X VIN    MIP p 0.42 0.5 XB X VIN
    MXA p 2 0.5 X ENL VIN          MSR pl 0.42 1 X NB A2
} { units pfets $n $k $w $l $d $g $s 1 }
units pfets MRQ p 2 2 X RP A1 2

# multiplier pair interleaved 1:4 (upper halves in row 1, lower halves in row 2)
for {set j 0} {$j < 5} {incr j} {
    foreach pos {0 1 2 3 4} {
        if {$pos == 2} {
            lappend nrow1 [list MN1A_$j n 1 2 NB NB N1]
            lappend nrow2 [list MN1B_$j n 1.08 2 N1 NB VSS]
        } else {
            set u [expr {$j * 4 + ($pos > 2 ? $pos - 1 : $pos)}]
            lappend nrow1 [list MN2A_$u n 1 2 PB NB N2]
            lappend nrow2 [list MN2B_$u n 1 2 N2 NB RS]
        }
    }
}

# replica comparator (its MN2 copy in a row of its own) and start-up nfets
units nrow4 MR2B n 1 2 Q2 NB QS 20
units nrow4 MR2A n 1 2 RP NB Q2 20
foreach {n k w l d g s} {
    MEN n 2 0.5 ENL ENB_I VSS      MIS2 n 2 0.5 I2 ENL VSS    MSQ nl 0.42 1 VIN PB A2
} { units nrow3 $n $k $w $l $d $g $s 1 }
units nrow3 MR1B n 1.08 2 Q1 NB VSS 5
units nrow3 MR1A n 1 2 X NB Q1 5
foreach {n k w l d g s} {
    MIN n 0.42 0.5 XB X VSS        MI2 n 1 1 PB YB I2       MYIN n 0.42 0.5 YB Y VSS
    MYS n 1 0.5 Y1 X VSS
} { units nrow3 $n $k $w $l $d $g $s 1 }
units nrow3 MYN n 1 2 Y NB Y1 8
units nrow3 MYR n 0.42 0.5 Y ENB_I VSS 1

# core and replica resistors, one 29.9 um segment each
foreach {n a b} {R1 R12 RS R2 VSS R12 RR1 Q3 QS RR2 VSS Q3} {
    lappend res [list $n r 0.69 29.9 $a {} $b]
}

# make one cell for each device size
proc unitcell {type params} {
    set p [dict merge [sky130::${type}_defaults] $params]
    set p [sky130::${type}_check $p]
    set name ${type}_[magic::get_gencell_hash $p]
    if {[lsearch [cellname list allcells] $name] < 0} {
        cellname create $name
        pushstack $name
        sky130::${type}_draw $p
        property library sky130
        property gencell $type
        property parameters $p
        popstack
    }
    return $name
}

# paint a rectangle given in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# place a cell by its centre (um)
proc place {cell x y} {
    box values 0 0 0 0
    set inst [getcell $cell]
    select cell $inst
    set b [box values]
    set cx [expr {([lindex $b 0] + [lindex $b 2]) / 2.0 * 0.005}]
    set cy [expr {([lindex $b 1] + [lindex $b 3]) / 2.0 * 0.005}]
    move e [format %.3fum [expr {$x - $cx}]]
    move n [format %.3fum [expr {$y - $cy}]]
    select clear
    return $inst
}

# vias
proc via1 {x y} {
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# row pitch and track spacing
set pitch 4.6
set track 1.0
set nets {}
set taps {}

# place a row of units, each pin up on metal2 to its net's metal3 track
proc row {units y x0} {
    global pitch track nets taps rowtracks spans
    set types {p sky130_fd_pr__pfet_01v8 pl sky130_fd_pr__pfet_01v8_lvt n sky130_fd_pr__nfet_01v8
               nl sky130_fd_pr__nfet_01v8_lvt r sky130_fd_pr__res_high_po_0p69}
    set rownets {}
    foreach u $units {
        foreach net [lrange $u 4 6] { if {$net ne "" && [lsearch $rownets $net] < 0} { lappend rownets $net } }
    }
    set top [expr {$y + 18.0}]
    if {[lindex $units 0 1] ne "r"} { set top [expr {$y + 2.2}] }
    set x $x0
    set stubs {}
    foreach u $units {
        lassign $u name kind w l d g s
        set type [dict get $types $kind]
        if {$kind eq "r"} {
            place [unitcell $type [list l $l]] $x $y
            lappend stubs [list $x [expr {$y + 15.95}] $d]
            # jog the bottom end right on metal2 to pass the top end
            via1 $x [expr {$y - 15.95}]
            rect metal2 $x [expr {$y - 16.02}] [expr {$x + 1.37}] [expr {$y - 15.88}]
            lappend stubs [list [expr {$x + 1.3}] [expr {$y - 15.95}] $s]
        } else {
            place [unitcell $type [list w $w l $l nf 1 botc 0]] $x $y
            set dx [expr {$l / 2.0 + 0.145}]
            # lower the strips of narrow devices, which end just under the gate contact
            set sy $y
            if {$w < 0.5} { set sy [expr {$y - 0.15}] }
            lappend stubs [list [expr {$x - $dx}] $sy $s]
            lappend stubs [list [expr {$x + $dx}] $sy $d]
            lappend stubs [list $x [expr {$y + $w / 2.0 + 0.305}] $g]
            # tie the guard ring to a rail source
            if {($kind in {n nl} && $s eq "VSS") || ($kind in {p pl} && $s eq "VIN")} {
                rect locali [expr {$x - $dx - 0.8}] [expr {$sy - 0.09}] [expr {$x - $dx}] [expr {$sy + 0.09}]
            }
        }
        set x [expr {$x + $pitch}]
    }
    set k 0
    foreach net $rownets {
        set ty [expr {$top + $k * $track}]
        set known {}
        if {[dict exists $rowtracks $net]} { set known [dict get $rowtracks $net] }
        dict set rowtracks $net [lappend known $ty]
        set left [tcl::mathfunc::min {*}[lmap st $stubs {expr {[lindex $st 2] eq $net ? [lindex $st 0] : 1e9}}]]
        lappend spans [list $net $ty $left]
        incr k
    }
    foreach st $stubs {
        lassign $st sx sy net
        set ty [lindex [dict get $rowtracks $net] end]
        if {$kind ne "r" || $sy > $y} { via1 $sx $sy }
        rect metal2 [expr {$sx - 0.07}] $sy [expr {$sx + 0.07}] $ty
        via2 $sx $ty
    }
    foreach net $rownets { if {[lsearch $nets $net] < 0} { lappend nets $net } }
    return [expr {$top + [llength $rownets] * $track}]
}

set rowtracks {}
set spans {}

# stack the rows, right-aligned beside the columns
set units [tcl::mathfunc::max {*}[lmap list [list $pfets $nrow1 $nrow2 $nrow3 $nrow4] {llength $list}]]
proc start {list} { global units pitch; expr {($units - [llength $list]) * $pitch} }
set y 0.0
set y [expr {[row $nrow2 $y [start $nrow2]] + 3.0}]
set y [expr {[row $nrow1 $y [start $nrow1]] + 3.0}]
set y [expr {[row $nrow4 $y [start $nrow4]] + 3.0}]
set y [expr {[row $nrow3 $y [start $nrow3]] + 3.0}]
set pstart $y
set y [expr {[row $pfets [expr {$y + 1.5}] [start $pfets]] + 3.0}]
set y [row $res [expr {$y + 17.0}] [start $res]]

# join the pfet wells under one nwell
rect nwell [expr {[start $pfets] - 2.3}] [expr {$pstart - 0.5}] [expr {$units * $pitch - 2.3}] [expr {$pstart + 3.5}]

# metal4 columns
# Give the start-up's nets the columns nearest the rows to keep their wiring short.
set first {Y YB X XB Y1 I2 ENL A2 A1 RP J1 Q1}
set nets [concat [lmap n $first {expr {$n in $nets ? $n : [continue]}}] [lmap n $nets {expr {$n in $first ? [continue] : $n}}]]
set xc [expr {$units * $pitch + 0.5}]
foreach net $nets {
    set ys [dict get $rowtracks $net]
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    foreach span $spans {
        lassign $span name ty left
        if {$name ne $net} { continue }
        rect metal3 [expr {$left - 0.2}] [expr {$ty - 0.2}] [expr {$xc + 0.25}] [expr {$ty + 0.2}]
        via3 $xc $ty
    }
    rect metal4 [expr {$xc - 0.25}] [expr {$lo - 0.25}] [expr {$xc + 0.25}] [expr {$hi + 0.25}]
    if {$net in {VIN VSS ENB_I PB NB}} {
        box values [expr {$xc - 0.25}]um [expr {$hi - 0.25}]um [expr {$xc + 0.25}]um [expr {$hi + 0.25}]um
        label $net c metal4
    }
    set xc [expr {$xc + 1.0}]
}

# save and write the GDS
select top cell
save kenrail_bias
gds write kenrail_bias.gds
puts "wrote build/layout/kenrail_bias.gds"
quit -noprompt
