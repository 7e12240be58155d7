# kenrail_cbuf layout

# device sizes (um)
set cg_outer_w 80
set cg_outer_l 0.5
set cg_outer_nf 8
set cg_inner_w 16
set cg_inner_l 1
set cg_inner_nf 2
set source_cascode_w 20
set source_cascode_l 1
set source_cascode_nf 4
set sink_cascode_w 40
set sink_cascode_l 0.5
set sink_cascode_nf 4
set source_unit_w 4
set source_unit_l 2
set source_units 33
set source_rows {17 16 16 17}
set sink_unit_w 2
set sink_unit_l 4
set sink_units 30
set sink_rows {8 7 7 8 8 7 7 8}
set park_w 1
set park_l 0.15

# power-down parks and the hold of N1 during a wake (drain, gate), source and ring on the rail
set parks {
    xmkso n SO  ENB_I
    xmksi n SI  ENB_I
    xmksd n SID ENB_I
    xmkbo n VBO ENB_I
    xmkbi n VBI ENB_I
    xmkbn n VCN ENB_I
    xmknd n NBD ENB_I
    xmku  n TN  ENB_I
    xmkbp p PBD EN_I
    xmkt  p TP  EN_I
    xmkn1 n N1  TPB
}

# gate-bias, reference and wake devices (w, l, fingers)
set bias_devices {
    xmbos p 2    2   2 VBO VIN PB
    xmbis p 2    2   2 VBI VIN PB
    xmbns p 2    2   1 VCN VIN PB
    xmbo  n 4.6  0.5 1 VBO YBO VBO
    xmbi  n 1.8  1   1 VBI YBI VBI
    xmbn  n 0.42 8   1 VCN CNS VCN
    xmpr  p 4    2   2 PBD PR  PBD
    xmnr  n 1    2   2 PBD VSS NB
    xmpk  p 4    2   2 NBD PK  PBD
    xmnk  n 2    4   2 NBD NR  NBD
    xmpt  p 0.5  8   1 TP  VIN PBD
    xmnt  n 1    8   1 TP  VSS NB
    xmip  p 0.42 0.5 1 TPB VIN TP
    xmin  n 0.42 0.5 1 TPB VSS TP
    xmfp  n 0.42 2   1 PBD VSS TPB
    xmnu  n 1    8   1 TN  VSS NBD
    xmpu  p 2    8   1 TN  VIN PB
    xmfn  n 1    1   1 VIN NBD TN
}

# resistors and capacitors
set res_inner_l 11
set res_inner_segments 1
set res_damper_l 21.5
set res_damper_segments 1
set res_bias_l 230
set res_bias_segments 10
# Every segment adds its contact resistance (68 ohm on 5p73), so fold the 3.4 kohm sink resistors
# only once. In four segments each they left cbuf_gm_ratio at 4.95 at ff_hot.
set res_source_l 104.483
set res_source_segments 4
set res_sink_l 58.651
set res_sink_segments 2
set res_ref_l 208.765
set res_ref_segments 10
set res_diode_l 107.005
set res_diode_segments 5
set res_cascode_l 9.068
set res_cascode_segments 1
set cap_inner 25.6
set cap_outer 30.4
set cap_damper 22

# floorplan, trunks left of the devices and MIMs over them
set gap 1.4
set trunk_pitch 1.0
set trunks {VIN VSS PB NB EN_I ENB_I PBD NBD VCN VBO VBI N1 N1M NG VOUT SO SI SID ND XOS XIS SOS SIS
    XOK XIK SKO SKI YBO YBI CNS PR PK NR TP TPB TN}
set labelled {VIN VSS VOUT NG N1 N1M PB NB EN_I ENB_I SO SI SID VBO VBI VCN PBD NBD ND}
set column_x [expr {[llength $trunks] * $trunk_pitch + 1.5}]
set cap_x [expr {$column_x + 1.2}]
set cap_gap 2.0

