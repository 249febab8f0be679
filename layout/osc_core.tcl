# device sizes: w is the total width over ng fingers, in um
set size {
    xn1      {w 2.8  l 0.8  ng 1}
    xp1      {w 14   l 0.25 ng 2}
    xn2      {w 0.15 l 0.13 ng 1}
    xp2      {w 0.8  l 0.13 ng 1}
    xn3      {w 0.6  l 0.13 ng 1}
    xp3      {w 0.3  l 0.13 ng 1}
    xrst     {w 7    l 0.13 ng 2}
    xtrim    {w 0.3  l 0.13 ng 1}
    xtrimn   {w 0.3  l 0.13 ng 1}
    xtrimp   {w 0.45 l 0.13 ng 1}
    xaid     {w 1    l 0.13 ng 1}
    xstuck_p {w 0.15 l 0.13 ng 1}
    xstuck_n {w 0.15 l 0.13 ng 1}
    xrec     {w 0.6  l 0.13 ng 1}
    xunit    {w 3    l 3}
    xcfix    {w 14.4 l 14.4}
    xrf      {w 0.5  l 50   count 16}
    xcf      {w 26   l 26   count 4}
}

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "osc_core.gds"}]

proc size {name key} {
    global size
    return [dict get $size $name $key]
}

# geometry helpers, all in um on the 5 nm grid

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return [format "%.3fum" [snap $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# one via between metal n and n+1; 5 is TopVia1 to TopMetal1. Pads above
# metal1 are 0.3 x 0.5, upright or lying (h), to hold the 0.144 um2 least area.
proc pad {layer x y shape} {
    if {$layer eq "m1"} {
        square m1 $x $y 0.3
    } elseif {$shape eq "h"} {
        rect $layer [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    } else {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
}

proc via {n x y {shape v}} {
    if {$n < 5} {
        pad m$n $x $y $shape
        pad m[expr {$n + 1}] $x $y $shape
        square via$n $x $y 0.2
    } else {
        square m6 $x $y 1.64
        square via5 $x $y 0.62
    }
}

proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        via $n $x $y
    }
}

set ports {vdd vss rep_in vrep ramp_a ramp_b rst_a rst_b trim4 trim3 trim2 trim1 trim0 cmp_a cmp_b}

proc pin {name layer x y} {
    global ports
    square $layer $x $y 0.3
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    select area label
    port make [expr {[lsearch $ports $name] + 1}]
    select clear
}

# label centre of a generated device terminal
proc terminal {path} {
    goto $path
    set b [box values]
    return [list [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]]
}

# transistors
#
# A device is a dict: xs (diffusion centres from left), gxs (gate centres), cy (centre),
# gy (gate contact row), left right bottom top (outline). Diffusions of even index carry
# the generator's via1 and metal2; odd ones carry it only when vias is "sd".

proc mos {name kind w l nf x y anchor gate_side {vias d}} {
    global dev
    set finger [snap [expr {double($w) / $nf}]]
    set topc [expr {$gate_side eq "top"}]
    set botc [expr {!$topc}]
    # on a finger narrower than its contact head the via sits away from the gate
    set coverage [expr {$finger < 0.3 ? ($topc ? "-100" : "+100") : "100"}]
    set viasrc [expr {$vias eq "sd" ? $coverage : 0}]
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::sg13_lv_$kind $name w $finger l $l nf $nf topc $topc botc $botc \
        viasrc $viasrc viadrn $coverage viagate 0 guard 0
    if {$nf == 1} {
        set first [terminal $name/D]
        set second [terminal $name/S]
        set gate [terminal $name/G]
    } else {
        set first [terminal $name/D0]
        set second [terminal $name/S1]
        set gate [terminal $name/G0]
    }
    set pitch [expr {[lindex $second 0] - [lindex $first 0]}]
    set cy [lindex $first 1]
    if {$anchor eq "bottom"} {
        set dy [snap [expr {$y - ($cy - $finger / 2.0)}]]
    } else {
        set dy [snap [expr {$y - ($cy + $finger / 2.0)}]]
    }
    select cell $name
    set b [box values]
    select clear
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend xs [snap [expr {[lindex $first 0] + $i * $pitch}]]
    }
    set gxs {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gxs [snap [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}]]
    }
    set dev($name) [dict create xs $xs gxs $gxs cy [snap $cy] gy [snap [lindex $gate 1]] \
        finger $finger nf $nf left [lindex $b 0] bottom [lindex $b 1] right [lindex $b 2] top [lindex $b 3]]
    dict set dev($name) vias $vias
    dict set dev($name) gate_side $gate_side

    # the gate strap row keeps 0.18 um from the contact heads of narrow fingers
    set reach [expr {max($finger / 2.0, 0.15) + 0.31}]
    if {$topc} {
        set strap_y [snap [expr {max([get $name gy], [get $name cy] + $reach)}]]
        dict set dev($name) top [expr {max([get $name top], $strap_y + 0.08)}]
    } else {
        set strap_y [snap [expr {min([get $name gy], [get $name cy] - $reach)}]]
        dict set dev($name) bottom [expr {min([get $name bottom], $strap_y - 0.08)}]
    }
    dict set dev($name) strap_y $strap_y
    shift $name $dy
    return $name
}

