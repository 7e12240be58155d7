# kenrail_cbuf layout

# device sizes (um)
set cg_outer_w 80
set cg_outer_l 0.5
set cg_outer_nf 8
set cg_inner_w 16
set cg_inner_l 1
set cg_inner_nf 2
set source_cascode_w 60
set source_cascode_l 0.5
set source_cascode_nf 6
set sink_cascode_w 40
set sink_cascode_l 0.5
set sink_cascode_nf 4
set source_unit_w 2
set source_unit_l 2
set source_units 33
set sink_unit_w 1
set sink_unit_l 2
set sink_units 31
set park_w 1
set park_l 0.15

# gate-bias branches (w, l, fingers)
set bias_devices {
    xmbos  p 2    2   2  VBO  VIN  PB   source
    xmbis  p 2    2   2  VBI  VIN  PB   source
    xmbns  p 2    2   1  VCN  VIN  PB   source
    xmbp   p 0.42 4   1  VCP  VIN  VCP  diode
    xmbo   n 4.6  0.5 1  VBO  YBO  VBO  diode
    xmbi   n 1.8  1   1  VBI  YBI  VBI  diode
    xmbn   n 0.42 8   1  VCN  VSS  VCN  diode
    xmbps  n 1    2   1  VCP  VSS  NB   source
}

# resistors and capacitors
set res_inner_l 11
set res_inner_segments 1
set res_damper_l 21.5
set res_damper_segments 1
set res_bias_l 230
set res_bias_segments 10
set cap_inner 25.6
set cap_outer 30.4
set cap_damper 22

# floorplan, trunks left of the devices and MIMs over them
set gap 1.4
set trunk_pitch 1.0
set trunks {VIN VSS PB NB EN_I ENB_I VCP VCN VBO VBI N1 N1M NG VOUT SO SI SID ND XOS XIS XOK XIK YBO YBI}
set labelled {VIN VSS VOUT NG N1 N1M PB NB EN_I ENB_I SO SI SID VBO VBI VCN VCP ND}
set column_x [expr {[llength $trunks] * $trunk_pitch + 1.5}]
set cap_x [expr {$column_x + 1.2}]
set cap_gap 2.0

# generator offsets
# Take the gate pad rise, guard-ring drop and botc 0 shift from drawn devices, because the
# generator does not report them.
array set pad_rise {n 0.275 p 0.32}
set ring_drop 0.475
array set open_shift {n 0.155 p 0.18}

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