# generator offsets
# Take the gate pad rise, guard-ring drop and botc 0 shift from drawn devices, because the
# generator does not report them.
array set pad_rise {n 0.275 p 0.32}
set ring_drop 0.475
array set open_shift {n 0.155 p 0.18}
array set res_width {0p35 0.35 0p69 0.69 5p73 5.73}
array set head_depth {0p35 2.965 0p69 2.965 5p73 2.935}

# drawing helpers
source layout/lib/draw.tcl

proc reach {net y} {
    global trunk_low trunk_high
    if {![info exists trunk_low($net)] || $y < $trunk_low($net)} { set trunk_low($net) $y }
    if {![info exists trunk_high($net)] || $y > $trunk_high($net)} { set trunk_high($net) $y }
}

# run metal2 from a device to its net's trunk and drop a via2 there
proc line {net y x1} {
    set xt [trunk_x $net]
    rect metal2 [expr {$xt - 0.2}] [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    via2 $xt $y
    reach $net $y
}

# make a generator cell and put its lower-left corner at x y
proc drop_cell {inst type x y params} {
    set params [dict merge [sky130::${type}_defaults] $params]
    set cell [magic::gencell_makecell sky130::$type {*}[dict remove $params class compatible]]
    box values 0 0 0 0
    getcell $cell child ll parent [um $x] [um $y]
    identify $inst

    # Shift the cell onto x y, because getcell's lower left ignores the well overhang.
    select cell $inst
    lassign [box values] llx lly
    move e [um [expr {$x - $llx * 0.005}]]
    move n [um [expr {$y - $lly * 0.005}]]
    select cell $inst
    set bbox [box values]
    select clear
    set out {}
    foreach v $bbox { lappend out [expr {$v * 0.005}] }
    return $out
}

# Place a transistor and record where its strips, gates and ring are. Set split to draw each
# finger in its own diffusion, 0.57 um from the next.
proc place {inst kind x y w l nf {split 0}} {
    global dev pad_rise ring_drop open_shift
    set type sky130_fd_pr__[dict get {n nfet_01v8 p pfet_01v8 plvt pfet_01v8_lvt} $kind]
    set well [string index $kind 0]
    set params [list w $w l $l nf $nf m 1 botc 0 viagb 100 doverlap [expr {!$split}]]
    lassign [drop_cell $inst $type $x $y $params] llx lly urx ury
    set ox [expr {($llx + $urx) / 2.0}]
    set dbot [expr {($lly + $ury) / 2.0 - $w / 2.0 - $open_shift($well)}]
    set dtop [expr {$dbot + $w}]
    set dev($inst) [dict create ox $ox w $w l $l nf $nf pitch [expr {$l + 0.29}] \
        dbot $dbot dtop $dtop pad [expr {$dtop + $pad_rise($well)}] \
        ring [expr {$dbot - $ring_drop}] llx $llx urx $urx bottom $lly top $ury]
    if {$split} { dict set dev($inst) dx [expr {$l + 0.86}] }
    puts "placed $inst ($type w=$w l=$l nf=$nf) at [format %.2f,%.2f $llx $lly]"
    return $ury
}

# join the listed diffusion strips with a metal2 bus at a height above the diffusion's bottom
proc bus {inst net height strips} {
    set y [expr {[get $inst dbot] + $height}]
    set xmax 0
    foreach k $strips {
        set x [strip_x $inst $k]
        via1 $x $y
        if {$x > $xmax} { set xmax $x }
    }
    line $net $y [expr {$xmax + 0.13}]
}

# join the listed gates on their top contacts
proc gates {inst net fingers} {
    set y [get $inst pad]
    set half [expr {[get $inst l] / 2.0 - 0.04}]
    set first [gate_x $inst [lindex $fingers 0]]
    set last [gate_x $inst [lindex $fingers end]]
    rect metal1 [expr {$first - $half}] [expr {$y - 0.115}] [expr {$last + $half}] [expr {$y + 0.115}]
    via1 $first $y
    line $net $y [expr {$last + 0.13}]
}

# Tie a strip to the gate pad of a neighbouring finger (diodes and dummies). Set full to cover
# the strip's whole height and its via pads, which would otherwise leave notches.
proc tie {inst strip finger {full 0}} {
    set x [strip_x $inst $strip]
    set pad [get $inst pad]
    set half [expr {$full ? 0.18 : 0.115}]
    set bottom [expr {$full ? [get $inst dbot] + 0.1 : [get $inst dtop] - 0.1}]
    set toward [expr {[gate_x $inst $finger] > $x ? $half : -$half}]
    rect metal1 [expr {$x - $toward}] $bottom [gate_x $inst $finger] [expr {$pad + 0.115}]
}

# Place one row of a unit array with every unit in its own diffusion, because the two devices
# share no node. Order the units A B B A A B B ..., give each drain and source its own track,
# and tie a dummy at each end to the rail.
proc unit_row {inst kind x y w l n first second rail gate} {
    global gap
    set top [place $inst $kind $x $y $w $l [expr {$n + 2}] 1]
    set last [expr {$n + 1}]
    drop $inst [list 0 1 [expr {2 * $last}] [expr {2 * $last + 1}]]
    tie $inst 1 0 1
    tie $inst [expr {2 * $last}] $last 1
    foreach side {first second} { set drains($side) {}; set sources($side) {} }
    for {set f 1} {$f <= $n} {incr f} {
        set side [expr {($f / 2) % 2 == 0 ? "first" : "second"}]
        lappend sources($side) [expr {2 * $f}]
        lappend drains($side) [expr {2 * $f + 1}]
    }
    lassign $first drain_a source_a
    lassign $second drain_b source_b
    bus $inst $drain_a [expr {0.125 * $w}] $drains(first)
    bus $inst $source_a [expr {0.375 * $w}] $sources(first)
    bus $inst $source_b [expr {0.625 * $w}] $sources(second)
    bus $inst $drain_b [expr {0.875 * $w}] $drains(second)
    gates $inst $gate [seq 1 $n]
    ring $inst $rail
    puts "  $drain_a [llength $drains(first)] units, $drain_b [llength $drains(second)] units"
    return [list [expr {$top + $gap}] [llength $drains(first)] [llength $drains(second)]]
}

# Place a pair's units in rows of the listed sizes, with the pair's order swapped from row to
# row so that both devices get their count and share one centroid.
proc unit_array {prefix kind x y w l units sizes first second rail gate} {
    global gaps gap
    set count(a) 0
    set count(b) 0
    set row 0
    foreach n $sizes {
        set order [expr {$row % 2 ? [list $second $first] : [list $first $second]}]
        lassign [unit_row $prefix$row $kind $x $y $w $l $n {*}$order $rail $gate] y left right
        lassign [expr {$row % 2 ? {b a} : {a b}}] one other
        incr count($one) $left
        incr count($other) $right
        lappend gaps [expr {$y - $gap / 2.0}]
        incr row
    }
    if {$count(a) != $units || $count(b) != $units} { error "$prefix: $count(a) and $count(b) units, not $units" }
    return $y
}

# place a resistor as series segments, terminal a at a height up its first top head
proc resistor {inst type x y l segments a b {a_height 0.35}} {
    global res_width head_depth
    set w $res_width($type)
    set seg_l [expr {double($l) / $segments}]
    lassign [drop_cell $inst sky130_fd_pr__res_high_po_$type $x $y \
        [list l $seg_l nx $segments viagb 100]] llx lly urx ury
    set pitch [expr {$w + 0.48}]
    set cx [expr {($llx + $urx) / 2.0}]
    set head_top [expr {$ury - 0.86}]
    set head_bottom [expr {$ury - $head_depth($type)}]
    set foot_bottom [expr {$lly + 0.86}]
    set foot_top [expr {$lly + $head_depth($type)}]
    for {set k 0} {$k < $segments} {incr k} { set sx($k) [expr {$cx + ($k - ($segments - 1) / 2.0) * $pitch}] }

    # chain the segments, bottom heads first
    for {set k 0} {$k < $segments - 1} {incr k} {
        if {$k % 2 == 0} {
            rect metal1 $sx($k) [expr {$foot_bottom + 0.2}] $sx([expr {$k + 1}]) [expr {$foot_bottom + 0.6}]
        } else {
            rect metal1 $sx($k) [expr {$head_top - 0.6}] $sx([expr {$k + 1}]) [expr {$head_top - 0.2}]
        }
    }

    # reach terminal a on the first top head and b on the last free head
    set ya [expr {$head_bottom + $a_height}]
    via1 $sx(0) $ya
    line $a $ya [expr {$sx(0) + 0.13}]
    set last [expr {$segments - 1}]
    if {$segments % 2 == 0} {
        set yb [expr {$head_top - 0.35}]
    } else {
        set yb [expr {$foot_top - 0.35}]
    }
    via1 $sx($last) $yb
    line $b $yb [expr {$sx($last) + 0.13}]

    # tie the guard ring to VSS
    set yr [expr {$lly + 0.265}]
    via1 [expr {$llx + 0.7}] $yr
    line VSS $yr [expr {$llx + 0.83}]
    puts "placed $inst (res_high_po_$type l=$l in $segments segments) at [format %.2f,%.2f $llx $lly]"
    return [list $urx $ury]
}

# Place two matched resistors as one array of interleaved series segments, A B A B ... Both
# chains start on the common net at the first two heads and end at the last two. Each chain's
# links and each end get their own metal2 track in the heads and feet, so no two nets meet.
proc resistor_pair {inst type x y l segments common a b} {
    global res_width head_depth
    if {$segments % 2} { error "$inst: an even number of segments keeps both ends at the heads" }
    set w $res_width($type)
    set count [expr {2 * $segments}]
    lassign [drop_cell $inst sky130_fd_pr__res_high_po_$type $x $y \
        [list l [expr {double($l) / $segments}] nx $count viagb 100]] llx lly urx ury
    set pitch [expr {$w + 0.48}]
    set cx [expr {($llx + $urx) / 2.0}]
    for {set k 0} {$k < $count} {incr k} { set sx($k) [expr {$cx + ($k - ($count - 1) / 2.0) * $pitch}] }
    set head [expr {$ury - $head_depth($type)}]
    set foot [expr {$lly + 0.86}]

    # link each chain, feet and heads in turn
    foreach chain {0 1} {
        for {set j 0} {$j < $segments - 1} {incr j} {
            set from [expr {2 * $j + $chain}]
            set to [expr {$from + 2}]
            set yl [expr {($j % 2 ? $head : $foot) + 0.3 + 0.5 * $chain}]
            via1 $sx($from) $yl
            via1 $sx($to) $yl
            rect metal2 [expr {$sx($from) - 0.13}] [expr {$yl - 0.15}] [expr {$sx($to) + 0.13}] [expr {$yl + 0.15}]
        }
    }

    # reach the common net and both ends
    set yc [expr {$head + 0.3}]
    via1 $sx(0) $yc
    via1 $sx(1) $yc
    line $common $yc [expr {$sx(1) + 0.13}]
    foreach net [list $a $b] k [list [expr {$count - 2}] [expr {$count - 1}]] height {1.3 1.8} {
        via1 $sx($k) [expr {$head + $height}]
        line $net [expr {$head + $height}] [expr {$sx($k) + 0.13}]
    }

    # tie the guard ring to VSS
    set yr [expr {$lly + 0.265}]
    via1 [expr {$llx + 0.7}] $yr
    line VSS $yr [expr {$llx + 0.83}]
    puts "placed $inst ($count segments of res_high_po_$type, $a and $b l=$l each) at [format %.2f,%.2f $llx $lly]"
    return [list $urx $ury]
}

# place a MIM capacitor, bottom plate down at a free gap and top plate out on metal4
proc mim {inst x y size top bottom} {
    global gaps cap_gap
    lassign [drop_cell $inst sky130_fd_pr__cap_mim_m3_1 $x $y [list w $size l $size wmax 40 lmax 40]] \
        llx lly urx ury
    set yb ""
    foreach g $gaps {
        if {$g > $lly + 1 && $g < $ury - 1} { set yb $g; break }
    }
    if {$yb eq ""} { error "no free gap under $inst" }
    rect metal3 [expr {$llx - 0.9}] [expr {$yb - 0.3}] $llx [expr {$yb + 0.3}]
    via2 [expr {$llx - 0.55}] $yb
    line $bottom $yb [expr {$llx - 0.4}]

    # Run the top plate out on metal4 and go down only at the trunk, clear of the bottom plate.
    set yt [expr {($lly + $ury) / 2.0 + ($yb > ($lly + $ury) / 2.0 ? -2 : 2)}]
    set xt [trunk_x $top]
    rect metal4 [expr {$xt - 0.2}] [expr {$yt - 0.3}] [expr {$llx + 1.5}] [expr {$yt + 0.3}]
    via3 $xt $yt
    reach $top $yt
    puts "placed $inst (cap_mim_m3_1 $size x $size) at [format %.2f,%.2f $llx $lly]"
    return [expr {$ury + $cap_gap}]
}

# start an empty top cell
file mkdir build/layout
foreach old [glob -nocomplain build/layout/kenrail_cbuf*.mag] { file delete $old }
load kenrail_cbuf -force
set y 0
set gaps {}

# place the power-down parks
foreach {inst kind net gate} $parks {
    set rail [expr {$kind eq "n" ? "VSS" : "VIN"}]
    set y [expr {[place $inst $kind $column_x $y $park_w $park_l 1] + $gap}]
    lappend gaps [expr {$y - $gap / 2.0}]
    drop $inst 1
    bus $inst $net [expr {$park_w / 2.0}] 0
    gates $inst $gate 0
    ring $inst $rail
}

# interleave the two sinks' NBD units
set y [unit_array xsink n $column_x $y $sink_unit_w $sink_unit_l $sink_units $sink_rows \
    {XOK SKO} {XIK SKI} VSS NBD]

# place the sink cascodes, the two common-gate devices and the source cascodes
foreach {inst kind w l nf drain source gate rail} [list \
        xmokc n $sink_cascode_w $sink_cascode_l $sink_cascode_nf SO XOK VCN VSS \
        xmikc n $sink_cascode_w $sink_cascode_l $sink_cascode_nf SID XIK VCN VSS \
        xmo n $cg_outer_w $cg_outer_l $cg_outer_nf N1M SO VBO VSS \
        xmi n $cg_inner_w $cg_inner_l $cg_inner_nf N1 SID VBI VSS \
        xmosc plvt $source_cascode_w $source_cascode_l $source_cascode_nf N1M XOS PBD VIN \
        xmisc plvt $source_cascode_w $source_cascode_l $source_cascode_nf N1 XIS PBD VIN] {
    set finger [expr {double($w) / $nf}]
    set y [expr {[place $inst $kind $column_x $y $finger $l $nf] + $gap}]
    lappend gaps [expr {$y - $gap / 2.0}]
    bus $inst $drain [expr {0.3 * $finger}] [seq 0 $nf 2]
    bus $inst $source [expr {0.7 * $finger}] [seq 1 $nf 2]
    gates $inst $gate [seq 0 [expr {$nf - 1}]]
    ring $inst $rail
}

# interleave the two sources' PBD units
set y [unit_array xsource p $column_x $y $source_unit_w $source_unit_l $source_units $source_rows \
    {XOS SOS} {XIS SIS} VIN PBD]

# place the gate-bias, reference and wake devices
# A diode ties its first drain strip to the gate. A single-finger diode takes strip 0 as drain,
# which keeps its source track clear of the tie.
foreach {inst kind w l nf drain source gate} $bias_devices {
    set rail [expr {$kind eq "n" ? "VSS" : "VIN"}]
    set y [expr {[place $inst $kind $column_x $y $w $l $nf] + $gap}]
    lappend gaps [expr {$y - $gap / 2.0}]
    set odd [seq 1 $nf 2]
    set even [seq 0 $nf 2]
    if {$drain eq $gate} {
        if {$nf == 1} { lassign {0 1} odd even }
        tie $inst [lindex $odd 0] 0
        set height 0.5
    } else {
        bus $inst $drain [expr {($source eq $rail ? 0.5 : 0.75) * $w}] $odd
        set height 0.25
    }
    if {$source eq $rail} {
        drop $inst $even
    } else {
        bus $inst $source [expr {$height * $w}] $even
    }
    gates $inst $gate [seq 0 [expr {$nf - 1}]]
    ring $inst $rail
}

# place the damper and the inner buffer's resistor side by side, then the bias resistors
# Raise xri by 3 um so that its foot line (SID) clears the damper's (VSS).
lassign [resistor xrd 0p69 $column_x $y $res_damper_l $res_damper_segments ND VSS] right top
lassign [resistor xri 0p69 [expr {$right + $gap}] [expr {$y + 3}] $res_inner_l $res_inner_segments SI SID] right inner_top
set y [expr {max($top, $inner_top) + $gap}]
lappend gaps [expr {$y - $gap / 2.0}]

# bias resistors side by side
# Their VSS lines merge, so raise YBI to run between the two terminal lines on xrbo's head.
lassign [resistor xrbo 0p35 $column_x $y $res_bias_l $res_bias_segments YBO VSS] right top
lassign [resistor xrbi 0p35 [expr {$right + $gap}] $y $res_bias_l $res_bias_segments YBI VSS 1.05] right top
set y [expr {$top + $gap}]
lappend gaps [expr {$y - $gap / 2.0}]

# interleave the source resistors, then the sink resistors
lassign [resistor_pair xrs 5p73 $column_x $y $res_source_l $res_source_segments VIN SOS SIS] right top
set y [expr {$top + $gap}]
lappend gaps [expr {$y - $gap / 2.0}]
lassign [resistor_pair xrk 5p73 $column_x $y $res_sink_l $res_sink_segments VSS SKO SKI] right top
set y [expr {$top + $gap}]
lappend gaps [expr {$y - $gap / 2.0}]

# reference resistors side by side, raising PK as YBI above
lassign [resistor xrpr 0p69 $column_x $y $res_ref_l $res_ref_segments PR VIN] right top
lassign [resistor xrpk 0p69 [expr {$right + $gap}] $y $res_ref_l $res_ref_segments PK VIN 1.05] right top
set y [expr {$top + $gap}]
lappend gaps [expr {$y - $gap / 2.0}]

# diode resistors side by side
lassign [resistor xrnr 0p69 $column_x $y $res_diode_l $res_diode_segments NR VSS] right top
resistor xrcn 0p35 [expr {$right + $gap}] $y $res_cascode_l $res_cascode_segments CNS VSS

# stack the MIM capacitors over the devices
set cy 0
set cy [mim xco $cap_x $cy $cap_outer VOUT SO]
set cy [mim xcd $cap_x $cy $cap_damper N1 ND]
set cy [mim xci $cap_x $cy $cap_inner NG SI]

# paint the trunks and label the ports and probed inner nets
foreach net $trunks {
    set x [trunk_x $net]
    if {![info exists trunk_low($net)]} { error "trunk $net is not used" }
    rect metal3 [expr {$x - 0.2}] [expr {$trunk_low($net) - 0.4}] [expr {$x + 0.2}] [expr {$trunk_high($net) + 0.4}]
    if {[lsearch -exact $labelled $net] >= 0} {
        box values [um [expr {$x - 0.2}]] [um [expr {$trunk_high($net) - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$trunk_high($net) + 0.2}]]
        label $net c metal3
    }
}

# check and write the GDS
select top cell
lassign [box values] llx lly urx ury
drc check
drc catchup
puts [format "kenrail_cbuf: %.2f x %.2f um, Magic DRC count %d" [expr {($urx - $llx) * 0.005}] \
    [expr {($ury - $lly) * 0.005}] [drc list count total]]
foreach {why boxes} [drc listall why] {
    foreach b $boxes {
        puts "  drc: $why at [lmap v $b {format %.2f [expr {$v * 0.005}]}]"
    }
}
gds write build/layout/kenrail_cbuf.gds
puts "wrote build/layout/kenrail_cbuf.gds"
quit -noprompt
