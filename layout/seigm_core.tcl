# seigm_core, drawn from the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/seigm_core.tcl
# writes build/gds/seigm_core.gds; every coordinate is in um

cellname rename (UNNAMED) seigm_core

# placement
# a device is centred on (x, y); its source and drain strips are metal2, numbered from the left
# (even strips are drains), and its gate bars are metal2 at the top and bottom of the fingers
proc place {name type x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [expr {$x - ($x1 - $x0) / 2.0}]um [expr {$y - ($y1 - $y0) / 2.0}]um
}

proc device {name type x y w l nf {guard 1}} {
    place $name $type $x $y w $w l $l nf $nf guard $guard conn_gates 1 viasrc 90 viadrn 90
    set ::geometry($name) [list $x $y $w $l $nf]
}

proc resistor {name x y w l nx} {
    place $name rppd $x $y w $w l $l nx $nx bar 0
}

proc strip {name k} {
    lassign $::geometry($name) x y w l nf
    expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}
}

proc bar {name side} {
    lassign $::geometry($name) x y w l nf
    expr {$y + $side * ($w / 2.0 + 0.22)}
}

proc ring {name side} {
    lassign $::geometry($name) x y w l nf
    expr {$x + $side * ($nf * ($l + 0.38) / 2.0 + 0.57)}
}

# metal3 tracks of a device row, 1.2 um apart from 4.8 um below its middle, in the order given
proc slots {y nets} {
    foreach net $nets offset {-4.8 -3.6 -2.4 -1.2 0 1.2 2.4} {
        set ::slot($net) [expr {$y + $offset}]
    }
}

proc centre {name} { lindex $::geometry($name) 0 }

# middle of finger k, where a gate bar takes a via
proc finger {name k} {
    lassign $::geometry($name) x y w l nf
    expr {$x + ($k + 0.5 - $nf / 2.0) * ($l + 0.38)}
}

# drawing
proc rect {layer x0 y0 x1 y1} {
    box [expr {min($x0, $x1)}]um [expr {min($y0, $y1)}]um [expr {max($x0, $x1)}]um [expr {max($y0, $y1)}]um
    paint $layer
}

proc via {layers x y {size 0.3}} {
    set h [expr {$size / 2.0}]
    foreach layer $layers {
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

proc track {y x0 x1} {
    rect metal3 [expr {$x0 - 0.15}] [expr {$y - 0.15}] [expr {$x1 + 0.15}] [expr {$y + 0.15}]
}

proc riser {x y0 y1} {
    rect metal4 [expr {$x - 0.15}] [expr {$y0 - 0.15}] [expr {$x + 0.15}] [expr {$y1 + 0.15}]
}

proc drop {name k y} { via via2 [strip $name $k] $y }
proc tie {name side y} { via {via1 via2} [ring $name $side] $y 0.4 }
proc up {x y} { via via3 $x $y }

# gate bar to a track of the same device band, through a metal4 jog at x
proc gate {name side x y} {
    set g [bar $name $side]
    via {via2 via3} $x $g 0.4
    riser $x $g $y
    up $x $y
}

# diode: drain strip k joined to the top gate bar
proc diode {name k} {
    set x [strip $name $k]
    set g [bar $name 1]
    lassign $::geometry($name) cx cy w
    set y [expr {$cy + 0.45 * $w - 0.3}]
    set gx [expr {$x + 0.85}]
    via via2 $x $y
    via via2 $gx $g
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$gx + 0.15}] [expr {$g + 0.15}]
}

