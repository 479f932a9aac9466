# seigm_core, drawn from the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/seigm_core.tcl
# writes build/gds/seigm_core.gds; every coordinate is in um

cellname rename (UNNAMED) seigm_core

# placement
# a device is centred on (x, y); its source and drain strips are metal2, numbered from the left (the
# generator's drains are the even ones), and its gate bars are metal2 at the top and bottom of the fingers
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

# resistor strips are turned a quarter clockwise, so that they run along x; strip k counts down from the top
proc resistor {name x y w l nx} {
    box 0 0 0 0
    magic::gencell sg13g2::rppd $name w $w l $l nx $nx bar 0
    select cell $name
    clockwise 90
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [expr {$x - ($x1 - $x0) / 2.0}]um [expr {$y - ($y1 - $y0) / 2.0}]um
    set ::geometry($name) [list $x $y $w $l $nx]
}

proc lane {name k} {
    lassign $::geometry($name) x y w l nx
    expr {$y + (($nx - 1) / 2.0 - $k) * ($w + 0.48)}
}

proc head {name side} {
    lassign $::geometry($name) x y w l nx
    expr {$x + $side * ($l / 2.0 + 0.24)}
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

# metal3 runs along x and metal4 along y, 0.2 um wide for less capacitance, on a 0.6 um pitch or wider
proc track {y x0 x1} {
    rect metal3 [expr {min($x0, $x1) - 0.15}] [expr {$y - 0.1}] [expr {max($x0, $x1) + 0.15}] [expr {$y + 0.1}]
}

proc riser {x y0 y1} {
    rect metal4 [expr {$x - 0.1}] [expr {min($y0, $y1) - 0.15}] [expr {$x + 0.1}] [expr {max($y0, $y1) + 0.15}]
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

# diode: drain strip k joined to the top gate bar in metal3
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

# strip k joined to the gate bar on side in metal2, for diodes and dummies of single fingers
proc strap {name k side} {
    set x [strip $name $k]
    lassign $::geometry($name) cx cy w l nf
    set g [bar $name $side]
    rect metal2 [expr {$x - 0.1}] [expr {$cy + $side * (0.45 * $w - 0.1)}] [expr {$x + 0.1}] $g
    rect metal2 [expr {[strip $name 0] - 0.1}] [expr {$g - 0.145}] [expr {[strip $name $nf] + 0.1}] [expr {$g + 0.145}]
}

# metal5 runs along x, for the supplies, the bias gates and the enables; lift takes a gate bar up to it
proc line {y x0 x1} {
    rect metal5 [expr {min($x0, $x1) - 0.15}] [expr {$y - 0.1}] [expr {max($x0, $x1) + 0.15}] [expr {$y + 0.1}]
}
proc lift {x y} {
    via via2 $x $y
    via {via3 via4} $x $y 0.4
}
proc down {x y} { via via4 $x $y 0.4 }

# enable clamp, 2 um wide: drain strip to the metal4 line at drain (or left to the caller), source and ring
# to the line at rail, and the gate lifted to metal5, where the caller draws its enable
proc clamp {name type x y drain rail} {
    set l [expr {$type eq "sg13_hv_pmos" ? 0.5 : 0.6}]
    device $name $type $x $y 2 $l 1
    set d [expr {$y - 0.45}]
    set s [expr {$y + 0.45}]
    drop $name 0 $d
    if {$drain ne ""} {
        track $d [strip $name 0] $drain
        up $drain $d
    }
    drop $name 1 $s
    tie $name 1 $s
    track $s [expr {min($rail, [strip $name 1])}] [expr {max($rail, [ring $name 1])}]
    up $rail $s
    lift $x [bar $name 1]
}

proc name {net layer x y} {
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $net c $layer
}

# substrate and well ties: 0.36 um strips of contacted p+ or n+ diffusion with metal1 over them
# a lone strip is trimmed at both ends to 0.36 um plus whole contact pitches, because Magic centres the
# contacts and leaves less than the 0.07 um end enclosure otherwise; rings and strips that end on a ring are not
proc tap {type x0 y0 x1 y1} {
    set along [expr {max($x1 - $x0, $y1 - $y0)}]
    set trim [expr {($along - 0.36 - 0.34 * floor(($along - 0.36) / 0.34 + 1e-6)) / 2.0}]
    if {$x1 - $x0 > $y1 - $y0} {
        rect $type [expr {$x0 + $trim}] $y0 [expr {$x1 - $trim}] $y1
    } else {
        rect $type $x0 [expr {$y0 + $trim}] $x1 [expr {$y1 - $trim}]
    }
}
proc ptie {x0 y0 x1 y1} { rect hvpsc $x0 $y0 $x1 $y1 }
proc ntie {x0 y0 x1 y1} { tap hvnsc $x0 $y0 $x1 $y1 }

proc ptap_ring {x0 y0 x1 y1} {
    ptie $x0 $y0 $x1 [expr {$y0 + 0.36}]
    ptie $x0 [expr {$y1 - 0.36}] $x1 $y1
    ptie $x0 $y0 [expr {$x0 + 0.36}] $y1
    ptie [expr {$x1 - 0.36}] $y0 $x1 $y1
}

# pedestal sinks and their replica: four rows of 15 um fingers, a dummy at each end of every row, in a
# plan that maps onto itself under a half turn about the centre, so that the a, b and replica fingers share
# one centroid; the plan is also mirror-symmetric with a and b exchanged
set px 38.2
set py 66.5
set pedrows [list [expr {$py + 26.5}] [expr {$py + 9.5}] [expr {$py - 9.5}] [expr {$py - 26.5}]]
set pedplan {
    {a b a b a b a b}
    {a b a r r b a b}
    {b a b r r a b a}
    {b a b a b a b a}
}
set drains {a ped_a b ped_b r rep_gate}
set sources {a ped_source_a b ped_source_b r rep_source}
set prefix {a xped_a b xped_b r xrep_diode}

# banks of metal4 risers over the dummy columns, mirrored with a and b exchanged
set left [expr {$px - 4.5 * 7.22}]
set right [expr {$px + 4.5 * 7.22}]
set order {vss ped_source_a rep_source ped_source_b ped_a rep_gate ped_b}
set mirror {vss ped_source_b rep_source ped_source_a ped_b rep_gate ped_a}
foreach net $order k {-1.8 -1.2 -0.6 0 0.6 1.2 1.8} { set bank(left,$net) [expr {$left + $k}] }
foreach net $mirror k {1.8 1.2 0.6 0 -0.6 -1.2 -1.8} { set bank(right,$net) [expr {$right + $k}] }

# row tracks: gate on the top bars, drains above the middle, sources below
set offset(rep_gate_bar) 7.72
set offset(ped_a) 4.8
set offset(rep_gate) 3.6
set offset(ped_b) 2.4
set offset(vss) 0
set offset(ped_source_a) -2.4
set offset(rep_source) -3.6
set offset(ped_source_b) -4.8

set count(a) 0
set count(b) 0
set count(r) 0
set dummies 0
foreach y $pedrows kinds $pedplan {
    set row [concat d $kinds d]
    for {set c 0} {$c < 10} {incr c} {
        set kind [lindex $row $c]
        set x [expr {$px + ($c - 4.5) * 7.22}]
        if {$kind eq "d"} {
            set name xped_dummy_[incr dummies]
            device $name sg13_hv_nmos $x $y 15 6 1 0
            strap $name 0 -1
            strap $name 1 -1
            drop $name 1 [expr {$y + $offset(vss)}]
            track $y [strip $name 1] [expr {$x < $px ? $bank(left,vss) : $bank(right,vss)}]
            continue
        }
        set name [dict get $prefix $kind][incr count($kind)]
        device $name sg13_hv_nmos $x $y 15 6 1 0
        via via2 $x [bar $name 1]
        drop $name 0 [expr {$y + $offset([dict get $drains $kind])}]
        drop $name 1 [expr {$y + $offset([dict get $sources $kind])}]
    }
    foreach net {ped_a rep_gate ped_b vss ped_source_a rep_source ped_source_b} {
        set ty [expr {$y + $offset($net)}]
        track $ty $bank(left,$net) $bank(right,$net)
        up $bank(left,$net) $ty
        up $bank(right,$net) $ty
    }
    set ty [expr {$y + $offset(rep_gate_bar)}]
    track $ty $bank(left,rep_gate) $bank(right,rep_gate)
    up $bank(left,rep_gate) $ty
    up $bank(right,rep_gate) $ty
}
set top [expr {[lindex $pedrows 0] + $offset(rep_gate_bar)}]
set bottom [expr {[lindex $pedrows 3] + $offset(ped_source_b)}]
foreach net $order {
    riser $bank(left,$net) $bottom $top
    riser $bank(right,$net) $bottom $top
}

# substrate ring of the pedestal rows, with a strip across the middle; its west side is strapped to the vss
# track of every row, which is its only path to vss
set pedring [list [expr {$px - 37.2}] [expr {$py - 35.3}] [expr {$px + 37.2}] [expr {$py + 35.3}]]
ptap_ring {*}$pedring
ptie [expr {$px - 37.2}] [expr {$py - 0.18}] [expr {$px + 37.2}] [expr {$py + 0.18}]
foreach y $pedrows { track $y [expr {$px - 37.02}] $bank(left,vss) }
foreach y $pedrows { via {via1 via2} [expr {$px - 37.02}] $y 0.4 }

# degeneration resistors: one row of 19 strips, a dummy at each end and in the middle, with the a, b and
# replica strips placed so that the three groups share one centroid (their positions among the 17 inner
# strips add up to 56, 56 and 16); heads on the west, feet on vss at the east
set rx 60.0
set ry 15.0
resistor xres $rx $ry 1 115 19
set resplan {d a b a b a b b r d r a b a a b a b d}
set nets {a ped_source_a b ped_source_b r rep_source d vss}
set hx [head xres -1]
set fx [head xres 1]
set k 0
foreach kind $resplan {
    set net [dict get $nets $kind]
    set y [lane xres $k]
    via via2 $hx $y
    track $y $hx $bank(left,$net)
    up $bank(left,$net) $y
    incr k
}
foreach net {vss ped_source_a rep_source ped_source_b} { riser $bank(left,$net) [lane xres 18] $bottom }
rect metal2 [expr {$fx - 0.15}] [lane xres 18] [expr {$fx + 0.15}] [lane xres 0]

# loop array, common-centroid: each unit in its own well, tied to its source, a and b mirrored about the
# middle column; each row's a and b tracks share one height and run out to opposite banks
# no dummy units: every unit sits alone in its own well and guard ring, so each gate sees the same ring and
# well edge within 3 um, and every a and b device of the loops lies on the outer ring of the array, so an edge
# effect is common to both squarers
set lx 97.0
set ly 66.5
set unit {12.2 3 1}
set columns [list [expr {$lx - 12.6}] [expr {$lx - 4.2}] [expr {$lx + 4.2}] [expr {$lx + 12.6}]]
set rows [list [expr {$ly + 26.1}] [expr {$ly + 8.7}] [expr {$ly - 8.7}] [expr {$ly - 26.1}]]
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

# banks of risers beside the array, mirrored with a and b exchanged, with vdd between the a and b risers so
# that no a net runs beside a b net; the shared nets rise in the middle
set order {sum_a copy_a sqa vdd sqb copy_b sum_b}
set mirror {sum_b copy_b sqb vdd sqa copy_a sum_a}
foreach net $order k {-21.0 -20.2 -19.4 -18.6 -17.8 -17.0 -16.2} { set bank(west,$net) [expr {$lx + $k}] }
foreach net $mirror k {21.0 20.2 19.4 18.6 17.8 17.0 16.2} { set bank(east,$net) [expr {$lx + $k}] }
set middle(stack_gate) [expr {$lx - 0.45}]
set middle(stack_mid) [expr {$lx + 0.45}]

# rows 0 and 3: diodes and stacked devices, a on the west in row 0 and on the east in row 3
foreach r {0 3} near {a b} far {b a} {
    set y [lindex $rows $r]
    set slot(vdd) [expr {$y + 2.4}]
    set slot(sq) [expr {$y + 1.2}]
    set slot(sum) [expr {$y}]
    set slot(stack_gate) [expr {$y - 2.4}]
    lassign [lindex $plan $r] west_diode west_stack east_stack east_diode
    foreach d [list $west_diode $east_diode] s [list $west_stack $east_stack] {
        drop $d 0 $slot(sq)
        drop $d 1 $slot(vdd)
        tie $d 1 $slot(vdd)
        diode $d 0
        drop $s 0 $slot(sum)
        drop $s 1 $slot(sq)
        tie $s 1 $slot(sq)
        gate $s -1 [centre $s] $slot(stack_gate)
    }
    track $slot(vdd) $bank(west,vdd) $bank(east,vdd)
    track $slot(sq) $bank(west,sq$near) [ring $west_stack 1]
    track $slot(sq) [strip $east_stack 1] $bank(east,sq$far)
    track $slot(sum) $bank(west,sum_$near) [strip $west_stack 0]
    track $slot(sum) [strip $east_stack 0] $bank(east,sum_$far)
    track $slot(stack_gate) [centre $west_stack] [centre $east_stack]
    up $bank(west,vdd) $slot(vdd)
    up $bank(east,vdd) $slot(vdd)
    up $bank(west,sq$near) $slot(sq)
    up $bank(east,sq$far) $slot(sq)
    up $bank(west,sum_$near) $slot(sum)
    up $bank(east,sum_$far) $slot(sum)
    up $middle(stack_gate) $slot(stack_gate)
}

# rows 1 and 2: copies and the iy stack
foreach r {1 2} near {a b} far {b a} {
    set y [lindex $rows $r]
    set slot(vdd) [expr {$y + 2.4}]
    set slot(copy) [expr {$y + 1.2}]
    set slot(sq) [expr {$y}]
    set slot(stack_mid) [expr {$y - 1.2}]
    set slot(stack_gate) [expr {$y - 2.4}]
    lassign [lindex $plan $r] west_copy inner_west inner_east east_copy
    foreach c [list $west_copy $east_copy] {
        drop $c 0 $slot(copy)
        drop $c 1 $slot(vdd)
        tie $c 1 $slot(vdd)
        gate $c -1 [centre $c] $slot(sq)
    }
    foreach name [list $inner_west $inner_east] {
        diode $name 0
        if {[string match xstack_top* $name]} {
            drop $name 0 $slot(stack_mid)
            drop $name 1 $slot(vdd)
            tie $name 1 $slot(vdd)
        } else {
            drop $name 0 $slot(stack_gate)
            drop $name 1 $slot(stack_mid)
            tie $name 1 $slot(stack_mid)
            set bottom_drain [strip $name 0]
        }
    }
    track $slot(vdd) $bank(west,vdd) $bank(east,vdd)
    track $slot(copy) $bank(west,copy_$near) [strip $west_copy 0]
    track $slot(copy) [strip $east_copy 0] $bank(east,copy_$far)
    track $slot(sq) $bank(west,sq$near) [centre $west_copy]
    track $slot(sq) [centre $east_copy] $bank(east,sq$far)
    track $slot(stack_mid) [strip $inner_west 0] [ring $inner_east 1]
    track $slot(stack_gate) $middle(stack_gate) $bottom_drain
    up $bank(west,vdd) $slot(vdd)
    up $bank(east,vdd) $slot(vdd)
    up $bank(west,copy_$near) $slot(copy)
    up $bank(east,copy_$far) $slot(copy)
    up $bank(west,sq$near) $slot(sq)
    up $bank(east,sq$far) $slot(sq)
    up $middle(stack_mid) $slot(stack_mid)
    up $middle(stack_gate) $slot(stack_gate)
}

# metal5 lines over the array that join the two banks, in an order that gives each a net the neighbours of
# its b net
set joins {sum_a copy_a sqa vdd sqb copy_b sum_b}
set j 0
foreach net $joins {
    set join($net) [expr {$ly + 33.0 + 0.8 * $j}]
    line $join($net) $bank(west,$net) $bank(east,$net)
    down $bank(west,$net) $join($net)
    down $bank(east,$net) $join($net)
    incr j
}
set low [expr {[lindex $rows 3] - 1.2}]
foreach net $order {
    riser $bank(west,$net) $low $join($net)
    riser $bank(east,$net) $low $join($net)
}

# copy cascodes, mirrored over the array; their drains take the inner strips, so that the sum nets stay clear
# of the guard ring and carry the smaller junction
set cy [expr {$ly + 45.9}]
device xcopy_cas_a sg13_hv_pmos [expr {$lx - 9.0}] $cy 12.2 3 4
device xcopy_cas_b sg13_hv_pmos [expr {$lx + 9.0}] $cy 12.2 3 4
set slot(sum) [expr {$cy - 1.2}]
set slot(copy) [expr {$cy - 2.4}]
set slot(stack_gate) [bar xcopy_cas_a 1]
foreach side {a b} edge {west east} outer {-1 1} {
    set name xcopy_cas_$side
    foreach k {1 3} { drop $name $k $slot(sum) }
    foreach k {0 2 4} { drop $name $k $slot(copy) }
    tie $name $outer $slot(copy)
    track $slot(sum) $bank($edge,sum_$side) [strip $name [expr {$side eq "a" ? 3 : 1}]]
    track $slot(copy) $bank($edge,copy_$side) [strip $name [expr {$side eq "a" ? 4 : 0}]]
    up $bank($edge,sum_$side) $slot(sum)
    up $bank($edge,copy_$side) $slot(copy)
    riser $bank($edge,sum_$side) $join(sum_$side) $slot(sum)
    riser $bank($edge,copy_$side) $join(copy_$side) $slot(copy)
}
via via2 [finger xcopy_cas_a 1] $slot(stack_gate)
via via2 [finger xcopy_cas_b 2] $slot(stack_gate)
track $slot(stack_gate) [finger xcopy_cas_a 1] [finger xcopy_cas_b 2]
up $middle(stack_gate) $slot(stack_gate)
riser $middle(stack_gate) [expr {[lindex $rows 3] - 2.4}] $slot(stack_gate)
riser $middle(stack_mid) [expr {[lindex $rows 2] - 1.2}] [expr {[lindex $rows 1] - 1.2}]

# pedestal cascodes and their bias diode, mirrored about the pedestal rows' axis; the sum drains take the
# inner strips
set pc 108.7
device xped_cas_a sg13_hv_nmos [expr {$px - 9.5}] $pc 10 1 4
device xcas_diode sg13_hv_nmos $px $pc 10 1 1
device xped_cas_b sg13_hv_nmos [expr {$px + 9.5}] $pc 10 1 4
set slot(vss) [expr {$pc + 2.4}]
set slot(sum) [expr {$pc + 1.2}]
set slot(ped) [expr {$pc - 1.2}]
set slot(cas_res) [expr {$pc - 2.4}]
set slot(cas_gate) [bar xped_cas_a -1]
foreach side {a b} edge {left right} {
    set name xped_cas_$side
    foreach k {1 3} { drop $name $k $slot(sum) }
    foreach k {0 2 4} { drop $name $k $slot(ped) }
    foreach k {0 1 2 3} { via via2 [finger $name $k] $slot(cas_gate) }
    tie $name -1 $slot(vss)
    tie $name 1 $slot(vss)
    track $slot(sum) [strip $name 1] [strip $name 3]
}
set sumriser(a) [strip xped_cas_a 3]
set sumriser(b) [strip xped_cas_b 1]
track $slot(ped) $bank(left,ped_a) [strip xped_cas_a 4]
track $slot(ped) [strip xped_cas_b 0] $bank(right,ped_b)
up $bank(left,ped_a) $slot(ped)
up $bank(right,ped_b) $slot(ped)
riser $bank(left,ped_a) $top $slot(ped)
riser $bank(right,ped_b) $top $slot(ped)
diode xcas_diode 0
drop xcas_diode 1 $slot(cas_res)
via via2 $px $slot(cas_gate)
tie xcas_diode -1 $slot(vss)
tie xcas_diode 1 $slot(vss)
track $slot(vss) $bank(left,vss) $bank(right,vss)
up $bank(left,vss) $slot(vss)
up $bank(right,vss) $slot(vss)
track $slot(cas_gate) [finger xped_cas_a 0] [finger xped_cas_b 3]

# output mirrors: two rows of 3.5 um fingers in a plan that maps onto itself under a half turn, so that each
# sum diode, its direct copy and its cross copy share one centroid, a with b; mirror-symmetric with a and b
# exchanged, with a dummy at each end of every row; each track ends at the last finger that it serves
# the b gates meet on one track between the rows and the a gates on one track outside each row, each 0.63 um
# off the gate bars, so that no a track lies beside or over a b gate
set ox $px
set outrows {125.7 120.5}
set gatetrack(a,0) [expr {[lindex $outrows 0] + 2.6}]
set gatetrack(a,1) [expr {[lindex $outrows 1] - 2.6}]
set gatetrack(b) [expr {[lindex $outrows 1] + 2.6}]
set outplan {
    {da xa db sa sb da xb db}
    {db xb da sb sa db xa da}
}
set outdrain {da outn db outp xa cross_a xb cross_b}
set outprefix {da xdirect_a db xdirect_b xa xcross_a xb xcross_b sa xsum_diode_a sb xsum_diode_b}
foreach net {outn cross_a vss cross_b outp} k {1.2 0.6 0 -0.6 -1.2} { set offset($net) $k }
set wing [expr {$ox - 4.5 * 4.72}]
set tip [expr {$ox + 4.5 * 4.72}]
set outbank(vss_west) [expr {$wing - 1.2}]
set outbank(outn) [expr {$wing - 0.6}]
set outbank(cross_a) $wing
set outbank(cross_b) $tip
set outbank(outp) [expr {$tip + 0.6}]
set outbank(vss_east) [expr {$tip + 1.2}]
set outbank(sum_b) [expr {$tip + 1.8}]
set outbank(sum_a) [expr {$tip + 3.6}]
foreach kind {da db xa xb sa sb} { set count($kind) 0 }
set reach(sum_b) $sumriser(b)
foreach y $outrows kinds $outplan r {0 1} {
    set row [concat d $kinds d]
    foreach net {outn outp cross_a cross_b} { set reach($net) {} }
    set reach(sum_a) $sumriser(a)
    for {set c 0} {$c < 10} {incr c} {
        set kind [lindex $row $c]
        set x [expr {$ox + ($c - 4.5) * 4.72}]
        if {$kind eq "d"} {
            set name xout_dummy_[incr dummies]
            device $name sg13_hv_nmos $x $y 3.5 3.5 1 0
            strap $name 0 -1
            strap $name 1 -1
            drop $name 1 $y
            continue
        }
        set name [dict get $outprefix $kind][incr count($kind)]
        device $name sg13_hv_nmos $x $y 3.5 3.5 1 0
        set half [string index $kind 1]
        set side [expr {($half eq "a") == ($r == 0) ? 1 : -1}]
        set g [bar $name $side]
        via via2 $x $g
        rect metal3 [expr {$x - 0.15}] [expr {$g - 0.15 * $side}] [expr {$x + 0.15}] [expr {$g + 0.73 * $side}]
        lappend reach(sum_$half) $x
        if {[string index $kind 0] eq "s"} {
            strap $name 0 $side
        } else {
            set net [dict get $outdrain $kind]
            drop $name 0 [expr {$y + $offset($net)}]
            lappend reach($net) [strip $name 0]
        }
        drop $name 1 $y
    }
    # cross_a runs on 3.88 um past its last drain, twice a drain strip's offset from its finger, so that the
    # two cross nets, whose risers are mirrored, carry tracks of one length
    foreach net {outn cross_a} {
        set end [expr {[tcl::mathfunc::max {*}$reach($net)] + ($net eq "cross_a" ? 3.88 : 0)}]
        track [expr {$y + $offset($net)}] $outbank($net) $end
    }
    foreach net {outp cross_b} {
        track [expr {$y + $offset($net)}] [tcl::mathfunc::min {*}$reach($net)] $outbank($net)
    }
    foreach net {outn cross_a outp cross_b} { up $outbank($net) [expr {$y + $offset($net)}] }
    track $y $outbank(vss_west) $outbank(vss_east)
    up $outbank(vss_west) $y
    up $outbank(vss_east) $y
    track $gatetrack(a,$r) [tcl::mathfunc::min {*}$reach(sum_a)] $outbank(sum_a)
    up $outbank(sum_a) $gatetrack(a,$r)
}
track $gatetrack(b) [tcl::mathfunc::min {*}$reach(sum_b)] $outbank(sum_b)
up $outbank(sum_b) $gatetrack(b)
set outring [list [expr {$ox - 24.4}] 117.3 [expr {$ox + 24.4}] 128.7]
ptap_ring {*}$outring
foreach y $outrows {
    foreach x [list [expr {$ox - 24.22}] [expr {$ox + 24.22}]] { via {via1 via2} $x $y 0.4 }
    track $y [expr {$ox - 24.22}] [expr {$ox + 24.22}]
}
foreach x [list $outbank(vss_west) $outbank(vss_east)] {
    riser $x $slot(vss) [lindex $outrows 0]
    up $x $slot(vss)
}

# sum nets: each pedestal cascode rises straight into its side's gate track, and the loop array's sum joins
# run on in metal5 to the mirrors' east risers
foreach side {a b} y [list $gatetrack(a,1) $gatetrack(b)] {
    set x $sumriser($side)
    riser $x [expr {$pc + 1.2}] $y
    up $x [expr {$pc + 1.2}]
    up $x $y
}
foreach net {sum_a sum_b} {
    line $join($net) $outbank($net) $bank(west,$net)
    riser $outbank($net) $join($net) [expr {$net eq "sum_a" ? $gatetrack(a,0) : $gatetrack(b)}]
    down $outbank($net) $join($net)
}

# cross-path pmos mirrors: two rows of 3 um fingers in one well, in the same kind of plan as the output mirrors
set xc $px
set crossrows {137.5 132.5}
set crossplan {
    {pa ca pb pa cb pb}
    {pb cb pa pb ca pa}
}
set crossdrain {pa outp pb outn}
set crossprefix {pa xcross_copy_a pb xcross_copy_b ca xcross_diode_a cb xcross_diode_b}
foreach kind {pa pb ca cb} { set count($kind) 0 }
set cwing [expr {$xc - 3.5 * 3.96}]
set ctip [expr {$xc + 3.5 * 3.96}]
foreach y $crossrows kinds $crossplan {
    set row [concat d $kinds d]
    foreach net {outn outp cross_a cross_b} { set reach($net) {} }
    for {set c 0} {$c < 8} {incr c} {
        set kind [lindex $row $c]
        set x [expr {$xc + ($c - 3.5) * 3.96}]
        if {$kind eq "d"} {
            set name xcross_dummy_[incr dummies]
            device $name sg13_hv_pmos $x $y 3 1.5 1 0
            strap $name 0 -1
            strap $name 1 -1
            drop $name 1 $y
            continue
        }
        set name [dict get $crossprefix $kind][incr count($kind)]
        device $name sg13_hv_pmos $x $y 3 1.5 1 0
        set side [expr {[string index $kind 1] eq "a" ? 1 : -1}]
        via via2 $x [bar $name $side]
        lappend reach(cross_[string index $kind 1]) $x
        if {[string index $kind 0] eq "c"} {
            strap $name 0 $side
        } else {
            set net [dict get $crossdrain $kind]
            drop $name 0 [expr {$y + ($net eq "outp" ? 0.6 : -0.6)}]
            lappend reach($net) [strip $name 0]
        }
        drop $name 1 $y
    }
    track [expr {$y + 0.6}] [tcl::mathfunc::min {*}$reach(outp)] $outbank(outp)
    track [expr {$y - 0.6}] $outbank(outn) [tcl::mathfunc::max {*}$reach(outn)]
    track $y $cwing [expr {$ctip + 0.94}]
    track [expr {$y + 1.72}] $outbank(cross_a) [tcl::mathfunc::max {*}$reach(cross_a)]
    track [expr {$y - 1.72}] [tcl::mathfunc::min {*}$reach(cross_b)] $outbank(cross_b)
    up $outbank(outp) [expr {$y + 0.6}]
    up $outbank(outn) [expr {$y - 0.6}]
    up $outbank(cross_a) [expr {$y + 1.72}]
    up $outbank(cross_b) [expr {$y - 1.72}]
    up $cwing $y
    up $ctip $y
}
set well [list [expr {$cwing - 2.6}] 129.9 [expr {$ctip + 2.6}] 141.1]
rect nwell {*}$well
set crosstap 140.2
ntie [expr {$cwing - 1.9}] [expr {$crosstap - 0.18}] [expr {$ctip + 1.9}] [expr {$crosstap + 0.18}]
foreach x [list $cwing $ctip] {
    via {via1 via2} $x $crosstap 0.4
    up $x $crosstap
    riser $x [lindex $crossrows 1] $crosstap
}
riser $outbank(outn) [expr {[lindex $outrows 1] + 1.2}] [expr {[lindex $crossrows 0] - 0.6}]
riser $outbank(outp) [expr {[lindex $outrows 1] - 1.2}] [expr {[lindex $crossrows 0] + 0.6}]
riser $outbank(cross_a) [expr {[lindex $outrows 1] + 0.6}] [expr {[lindex $crossrows 0] + 1.72}]
riser $outbank(cross_b) [expr {[lindex $outrows 1] - 0.6}] [expr {[lindex $crossrows 0] - 1.72}]

# enable clamps of the pedestal and sum nets beside the cascodes, and of the cascode and replica gates
set y 107.95
clamp xoff_ped_a sg13_hv_nmos [expr {$px - 17.7}] $y $bank(left,ped_a) $bank(left,vss)
clamp xoff_ped_b sg13_hv_nmos [expr {$px + 17.7}] $y $bank(right,ped_b) $bank(right,vss)
set y 113.2
clamp xoff_sum_a sg13_hv_nmos [expr {$px - 17.7}] $y $sumriser(a) $bank(left,vss)
clamp xoff_sum_b sg13_hv_nmos [expr {$px + 17.7}] $y $sumriser(b) $bank(right,vss)
set encb(low) [bar xoff_ped_a 1]
set encb(high) [bar xoff_sum_a 1]
line $encb(low) [expr {$px - 17.7}] [expr {$px + 17.7}]
line $encb(high) [expr {$px - 17.7}] [expr {$px + 17.7}]
riser [expr {$px - 17.7}] $encb(low) $encb(high)
set column(cas_gate) 74.7
set y 104.5
clamp xoff_rep_gate sg13_hv_nmos 11.0 $y $bank(left,rep_gate) $bank(left,vss)
clamp xoff_cas_gate sg13_hv_nmos 65.4 $y $column(cas_gate) $bank(right,vss)
set enb [bar xoff_rep_gate 1]
line $enb 11.0 65.4
track $slot(cas_gate) [finger xped_cas_b 3] $column(cas_gate)
up $column(cas_gate) $slot(cas_gate)
riser $bank(left,vss) $top [expr {[lindex $::geometry(xoff_sum_a) 1] + 0.45}]
riser $bank(right,vss) $top 127.4
riser $bank(left,rep_gate) $top 138.15

# the bias and enable lines run along the top, clear of the signal tracks
set lines(vbp) 144.72
set lines(vcp) 145.72
set lines(en) 146.32
set lines(enc) 146.92
set vdd 147.52

# enable clamps of the cross-path diodes, below the bias sources
set column(vdd_west) 1.3
set column(vdd_east) $bank(west,vdd)
set column(enc) 75.4
set y 130.0
clamp xoff_cross_a sg13_hv_pmos 11.4 $y $outbank(cross_a) $column(vdd_west)
clamp xoff_cross_b sg13_hv_pmos 65.0 $y $outbank(cross_b) $column(vdd_east)
foreach x {11.4 65.0} {
    riser $x [bar xoff_cross_a 1] $lines(enc)
    down $x $lines(enc)
}
line $lines(enc) 11.4 $column(enc)

# replica and cascode-gate bias sources with their enable clamps, mirrored on either side of the top band;
# the cascodes sit 1 um higher so that their gate bars meet their own line
set y 139.5
device xrep_source sg13_hv_pmos 3.4 $y 10 2 1
device xrep_cascode sg13_hv_pmos 8.6 [expr {$y + 1}] 10 1 1
clamp xoff_rep sg13_hv_pmos 13.3 $y "" $column(vdd_west)
device xcas_source sg13_hv_pmos 73.0 $y 10 2 1
device xcas_cascode sg13_hv_pmos 67.8 [expr {$y + 1}] 10 1 1
clamp xoff_cas sg13_hv_pmos 63.1 $y "" $column(vdd_east)
rect nwell 0.93 [expr {$y - 6.36}] 10.57 [expr {$y + 7.36}]
rect nwell 65.83 [expr {$y - 6.36}] 75.47 [expr {$y + 7.36}]
set slot(top) [expr {$y - 0.45}]
set slot(vdd) [expr {$y + 0.45}]
set slot(gate) [expr {$y - 1.35}]
foreach source {xrep_source xcas_source} cascode {xrep_cascode xcas_cascode} clamp {xoff_rep xoff_cas} \
        rail [list $column(vdd_west) $column(vdd_east)] out [list $bank(left,rep_gate) $column(cas_gate)] {
    drop $source 0 $slot(top)
    drop $cascode 1 $slot(top)
    track $slot(top) [strip $source 0] [strip $clamp 0]
    drop $source 1 $slot(vdd)
    foreach side {-1 1} {
        tie $source $side $slot(vdd)
        tie $cascode $side $slot(vdd)
    }
    track $slot(vdd) $rail [strip $source 1]
    drop $cascode 0 $slot(gate)
    track $slot(gate) [strip $cascode 0] $out
    up $out $slot(gate)
    lift [centre $source] [bar $source 1]
    lift [centre $cascode] [bar $cascode 1]
    set x [centre $clamp]
    riser $x [bar $clamp 1] $lines(en)
    down $x $lines(en)
}
line $lines(en) 13.3 63.1
line $lines(vbp) 3.4 73.0
line $lines(vcp) 8.6 67.8
riser $column(cas_gate) $slot(cas_gate) $slot(gate)

# enable clamps of the loop nets, a row over the copy cascodes mirrored about the array; each drain jogs from
# its bank in the channel below the row
set y 124.1
set jog(copy) 121.4
set jog(sq) 120.8
set jog(stack) 120.2
set row {
    xoff_copy_a -14.5 copy -1 west,copy_a
    xoff_sqa -9.5 sq -1 west,sqa
    xoff_stack -3.0 stack -1 stack_gate
    xoff_mid 3.0 stack 1 stack_mid
    xoff_sqb 9.5 sq 1 east,sqb
    xoff_copy_b 14.5 copy 1 east,copy_b
}
foreach {name dx kind side net} $row {
    set x [expr {$lx + $dx}]
    set drain [expr {$x + 1.3 * $side}]
    set from [expr {[info exists bank($net)] ? $bank($net) : $middle($net)}]
    set rail [expr {$side < 0 ? $bank(west,vdd) : $bank(east,vdd)}]
    clamp $name sg13_hv_pmos $x $y $drain $rail
    riser $drain $jog($kind) [expr {$y - 0.45}]
    track $jog($kind) $from $drain
    up $from $jog($kind)
    up $drain $jog($kind)
}
foreach net {west,copy_a east,copy_b} { riser $bank($net) $join([lindex [split $net ,] 1]) $jog(copy) }
foreach net {west,sqa east,sqb} { riser $bank($net) $join([lindex [split $net ,] 1]) $jog(sq) }
set enc(row) [expr {$y + 1.22}]
line $enc(row) $column(enc) [expr {$lx + 14.5}]
riser $column(enc) $enc(row) $lines(enc)
down $column(enc) $enc(row)
down $column(enc) $lines(enc)
riser $middle(stack_mid) [expr {[lindex $rows 1] - 1.2}] $jog(stack)

# iy sink on the array's axis above the clamp row
set sy 131.8
device xstack_sink sg13_hv_nmos $lx $sy 5 2 2
set slot(drain) [expr {$sy + 1.2}]
set slot(vss) [expr {$sy - 1.2}]
foreach k {0 2} { drop xstack_sink $k $slot(drain) }
drop xstack_sink 1 $slot(vss)
tie xstack_sink -1 $slot(vss)
tie xstack_sink 1 $slot(vss)
track $slot(drain) [strip xstack_sink 0] [strip xstack_sink 2]
track $slot(vss) [ring xstack_sink -1] [ring xstack_sink 1]
up $middle(stack_gate) $slot(drain)
riser $middle(stack_gate) [bar xcopy_cas_a 1] $slot(drain)
set vbn [bar xstack_sink -1]
rect metal2 [finger xstack_sink 0] [expr {$vbn - 0.145}] [finger xstack_sink 1] [expr {$vbn + 0.145}]
lift [finger xstack_sink 0] $vbn
line $vbn [finger xstack_sink 0] [finger xstack_sink 1]

# cascode-gate resistor under the degeneration strips
set cx 54.0
set cy0 -1.6
resistor xcas_res $cx $cy0 0.5 88 1
set column(cas_res) 9.0
track $slot(cas_res) $column(cas_res) [strip xcas_diode 1]
up $column(cas_res) $slot(cas_res)
riser $column(cas_res) $cy0 $slot(cas_res)
via via2 [head xcas_res -1] $cy0 0.4
track $cy0 $column(cas_res) [head xcas_res -1]
up $column(cas_res) $cy0
via via2 [head xcas_res 1] $cy0 0.4
track $cy0 [head xcas_res 1] $fx
rect metal2 [expr {$fx - 0.15}] [expr {$cy0 - 0.15}] [expr {$fx + 0.15}] [lane xres 18]
via via2 $fx $cy0

# supplies: vdd on metal5 along the top, vss on metal5 under the resistors and over the loop clamps
line $vdd $column(vdd_west) $bank(east,vdd)
foreach x [list $column(vdd_west) $bank(west,vdd) $bank(east,vdd) $cwing $ctip] {
    down $x $vdd
}
riser $column(vdd_west) [expr {[lindex $::geometry(xoff_cross_a) 1] + 0.45}] $vdd
foreach x [list $bank(west,vdd) $bank(east,vdd)] { riser $x $join(vdd) $vdd }
foreach x [list $cwing $ctip] { riser $x $crosstap $vdd }

set vss(bottom) 0.5
line $vss(bottom) $bank(left,vss) $fx
riser $bank(left,vss) $vss(bottom) [lane xres 18]
down $bank(left,vss) $vss(bottom)
lift $fx $vss(bottom)
set vss(top) 127.4
set column(vss_sink) [expr {$lx + 3.6}]
line $vss(top) $bank(right,vss) $column(vss_sink)
down $bank(right,vss) $vss(top)
riser $column(vss_sink) $vss(top) $slot(vss)
down $column(vss_sink) $vss(top)
up $column(vss_sink) $slot(vss)
track $slot(vss) [ring xstack_sink 1] $column(vss_sink)

# ports
name vdd metal5 $px $vdd
name vss metal4 $bank(left,vss) 50
name en metal5 $px $lines(en)
name enb metal5 $px $enb
name enc metal5 $px $lines(enc)
name encb metal5 $px $encb(low)
name vbn metal5 [finger xstack_sink 0] $vbn
name vbp metal5 $px $lines(vbp)
name vcp metal5 $px $lines(vcp)
name sqa metal4 $bank(west,sqa) 60
name sqb metal4 $bank(east,sqb) 60
name outp metal4 $outbank(outp) 127
name outn metal4 $outbank(outn) 127

# inner nets that benches probe or that a reader looks for
name sum_a metal4 $outbank(sum_a) 125
name sum_b metal4 $outbank(sum_b) 118
name cross_a metal4 $outbank(cross_a) 135
name cross_b metal4 $outbank(cross_b) 135
name stack_gate metal4 $middle(stack_gate) 60
name stack_mid metal4 $middle(stack_mid) 65
name copy_a metal4 $bank(west,copy_a) 60
name copy_b metal4 $bank(east,copy_b) 60
name rep_top metal3 6.0 $slot(top)
name cas_top metal3 70.0 $slot(top)
name rep_gate metal4 $bank(left,rep_gate) 120
name cas_gate metal4 $column(cas_gate) 120
name ped_a metal4 $bank(left,ped_a) 50
name ped_b metal4 $bank(right,ped_b) 50
name ped_source_a metal4 $bank(left,ped_source_a) 50
name ped_source_b metal4 $bank(left,ped_source_b) 50
name rep_source metal4 $bank(left,rep_source) 50
name cas_res metal4 $column(cas_res) 50

select top cell
gds write build/gds/seigm_core.gds
quit -noprompt
