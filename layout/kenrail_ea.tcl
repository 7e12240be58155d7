# kenrail_ea layout

# device sizes (um, w per finger)
set pair_w 7.5
set pair_l 5
set tail_w 2
set tail_l 2
set tail_n 5
set load_w 2
set load_l 2
set load_n 16
set load_rows 2
set mirror_bottom_w 3
set mirror_bottom_l 2
set mirror_top_w 6
set mirror_top_l 1
set cs_w 4
set cs_l 1
set cs_n 2
set sink_w 1
set sink_l 2
set sink_n 18
set sink_rows 4
set park_w 1
set park_l 0.15

# floorplan, trunks left of the device column
set gap 1.4
set trunk_pitch 1.0
set trunks {VIN VSS PB NB ENB_I EN_I FBG VREF TL N1 N1M X3 X4 X5 NG}
set column_x [expr {[llength $trunks] * $trunk_pitch + 1.5}]

# generator offsets
# Take the gate pad rise, guard-ring drop and botc 0 shift from drawn devices, because the
# generator does not report them.
array set pad_rise {n 0.275 p 0.32}
array set ring_drop {n 0.785 p 0.83}
set ring_drop_open 0.475
array set open_shift {n 0.155 p 0.18}

# drawing helpers
source layout/lib/draw.tcl

# place a generated device with its lower-left corner at x y
proc place {inst type x y w l nf args} {
    global dev pad_rise ring_drop ring_drop_open open_shift
    set params [dict merge [sky130::${type}_defaults] [list w $w l $l nf $nf m 1 viagb 100] $args]
    set cell [magic::gencell_makecell sky130::$type {*}[dict remove $params class compatible]]
    box values 0 0 0 0
    getcell $cell child ll parent [um $x] [um $y]
    identify $inst

    # Shift the device onto x y, because getcell's lower left ignores the n-well overhang.
    select cell $inst
    lassign [box values] llx lly
    move e [um [expr {$x - $llx * 0.005}]]
    move n [um [expr {$y - $lly * 0.005}]]
    select cell $inst
    lassign [box values] llx lly urx ury
    select clear
    foreach v {llx lly urx ury} { set $v [expr {[set $v] * 0.005}] }
    regexp {__(.)fet} $type -> kind
    set ox [expr {($llx + $urx) / 2.0}]
    set oy [expr {($lly + $ury) / 2.0}]
    set open [expr {[dict get $params botc] == 0}]
    set dbot [expr {$oy - $w / 2.0 - ($open ? $open_shift($kind) : 0)}]
    set dtop [expr {$dbot + $w}]
    set dev($inst) [dict create ox $ox w $w l $l nf $nf pitch [expr {$l + 0.29}] \
        dbot $dbot dtop $dtop pad [expr {$dtop + $pad_rise($kind)}] \
        padbot [expr {$dbot - $pad_rise($kind)}] \
        ring [expr {$dbot - ($open ? $ring_drop_open : $ring_drop($kind))}] \
        llx $llx urx $urx top $ury]
    puts "placed $inst ($type w=$w l=$l nf=$nf) at [format %.2f,%.2f $llx $lly]"
    return $ury
}