# enable clamp, 2 um wide: drain track to the line at drain, source and ring to the line at rail, and the
# gate to the line at gate or, with no gate line, up to metal4 at x + 0.3 for a jog drawn by the caller
proc clamp {name type x y drain rail {gate ""}} {
    set l [expr {$type eq "sg13_hv_pmos" ? 0.5 : 0.6}]
    device $name $type $x $y 2 $l 1
    set d [expr {$y - 0.45}]
    set s [expr {$y + 0.45}]
    drop $name 0 $d
    track $d [strip $name 0] $drain
    up $drain $d
    drop $name 1 $s
    tie $name 1 $s
    track $s [expr {min($rail, [strip $name 1])}] [expr {max($rail, [ring $name 1])}]
    up $rail $s
    set g [bar $name 1]
    via via2 $x $g
    if {$gate eq ""} {
        rect metal3 [expr {$x - 0.15}] [expr {$g - 0.15}] [expr {$x + 0.45}] [expr {$g + 0.15}]
        up [expr {$x + 0.3}] $g
    } else {
        track $g $gate $x
        up $gate $g
    }
}

proc name {net layer x y} {
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $net c $layer
}

proc ptie {x0 y0 x1 y1} { rect hvpsc $x0 $y0 $x1 $y1 }

# loop array, common-centroid: each unit in its own well, tied to its source
set unit {12.2 3 1}
set columns {20 28.4 36.8 45.2}
set rows {150 132.6 115.2 97.8}
set plan {
    {xdiode_a1 xstack_a1 xstack_b1 xdiode_b1}
    {xcopy_a1 xstack_top1 xstack_bottom1 xcopy_b1}
    {xcopy_b2 xstack_bottom2 xstack_top2 xcopy_a2}
    {xdiode_b2 xstack_b2 xstack_a2 xdiode_a2}
}
foreach y $rows names $plan {
    foreach x $columns name $names {
        device $name sg13_hv_pmos $x $y {*}$unit
    }
}

# left and right risers of the array nets
set left(vdd) 13.4
set left(stack_gate) 14.0
set left(copy_a) 14.6
set left(sum_a) 15.2
set left(sqa) 15.8
set right(sqb) 49.4
set right(sum_b) 50.0
set right(copy_b) 50.6
set right(stack_mid) 51.2
set right(vdd) 51.8

# rows 0 and 3: diodes and stacked devices
foreach r {0 3} {
    slots [lindex $rows $r] {vdd sqa sqb sum_a sum_b stack_gate}
    foreach side {a b} {
        set d xdiode_${side}[expr {$r == 0 ? 1 : 2}]
        set s xstack_${side}[expr {$r == 0 ? 1 : 2}]
        drop $d 0 $slot(sq$side)
        drop $d 1 $slot(vdd)
        tie $d 1 $slot(vdd)
        diode $d 0
        drop $s 0 $slot(sum_$side)
        drop $s 1 $slot(sq$side)
        tie $s 1 $slot(sq$side)
        gate $s -1 [centre $s] $slot(stack_gate)
    }
    track $slot(vdd) $left(vdd) $right(vdd)
    track $slot(sqa) $left(sqa) [expr {[lindex $columns 3] + 2.3}]
    track $slot(sqb) [expr {[lindex $columns 0] - 1.7}] $right(sqb)
    track $slot(sum_a) $left(sum_a) [expr {[lindex $columns 2] - 1.7}]
    track $slot(sum_b) [expr {[lindex $columns 1] - 1.7}] $right(sum_b)
    track $slot(stack_gate) $left(stack_gate) [lindex $columns 2]
    foreach net {vdd sqa sum_a stack_gate} { up $left($net) $slot($net) }
    foreach net {vdd sqb sum_b} { up $right($net) $slot($net) }
}

