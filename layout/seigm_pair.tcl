# seigm_pair, drawn from the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/seigm_pair.tcl
# writes build/gds/seigm_pair.gds; every coordinate is in um

cellname rename (UNNAMED) seigm_pair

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

proc device {name type x y w l nf {guard 0}} {
    place $name $type $x $y w $w l $l nf $nf guard $guard conn_gates 1 viasrc 90 viadrn 90
    set ::geometry($name) [list $x $y $w $l $nf]
}

# a row of single fingers, neighbouring strips 0.64 um apart
proc fingers {type x y w l names} {
    set pitch [expr {$l + 1.22}]
    set count [llength $names]
    set i 0
    foreach name $names {
        device $name $type [expr {$x + ($i - ($count - 1) / 2.0) * $pitch}] $y $w $l 1
        incr i
    }
}

# resistors: a strip along y, or turned a quarter clockwise to run along x; head -1 and 1 are its ends
proc resistor {name x y w l {turned 0}} {
    box 0 0 0 0
    magic::gencell sg13g2::rppd $name w $w l $l nx 1 bar 0
    if {$turned} {
        select cell $name
        clockwise 90
    }
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [expr {$x - ($x1 - $x0) / 2.0}]um [expr {$y - ($y1 - $y0) / 2.0}]um
    set ::geometry($name) [list $x $y $w $l $turned]
}