# The generator's metal1 and metal2 under a diffusion's via are below the least
# area on narrow devices: grow them away from the gate once every device is in place.
proc grow_pads {} {
    global dev
    foreach name [array names dev] {
        set reach [expr {[get $name gate_side] eq "top" ? -0.255 : 0.255}]
        set cy [get $name cy]
        for {set i 0} {$i <= [get $name nf]} {incr i} {
            if {$i % 2 == 0 || [get $name vias] eq "sd"} {
                set x [diff $name $i]
                rect m1 [expr {$x - 0.15}] $cy [expr {$x + 0.15}] [expr {$cy + $reach}]
                rect m2 [expr {$x - 0.15}] [expr {$cy - 0.25}] [expr {$x + 0.15}] [expr {$cy + 0.25}]
            }
        }
    }
}

proc shift {name dy {dx 0}} {
    global dev
    select cell $name
    if {$dy > 0} {move n [um $dy]} elseif {$dy < 0} {move s [um [expr {-$dy}]]}
    if {$dx > 0} {move e [um $dx]} elseif {$dx < 0} {move w [um [expr {-$dx}]]}
    select clear
    foreach key {cy gy strap_y bottom top} {
        dict set dev($name) $key [snap [expr {[dict get $dev($name) $key] + $dy}]]
    }
    foreach key {left right} {
        dict set dev($name) $key [snap [expr {[dict get $dev($name) $key] + $dx}]]
    }
    foreach key {xs gxs} {
        set moved {}
        foreach x [dict get $dev($name) $key] {lappend moved [snap [expr {$x + $dx}]]}
        dict set dev($name) $key $moved
    }
}

proc get {name key} {
    global dev
    return [dict get $dev($name) $key]
}

proc diff {name i} {
    return [lindex [get $name xs] $i]
}

# gate strap across every finger at strap_y, extended to reach x when given
proc gate_strap {name {x ""}} {
    set gxs [get $name gxs]
    set x1 [lindex $gxs 0]
    set x2 [lindex $gxs end]
    if {$x ne ""} {
        set x1 [expr {min($x1, $x)}]
        set x2 [expr {max($x2, $x)}]
    }
    set gy [get $name gy]
    set sy [get $name strap_y]
    if {$sy != $gy} {
        foreach gx $gxs {
            rect m1 [expr {$gx - 0.15}] $gy [expr {$gx + 0.15}] $sy
        }
    }
    rect m1 [expr {$x1 - 0.15}] [expr {$sy - 0.08}] [expr {$x2 + 0.15}] [expr {$sy + 0.08}]
}

# metal1 from each listed diffusion to a rail at y, stopping at the device centre
proc tie {name indices y} {
    foreach i $indices {
        set x [diff $name $i]
        rect m1 [expr {$x - 0.13}] [get $name cy] [expr {$x + 0.13}] $y
    }
}

# metal2 along the device centre over the listed diffusions, out to x when given
proc strap {name indices {x ""}} {
    set xs {}
    foreach i $indices {lappend xs [diff $name $i]}
    if {$x ne ""} {lappend xs $x}
    set xs [lsort -real $xs]
    if {[lindex $xs end] > [lindex $xs 0]} {
        set cy [get $name cy]
        rect m2 [expr {[lindex $xs 0] - 0.15}] [expr {$cy - 0.25}] [expr {[lindex $xs end] + 0.15}] [expr {$cy + 0.25}]
    }
}

proc evens {name} {
    set out {}
    for {set i 0} {$i <= [get $name nf]} {incr i 2} {lappend out $i}
    return $out
}

proc odds {name} {
    set out {}
    for {set i 1} {$i <= [get $name nf]} {incr i 2} {lappend out $i}
    return $out
}

# rails with their substrate or well taps

proc vss_rail {x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect psd [expr {$x1 + 0.2}] [expr {$y - 0.2}] [expr {$x2 - 0.2}] [expr {$y + 0.2}]
    rect psc [expr {$x1 + 0.3}] [expr {$y - 0.08}] [expr {$x2 - 0.3}] [expr {$y + 0.08}]
}

proc vdd_rail {x1 x2 y {tap_x1 ""} {tap_x2 ""}} {
    rect m1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    if {$tap_x1 eq ""} {set tap_x1 $x1; set tap_x2 $x2}
    rect nsd [expr {$tap_x1 + 0.45}] [expr {$y - 0.5}] [expr {$tap_x2 - 0.45}] [expr {$y + 0.5}]
    rect nsc [expr {$tap_x1 + 0.55}] [expr {$y - 0.08}] [expr {$tap_x2 - 0.55}] [expr {$y + 0.08}]
}

# A row: vss rail at base, nmos above it with gates up, a routing channel of
# metal2 tracks, pmos with gates down and the vdd rail on top. The pmos are
# placed once the nmos heights are known.

set nmos_gap 0.9
set track_pitch 0.75

proc row_nmos {name key x base {vias d}} {
    global nmos_gap
    return [mos $name nmos [size $key w] [size $key l] [size $key ng] $x [expr {$base + $nmos_gap}] bottom top $vias]
}

proc row_pmos {name key x {vias d}} {
    return [mos $name pmos [size $key w] [size $key l] [size $key ng] $x 0 top bottom $vias]
}

# tracks above the highest nmos; the pmos then sit above the last track
proc row_channel {nmos_list tracks} {
    global track_pitch
    set top -1e9
    foreach name $nmos_list {set top [expr {max($top, [get $name top])}]}
    set ys {}
    for {set i 0} {$i < $tracks} {incr i} {
        lappend ys [snap [expr {$top + 0.55 + $i * $track_pitch}]]
    }
    return $ys
}

proc row_lift_pmos {pmos_list floor} {
    set low 1e9
    foreach name $pmos_list {set low [expr {min($low, [get $name bottom])}]}
    set dy [snap [expr {$floor - $low}]]
    foreach name $pmos_list {shift $name $dy}
}