# rows 1 and 2: copies and the iy stack
foreach r {1 2} {
    slots [lindex $rows $r] {vdd sqa sqb copy_a copy_b stack_mid stack_gate}
    set n [expr {$r == 1 ? 1 : 2}]
    foreach side {a b} {
        set c xcopy_${side}$n
        drop $c 0 $slot(copy_$side)
        drop $c 1 $slot(vdd)
        tie $c 1 $slot(vdd)
        gate $c -1 [centre $c] $slot(sq$side)
    }
    drop xstack_top$n 0 $slot(stack_mid)
    drop xstack_top$n 1 $slot(vdd)
    tie xstack_top$n 1 $slot(vdd)
    diode xstack_top$n 0
    drop xstack_bottom$n 0 $slot(stack_gate)
    drop xstack_bottom$n 1 $slot(stack_mid)
    tie xstack_bottom$n 1 $slot(stack_mid)
    diode xstack_bottom$n 0
    track $slot(vdd) $left(vdd) $right(vdd)
    track $slot(sqa) $left(sqa) [lindex $columns 3]
    track $slot(sqb) [lindex $columns 0] $right(sqb)
    track $slot(copy_a) $left(copy_a) [expr {[lindex $columns 3] - 1.7}]
    track $slot(copy_b) [expr {[lindex $columns 0] - 1.7}] $right(copy_b)
    track $slot(stack_mid) [expr {[lindex $columns 1] - 1.7}] $right(stack_mid)
    track $slot(stack_gate) $left(stack_gate) [expr {[lindex $columns 2] - 1.7}]
    foreach net {vdd sqa copy_a stack_gate} { up $left($net) $slot($net) }
    foreach net {vdd sqb copy_b stack_mid} { up $right($net) $slot($net) }
}

# copy cascodes
set y 80.4
device xcopy_cas_a sg13_hv_pmos 22.5 $y 12.2 3 4
device xcopy_cas_b sg13_hv_pmos 42.5 $y 12.2 3 4
set slot(stack_gate) [bar xcopy_cas_a 1]
via via2 [finger xcopy_cas_a 1] $slot(stack_gate)
via via2 [finger xcopy_cas_b 2] $slot(stack_gate)
track $slot(stack_gate) $left(stack_gate) [finger xcopy_cas_b 2]
up $left(stack_gate) $slot(stack_gate)
foreach k {0 2 4} {
    drop xcopy_cas_a $k [expr {$y - 1.2}]
    drop xcopy_cas_b $k $y
}
foreach k {1 3} {
    drop xcopy_cas_a $k [expr {$y - 3.6}]
    drop xcopy_cas_b $k [expr {$y - 2.4}]
}
tie xcopy_cas_a 1 [expr {$y - 3.6}]
tie xcopy_cas_b -1 [expr {$y - 2.4}]
track [expr {$y - 1.2}] $left(sum_a) [strip xcopy_cas_a 4]
track $y [strip xcopy_cas_b 0] $right(sum_b)
track [expr {$y - 3.6}] $left(copy_a) [ring xcopy_cas_a 1]
track [expr {$y - 2.4}] [ring xcopy_cas_b -1] $right(copy_b)
up $left(sum_a) [expr {$y - 1.2}]
up $right(sum_b) $y
up $left(copy_a) [expr {$y - 3.6}]
up $right(copy_b) [expr {$y - 2.4}]

foreach net {stack_gate copy_a sum_a sqa} { riser $left($net) [expr {$y - 3.6}] [expr {[lindex $rows 0] + 1.2}] }
foreach net {sqb sum_b copy_b stack_mid} { riser $right($net) [expr {$y - 2.4}] [expr {[lindex $rows 0] + 1.2}] }