# place a transistor and record where its strips, gates and ring are
proc place {inst kind x y w l nf} {
    global dev pad_rise ring_drop open_shift
    set type [expr {$kind eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    lassign [drop_cell $inst $type $x $y [list w $w l $l nf $nf m 1 botc 0 viagb 100]] llx lly urx ury
    set ox [expr {($llx + $urx) / 2.0}]
    set dbot [expr {($lly + $ury) / 2.0 - $w / 2.0 - $open_shift($kind)}]
    set dtop [expr {$dbot + $w}]
    set dev($inst) [dict create ox $ox w $w l $l nf $nf pitch [expr {$l + 0.29}] \
        dbot $dbot dtop $dtop pad [expr {$dtop + $pad_rise($kind)}] \
        ring [expr {$dbot - $ring_drop}] llx $llx urx $urx bottom $lly top $ury]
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

# Place one row of a shared unit array: n units with drains alternating between first and second
# in pairs, sources to the ring, and a dummy finger at each end shorted to its neighbour strip.
proc unit_row {inst kind x y w l n first second rail gate} {
    global gap
    set top [place $inst $kind $x $y $w $l [expr {$n + 2}]]
    set nets [list $first $second]
    set on(first) {}
    set on(second) {}
    set count(first) 0
    set count(second) 0
    for {set s 1} {$s <= $n + 1} {incr s 2} {
        set side [expr {(($s - 1) / 2) % 2 == 0 ? "first" : "second"}]
        lappend on($side) $s
        incr count($side) [expr {($s == 1 || $s == $n + 1) ? 1 : 2}]
    }
    lappend on(first) 0
    tie $inst 0 0 1
    set right [expr {$n + 2}]
    if {$n % 2 == 1} {
        drop $inst [concat [seq 2 [expr {$n + 1}] 2] $right]
    } else {
        drop $inst [seq 2 $n 2]
        set side [expr {(($n + 1 - 1) / 2) % 2 == 0 ? "first" : "second"}]
        lappend on($side) $right
    }
    tie $inst $right [expr {$n + 1}] 1
    bus $inst $first [expr {0.25 * $w}] $on(first)
    bus $inst $second [expr {0.75 * $w}] $on(second)
    gates $inst $gate [seq 1 $n]
    ring $inst $rail
    puts "  $first $count(first) units, $second $count(second) units"
    return [expr {$top + $gap}]
}

# Place a buffer pair's units in four rows of half the count each. Swap the two nets' shares
# from row to row so that each net gets its count and the rows share one centroid.
proc unit_array {prefix kind x y w l units first second rail gate} {
    global gaps gap
    set long [expr {($units + 1) / 2}]
    set short [expr {$units - $long}]
    set row 0
    foreach {n a b} [list $long $first $second $short $second $first $short $first $second $long $second $first] {
        set y [unit_row $prefix$row $kind $x $y $w $l $n $a $b $rail $gate]
        lappend gaps [expr {$y - $gap / 2.0}]
        incr row
    }
    return $y
}

# place a resistor as series segments, terminal a at a height up its first top head
proc resistor {inst type x y l segments a b {a_height 0.35}} {
    set w [expr {$type eq "0p35" ? 0.35 : 0.69}]
    set seg_l [expr {double($l) / $segments}]
    lassign [drop_cell $inst sky130_fd_pr__res_high_po_$type $x $y \
        [list l $seg_l nx $segments viagb 100]] llx lly urx ury
    set pitch [expr {$w + 0.48}]
    set cx [expr {($llx + $urx) / 2.0}]
    set head_top [expr {$ury - 0.86}]
    set head_bottom [expr {$ury - 2.965}]
    set foot_bottom [expr {$lly + 0.86}]
    set foot_top [expr {$lly + 2.965}]
    set half [expr {$w > 0.5 ? 0.295 : 0.125}]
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

# place the power-down parks, nfets to VSS and the pfet on VCP
foreach {inst kind net gate rail} {xmkso n SO ENB_I VSS xmksi n SI ENB_I VSS xmksd n SID ENB_I VSS
        xmkbo n VBO ENB_I VSS xmkbi n VBI ENB_I VSS xmkbn n VCN ENB_I VSS xmkbp p VCP EN_I VIN} {
    set y [expr {[place $inst $kind $column_x $y $park_w $park_l 1] + $gap}]
    lappend gaps [expr {$y - $gap / 2.0}]
    drop $inst 1
    bus $inst $net [expr {$park_w / 2.0}] 0
    gates $inst $gate 0
    ring $inst $rail
}

# interleave the two sinks' NB units in four rows
set y [unit_array xsink n $column_x $y $sink_unit_w $sink_unit_l $sink_units XOK XIK VSS NB]

# place the sink cascodes and the two common-gate devices
foreach {inst kind w l nf drain source gate rail} [list \
        xmokc n $sink_cascode_w $sink_cascode_l $sink_cascode_nf SO XOK VCN VSS \
        xmikc n $sink_cascode_w $sink_cascode_l $sink_cascode_nf SID XIK VCN VSS \
        xmo n $cg_outer_w $cg_outer_l $cg_outer_nf N1M SO VBO VSS \
        xmi n $cg_inner_w $cg_inner_l $cg_inner_nf N1 SID VBI VSS \
        xmosc p $source_cascode_w $source_cascode_l $source_cascode_nf N1M XOS VCP VIN \
        xmisc p $source_cascode_w $source_cascode_l $source_cascode_nf N1 XIS VCP VIN] {
    set finger [expr {double($w) / $nf}]
    set y [expr {[place $inst $kind $column_x $y $finger $l $nf] + $gap}]
    lappend gaps [expr {$y - $gap / 2.0}]
    bus $inst $drain [expr {0.3 * $finger}] [seq 0 $nf 2]
    bus $inst $source [expr {0.7 * $finger}] [seq 1 $nf 2]
    gates $inst $gate [seq 0 [expr {$nf - 1}]]
    ring $inst $rail
}

# interleave the two sources' PB units in four rows
set y [unit_array xsource p $column_x $y $source_unit_w $source_unit_l $source_units XOS XIS VIN PB]

# place the gate-bias branches
foreach {inst kind w l nf drain source gate style} $bias_devices {
    set rail [expr {$kind eq "n" ? "VSS" : "VIN"}]
    set y [expr {[place $inst $kind $column_x $y $w $l $nf] + $gap}]
    lappend gaps [expr {$y - $gap / 2.0}]
    set odd [seq 1 $nf 2]
    set even [seq 0 $nf 2]
    if {$source eq $rail} {
        drop $inst $even
        if {$style eq "diode"} { tie $inst 1 0 } else { bus $inst $drain [expr {$w / 2.0}] $odd }
    } elseif {$style eq "diode"} {
        bus $inst $source [expr {$w / 2.0}] $odd
        tie $inst 0 0
    } else {
        error "$inst: a source off the rail is drawn only for a diode"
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
resistor xrbi 0p35 [expr {$right + $gap}] $y $res_bias_l $res_bias_segments YBI VSS 1.05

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