proc pmos_top {pmos_list} {
    set top -1e9
    foreach name $pmos_list {
        set top [expr {max($top, [get $name cy] + [get $name finger] / 2.0)}]
    }
    return [snap $top]
}

# comparator and replica: osc_inv3, three stages left to right

set stage_gap 0.45

# An even finger count puts the output on the shared inner diffusions, which
# halves its junction; those then need the via the generator gives only to evens.
proc output_vias {key} {
    return [expr {[size $key ng] % 2 == 0 ? "sd" : "d"}]
}

proc outputs {name} {
    return [expr {[get $name nf] % 2 == 0 ? [odds $name] : [evens $name]}]
}

proc rails {name} {
    return [expr {[get $name nf] % 2 == 0 ? [evens $name] : [odds $name]}]
}

proc inv3_place {prefix x0 base} {
    global stage_gap
    set x [expr {$x0 + 0.9}]
    set names {}
    foreach stage {1 2 3} {
        set n [row_nmos ${prefix}_n$stage xn$stage $x $base [output_vias xn$stage]]
        set p [row_pmos ${prefix}_p$stage xp$stage $x [output_vias xp$stage]]
        lappend names $n $p
        set x [expr {max([get $n right], [get $p right]) + $stage_gap}]
    }
    return [dict create x0 $x0 x_in [snap [expr {$x0 + 0.35}]] right [snap $x] names $names]
}

proc move_block {block dx} {
    foreach name [dict get $block names] {shift $name 0 $dx}
    foreach key {x0 x_in right} {dict set block $key [snap [expr {[dict get $block $key] + $dx}]]}
    return $block
}

# returns the block with the x of each stage output riser
proc inv3_wire {block tracks vss_y vdd_y} {
    set t0 [lindex $tracks 0]
    set t1 [lindex $tracks 1]
    foreach {n p} [dict get $block names] {
        tie $n [rails $n] $vss_y
        tie $p [rails $p] $vdd_y
        set xout [expr {max([diff $n [lindex [outputs $n] end]], [diff $p [lindex [outputs $p] end]])}]
        strap $n [outputs $n] $xout
        strap $p [outputs $p] $xout
        via 2 $xout [get $n cy]
        via 2 $xout [get $p cy]
        vwire m3 $xout [get $n cy] [get $p cy]
        set xg [lindex [get $n gxs] 0]
        gate_strap $n
        gate_strap $p $xg
        rect m1 [expr {$xg - 0.15}] [expr {[get $n strap_y] - 0.08}] [expr {$xg + 0.15}] [expr {[get $p strap_y] + 0.08}]
        lappend outs $xout
        lappend gates $xg
    }
    set x_in [dict get $block x_in]
    hwire m2 $x_in [lindex $gates 0] $t0
    via 2 $x_in $t0
    via 1 [lindex $gates 0] $t0
    hwire m2 [lindex $outs 0] [lindex $gates 1] $t1
    via 2 [lindex $outs 0] $t1
    via 1 [lindex $gates 1] $t1
    hwire m2 [lindex $outs 1] [lindex $gates 2] $t0
    via 2 [lindex $outs 1] $t0
    via 1 [lindex $gates 2] $t0
    dict set block outs $outs
    return $block
}

# dummy inverter: every terminal on its rail
proc dummy_place {prefix x0 base} {
    set n [row_nmos ${prefix}_n xn1 [expr {$x0 + 0.8}] $base]
    set p [row_pmos ${prefix}_p xp1 [expr {$x0 + 0.8}]]
    return [dict create x0 $x0 right [snap [expr {max([get $n right], [get $p right]) + 0.45}]] names [list $n $p]]
}

proc dummy_wire {block vss_y vdd_y} {
    foreach {n p} [dict get $block names] {}
    set all_n {}
    for {set i 0} {$i <= [get $n nf]} {incr i} {lappend all_n $i}
    set all_p {}
    for {set i 0} {$i <= [get $p nf]} {incr i} {lappend all_p $i}
    tie $n $all_n $vss_y
    tie $p $all_p $vdd_y
    set xn [expr {[diff $n 0] - 0.55}]
    set xp [expr {[diff $p 0] - 0.55}]
    gate_strap $n $xn
    gate_strap $p $xp
    rect m1 [expr {$xn - 0.15}] $vss_y [expr {$xn + 0.15}] [expr {[get $n strap_y] + 0.08}]
    rect m1 [expr {$xp - 0.15}] [expr {[get $p strap_y] - 0.08}] [expr {$xp + 0.15}] $vdd_y
}

# comparator row: dummy, comparator A, replica, comparator B, dummy