# pedestal and cascode bias sources, left column
set x 6.5
set line(vbp) 1.0
set line(vcp) 1.6
set line(en) 2.2
set line(rep_top) 3.4
set line(cas_top) 4.0
set line(stack_gate) $left(stack_gate)
set line(copy_a) 5.2
set line(rep_gate) 10.6
set line(cas_gate) 11.2
foreach {source cascode top gate y0} {xrep_source xrep_cascode rep_top rep_gate 150 xcas_source xcas_cascode cas_top cas_gate 122} {
    set y1 [expr {$y0 - 14}]
    device $source sg13_hv_pmos $x $y0 10 2 1
    device $cascode sg13_hv_pmos $x $y1 10 1 1
    drop $source 0 [expr {$y0 - 2.8}]
    track [expr {$y0 - 2.8}] $line($top) [strip $source 0]
    drop $source 1 [expr {$y0 - 4}]
    tie $source 1 [expr {$y0 - 4}]
    track [expr {$y0 - 4}] [strip $source 1] $left(vdd)
    drop $cascode 1 [expr {$y1 + 2.8}]
    track [expr {$y1 + 2.8}] $line($top) [strip $cascode 1]
    drop $cascode 0 [expr {$y1 + 1.6}]
    track [expr {$y1 + 1.6}] [strip $cascode 0] $line($gate)
    tie $cascode 1 [expr {$y1 - 4}]
    track [expr {$y1 - 4}] [ring $cascode 1] $left(vdd)
    foreach {name net} [list $source vbp $cascode vcp] {
        set g [bar $name -1]
        via via2 [centre $name] $g
        track $g $line($net) [centre $name]
        up $line($net) $g
    }
    foreach {net y} [list $top [expr {$y0 - 2.8}] $top [expr {$y1 + 2.8}] $gate [expr {$y1 + 1.6}]] { up $line($net) $y }
    foreach y [list [expr {$y0 - 4}] [expr {$y1 - 4}]] { up $left(vdd) $y }
}

# enable clamps of the pmos nodes, drain strip on the left
foreach {name drain y} {xoff_rep rep_top 98.5 xoff_cas cas_top 92.55 xoff_stack stack_gate 87.17 xoff_copy_a copy_a 81.8} {
    clamp $name sg13_hv_pmos $x $y $line($drain) $left(vdd) $line(en)
}
clamp xoff_sqa sg13_hv_pmos $x 74.5 $left(sqa) $left(vdd) $line(en)
riser $left(sqa) 74.05 76.8
track 76.8 $line(copy_a) $left(copy_a)
up $line(copy_a) 76.8
riser $line(copy_a) 76.8 81.35
riser $line(en) 75.72 99.72
riser $line(vcp) 99.78 130.78
riser $line(rep_top) 94 147.2
riser $line(cas_top) 87.5 119.2
riser $line(vbp) 116.3 145

# enable clamps on the right of the array, gates jogged down to the enable track
clamp xoff_copy_b sg13_hv_pmos 58.5 81.8 $right(copy_b) $right(vdd) $line(en)
clamp xoff_mid sg13_hv_pmos 58.5 88 $right(stack_mid) $right(vdd)
clamp xoff_sqb sg13_hv_pmos 58.5 94 $right(sqb) $right(vdd)
track 83.02 58.5 58.8
up 58.8 83.02
riser 58.8 83.02 [bar xoff_sqb 1]

# cross-path pmos mirrors
set y 62
device xcross_copy_a sg13_hv_pmos 20 $y 6 1.5 2
device xcross_diode_a sg13_hv_pmos 28 $y 6 1.5 1
device xcross_diode_b sg13_hv_pmos 38 $y 6 1.5 1
device xcross_copy_b sg13_hv_pmos 46 $y 6 1.5 2
set line(outp) 17.2
set line(cross_a) 24.0
set line(cross_b) 42.0
set line(outn) 48.8
set slot(vdd) [expr {$y - 2.4}]
set slot(out) [expr {$y - 1.2}]
foreach name {xcross_copy_a xcross_diode_a xcross_diode_b xcross_copy_b} {
    lassign $geometry($name) cx cy w l nf
    for {set k 1} {$k <= $nf} {incr k 2} { drop $name $k $slot(vdd) }
}
tie xcross_copy_a 1 $slot(vdd)
tie xcross_diode_a 1 $slot(vdd)
tie xcross_diode_b -1 $slot(vdd)
tie xcross_copy_b -1 $slot(vdd)
track $slot(vdd) $left(vdd) $right(vdd)
up $left(vdd) $slot(vdd)
up $right(vdd) $slot(vdd)
foreach k {0 2} {
    drop xcross_copy_a $k $slot(out)
    drop xcross_copy_b $k $slot(out)
}
track $slot(out) $line(outp) [strip xcross_copy_a 2]
track $slot(out) [strip xcross_copy_b 0] $line(outn)
up $line(outp) $slot(out)
up $line(outn) $slot(out)
diode xcross_diode_a 0
diode xcross_diode_b 0
set g [bar xcross_copy_a 1]
foreach {copy diode net} {xcross_copy_a xcross_diode_a cross_a xcross_copy_b xcross_diode_b cross_b} {
    foreach k {0 1} { via via2 [finger $copy $k] $g }
    via via2 [centre $diode] $g
}
track $g [finger xcross_copy_a 0] [expr {[centre xcross_diode_a] + 0.85}]
track $g [expr {[centre xcross_diode_b] - 0.7}] [finger xcross_copy_b 1]
up $line(cross_a) $g
up $line(cross_b) $g