# run metal2 from a device to its net's trunk and drop a via2 there
proc line {net y x1} {
    global trunk_low trunk_high
    set xt [trunk_x $net]
    rect metal2 [expr {$xt - 0.2}] [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    via2 $xt $y
    if {![info exists trunk_low($net)] || $y < $trunk_low($net)} { set trunk_low($net) $y }
    if {![info exists trunk_high($net)] || $y > $trunk_high($net)} { set trunk_high($net) $y }
}

# join the listed diffusion strips with a metal2 bus at a fraction of the finger's width
proc bus {inst net frac strips} {
    set y [expr {[get $inst dbot] + $frac * [get $inst w]}]
    set xmax 0
    foreach k $strips {
        set x [strip_x $inst $k]
        via1 $x $y
        if {$x > $xmax} { set xmax $x }
    }
    line $net $y [expr {$xmax + 0.13}]
}

# join the listed gates on their top (or bottom) contacts
proc gates {inst net fingers {side pad} {join 1}} {
    set y [get $inst $side]
    set half [expr {[get $inst l] / 2.0 - 0.04}]
    set first [gate_x $inst [lindex $fingers 0]]
    set last [gate_x $inst [lindex $fingers end]]
    if {$join} {
        rect metal1 [expr {$first - $half}] [expr {$y - 0.115}] [expr {$last + $half}] [expr {$y + 0.115}]
        via1 $first $y
    } else {
        foreach k $fingers { via1 [gate_x $inst $k] $y }
    }
    line $net $y [expr {$last + 0.13}]
}

# start an empty top cell
file mkdir build/layout
load kenrail_ea -force
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set lvt sky130_fd_pr__pfet_01v8_lvt
set y 0

# place the power-down parks of N1 and N1M
foreach {inst net} {xk1 N1 xk2 N1M} {
    set y [expr {[place $inst $nfet $column_x $y $park_w $park_l 1 botc 0] + $gap}]
    drop $inst 1
    bus $inst $net 0.5 0
    gates $inst ENB_I 0
    ring $inst VSS
}

# place the stage-2 pull-down limit, one row a gencell
for {set row 0} {$row < $sink_rows} {incr row} {
    set inst xsink$row
    set y [expr {[place $inst $nfet $column_x $y $sink_w $sink_l $sink_n botc 0] + $gap}]
    drop $inst [seq 0 $sink_n 2]
    bus $inst X5 0.5 [seq 1 $sink_n 2]
    gates $inst NB [seq 0 [expr {$sink_n - 1}]]
    ring $inst VSS
}

# place the stage-2 common source
set y [expr {[place xcs $nfet $column_x $y $cs_w $cs_l $cs_n] + $gap}]
bus xcs NG 0.3 [seq 0 $cs_n 2]
bus xcs X5 0.7 [seq 1 $cs_n 2]
gates xcs N1 [seq 0 [expr {$cs_n - 1}]]
ring xcs VSS

# interdigitate the mirror bottoms X3 X4 X4 X3 around a shared VSS
set y [expr {[place xmb $nfet $column_x $y $mirror_bottom_w $mirror_bottom_l 4 botc 0] + $gap}]
drop xmb {1 3}
bus xmb X3 0.3 {0 4}
bus xmb X4 0.7 {2}
gates xmb N1M {0 1 2 3}
ring xmb VSS

# mirror tops
# Place them as M3T M4T M4T M3T with each half of M3T in its own diffusion. The two share no
# node, so each net gets its own metal2 track across the row.
set x $column_x
set top 0
foreach {inst nf strips} {xm3ta 1 {X3 N1M} xm4t 2 {X4 N1 X4} xm3tb 1 {N1M X3}} {
    set top [place $inst $nfet $x $y $mirror_top_w $mirror_top_l $nf]
    set x [get $inst urx]
    foreach {net frac} {X3 0.125 N1M 0.375 N1 0.625 X4 0.875} {
        set picked [lsearch -all -exact $strips $net]
        if {[llength $picked]} { bus $inst $net $frac $picked }
    }
    gates $inst N1M [seq 0 [expr {$nf - 1}]]
    ring $inst VSS
}
set y [expr {$top + $gap}]

# input pair
# Place A B B A over B A A B in one n-well at TL with a dummy at each end. Tie each dummy's
# diffusion, gate and ring to TL so that N1 and N1M see none of it and LVS drops it as shorted.
foreach {row outer inner gate_a gate_b} {0 N1 N1M {0 3} {1 2} 1 N1M N1 {1 2} {0 3}} {
    set x $column_x
    foreach {inst nf} [list xdummy${row}a 1 xpair$row 4 xdummy${row}b 1] {
        set top [place $inst $lvt $x $y $pair_w $pair_l $nf]
        set x [get $inst urx]
        ring $inst TL
    }
    set y [expr {$top + $gap}]

    # wire the pair
    bus xpair$row $outer 0.2 {0 4}
    bus xpair$row TL 0.5 {1 3}
    bus xpair$row $inner 0.8 {2}
    gates xpair$row FBG $gate_a pad 0
    gates xpair$row VREF $gate_b padbot 0

    # tie each dummy's gate to its left strip, both strips to TL
    foreach inst [list xdummy${row}a xdummy${row}b] {
        set x [strip_x $inst 0]
        set toward [expr {[gate_x $inst 0] - $x}]
        rect metal1 [expr {$x - 0.115}] [expr {[get $inst dtop] - 0.1}] [expr {$x + 0.115}] [expr {[get $inst pad] + 0.115}]
        rect metal1 $x [expr {[get $inst pad] - 0.115}] [expr {$x + $toward}] [expr {[get $inst pad] + 0.115}]
        bus $inst TL 0.5 {0 1}
    }
}
rect nwell [get xdummy0a llx] [get xpair0 top] [get xdummy0b urx] [expr {[get xpair0 top] + $gap}]

# place the tail and the stage-2 load rows, PB units with sources on one VIN n-well
set y [expr {$y + 0.6}]
set rows [list xtail TL $tail_n]
for {set row 0} {$row < $load_rows} {incr row} { lappend rows xload$row NG $load_n }
foreach {inst drain count} $rows {
    set y [expr {[place $inst $pfet $column_x $y $tail_w $tail_l $count botc 0] + $gap}]
    drop $inst [seq 0 $count 2]
    bus $inst $drain 0.5 [seq 1 $count 2]
    gates $inst PB [seq 0 [expr {$count - 1}]]
    ring $inst VIN
}

# fill the n-well between the rows
foreach {inst drain count} [lrange $rows 0 end-3] {
    rect nwell [get $inst llx] [get $inst top] [get $inst urx] [expr {[get $inst top] + $gap}]
}

# paint and label the trunks
foreach net $trunks {
    set x [trunk_x $net]
    if {![info exists trunk_low($net)]} {
        set trunk_low($net) 0
        set trunk_high($net) 1
    }
    rect metal3 [expr {$x - 0.2}] [expr {$trunk_low($net) - 0.4}] [expr {$x + 0.2}] [expr {$trunk_high($net) + 0.4}]
    box values [um [expr {$x - 0.2}]] [um [expr {$trunk_high($net) - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$trunk_high($net) + 0.2}]]
    label $net c metal3
}

# check and write the GDS
select top cell
lassign [box values] llx lly urx ury
drc check
drc catchup
puts [format "kenrail_ea: %.2f x %.2f um, Magic DRC count %d" [expr {($urx - $llx) * 0.005}] \
    [expr {($ury - $lly) * 0.005}] [drc list count total]]
gds write build/layout/kenrail_ea.gds
puts "wrote build/layout/kenrail_ea.gds"
quit -noprompt