proc comparator_row {base} {
    global track_pitch
    set a [inv3_place cmpa 0 $base]
    set pitch [snap [expr {[dict get $a right] - [dict get $a x0]}]]
    set a [move_block $a [expr {-1.5 * $pitch}]]
    set r [inv3_place rep [expr {-0.5 * $pitch}] $base]
    set b [inv3_place cmpb [expr {0.5 * $pitch}] $base]
    set left [dummy_place duml 0 $base]
    set width [expr {[dict get $left right] - [dict get $left x0]}]
    foreach name [dict get $left names] {shift $name 0 [expr {-1.5 * $pitch - $width}]}
    dict set left x0 [snap [expr {-1.5 * $pitch - $width}]]
    set right [dummy_place dumr [expr {1.5 * $pitch}] $base]

    set nmos {}
    set pmos {}
    foreach block [list $left $a $r $b $right] {
        foreach {n p} [dict get $block names] {lappend nmos $n; lappend pmos $p}
    }
    set tracks [row_channel $nmos 2]
    row_lift_pmos $pmos [expr {[lindex $tracks end] + 0.55}]
    set vdd_y [expr {[pmos_top $pmos] + 0.9}]
    set x1 [dict get $left x0]
    set x2 [dict get $right right]
    vss_rail $x1 $x2 $base
    vdd_rail $x1 $x2 $vdd_y
    set well_bottom 1e9
    foreach name $pmos {
        set well_bottom [expr {min($well_bottom, [get $name cy] - [get $name finger] / 2.0 - 0.6)}]
    }
    rect nwell $x1 $well_bottom $x2 [expr {$vdd_y + 0.9}]

    dummy_wire $left $base $vdd_y
    dummy_wire $right $base $vdd_y
    set a [inv3_wire $a $tracks $base $vdd_y]
    set r [inv3_wire $r $tracks $base $vdd_y]
    set b [inv3_wire $b $tracks $base $vdd_y]
    return [dict create a $a r $r b $b left $x1 right $x2 vss $base vdd $vdd_y \
        top [snap [expr {$vdd_y + 0.9}]] tracks $tracks]
}

# switch row: trim drivers in the middle, reset switches of A (left) and B (right)

proc switch_row {base} {
    # One driver under each of the five plate gaps around the axis, so that its
    # output climbs between the plates. The reset drains sit under the top-plate
    # straps of columns 4 (A) and 11 (B).
    set lane [dict get [array_geometry] pitch_x]
    set drivers {}
    foreach bit {0 1 2 3 4} {
        set n [row_nmos drvn$bit xtrimn 0 $base sd]
        set p [row_pmos drvp$bit xtrimp 0 sd]
        set dx [snap [expr {($bit - 2) * $lane - max([diff $n 1], [diff $p 1])}]]
        shift $n 0 $dx
        shift $p 0 $dx
        lappend drivers [dict create bit $bit n $n p $p x_in [snap [expr {$dx - 0.55}]]]
    }
    set driver_left [expr {[dict get [lindex $drivers 0] x_in] - 0.35}]
    set driver_right [expr {max([get drvn4 right], [get drvp4 right]) + 0.45}]

    set name [row_nmos rsta xrst 0 $base]
    shift $name 0 [expr {[column_x 4] - [diff $name 2]}]
    set name [row_nmos rstb xrst 0 $base]
    shift $name 0 [expr {[column_x 11] - [diff $name 0]}]

    set nmos {rsta rstb}
    set pmos {}
    foreach bit {0 1 2 3 4} {lappend nmos drvn$bit; lappend pmos drvp$bit}
    set tracks [row_channel $nmos 1]
    row_lift_pmos $pmos [expr {[lindex $tracks end] + 0.55}]
    set vdd_y [expr {[pmos_top $pmos] + 0.9}]
    set well_bottom 1e9
    foreach name $pmos {
        set well_bottom [expr {min($well_bottom, [get $name cy] - [get $name finger] / 2.0 - 0.6)}]
    }
    rect nwell [expr {$driver_left - 0.3}] $well_bottom [expr {$driver_right + 0.3}] [expr {$vdd_y + 0.9}]

    set t_in [lindex $tracks 0]

    # drivers: input from a pin below, output riser up into the array
    set drops {}
    foreach d $drivers {
        set n [dict get $d n]
        set p [dict get $d p]
        set bit [dict get $d bit]
        tie $n 0 $base
        tie $p 0 $vdd_y
        set xout [expr {max([diff $n 1], [diff $p 1])}]
        strap $n 1 $xout
        strap $p 1 $xout
        via 2 $xout [get $n cy]
        via 2 $xout [get $p cy]
        vwire m3 $xout [get $n cy] [get $p cy]
        dict set drops trim$bit $xout
        set xg [lindex [get $n gxs] 0]
        gate_strap $n
        gate_strap $p $xg
        rect m1 [expr {$xg - 0.15}] [expr {[get $n strap_y] - 0.08}] [expr {$xg + 0.15}] [expr {[get $p strap_y] + 0.08}]
        set x_in [dict get $d x_in]
        hwire m2 $x_in $xg $t_in
        via 1 $xg $t_in
        via 2 $x_in $t_in
        vwire m3 $x_in $t_in [expr {$base - 1.2}]
        pin trim$bit m3 $x_in [expr {$base - 1.2}]
    }
    dict set drops cy_trim [get drvp0 cy]

    # reset switches: gate from a pin below, drain up to the ramp bus
    foreach side {a b} {
        set name rst$side
        tie $name [odds $name] $base
        strap $name [evens $name]
        gate_strap $name
        set xg [lindex [get $name gxs] 0]
        rect m1 [expr {$xg - 0.15}] [expr {[get $name strap_y] - 0.08}] [expr {$xg + 0.15}] $t_in
        via 1 $xg $t_in
        set x_pin [expr {$side eq "a" ? [get $name left] - 0.55 : [get $name right] + 0.55}]
        hwire m2 $x_pin $xg $t_in
        via 2 $x_pin $t_in
        vwire m3 $x_pin $t_in [expr {$base - 1.2}]
        pin rst_$side m3 $x_pin [expr {$base - 1.2}]
        set xd [diff $name [expr {$side eq "a" ? 2 : 0}]]
        via 2 $xd [get $name cy]
        dict set drops rst$side $xd
    }
    dict set drops cy_rst [get rsta cy]

    set x1 [expr {[get rsta left] - 1.2}]
    set x2 [expr {[get rstb right] + 1.2}]
    return [dict create base $base vdd $vdd_y top [snap [expr {$vdd_y + 0.9}]] left $x1 right $x2 \
        drops $drops driver_left $driver_left driver_right $driver_right]
}