# output mirrors: one row of single fingers, interdigitated, with dummies at the ends
set y 47
set order {xdummy_1 xdirect_a1 xdirect_b1 xcross_a xsum_diode_a xsum_diode_b xcross_b xdirect_b2 xdirect_a2 xdummy_2}
set i 0
foreach name $order {
    device $name sg13_hv_nmos [expr {12.76 + 4.72 * $i}] $y 7 3.5 1 0
    incr i
}
set slot(vss) [expr {$y - 2.0}]
set slot(outn) [expr {$y - 1.2}]
set slot(outp) [expr {$y - 0.4}]
set slot(cross_a) [expr {$y + 0.4}]
set slot(cross_b) [expr {$y + 1.2}]
foreach name $order { drop $name 1 $slot(vss) }
foreach name {xdummy_1 xdummy_2} {
    drop $name 0 $slot(vss)
    set g [bar $name -1]
    via via2 [centre $name] $g
    rect metal3 [expr {[centre $name] - 0.15}] [expr {$g - 0.15}] [expr {[centre $name] + 0.15}] [expr {$slot(vss) + 0.15}]
}
set line(vss_left) 10.0
set line(vss_right) 58.0
track $slot(vss) $line(vss_left) $line(vss_right)
foreach name {xdirect_a1 xdirect_a2} { drop $name 0 $slot(outn) }
foreach name {xdirect_b1 xdirect_b2} { drop $name 0 $slot(outp) }
drop xcross_a 0 $slot(cross_a)
drop xcross_b 0 $slot(cross_b)
track $slot(outn) [strip xdirect_a1 0] $line(outn)
track $slot(outp) $line(outp) [strip xdirect_b2 0]
track $slot(cross_a) $line(cross_a) [strip xcross_a 0]
track $slot(cross_b) [strip xcross_b 0] $line(cross_b)
foreach net {outn outp cross_a cross_b} { up $line($net) $slot($net) }
riser $line(outp) $slot(outp) 60.8
riser $line(outn) $slot(outn) 60.8
riser $line(cross_a) $slot(cross_a) 65.22
riser $line(cross_b) $slot(cross_b) 65.22

# mirror gates: sum_a on the top bars, sum_b on the bottom bars
set top [bar xcross_a 1]
set bottom [bar xcross_a -1]
foreach name {xdirect_a1 xcross_a xsum_diode_a xdirect_a2} { via via2 [centre $name] $top }
foreach name {xdirect_b1 xsum_diode_b xcross_b xdirect_b2} { via via2 [centre $name] $bottom }
track $top $left(sum_a) [centre xdirect_a2]
track $bottom [centre xdirect_b1] $right(sum_b)
up $left(sum_a) $top
up $right(sum_b) $bottom
foreach {name g sign} [list xsum_diode_a $top 1 xsum_diode_b $bottom -1] {
    set d [strip $name 0]
    set j [expr {$y + $sign * 2.8}]
    via via2 $d $j
    rect metal3 [expr {$d - 0.15}] [expr {$j - 0.15 * $sign}] [expr {$d + 0.15}] [expr {$g + 0.15 * $sign}]
}
foreach net {sum_a} { riser $left($net) $top 76.8 }
foreach net {sum_b} { riser $right($net) $bottom 80.4 }
riser $left(vdd) $slot(vdd) 159
riser $right(vdd) $slot(vdd) 159