proc head {name side} {
    lassign $::geometry($name) x y w l turned
    expr {($turned ? $x : $y) + $side * ($l / 2.0 + 0.24)}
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

# metal3 runs along x and metal4 along y, 0.2 um wide, on a 0.55 um pitch or wider
proc track {y x0 x1} {
    rect metal3 [expr {min($x0, $x1) - 0.15}] [expr {$y - 0.1}] [expr {max($x0, $x1) + 0.15}] [expr {$y + 0.1}]
}

proc riser {x y0 y1} {
    rect metal4 [expr {$x - 0.1}] [expr {min($y0, $y1) - 0.15}] [expr {$x + 0.1}] [expr {max($y0, $y1) + 0.15}]
}

proc drop {name k y} { via via2 [strip $name $k] $y }
proc tie {name side y} { via {via1 via2} [ring $name $side] $y 0.4 }
proc up {x y} { via via3 $x $y }

# gate bar to the metal3 track that runs along it
proc gate {name side} { via via2 [centre $name] [bar $name $side] }

# strip k joined to the gate bar on side in metal2, for diodes and dummies
proc strap {name k side} {
    set x [strip $name $k]
    lassign $::geometry($name) cx cy w l nf
    set g [bar $name $side]
    rect metal2 [expr {$x - 0.1}] [expr {$cy + $side * (0.45 * $w - 0.1)}] [expr {$x + 0.1}] $g
    rect metal2 [expr {[strip $name 0] - 0.1}] [expr {$g - 0.145}] [expr {[strip $name $nf] + 0.1}] [expr {$g + 0.145}]
}

# a dummy: gate, drain and source on one bar, and its right strip on the rail track at y
proc dummy {name y} {
    strap $name 0 -1
    strap $name 1 -1
    drop $name 1 $y
}

# metal5 line along x, and a gate bar lifted to it
proc line {y x0 x1} {
    rect metal5 [expr {min($x0, $x1) - 0.15}] [expr {$y - 0.1}] [expr {max($x0, $x1) + 0.15}] [expr {$y + 0.1}]
}
proc lift {x y} {
    via via2 $x $y
    via {via3 via4} $x $y 0.4
}

# a 1 um device: the generator's metal2 strips would come within 0.15 um of its gate bars, so the strips
# stay on metal1 and each takes one via stack at its middle
proc narrow {name type x y} {
    set l [expr {$type eq "sg13_hv_pmos" ? 0.5 : 0.6}]
    place $name $type $x $y w 1 l $l nf 1 guard 0 conn_gates 1 viasrc 0 viadrn 0
    set ::geometry($name) [list $x $y 1 $l 1]
}

# enable clamp: its drain strip sits on the riser of the net that it clamps, its source goes up a short
# metal4 jog to the vdd track at rail, and its gate is lifted to the enable line on metal5
proc clamp {name x y rail} {
    narrow $name sg13_hv_pmos [expr {$x + 0.44}] $y
    via {via1 via2 via3} $x $y 0.4
    set s [strip $name 1]
    via {via1 via2} $s $y 0.4
    rect metal3 [expr {$s - 0.2}] [expr {$y - 0.2}] [expr {$s + 0.7}] [expr {$y + 0.2}]
    via via3 [expr {$s + 0.5}] $y 0.4
    riser [expr {$s + 0.5}] $y $rail
    up [expr {$s + 0.5}] $rail
    lift [centre $name] [bar $name 1]
}

proc name {net layer x y} {
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $net c $layer
}

# substrate and well ties: 0.36 um strips of contacted p+ or n+ diffusion with metal1 over them
# a lone strip is trimmed at both ends to 0.36 um plus whole contact pitches, because Magic centres the
# contacts and leaves less than the 0.07 um end enclosure otherwise; strips that end on a ring are not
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

# the cell: the input quad and its degeneration on the west, the tails, cross mirrors and their cascodes on
# the east, the pmos loads and bleeds over the quad, and the pmos cascodes over the cross mirrors, each in
# its own well; metal4 columns carry the nets between the rows
set column(vdd_west) 4.6
set column(src_a) 13.6
set column(da) 16.4
set column(inp) 19.6
set column(inn) 40.4
set column(db) 43.6
set column(src_b) 46.4
set column(y1n) 55.0
set column(y2n) 57.2
set column(vdd_east) 59.4
set column(z1) 63.2
set column(z1a) 63.8
set column(tail_gate) 66.0
set column(qa) 70.0
set column(qb) 70.6
set column(na) 83.0
set column(vcq) 92.0
set column(rep) 94.5
set column(nb) 101.0
set column(cxs) 118.24
set column(vcx) 119.5
set column(z2b) 120.2
set column(z2) 120.8

set west 0.18
set east 127.22
set ring_top 89.36

# input quad: xm1 and xm2 each in two 24 um halves on the diagonals of a cross-quad, a dummy at each end of
# both rows; every finger has its drain on the left, so that all four halves share one orientation
set qx 30.0
set quadrows {19.0 44.44}
set quadplan {
    {dummy m1 m2 dummy}
    {dummy m2 m1 dummy}
}
set offset(src_a) 1.52
set offset(da) 0.6
set offset(db) -0.6
set offset(src_b) -1.52
set quadring {17.5 5.6 42.86 57.86}
set quadwest [expr {[lindex $quadring 0] + 0.18}]
set quadeast [expr {[lindex $quadring 2] - 0.18}]
set count(m1) 0
set count(m2) 0
set dummies 0
foreach y $quadrows kinds $quadplan r {0 1} {
    set names {}
    foreach kind $kinds {
        lappend names [expr {$kind eq "dummy" ? "xquad_dummy_[incr dummies]" : "x${kind}_[incr count($kind)]"}]
    }
    fingers sg13_hv_nmos $qx $y 24 3 $names
    foreach name $names kind $kinds {
        switch $kind {
            dummy { dummy $name $y }
            m1 {
                gate $name 1
                drop $name 0 [expr {$y + $offset(da)}]
                drop $name 1 [expr {$y + $offset(src_a)}]
                set m1 $name
            }
            m2 {
                gate $name -1
                drop $name 0 [expr {$y + $offset(db)}]
                drop $name 1 [expr {$y + $offset(src_b)}]
                set m2 $name
            }
        }
    }
    set first [lindex $names 0]
    set last [lindex $names 3]
    track [bar $m1 1] $column(inp) [centre $m1]
    track [bar $m2 -1] [centre $m2] $column(inn)
    up $column(inp) [bar $m1 1]
    up $column(inn) [bar $m2 -1]
    track [expr {$y + $offset(da)}] $column(da) [strip $m1 0]
    track [expr {$y + $offset(db)}] [strip $m2 0] $column(db)
    up $column(da) [expr {$y + $offset(da)}]
    up $column(db) [expr {$y + $offset(db)}]
    track $y $quadwest [strip $first 1]
    track $y [strip $last 1] $quadeast
    foreach x [list $quadwest $quadeast] { via {via1 via2} $x $y 0.4 }
    if {$r == 1} {
        track [expr {$y + $offset(src_a)}] 11.0 [strip $m1 1]
        track [expr {$y + $offset(src_b)}] [strip $m2 1] $column(src_b)
    }
    up $column(src_a) [expr {$y + $offset(src_a)}]
    up $column(src_b) [expr {$y + $offset(src_b)}]
}
set quadbottom [bar xm2_1 -1]
set quadtop [bar xm1_2 1]
riser $column(inp) [bar xm1_1 1] $quadtop
riser $column(inn) $quadbottom [bar xm2_2 -1]
ptap_ring {*}$quadring

# degeneration strip between the two sources, its ends level with the quad's source tracks
set dy [expr {([lindex $quadrows 0] + [lindex $quadrows 1]) / 2.0}]
resistor xdegen 11.0 $dy 1 28
via via2 11.0 [head xdegen -1]
via via2 11.0 [head xdegen 1]
track $dy $west 9.94
foreach x [list $west 9.94] { via {via1 via2} $x $dy 0.4 }

# bias resistor of the cross-mirror cascode gate, along the bottom: its west end and guard ring on vss
resistor xcx_res 62.0 2.6 0.5 112 1
via via2 [head xcx_res -1] 2.6 0.4
via {via2 via3} [head xcx_res 1] 2.6 0.4
track 2.6 $west [head xcx_res -1]
foreach x [list $west 5.03] { via {via1 via2} $x 2.6 0.4 }

# tails: three fingers a side and the reference in the order a b b r a a b, so that both tails' centroids
# fall on the reference's; a dummy at each end; the drain tracks are level with the quad's source tracks
set tx 92.0
set ty [lindex $quadrows 0]
set tailplan {dummy a b b r a a b dummy}
set names {}
set count(a) 0
set count(b) 0
foreach kind $tailplan {
    switch $kind {
        dummy { lappend names xtail_dummy_[incr dummies] }
        r { lappend names xtail_ref }
        default { lappend names xtail_${kind}[incr count($kind)] }
    }
}
fingers sg13_hv_nmos $tx $ty 20 4 $names
set reach(src_a) {}
set reach(src_b) {}
set reach(tail_gate) {}
foreach name $names kind $tailplan {
    if {$kind eq "dummy"} {
        dummy $name $ty
        continue
    }
    gate $name 1
    lappend reach(tail_gate) [centre $name]
    drop $name 1 $ty
    switch $kind {
        a {
            drop $name 0 [expr {$ty + $offset(src_a)}]
            lappend reach(src_a) [strip $name 0]
        }
        b {
            drop $name 0 [expr {$ty + $offset(src_b)}]
            lappend reach(src_b) [strip $name 0]
        }
        r { strap $name 0 1 }
    }
}
set tail_bar [bar xtail_ref 1]
track [expr {$ty + $offset(src_a)}] $column(src_a) [tcl::mathfunc::max {*}$reach(src_a)]
track [expr {$ty + $offset(src_b)}] 11.0 [tcl::mathfunc::max {*}$reach(src_b)]
track $ty 60.68 $east
foreach x [list 60.68 $east] { via {via1 via2} $x $ty 0.4 }
track $tail_bar $column(tail_gate) [tcl::mathfunc::max {*}$reach(tail_gate)]
up $column(tail_gate) $tail_bar
riser $column(src_a) [expr {$ty + $offset(src_a)}] 84.5
riser $column(src_b) [expr {$ty + $offset(src_b)}] 84.5
riser $column(da) [expr {$ty + $offset(da)}] 84.5
riser $column(db) [expr {$ty + $offset(db)}] 84.5

# cross-mirror cascode bias: replica diode, vcq sink, and the nmos enable clamps
set xy 37.2
set slot(vss) 35.4
set slot(cxs) 36.0
set slot(vcq) 38.6
narrow xoff_tail sg13_hv_nmos 67.5 $xy
device xrep_sink sg13_hv_nmos 95.0 $xy 5 2 1
device xcx_rep sg13_hv_nmos 114.0 $xy 10 1 1
narrow xoff_vcx sg13_hv_nmos 121.5 $xy
foreach {name drain} [list xoff_tail $column(tail_gate) xoff_vcx $column(vcx)] {
    via {via1 via2} [strip $name 0] $xy 0.4
    track $xy [strip $name 0] $drain
    up $drain $xy
    set s [expr {[strip $name 1] + 0.6}]
    via {via1 via2} [strip $name 1] $xy 0.4
    track $xy [strip $name 1] $s
    up $s $xy
    riser $s $xy $slot(vss)
    up $s $slot(vss)
    gate $name 1
}
set slot(enb) [bar xoff_tail 1]
track $slot(enb) [centre xoff_tail] [centre xoff_vcx]
drop xrep_sink 0 $slot(vcq)
track $slot(vcq) $column(vcq) [strip xrep_sink 0]
up $column(vcq) $slot(vcq)
drop xrep_sink 1 $slot(vss)
gate xrep_sink 1
set slot(vbn) [bar xrep_sink 1]
track $slot(vbn) [centre xrep_sink] [expr {[centre xrep_sink] + 2.0}]
strap xcx_rep 0 1
gate xcx_rep 1
drop xcx_rep 1 $slot(cxs)
track $slot(cxs) [strip xcx_rep 1] $column(cxs)
up $column(cxs) $slot(cxs)
track [bar xcx_rep 1] [centre xcx_rep] $column(vcx)
up $column(vcx) [bar xcx_rep 1]
track $slot(vss) 60.68 [expr {[strip xoff_vcx 1] + 0.6}]
via {via1 via2} 60.68 $slot(vss) 0.4

# cross mirrors: one row of single fingers, na and nb gates in turn, on the top and bottom bars; each device's
# two fingers mirror about the row's middle, so that all four share one centroid; a dummy at each end
set my 47.6
set mirrorplan {dummy n1d n2d n1a n2b n2b n1a n2d n1d dummy}
set mirrordrain {n1d z1 n1a z1a n2d z2 n2b z2b}
set names {}
foreach kind $mirrorplan {
    lappend names [expr {$kind eq "dummy" ? "xmirror_dummy_[incr dummies]" : "x${kind}_[incr count($kind)]"}]
}
fingers sg13_hv_nmos $tx $my 5.5 4.8 $names
foreach {net k} {z1 1.2 z1a 0.6 vss 0 z2b -0.6 z2 -1.2} { set slot($net) [expr {$my + $k}] }
foreach net {z1 z1a z2 z2b na nb} { set reach($net) {} }
foreach name $names kind $mirrorplan {
    if {$kind eq "dummy"} {
        dummy $name $my
        continue
    }
    set net [dict get $mirrordrain $kind]
    drop $name 0 $slot($net)
    lappend reach($net) [strip $name 0]
    drop $name 1 $my
    set side [expr {[string index $kind 1] eq "1" ? 1 : -1}]
    gate $name $side
    lappend reach([expr {$side > 0 ? "na" : "nb"}]) [centre $name]
}
foreach net {z1 z1a} { track $slot($net) $column($net) [tcl::mathfunc::max {*}$reach($net)] }
foreach net {z2 z2b} { track $slot($net) [tcl::mathfunc::min {*}$reach($net)] $column($net) }
foreach net {z1 z1a z2 z2b} { up $column($net) $slot($net) }
track $my 60.68 [strip [lindex $names end] 1]
via {via1 via2} 60.68 $my 0.4
set na_bar [bar x[lindex $mirrorplan 1]_1 1]
set nb_bar [bar x[lindex $mirrorplan 1]_1 -1]
track $na_bar [tcl::mathfunc::min {*}$reach(na)] [tcl::mathfunc::max {*}$reach(na)]
track $nb_bar [tcl::mathfunc::min {*}$reach(nb)] [tcl::mathfunc::max {*}$reach(nb)]
up $column(na) $na_bar
up $column(nb) $nb_bar

# cross-mirror cascodes: sixteen 5 um fingers, a and b in turn, each cascode's four as two pairs that mirror
# about the row's middle; vcx on the top bars, the dummies' vss on the bottom bars
set cy 55.0
set cascodeplan {dummy c1 c2 c1a c2b c1 c2 c1a c2b c2b c1a c2 c1 c2b c1a c2 c1 dummy}
set cascodedrain {c1 na c1a qa c2 nb c2b qb}
set cascodesource {c1 z1 c1a z1a c2 z2 c2b z2b}
set names {}
foreach kind $cascodeplan {
    lappend names [expr {$kind eq "dummy" ? "xcascode_dummy_[incr dummies]" : "xn${kind}_[incr count($kind)]"}]
}
fingers sg13_hv_nmos $tx $cy 5 1 $names
foreach {net k} {na 1.925 qa 1.375 z1 0.825 z1a 0.275 z2b -0.275 z2 -0.825 qb -1.375 nb -1.925} {
    set slot($net) [expr {$cy + $k}]
    set reach($net) {}
}
set reach(vcx) {}
foreach name $names kind $cascodeplan {
    if {$kind eq "dummy"} {
        strap $name 0 -1
        strap $name 1 -1
        gate $name -1
        continue
    }
    set drain [dict get $cascodedrain $kind]
    set source [dict get $cascodesource $kind]
    drop $name 0 $slot($drain)
    drop $name 1 $slot($source)
    lappend reach($drain) [strip $name 0]
    lappend reach($source) [strip $name 1]
    gate $name 1
    lappend reach(vcx) [centre $name]
}
set vcx_bar [bar [lindex $names 1] 1]
set cascode_vss [bar [lindex $names 1] -1]
track $vcx_bar [tcl::mathfunc::min {*}$reach(vcx)] $column(vcx)
up $column(vcx) $vcx_bar
track $cascode_vss 60.68 [centre [lindex $names end]]
via {via1 via2} 60.68 $cascode_vss 0.4
foreach net {na nb} {
    track $slot($net) [tcl::mathfunc::min {*}$reach($net)] [tcl::mathfunc::max {*}$reach($net)]
    up $column($net) $slot($net)
}
foreach net {qa qb z1 z1a} {
    track $slot($net) $column($net) [tcl::mathfunc::max {*}$reach($net)]
    up $column($net) $slot($net)
}
foreach net {z2 z2b} {
    track $slot($net) [tcl::mathfunc::min {*}$reach($net)] $column($net)
    up $column($net) $slot($net)
}
foreach net {z1 z1a} { riser $column($net) [expr {$my + 0.6}] $slot($net) }
foreach net {z2 z2b} { riser $column($net) [expr {$my - 1.2}] $slot($net) }

# substrate ties: one ring round the cell, a strip over the bias resistor, the quad's own ring, and strips
# that close the east rows; each is strapped to the vss tracks of its rows in metal
ptap_ring 0 0 127.4 $ring_top
ptie 0 5.6 127.4 5.96
ptie 60.5 5.6 60.86 59.26
ptie 60.5 30.82 127.4 31.18
ptie 60.5 58.9 127.4 59.26

# pmos cascodes of the copies into the cross mirrors and the replica cascode, each in its own well and guard
# ring tied to its source, 1.8 um or more from every other well
set py 66.3
device xpc1n sg13_hv_pmos 80.0 $py 10 1 2 1
device xrep_cas sg13_hv_pmos 92.0 $py 10 1 1 1
device xpc2n sg13_hv_pmos 104.0 $py 10 1 2 1
set slot(y1n) [expr {$py + 1.2}]
set slot(y2n) [expr {$py - 1.2}]
set slot(rep) [expr {$py + 2.4}]
set slot(cas_drain) [expr {$py - 2.4}]
set vcq_bar [bar xpc1n -1]
foreach {name net outer} {xpc1n y1n -1 xpc2n y2n -1} {
    drop $name 0 $slot(cas_drain)
    drop $name 2 $slot(cas_drain)
    drop $name 1 $slot($net)
    tie $name $outer $slot($net)
    foreach k {0 1} { via via2 [finger $name $k] $vcq_bar }
}
track $slot(cas_drain) [strip xpc1n 0] $column(na)
track $slot(cas_drain) $column(nb) [strip xpc2n 2]
up $column(na) $slot(cas_drain)
up $column(nb) $slot(cas_drain)
strap xrep_cas 0 -1
gate xrep_cas -1
drop xrep_cas 1 $slot(rep)
tie xrep_cas 1 $slot(rep)
track $slot(rep) [strip xrep_cas 1] $column(rep)
up $column(rep) $slot(rep)
track $vcq_bar [finger xpc1n 0] [finger xpc2n 1]
up $column(vcq) $vcq_bar

# pmos loads and their copies: one row of single fingers, the da gates on the top bars and the db gates on
# the bottom bars; each diode and its two copies take pairs of places that mirror about the row's middle,
# a and b in turn, so that every copy shares its diode's centroid; a dummy at each end
set ly $py
set loadplan {dummy p1 p2 p1b p2a p1n p2n p2n p1n p2a p1b p2 p1 dummy}
set loaddrain {p1b qb p2a qa p1n y1n p2n y2n}
set names {}
foreach kind $loadplan {
    lappend names [expr {$kind eq "dummy" ? "xload_dummy_[incr dummies]" : "x${kind}_[incr count($kind)]"}]
}
fingers sg13_hv_pmos $qx $ly 5 2.1 $names
foreach {net k} {y1n 1.2 qb 0.6 vdd 0 qa -0.6 y2n -1.2} { set slot($net) [expr {$ly + $k}] }
foreach net {qa qb y1n y2n da db} { set reach($net) {} }
foreach name $names kind $loadplan {
    if {$kind eq "dummy"} {
        dummy $name $ly
        continue
    }
    set side [expr {[string index $kind 1] eq "1" ? 1 : -1}]
    gate $name $side
    lappend reach([expr {$side > 0 ? "da" : "db"}]) [centre $name]
    if {[string length $kind] == 2} {
        strap $name 0 $side
    } else {
        set net [dict get $loaddrain $kind]
        drop $name 0 $slot($net)
        lappend reach($net) [strip $name 0]
    }
    drop $name 1 $ly
}
set da_bar [bar xp1_1 1]
set db_bar [bar xp1_1 -1]
track $da_bar [tcl::mathfunc::min {*}$reach(da) $column(da)] [tcl::mathfunc::max {*}$reach(da)]
track $db_bar [tcl::mathfunc::min {*}$reach(db)] [tcl::mathfunc::max {*}$reach(db) $column(db)]
up $column(da) $da_bar
up $column(db) $db_bar
track $ly $column(vdd_west) $column(vdd_east)
foreach net {vdd_west vdd_east} { up $column($net) $ly }
track $slot(qa) [tcl::mathfunc::min {*}$reach(qa)] $column(qa)
track $slot(qb) [tcl::mathfunc::min {*}$reach(qb)] $column(qb)
up $column(qa) $slot(qa)
up $column(qb) $slot(qb)
riser $column(qa) $slot(qa) [expr {$cy + 1.375}]
riser $column(qb) $slot(qb) [expr {$cy - 1.375}]
track $slot(y1n) [tcl::mathfunc::min {*}$reach(y1n)] [strip xpc1n 1]
track $slot(y2n) [tcl::mathfunc::min {*}$reach(y2n)] [strip xpc2n 1]
up $column(y1n) $slot(y1n)
up $column(y2n) $slot(y2n)
riser $column(y1n) $slot(y1n) 84.5
riser $column(y2n) $slot(y2n) 84.5

# bleeds: each split into two 10 um fingers, placed b inside a, with a dummy at each end
set by 75.74
set bleedplan {dummy ba bb bb ba dummy}
set names {}
foreach kind $bleedplan {
    lappend names [expr {$kind eq "dummy" ? "xbleed_dummy_[incr dummies]" : "xbleed_[string index $kind 1][incr count($kind)]"}]
}
fingers sg13_hv_pmos $qx $by 10 4 $names
set reach(vbp) {}
foreach name $names kind $bleedplan {
    if {$kind eq "dummy"} {
        dummy $name $by
        continue
    }
    set net [expr {$kind eq "ba" ? "da" : "db"}]
    set level [expr {$net eq "da" ? $by + 1.2 : $by - 1.2}]
    drop $name 0 $level
    lappend reach($net) [strip $name 0]
    drop $name 1 $by
    gate $name -1
    lappend reach(vbp) [centre $name]
}
track [expr {$by + 1.2}] $column(da) [tcl::mathfunc::max {*}$reach(da)]
track [expr {$by - 1.2}] [tcl::mathfunc::min {*}$reach(db)] $column(db)
up $column(da) [expr {$by + 1.2}]
up $column(db) [expr {$by - 1.2}]
track $by $column(vdd_west) $column(vdd_east)
foreach net {vdd_west vdd_east} { up $column($net) $by }
set vbp_bleed [bar xbleed_a1 -1]
set vbp_line 74.98
track $vbp_bleed [tcl::mathfunc::min {*}$reach(vbp)] 60.2
up 60.2 $vbp_bleed
riser 60.2 $vbp_bleed $vbp_line
up 60.2 $vbp_line

# vbp units, the replica load and the enable clamps along the top
set uy 80.2
set slot(vdd_units) 81.6
device xtail_src sg13_hv_pmos [expr {$column(tail_gate) + 1.19}] $uy 10 2 1
device xcx_src sg13_hv_pmos [expr {$column(vcx) + 1.19}] $uy 10 2 1
device xrep_load sg13_hv_pmos [expr {$column(rep) + 1.24}] $uy 5 2.1 1
foreach {name net level} [list xtail_src tail_gate 78.0 xcx_src vcx 78.0 xrep_load rep 78.6] {
    via {via2 via3} [strip $name 0] $level 0.4
    drop $name 1 $slot(vdd_units)
}
foreach name {xtail_src xcx_src} { gate $name -1 }
strap xrep_load 0 1
track $vbp_line 60.2 [centre xcx_src]
track $slot(vdd_units) $column(vdd_east) [strip xcx_src 1]
up $column(vdd_east) $slot(vdd_units)
riser $column(tail_gate) $tail_bar 78.0
riser $column(vcx) $xy 78.0
riser $column(cxs) 2.6 $slot(cxs)
riser $column(vcq) $slot(vcq) 84.5
riser $column(rep) $slot(rep) 84.5
riser $column(na) $na_bar 84.5
riser $column(nb) $nb_bar 84.5

set ky 84.5
set slot(vdd_top) 87.3
foreach {name net} {xoff_src_a src_a xoff_da da xoff_db db xoff_src_b src_b xoff_y1n y1n xoff_y2n y2n
                    xoff_na na xoff_vcq vcq xoff_rep rep xoff_nb nb} {
    clamp $name $column($net) $ky $slot(vdd_top)
}
set slot(en) [bar xoff_da 1]
line $slot(en) [centre xoff_src_a] [centre xoff_nb]

# wells: one vdd well over the loads, bleeds and the top row, clear of the pmos cascodes' own wells
rect nwell 2.0 59.0 58.0 88.2
rect nwell 58.0 74.6 124.5 88.2
ntie 3.0 59.62 57.0 59.98
ntie 3.0 87.12 123.5 87.48
track $slot(vdd_top) 3.0 123.5
foreach x {3.4 30.0 58.0 80.0 110.0 123.1} { via {via1 via2} $x $slot(vdd_top) 0.4 }
via {via1 via2} 3.4 59.8 0.4
track 59.8 3.4 $column(vdd_west)
up $column(vdd_west) 59.8
riser $column(vdd_west) 59.8 $slot(vdd_top)
up $column(vdd_west) $slot(vdd_top)
riser $column(vdd_east) $ly $slot(vdd_top)
up $column(vdd_east) $slot(vdd_top)

# ports
name vdd metal3 30.0 $slot(vdd_top)
name vss metal3 124.0 $ty
name en metal5 50.0 $slot(en)
name enb metal3 80.0 $slot(enb)
name inp metal4 $column(inp) 44.0
name inn metal4 $column(inn) 20.0
name qa metal4 $column(qa) 60.0
name qb metal4 $column(qb) 61.0
name vbn metal3 [expr {[centre xrep_sink] + 1.8}] $slot(vbn)
name vbp metal3 100.0 $vbp_line

# inner nets that benches probe, that the matching sets name or that a reader looks for
foreach net {src_a da db src_b y1n y2n tail_gate na nb vcq rep vcx} {
    name $net metal4 $column($net) 70.0
}
foreach net {z1 z1a z2 z2b} { name $net metal4 $column($net) 52.0 }
name cxs metal4 $column(cxs) 25.0

select top cell
gds write build/gds/seigm_pair.gds
quit -noprompt