# trim array: columns alternate A and B, so both ramps see the same gradients.
# Column k of A sits at 2k and its mirror of B at 15 - 2k; each row lists
# the bit of every A column (and of its B mirror), -1 for an empty place.

set unit_rows {
    {4 4 4 4 4 4 4 4}
    {4 4 4 4 4 4 4 4}
    {3 3 3 3 3 3 3 3}
    {2 1 2 0 -1 2 1 2}
}

# Bottom plates of different bits or ramps face each other across the gap
# between plates: at 1.4 um their side coupling stays under 0.2 fF. The
# top-plate straps keep to the least TopMetal1 width over the plate margins.
proc array_geometry {} {
    set w [size xunit w]
    set l [size xunit l]
    set plate_w [expr {$w + 1.2}]
    set plate_h [expr {$l + 1.2}]
    set gap 1.4
    return [dict create w $w l $l plate_w $plate_w plate_h $plate_h gap $gap \
        pitch_x [snap [expr {$plate_w + $gap}]] pitch_y [snap [expr {$plate_h + $gap}]] \
        top_w 1.64]
}

proc column_x {column} {
    set g [array_geometry]
    return [snap [expr {($column - 7.5) * [dict get $g pitch_x]}]]
}

proc cap {name w l xc yc} {
    box [um [expr {$xc - ($w + 1.2) / 2.0}]] [um [expr {$yc - ($l + 1.2) / 2.0}]] \
        [um [expr {$xc - ($w + 1.2) / 2.0}]] [um [expr {$yc - ($l + 1.2) / 2.0}]]
    magic::gencell sg13g2::cap_cmim $name w $w l $l
}

# Unit caps, each with its own switch under the lower margin of its bottom plate:
# drain straight up to the plate, source down to the row's vss rail, gate to the
# line of its bit above the switch. The driver risers climb as trunks to those lines.
proc trim_array {y0 trunks y_trunk} {
    global unit_rows nmos_gap track_pitch
    set g [array_geometry]
    set py [dict get $g pitch_y]
    set plate_w [dict get $g plate_w]
    set plate_h [dict get $g plate_h]
    set finger [size xtrim w]
    set x1 [expr {[column_x 0] - $plate_w / 2.0}]
    set x2 [expr {[column_x 15] + $plate_w / 2.0}]
    set rails {}
    set lines {}
    set row 0
    foreach bits $unit_rows {
        set yc [snap [expr {$y0 + ($row + 0.5) * $py}]]
        set cy [snap [expr {$yc - $plate_h / 2.0 + 0.3}]]
        set rail [snap [expr {$cy - $finger / 2.0 - $nmos_gap}]]
        lappend rails $rail
        set row_bits [lsort -unique -integer -decreasing [lsearch -all -inline -not $bits -1]]
        set gates {}
        set k 0
        foreach bit $bits {
            if {$bit >= 0} {
                foreach side {a b} column [list [expr {2 * $k}] [expr {15 - 2 * $k}]] {
                    set xc [column_x $column]
                    cap unit_${side}_${row}_$k [dict get $g w] [dict get $g l] $xc $yc
                    set name sw_${side}_${row}_$k
                    mos $name nmos $finger [size xtrim l] 1 0 [expr {$cy - $finger / 2.0}] bottom top sd
                    set drain [expr {$side eq "a" ? 0 : 1}]
                    shift $name 0 [expr {$xc - [diff $name $drain]}]
                    tie $name [expr {1 - $drain}] $rail
                    gate_strap $name
                    stack $xc $cy 2 5
                    dict lappend gates $bit [lindex [get $name gxs] 0]
                    set top [get $name top]
                    set strap [get $name strap_y]
                }
            }
            incr k
        }

        # one gate line for each bit of the row
        set i 0
        foreach bit $row_bits {
            set y [snap [expr {$top + 0.55 + $i * $track_pitch}]]
            set xs [dict get $gates $bit]
            foreach xg $xs {
                rect m1 [expr {$xg - 0.15}] [expr {$strap - 0.08}] [expr {$xg + 0.15}] $y
                via 1 $xg $y
            }
            set xt [dict get $trunks $bit]
            lappend xs $xt
            hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
            via 2 $xt $y
            dict lappend lines $bit $y
            incr i
        }
        incr row
    }

    # trunks from the drivers
    dict for {bit xt} $trunks {
        vwire m3 $xt $y_trunk [lindex [lsort -real [dict get $lines $bit]] end]
    }
    return [dict create rails $rails left $x1 right $x2 bottom $y0 \
        top [snap [expr {$y0 + [llength $unit_rows] * $py - [dict get $g gap]}]]]
}

# logic row: start-up aid, lock-up recovery and its ramp discharge switches