# substrate ties around the mirror row
ptie 9.4 52.0 58.6 52.36
ptie 9.4 41.64 58.6 42.0
ptie 9.4 41.64 9.76 52.36
ptie 58.24 41.64 58.6 52.36


# enable clamps of the cross-path diodes, between the cross-path mirrors and the copy cascodes
clamp xoff_cross_a sg13_hv_pmos 25.0 69.6 $line(cross_a) $left(vdd)
clamp xoff_cross_b sg13_hv_pmos 43.0 69.6 $line(cross_b) $right(vdd)
foreach x0 {25.3 43.3} {
    riser $x0 [bar xoff_cross_a 1] 83.02
    up $x0 83.02
}
riser $line(cross_a) 65.22 69.15
riser $line(cross_b) 65.22 69.15

# iy sink and the nmos enable clamps, left column
set line(enb) 1.6
set line(ped_a) 11.8
set line(ped_b) 12.4
device xstack_sink sg13_hv_nmos $x 66 5 2 2
foreach k {0 2} { drop xstack_sink $k 67.6 }
track 67.6 [strip xstack_sink 0] $left(stack_gate)
up $left(stack_gate) 67.6
drop xstack_sink 1 64.6
tie xstack_sink 1 64.6
track 64.6 [strip xstack_sink 1] $line(vss_left)
up $line(vss_left) 64.6
set g [bar xstack_sink -1]
foreach k {0 1} { via via2 [finger xstack_sink $k] $g }
track $g 2.8 [finger xstack_sink 1]
foreach {name drain y} {xoff_cas_gate cas_gate 57 xoff_ped_a ped_a 52 xoff_ped_b ped_b 47 xoff_rep_gate rep_gate 42} {
    clamp $name sg13_hv_nmos $x $y $line($drain) $line(vss_left) $line(enb)
}
clamp xoff_sum_a sg13_hv_nmos $x 37 $left(sum_a) $line(vss_left) $line(enb)
riser $line(enb) 38.22 58.22

# pedestal cascodes and their bias diode
set y 30
device xped_cas_a sg13_hv_nmos 17.5 $y 10 1 4
device xcas_diode sg13_hv_nmos 29 $y 10 1 1
device xped_cas_b sg13_hv_nmos 47 $y 10 1 4
foreach k {0 2 4} {
    drop xped_cas_a $k 33.6
    drop xped_cas_b $k 33.6
}
track 33.6 [strip xped_cas_a 0] [strip xped_cas_a 4]
track 33.6 [strip xped_cas_b 0] $right(sum_b)
up $left(sum_a) 33.6
up $right(sum_b) 33.6
riser $left(sum_a) 33.6 50.72
riser $right(sum_b) 33.6 43.28
foreach k {1 3} {
    drop xped_cas_a $k 31.2
    drop xped_cas_b $k 28.8
}
track 31.2 $line(ped_a) [strip xped_cas_a 3]
track 28.8 $line(ped_b) [strip xped_cas_b 3]
up $line(ped_a) 31.2
up $line(ped_b) 28.8
diode xcas_diode 0
drop xcas_diode 1 27.6
set g [bar xped_cas_a -1]
foreach k {0 1 2 3} {
    via via2 [finger xped_cas_a $k] $g
    via via2 [finger xped_cas_b $k] $g
}
via via2 [centre xcas_diode] $g
track $g $line(cas_gate) [finger xped_cas_b 3]
up $line(cas_gate) $g
riser $line(cas_gate) $g [expr {122 - 14 + 1.6}]
foreach name {xped_cas_a xcas_diode xped_cas_b} {
    tie $name -1 26.4
    tie $name 1 26.4
}
track 26.4 $line(vss_left) $line(vss_right)
up $line(vss_left) 26.4
up $line(vss_right) 26.4

# pedestal sinks and their replica: two rows of single fingers, interdigitated around the replica
set line(ped_source_a) 85.4
set line(ped_source_b) 86.0
set line(rep_source) 86.6
set line(vss_far) 87.2
set pedrows {
    {2 {xped_dummy_1 xped_a1 xped_b1 xped_b2 xped_a2 xrep_diode1 xped_a3 xped_b3 xped_a4 xped_dummy_2}}
    {-34 {xped_dummy_3 xped_b4 xped_b5 xped_a5 xrep_diode2 xped_a6 xped_b6 xped_b7 xped_a7 xped_dummy_4}}
}
foreach row $pedrows {
    lassign $row y names
    set i 0
    foreach name $names {
        device $name sg13_hv_nmos [expr {15.61 + 7.22 * $i}] $y 30 6 1 0
        incr i
    }
    set slot(rep_gate) [expr {$y + 12}]
    set slot(ped_a) [expr {$y + 10.8}]
    set slot(ped_b) [expr {$y + 9.6}]
    set slot(ped_source_a) [expr {$y - 9.6}]
    set slot(ped_source_b) [expr {$y - 10.8}]
    set slot(rep_source) [expr {$y - 12}]
    set top [bar [lindex $names 1] 1]
    set first [centre [lindex $names 1]]
    set last [centre [lindex $names 8]]
    foreach name [lrange $names 1 8] { via via2 [centre $name] $top }
    track $top $line(rep_gate) $last
    up $line(rep_gate) $top
    foreach net {ped_a ped_b rep_gate ped_source_a ped_source_b rep_source} {
        set reach($net) {}
    }
    foreach name [lrange $names 1 8] {
        regexp {x(ped_a|ped_b|rep_diode)} $name all kind
        set net [expr {$kind eq "rep_diode" ? "rep_gate" : $kind}]
        set source [dict get {ped_a ped_source_a ped_b ped_source_b rep_gate rep_source} $net]
        drop $name 0 $slot($net)
        drop $name 1 $slot($source)
        lappend reach($net) [strip $name 0]
        lappend reach($source) [strip $name 1]
    }
    foreach net {ped_a ped_b rep_gate} {
        track $slot($net) $line($net) [tcl::mathfunc::max {*}$reach($net)]
        up $line($net) $slot($net)
    }
    foreach net {ped_source_a ped_source_b rep_source} {
        track $slot($net) [tcl::mathfunc::min {*}$reach($net)] $line($net)
        up $line($net) $slot($net)
    }
    foreach name [list [lindex $names 0] [lindex $names 9]] {
        drop $name 0 $y
        drop $name 1 $y
        set g [bar $name -1]
        via {via2 via3} [centre $name] $g 0.4
        riser [centre $name] $g $y
        up [centre $name] $y
    }
    track $y -0.5 $line(vss_far)
    up $line(vss_left) $y
    up $line(vss_far) $y
}
riser $line(rep_gate) [expr {-34 + 12}] 137.6
riser $line(ped_a) [expr {-34 + 10.8}] 51.55
riser $line(ped_b) [expr {-34 + 9.6}] 46.55
riser $line(vss_left) -34 64.6
riser $line(vss_right) 26.4 45.0
clamp xoff_sum_b sg13_hv_nmos 55.5 38.5 $right(sum_b) $line(vss_right) $line(enb)
up $line(vss_right) 45.0

# substrate ties around the pedestal rows
ptie 11.2 18.0 85.0 18.36
ptie 11.2 -16.18 85.0 -15.82
ptie 11.2 -50.1 85.0 -49.74
ptie 11.2 -50.1 11.56 18.36
ptie 84.64 -50.1 85.0 18.36