proc logic_row {base x_aid x_reca x_stuck x_recb} {
    set aidu [row_nmos aidu xaid $x_aid $base sd]
    set aidd [row_nmos aidd xaid [expr {[get $aidu right] + 0.45}] $base sd]
    set reca [row_nmos reca xrec $x_reca $base]
    set na [row_nmos stuck_na xstuck_n $x_stuck $base sd]
    set pa [row_pmos stuck_pa xstuck_p $x_stuck sd]
    set x [expr {max([get $na right], [get $pa right]) + 0.45}]
    set nb [row_nmos stuck_nb xstuck_n $x $base sd]
    set pb [row_pmos stuck_pb xstuck_p $x sd]
    set recb [row_nmos recb xrec $x_recb $base]

    set tracks [row_channel [list $aidu $aidd $reca $na $nb $recb] 2]
    row_lift_pmos [list $pa $pb] [expr {[lindex $tracks end] + 0.55}]
    set vdd_y [expr {[pmos_top [list $pa $pb]] + 0.9}]
    set t0 [lindex $tracks 0]
    set t1 [lindex $tracks 1]
    set well_x1 [expr {[get $pa left] - 0.3}]
    set well_x2 [expr {[get $pb right] + 0.3}]
    set well_bottom [expr {min([get $pa cy] - [get $pa finger] / 2.0, [get $pb cy] - [get $pb finger] / 2.0) - 0.6}]
    rect nwell $well_x1 $well_bottom $well_x2 [expr {$vdd_y + 0.9}]

    # aid: aidu from vrep to rep_tap gated by vrep, aidd the other way
    strap $aidu {1} [diff $aidd 0]
    foreach name [list $aidu $aidd] {gate_strap $name}
    set xg [lindex [get $aidu gxs] 0]
    rect m1 [expr {$xg - 0.15}] [expr {[get $aidu strap_y] - 0.08}] [expr {$xg + 0.15}] $t0
    via 1 $xg $t0
    set xg [lindex [get $aidd gxs] 0]
    rect m1 [expr {$xg - 0.15}] [expr {[get $aidd strap_y] - 0.08}] [expr {$xg + 0.15}] $t1
    via 1 $xg $t1
    foreach {name i t} [list $aidu 0 $t0 $aidd 1 $t0 $aidu 1 $t1] {
        via 2 [diff $name $i] [get $name cy]
        vwire m3 [diff $name $i] [get $name cy] $t
        via 2 [diff $name $i] $t
    }
    hwire m2 [diff $aidu 0] [diff $aidd 1] $t0
    hwire m2 [diff $aidu 1] $xg $t1

    # discharge switches: drain to the ramp riser beside them, gate on the stuck track
    foreach name [list $reca $recb] {
        tie $name 1 $base
        gate_strap $name
        set xg [lindex [get $name gxs] 0]
        rect m1 [expr {$xg - 0.15}] [expr {[get $name strap_y] - 0.08}] [expr {$xg + 0.15}] $t1
        via 1 $xg $t1
    }

    # detector: pa and pb in series from vdd, na and nb in parallel to vss
    tie $na 0 $base
    tie $nb 1 $base
    tie $pa 0 $vdd_y
    strap $na 1 [diff $nb 0]
    strap $pa 1 [diff $pb 0]
    foreach {n p} [list $na $pa $nb $pb] {
        set xg [lindex [get $n gxs] 0]
        gate_strap $n
        gate_strap $p $xg
        rect m1 [expr {$xg - 0.15}] [expr {[get $n strap_y] - 0.08}] [expr {$xg + 0.15}] [expr {[get $p strap_y] + 0.08}]
        via 1 $xg $t0
        lappend gates $xg
    }
    foreach {name i} [list $na 1 $pb 1] {
        via 2 [diff $name $i] [get $name cy]
        vwire m3 [diff $name $i] [get $name cy] $t1
        via 2 [diff $name $i] $t1
    }
    hwire m2 [lindex [get $reca gxs] 0] [lindex [get $recb gxs] 0] $t1

    return [dict create base $base vdd $vdd_y top [snap [expr {$vdd_y + 0.9}]] t0 $t0 t1 $t1 \
        aid_vrep [diff $aidu 0] aid_tap [diff $aidu 1] gates $gates reca $reca recb $recb \
        well_x1 $well_x1 well_x2 $well_x2]
}

# Rf: segments side by side from x leftwards, joined alternately at the bottom and the top
proc rf_chain {x yc} {
    set count [size xrf count]
    set pitch [expr {[size xrf w] + 1.0}]
    set terminals {}
    for {set i 0} {$i < $count} {incr i} {
        set xs [snap [expr {$x - $i * $pitch}]]
        box [um $xs] [um $yc] [um $xs] [um $yc]
        magic::gencell sg13g2::rppd rf$i w [size xrf w] l [size xrf l] bar 0 guard 0 vias 0
        set top [terminal rf$i/R1]
        set bottom [terminal rf$i/R2]
        set dx [snap [expr {$xs - [lindex $top 0]}]]
        set dy [snap [expr {$yc - ([lindex $top 1] + [lindex $bottom 1]) / 2.0}]]
        select cell rf$i
        if {$dx > 0} {move e [um $dx]} elseif {$dx < 0} {move w [um [expr {-$dx}]]}
        if {$dy > 0} {move n [um $dy]} elseif {$dy < 0} {move s [um [expr {-$dy}]]}
        select clear
        lappend terminals [list $xs [snap [expr {[lindex $top 1] + $dy}]] [snap [expr {[lindex $bottom 1] + $dy}]]]
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        set end [expr {$i % 2 == 0 ? 2 : 1}]
        set y [lindex $terminals $i $end]
        hwire m1 [lindex $terminals $i 0] [lindex $terminals [expr {$i + 1}] 0] $y 0.3
    }
    return $terminals
}

# whole core