# degeneration resistors, one row of equal strips in the same order as the sinks
set rx 100
set ry 9
resistor xres $rx $ry 1 115 16
set resistors {ped_source_a ped_source_b ped_source_b ped_source_a ped_source_a ped_source_b rep_source rep_source
               ped_source_b ped_source_a ped_source_a ped_source_b ped_source_b ped_source_a ped_source_a ped_source_b}
set head [expr {$ry + 57.78}]
set foot [expr {$ry - 57.78}]
set slot(ped_source_a) [expr {$head + 1.2}]
set slot(ped_source_b) [expr {$head + 2.0}]
set slot(rep_source) [expr {$head + 2.8}]
set k 0
foreach net $resistors {
    set rxk [expr {$rx + ($k - 7.5) * 1.48}]
    via {via2 via3} $rxk $head 0.4
    riser $rxk $head $slot($net)
    up $rxk $slot($net)
    via via2 $rxk $foot
    incr k
}
foreach net {ped_source_a ped_source_b rep_source} {
    track $slot($net) $line($net) [expr {$rx + 7.5 * 1.48}]
    up $line($net) $slot($net)
    riser $line($net) [expr {-34 - 12}] $slot($net)
}
track $foot $line(vss_far) [expr {$rx + 7.5 * 1.48}]
up $line(vss_far) $foot
riser $line(vss_far) $foot 2
via {via1 via2} [expr {$rx - 12.62 + 0.32}] $foot 0.4

# cascode bias resistor
resistor xcas_res 118 20 0.5 88 1

set cx 118
via {via2 via3} $cx [expr {20 + 44.28}] 0.4
riser $cx 27.6 [expr {20 + 44.28}]
up $cx 27.6
track 27.6 [strip xcas_diode 1] $cx
via via2 $cx [expr {20 - 44.28}] 0.4
via {via1 via2} [expr {$cx - 0.87}] [expr {20 - 44.28}] 0.4
track [expr {20 - 44.28}] $line(vss_far) $cx
up $line(vss_far) [expr {20 - 44.28}]
riser $left(stack_gate) 67.6 76.8

# supply strap over the array
track 159 $left(vdd) $right(vdd)
up $left(vdd) 159
up $right(vdd) 159

# substrate ring around the core, tied to vss where the pedestal rows' vss tracks end
ptie -1.0 -51.5 120.36 -51.14
ptie -1.0 160.0 120.36 160.36
ptie -1.0 -51.5 -0.64 160.36
ptie 120.0 -51.5 120.36 160.36
foreach y {2 -34} { via {via1 via2} -0.82 $y 0.4 }

# ports
name vdd metal3 32.6 159
name vss metal3 -0.2 2
name en metal4 $line(en) 90
name enb metal4 $line(enb) 52
name vbn metal3 3.0 [bar xstack_sink -1]
name vbp metal4 $line(vbp) 130
name vcp metal4 $line(vcp) 115
name sqa metal4 $left(sqa) 120
name sqb metal4 $right(sqb) 120
name outp metal4 $line(outp) 55
name outn metal4 $line(outn) 55

# inner nets that benches probe or that a reader looks for
name sum_a metal4 $left(sum_a) 40
name sum_b metal4 $right(sum_b) 38
name cross_a metal4 $line(cross_a) 56
name cross_b metal4 $line(cross_b) 56
name stack_gate metal4 $left(stack_gate) 72
name stack_mid metal4 $right(stack_mid) 120
name copy_a metal4 $left(copy_a) 120
name copy_b metal4 $right(copy_b) 120
name rep_top metal4 $line(rep_top) 120
name cas_top metal4 $line(cas_top) 100
name rep_gate metal4 $line(rep_gate) 80
name cas_gate metal4 $line(cas_gate) 80
name ped_a metal4 $line(ped_a) 40
name ped_b metal4 $line(ped_b) 40
name ped_source_a metal4 $line(ped_source_a) 40
name ped_source_b metal4 $line(ped_source_b) 40
name rep_source metal4 $line(rep_source) 40
name cas_res metal3 60 27.6

select top cell
gds write build/gds/seigm_core.gds
quit -noprompt