proc build {} {
    global unit_rows out

    set g [array_geometry]

    # height of the logic row, from a trial in a scratch cell
    load osc_core_trial -force
    set trial [logic_row 0 0 10 20 30]
    set logic_height [expr {[dict get $trial top] - [dict get $trial base]}]
    load osc_core -force
    array unset ::dev

    # bottom up: switches, array, ramp buses, logic row, comparators
    set sw [switch_row 0]
    set drops [dict get $sw drops]
    set trunks {}
    foreach bit {0 1 2 3 4} {dict set trunks $bit [dict get $drops trim$bit]}
    set arr [trim_array [expr {[dict get $sw top] + 2.0}] $trunks [dict get $drops cy_trim]]
    set y_fix [snap [expr {([dict get $arr bottom] + [dict get $arr top]) / 2.0}]]
    set wf [size xcfix w]
    set lf [size xcfix l]
    set x_fa [snap [expr {[dict get $arr left] - 1.0 - ($wf + 1.2) / 2.0}]]
    set x_fb [snap [expr {-$x_fa}]]
    cap fixa $wf $lf $x_fa $y_fix
    cap fixb $wf $lf $x_fb $y_fix
    set y_rb [snap [expr {max([dict get $arr top], $y_fix + ($lf + 1.2) / 2.0) + 1.5}]]
    set y_ra [snap [expr {$y_rb + 1.1}]]
    set y_logic [snap [expr {$y_ra + 1.6}]]
    set y_cmp [snap [expr {$y_logic + $logic_height + 2.5}]]
    set y_channel [snap [expr {$y_logic + $logic_height + 1.25}]]

    set cmp [comparator_row $y_cmp]
    set a [dict get $cmp a]
    set r [dict get $cmp r]
    set b [dict get $cmp b]
    set x_ra [dict get $a x_in]
    set x_rb [dict get $b x_in]
    set x_cmpa [lindex [dict get $a outs] 2]
    set x_cmpb [lindex [dict get $b outs] 2]
    set logic [logic_row $y_logic [expr {$x_ra - 4.0}] [expr {$x_ra + 0.5}] [expr {$x_cmpa + 0.8}] [expr {$x_rb + 0.5}]]

    # extent, rails and supply straps
    set x1 [snap [expr {min([dict get $sw left], $x_fa - ($wf + 1.2) / 2.0, [dict get $cmp left], $x_ra - 5.0) - 3.0}]]
    set x2 [snap [expr {-$x1}]]
    set x_vss_left [expr {$x1 + 0.4}]
    set x_vdd_left [expr {$x1 + 1.3}]
    set x_vdd_right [expr {$x2 - 1.3}]
    set x_vss_right [expr {$x2 - 0.4}]
    set vss_rails [list [dict get $sw base] {*}[dict get $arr rails] [dict get $logic base] [dict get $cmp vss]]
    set vdd_rails [list [dict get $sw vdd] [dict get $logic vdd] [dict get $cmp vdd]]
    foreach y $vss_rails {vss_rail $x1 $x2 $y}
    vdd_rail $x1 $x2 [dict get $sw vdd] [expr {[dict get $sw driver_left] - 0.3}] [expr {[dict get $sw driver_right] + 0.3}]
    vdd_rail $x1 $x2 [dict get $logic vdd] [dict get $logic well_x1] [dict get $logic well_x2]
    vdd_rail $x1 $x2 [dict get $cmp vdd] [dict get $cmp left] [dict get $cmp right]
    foreach x [list $x_vss_left $x_vss_right] {
        vwire m3 $x [lindex $vss_rails 0] [lindex $vss_rails end] 0.6
        foreach y $vss_rails {stack $x $y 1 3}
    }
    foreach x [list $x_vdd_left $x_vdd_right] {
        vwire m3 $x [lindex $vdd_rails 0] [lindex $vdd_rails end] 0.6
        foreach y $vdd_rails {stack $x $y 1 3}
    }

    # unit top plates up to the ramp buses, A on the upper one
    set first_row [snap [expr {[dict get $arr bottom] + [dict get $g pitch_y] / 2.0}]]
    set y_stack [snap [expr {[dict get $arr bottom] - 1.0}]]
    for {set column 0} {$column < 16} {incr column} {
        set x [column_x $column]
        set y [expr {$column % 2 == 0 ? $y_ra : $y_rb}]
        set low [expr {$column in {4 11} ? $y_stack : $first_row}]
        vwire m6 $x $low $y [dict get $g top_w]
        stack $x $y 4 6
    }
    vwire m6 $x_fa $y_fix $y_ra 1.64
    stack $x_fa $y_ra 4 6
    vwire m6 $x_fb $y_fix $y_rb 1.64
    stack $x_fb $y_rb 4 6
    hwire m4 $x_fa [column_x 14] $y_ra 0.5
    hwire m4 [column_x 1] $x_fb $y_rb 0.5

    # fixed caps' bottom plates to the vss straps
    set half [expr {($wf + 1.2) / 2.0}]
    rect m5 [expr {$x_vss_left - 0.31}] [expr {$y_fix - 0.5}] [expr {$x_fa - $half + 0.5}] [expr {$y_fix + 0.5}]
    rect m5 [expr {$x_fb + $half - 0.5}] [expr {$y_fix - 0.5}] [expr {$x_vss_right + 0.31}] [expr {$y_fix + 0.5}]
    stack $x_vss_left $y_fix 3 5
    stack $x_vss_right $y_fix 3 5

    # reset switch drains up to the top-plate straps of their columns
    foreach side {a b} {
        set x [dict get $drops rst$side]
        vwire m3 $x [dict get $drops cy_rst] $y_stack
        stack $x $y_stack 3 6
    }

    # ramps up to the comparators, with the discharge switches on the way
    set t0 [lindex [dict get $cmp tracks] 0]
    vwire m3 $x_ra $y_ra $t0
    via 3 $x_ra $y_ra
    vwire m3 $x_rb $y_rb $t0
    via 3 $x_rb $y_rb
    foreach name {reca recb} x [list $x_ra $x_rb] {
        set cy [get $name cy]
        rect m2 [expr {min($x, [diff $name 0]) - 0.15}] [expr {$cy - 0.25}] [expr {max($x, [diff $name 0]) + 0.15}] [expr {$cy + 0.25}]
        via 2 $x [get $name cy]
    }

    # comparator outputs down to the detector, and out as pins
    set top [dict get $cmp top]
    set lt0 [dict get $logic t0]
    foreach x [list $x_cmpa $x_cmpb] gate [dict get $logic gates] name {cmp_a cmp_b} n {cmpa_n3 cmpb_n3} {
        vwire m3 $x $lt0 [expr {$top + 0.5}]
        via 2 $x $lt0
        hwire m2 $x $gate $lt0
        pin $name m3 $x [expr {$top + 0.5}]
    }
    set x_rep_in [dict get $r x_in]
    vwire m3 $x_rep_in [lindex [dict get $cmp tracks] 0] [expr {$top + 0.5}]
    pin rep_in m3 $x_rep_in [expr {$top + 0.5}]

    # replica tap down to the aid devices and over to Rf
    set x_tap [lindex [dict get $r outs] 0]
    set x_aid_tap [dict get $logic aid_tap]
    set lt1 [dict get $logic t1]
    vwire m3 $x_tap [get rep_n1 cy] $y_channel
    via 3 $x_tap $y_channel
    hwire m4 $x_aid_tap $x_tap $y_channel
    via 3 $x_aid_tap $y_channel
    vwire m3 $x_aid_tap $lt1 $y_channel

    # Rf beside the core, Cf beside Rf
    set x_rf [snap [expr {$x1 - 3.0}]]
    set terminals [rf_chain $x_rf $y_fix]
    set rf_top [lindex $terminals 0 1]
    set x_first [lindex $terminals 0 0]
    set x_last [lindex $terminals end 0]
    set x_col_tap [expr {$x1 - 1.2}]
    set x_col_vrep [expr {$x1 - 2.0}]
    set y_tap_line [snap [expr {$rf_top + 1.0}]]
    set y_vrep_line [snap [expr {$rf_top + 1.8}]]
    hwire m2 $x_col_tap [dict get $logic aid_tap] $lt1
    via 2 $x_col_tap $lt1
    vwire m3 $x_col_tap $lt1 $y_tap_line
    via 2 $x_col_tap $y_tap_line
    hwire m2 $x_first $x_col_tap $y_tap_line
    via 2 $x_first $y_tap_line
    vwire m3 $x_first $rf_top $y_tap_line
    stack $x_first $rf_top 1 3
    hwire m2 $x_col_vrep [dict get $logic aid_vrep] $lt0
    via 2 $x_col_vrep $lt0
    vwire m3 $x_col_vrep $lt0 $y_vrep_line
    via 2 $x_col_vrep $y_vrep_line
    via 2 $x_last $y_vrep_line
    vwire m3 $x_last [lindex $terminals end 1] $y_vrep_line
    stack $x_last [lindex $terminals end 1] 1 3

    set wc [size xcf w]
    set lc [size xcf l]
    set x_cf_right [snap [expr {$x_last - 4.0}]]
    set pitch_x [snap [expr {$wc + 2.0}]]
    set pitch_y [snap [expr {$lc + 2.0}]]
    set count [size xcf count]
    set columns [expr {int(ceil(sqrt($count)))}]
    set centres {}
    for {set i 0} {$i < $count} {incr i} {
        set column [expr {$i % $columns}]
        set row [expr {$i / $columns}]
        set xc [snap [expr {$x_cf_right - ($wc + 1.2) / 2.0 - $column * $pitch_x}]]
        set yc [snap [expr {$y_fix + ($row - ($count / $columns - 1) / 2.0) * $pitch_y}]]
        cap cf$i $wc $lc $xc $yc
        lappend centres [list $xc $yc]
    }
    set x_cf_left [expr {$x_cf_right - ($columns - 1) * $pitch_x - $wc - 1.2}]
    foreach c $centres {
        hwire m6 [lindex $c 0] [lindex $centres 0 0] [lindex $c 1] 3.0
        vwire m6 [lindex $centres 0 0] [lindex $centres 0 1] [lindex $c 1] 3.0
        vwire m5 [lindex $c 0] [lindex $centres 0 1] [lindex $c 1] 1.0
        hwire m5 [lindex $c 0] [lindex $centres 0 0] [lindex $c 1] 1.0
    }
    set x_stack [expr {$x_cf_right + 2.2}]
    set y_cf_top [lindex [lsort -real -index 1 $centres] end 1]
    hwire m6 [lindex $centres 0 0] $x_stack $y_cf_top 3.0
    vwire m6 $x_stack $y_cf_top $y_vrep_line 1.64
    stack $x_stack $y_vrep_line 2 6
    hwire m2 $x_stack $x_col_vrep $y_vrep_line
    pin vrep m2 $x_col_vrep $y_vrep_line
    hwire m5 [lindex $centres 0 0] $x_vss_left $y_fix 1.0

    grow_pads

    # remaining pins
    pin vdd m1 $x_vdd_right [dict get $cmp vdd]
    pin vss m1 $x_vss_right [dict get $sw base]
    pin ramp_a m4 $x_fa $y_ra
    pin ramp_b m4 $x_fb $y_rb

    select top cell
    puts "osc_core outline [box values]"
    gds write $out
}

build
quit -noprompt
