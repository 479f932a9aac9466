# seigm_bias, drawn from the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/seigm_bias.tcl
# writes build/gds/seigm_bias.gds; every coordinate is in um

cellname rename (UNNAMED) seigm_bias

# placement
# every transistor is one finger centred on (x, y), with its drain strip on the left and its source strip on
# the right (metal2), and its gate bars (metal2) above and below the finger
proc place {name type x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [expr {$x - ($x1 - $x0) / 2.0}]um [expr {$y - ($y1 - $y0) / 2.0}]um
}

# at 90% via cover the generator's metal2 strip of a 1 um finger ends 0.145 um from its gate bar (M2.b), so
# fingers under 1.5 um take 60%
proc device {name type x y w l} {
    set cover [expr {$w < 1.5 ? 60 : 90}]
    place $name $type $x $y w $w l $l nf 1 guard 0 conn_gates 1 viasrc $cover viadrn $cover
    set ::geometry($name) [list $x $y $w $l]
}

proc strip {name x y l} {
    place $name rppd $x $y w 0.5 l $l nx 1 bar 0 guard 0
    set ::geometry($name) [list $x $y 0.5 $l]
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

proc jog {x y0 y1} {
    rect metal4 [expr {$x - 0.15}] [expr {$y0 - 0.15}] [expr {$x + 0.15}] [expr {$y1 + 0.15}]
}

proc name {net layer x y} {
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $net c $layer
}

# routing
# each band of devices has metal3 tracks above (side 1) and below (side -1), listed from the devices outward
# 0.6 um apart; a terminal reaches its track through a via stack and a metal4 jog, and a track reaches the
# metal4 line of its net in the channel on the left
proc band {y half above below} {
    array unset ::slot
    array unset ::reach
    foreach side {1 -1} nets [list $above $below] {
        set i 0
        foreach net $nets {
            set ::slot($net,$side) [expr {$y + $side * ($half + 0.45 + 0.6 * $i)}]
            incr i
        }
    }
}

# the metal3 pad of a via stack is 0.5 um wide for the minimum area (M3.d), or 0.5 um tall towards its track
# where a finger is too narrow for that
proc pin {x y net side {pad wide}} {
    set track $::slot($net,$side)
    via {via2 via3} $x $y
    if {$pad eq "wide"} {
        rect metal3 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    } else {
        rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15 * $side}] [expr {$x + 0.15}] [expr {$y + 0.35 * $side}]
    }
    jog $x $y $track
    via via3 $x $track
    lappend ::reach($net,$side) $x
}

# terminal spec: net and side; a finger under 1 um long keeps its gate on one side and both strips on the other
# a finger under 1 um wide takes its strips' via stacks at mid-height, with their metal2 widened outwards for
# the minimum area (M2.d)
proc finger {name gate drain source} {
    lassign $::geometry($name) x y w l
    set pad [expr {$w < 1 ? "tall" : "wide"}]
    lassign $gate net side
    pin $x [expr {$y + $side * ($w / 2.0 + 0.22)}] $net $side $pad
    foreach k {-0.5 0.5} spec [list $drain $source] {
        lassign $spec net side
        set sx [expr {$x + $k * ($l + 0.38)}]
        if {$w < 1} {
            rect metal2 $sx [expr {$y - 0.15}] [expr {$sx + ($k > 0 ? 0.36 : -0.36)}] [expr {$y + 0.15}]
            pin $sx $y $net $side tall
        } else {
            pin $sx [expr {$y + $side * max($w / 2.0 - 0.45, 0.05)}] $net $side
        }
    }
}

proc tracks {} {
    foreach key [array names ::reach] {
        lassign [split $key ,] net side
        set y $::slot($key)
        set xs $::reach($key)
        if {[info exists ::line($net)]} {
            lappend xs $::line($net)
            via via3 $::line($net) $y
            lappend ::span($net) $y
        }
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
        if {![info exists ::line($net)]} {
            name $net metal3 [tcl::mathfunc::min {*}$xs] $y
        }
    }
}

# substrate and well ties: a strip of diffusion with its contacts 0.15 um in from every edge, because the
# contact cuts fall on a fixed grid and would otherwise reach the strip's ends (Cnt.c)
proc tie {diffusion contact x0 x1 y} {
    rect $diffusion $x0 [expr {$y - 0.28}] $x1 [expr {$y + 0.28}]
    rect $contact [expr {$x0 + 0.15}] [expr {$y - 0.18}] [expr {$x1 - 0.15}] [expr {$y + 0.18}]
}

# a substrate tie's metal1 runs on to the ring, and a well tie's to the vdd line
proc ptie {x0 x1 y} {
    tie hvpsd hvpsc $x0 $x1 $y
    rect metal1 [expr {$::ring_left + 0.1}] [expr {$y - 0.18}] [expr {$x0 + 0.15}] [expr {$y + 0.18}]
}

# a well tie's via stack must sit clear of every vss track of its band
proc ntie {x0 x1 y} {
    tie hvnsd hvnsc $x0 $x1 $y
    rect metal1 $::line(vdd) [expr {$y - 0.18}] [expr {$x0 + 0.15}] [expr {$y + 0.18}]
    via {via1 via2} $::line(vdd) $y 0.4
    via via3 $::line(vdd) $y
    lappend ::span(vdd) $y
}

# outline: the substrate ring's left, bottom and top edges, and the devices' left edge
set ring_left 0.0
set ring_bottom -34.6
set ring_top 64.5
set left 14.0

# channel: one metal4 line a net; vss and vdd come first, so that no other net's track crosses the via stacks
# of the ring and the well ties
set x 2.0
foreach net {vss vdd en enb iref vbn helper vcn vcp vbp vcpres vcout vbu vbusnk vcu vcures enc encb ready} {
    set line($net) $x
    set x [expr {$x + 0.6}]
}

# dac unit references and cascodes
# the 15 unit references (2.5/20), the 15 unit cascodes (A) and the 15-unit replica (B) share one centre: one
# reference sits in the middle of the cascode row, and the other 14 in three rows above and three below,
# placed point-symmetric about it; A and B fill the 30 places around that reference so that their centroids
# fall on it too, with a dummy at each end of every row
set cx [expr {$left + 53.05}]
set pitch 21.22
set rows {7.0 {-0.5 0.5} 12.4 {-0.5 0.5} 17.8 {-1 0 1}}
foreach sign {1 -1} {
    foreach {offset places} $rows {
        set y [expr {$sign * $offset}]
        if {$sign > 0} {
            band $y 1.62 {vbu vbusnk} {vss}
        } else {
            band $y 1.62 {vss} {vbu vbusnk}
        }
        set i 0
        foreach k $places {
            set name xvbusnk_${sign}_${offset}_$i
            device $name sg13_hv_nmos [expr {$cx + $k * $pitch}] $y 2.5 20
            finger $name [list vbu $sign] [list vbusnk $sign] [list vss [expr {-$sign}]]
            incr i
        }
        set end [expr {[llength $places] / 2.0 + 0.5}]
        foreach k [list -$end $end] side {a b} {
            set name xdummy_ref_${sign}_${offset}_$side
            device $name sg13_hv_nmos [expr {$cx + $k * $pitch}] $y 2.5 20
            finger $name [list vss [expr {-$sign}]] [list vss [expr {-$sign}]] [list vss [expr {-$sign}]]
        }
        tracks
    }
}

band 0 1.62 {vcu vbu} {vbusnk vcures vss}
device xvbusnk_0 sg13_hv_nmos $cx 0 2.5 20
finger xvbusnk_0 {vbu 1} {vbusnk -1} {vss -1}
set order {A A B A B A B B A B A B A B B - - - - - - - - - - - A B A B A B A B A A B A B A B}
set p 1
foreach kind $order {
    if {$kind ne "-"} {
        set name xcas_$p
        device $name sg13_hv_nmos [expr {$cx + ($p - 21) * 2.22}] 0 2 1
        if {$kind eq "A"} {
            finger $name {vcu 1} {vbu 1} {vbusnk -1}
        } else {
            finger $name {vcu 1} {vcu 1} {vcures -1}
        }
    }
    incr p
}
foreach p {0 42} {
    device xdummy_cas_$p sg13_hv_nmos [expr {$cx + ($p - 21) * 2.22}] 0 2 1
    finger xdummy_cas_$p {vss -1} {vss -1} {vss -1}
}
tracks

# substrate ties of the dac rows
foreach y {-9.9 -2.5 9.9} {
    ptie $left [expr {$cx + 53.05}] $y
}

# gain cell enable: the ready detector (a dac unit replica against a long pmos from vbp, each under a cascode
# at the rated length) and the enc and encb gates, with the pmos devices in a well of their own on vdd
set y -27.3
band $y 1.62 {vbu ready enb enc en vbp vcu vcp} {rdymid vdd vss ready enc encmid encb rdytop}
set x [expr {$left + 10.61}]
device xrdyunit sg13_hv_nmos $x $y 2.5 20
finger xrdyunit {vbu 1} {rdymid -1} {vss -1}
set x [expr {$x + 10.61 + 2.5 + 0.91}]
foreach {name width gate drain source} {
    xrdycas 1 vcu ready rdymid
    xoffrdymid 1 enb rdymid vss
    xencn1 1 ready enc vss
    xencn2 1 enb enc vss
    xoffencmid 0.5 enb encmid vss
    xencbn 1 enc encb vss
} {
    device $name sg13_hv_nmos $x $y $width 0.6
    finger $name [list $gate 1] [list $drain -1] [list $source -1]
    set x [expr {$x + 1.82}]
}
set well [expr {$x - 1.82 + 0.91 + 2.5}]
set x [expr {$well + 1.5 + 8.11}]
device xrdysrc sg13_hv_pmos $x $y 1 15
finger xrdysrc {vbp 1} {rdytop -1} {vdd -1}
set x [expr {$x + 8.11 + 2.5 + 0.86}]
foreach {name width gate drain source} {
    xrdypcas 1 vcp ready rdytop
    xoffrdytop 1 en rdytop vdd
    xoffrdy 1 en ready vdd
    xencp1 2 enb encmid vdd
    xencp2 2 ready enc encmid
    xencbp 2 enc encb vdd
} {
    device $name sg13_hv_pmos $x $y $width 0.5
    finger $name [list $gate 1] [list $drain -1] [list $source -1]
    set x [expr {$x + 1.72}]
}
set end [expr {$x - 1.72 + 0.86 + 1.5}]
tracks
rect nwell $well [expr {$y - 3.4}] $end [expr {$y + 3.4}]
foreach side {1 -1} {
    ntie [expr {$well + 1.0}] [expr {$end - 1.0}] [expr {$y + $side * 2.5}]
}

# vbn units, nmos cascode replicas, nmos switches and the bias resistors
# the resistor nets take tracks beyond the strip heads, so that no metal runs over a resistor body: the
# extraction leaves each body a node held by capacitors alone, and its coupling to other nets stopped the
# gmcode transient under KLU (timestep too small at ss_cold); "-" keeps a slot free
set y 34.0
band $y 3.37 {en enb helper vcp vbp - - - - - - - - vcnres vdd vcures vss} \
    {enb iref vbn vcn vbpsnk vbu vbusnk vcu vcout - - - - vss vcoutres vcpres}

# vbn units: two fingers each, common-centroid (R reference diode, H helper, P vbp sink, C vcp sink)
set x [expr {$left + 1.61}]
set i 0
foreach kind {- R H P C C P H R -} {
    set name xvbn_$i
    incr i
    device $name sg13_hv_nmos $x $y 2.5 2
    switch $kind {
        - { finger $name {vss -1} {vss -1} {vss -1} }
        R { finger $name {iref -1} {iref -1} {vss -1} }
        H { finger $name {vbn -1} {helper 1} {vss -1} }
        P { finger $name {vbn -1} {vbpsnk -1} {vss -1} }
        C { finger $name {vbn -1} {vcp 1} {vss -1} }
    }
    set x [expr {$x + 3.22}]
}

# nmos cascode replicas: two fingers each, common-centroid (V the vcn replica, B the vbp cascode), then the
# vcout replica
set x [expr {$x - 3.22 + 1.61 + 2.5 + 1.11}]
set i 0
foreach kind {- V B B V - O} {
    set name xncas_$i
    incr i
    device $name sg13_hv_nmos $x $y [expr {$kind eq "O" ? 6 : 2.5}] 1
    switch $kind {
        - { finger $name {vss -1} {vss -1} {vss -1} }
        V { finger $name {vcn -1} {vcn -1} {vcnres 1} }
        B { finger $name {vcn -1} {vbp 1} {vbpsnk -1} }
        O { finger $name {vcout -1} {vcout -1} {vcoutres -1} }
    }
    set x [expr {$x + 2.22}]
}

# nmos switches, gates above
set x [expr {$x - 2.22 + 1.11 + 2.5 + 0.91}]
foreach {name gate drain source} {
    xeninvn en enb vss
    xoffpass en iref vbn
    xoffvbn enb vbn vss
    xoffvcn enb vcn vss
    xoffvbpsnk enb vbpsnk vss
    xoffvbu enb vbu vss
    xoffvbusnk enb vbusnk vss
    xoffvcu enb vcu vss
    xoffvcout enb vcout vss
} {
    device $name sg13_hv_nmos $x $y 1 0.6
    finger $name [list $gate 1] [list $drain -1] [list $source -1]
    set x [expr {$x + 1.82}]
}
set nmos_end [expr {$x - 1.82 + 0.91}]

# bias resistors: one row of 0.5 um strips at one pitch, each resistor a series of equal strips, with a dummy
# strip at each end; the series links are metal2 at the strip heads
set x [expr {$nmos_end + 3.0 + 0.45}]
set first $x
foreach {resistor count length} {xdummy_res_a 1 18.68 xvcnres 5 18.68 xvcpres 5 19.12 xvcures 5 21.0
                                   xvcoutres 8 20.625 xdummy_res_b 1 20.625} {
    for {set k 1} {$k <= $count} {incr k} {
        strip ${resistor}_$k $x $y $length
        set x [expr {$x + 1.4}]
    }
}

proc head {name side} {
    lassign $::geometry($name) x y w l
    expr {$y + $side * ($l / 2.0 + 0.24)}
}

proc link {a b side} {
    set y [head $a $side]
    rect metal2 [expr {[lindex $::geometry($a) 0] - 0.18}] [expr {$y - 0.185}] \
        [expr {[lindex $::geometry($b) 0] + 0.18}] [expr {$y + 0.185}]
}

# a strip head's metal2 is under the minimum area (M2.d), so its terminal pad runs on 0.35 um past the head
proc terminal {name end net side} {
    set x [lindex $::geometry($name) 0]
    set y [head $name $end]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.15 * $end}] [expr {$x + 0.18}] [expr {$y + 0.35 * $end}]
    pin $x $y $net $side
}

# series chain: the first strip's head on side start, links alternating, and the last strip's free head
proc chain {resistor count start} {
    set side [expr {-$start}]
    for {set k 1} {$k < $count} {incr k} {
        link ${resistor}_$k ${resistor}_[expr {$k + 1}] $side
        set side [expr {-$side}]
    }
    return $side
}

foreach {resistor count start from to} {
    xvcnres 5 1 {vcnres 1} {vss -1}
    xvcpres 5 1 {vdd 1} {vcpres -1}
    xvcures 5 1 {vcures 1} {vss -1}
    xvcoutres 8 -1 {vcoutres -1} {vss -1}
} {
    set end [chain $resistor $count $start]
    terminal ${resistor}_1 $start {*}$from
    terminal ${resistor}_$count $end {*}$to
}
foreach name {xdummy_res_a_1 xdummy_res_b_1} {
    terminal $name 1 vss 1
    terminal $name -1 vss -1
}
tracks
set right [expr {$x - 1.4 + 0.45}]

# substrate ties of the nmos band, clear of the resistor row
foreach side {1 -1} {
    ptie $left [expr {$first - 2.0}] [expr {$y + $side * 4.4}]
}

# pmos band, one n-well on vdd
set y 56.0
band $y 2.87 {en helper vbp vcn vcu vcout vcp vbu} {vdd enb helper vcp vbp vbpmid vbumid vcpres}

# vbp units: two fingers each, common-centroid (H helper diode, N vcn, U vcu and O vcout sources, T vbp and
# Q vbu references)
set x [expr {$left + 1.61}]
set i 0
foreach kind {- H N U O T Q Q T O U N H -} {
    set name xvbp_$i
    incr i
    device $name sg13_hv_pmos $x $y 5 2
    switch $kind {
        - { finger $name {vdd -1} {vdd -1} {vdd -1} }
        H { finger $name {helper 1} {helper 1} {vdd -1} }
        N { finger $name {helper 1} {vcn 1} {vdd -1} }
        U { finger $name {helper 1} {vcu 1} {vdd -1} }
        O { finger $name {helper 1} {vcout 1} {vdd -1} }
        T { finger $name {vbp 1} {vbpmid -1} {vdd -1} }
        Q { finger $name {vbp 1} {vbumid -1} {vdd -1} }
    }
    set x [expr {$x + 3.22}]
}

# pmos cascodes and their replica: two fingers each, common-centroid (R the vcp replica, B the vbp cascode,
# U the vbu cascode)
set x [expr {$x - 3.22 + 1.61 + 2.5 + 1.11}]
set i 0
foreach kind {- R B U U B R -} {
    set name xpcas_$i
    incr i
    device $name sg13_hv_pmos $x $y 5 1
    switch $kind {
        - { finger $name {vdd -1} {vdd -1} {vdd -1} }
        R { finger $name {vcp 1} {vcp 1} {vcpres -1} }
        B { finger $name {vcp 1} {vbp 1} {vbpmid -1} }
        U { finger $name {vcp 1} {vbu 1} {vbumid -1} }
    }
    set x [expr {$x + 2.22}]
}

# pmos switches, gates above
set x [expr {$x - 2.22 + 1.11 + 2.5 + 0.86}]
foreach {name width drain} {
    xeninvp 2 enb
    xoffhelp 1 helper
    xoffvcp 1 vcp
    xoffvbp 1 vbp
    xoffvbpmid 1 vbpmid
    xoffvbumid 1 vbumid
} {
    device $name sg13_hv_pmos $x $y $width 0.5
    finger $name {en 1} [list $drain -1] {vdd -1}
    set x [expr {$x + 1.72}]
}
set pmos_end [expr {$x - 1.72 + 0.86}]
tracks

rect nwell [expr {$left - 1.5}] [expr {$y - 5.0}] [expr {$pmos_end + 1.5}] [expr {$y + 5.0}]
foreach side {1 -1} {
    ntie [expr {$left - 0.5}] [expr {$pmos_end + 0.5}] [expr {$y + $side * 4.0}]
}

# substrate ring, on vss where its bottom and top cross the vss line
set ring_right [expr {$right + 1.5}]
foreach {x0 y0 x1 y1} [list $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.56}] \
                           $ring_left [expr {$ring_top - 0.56}] $ring_right $ring_top \
                           $ring_left $ring_bottom [expr {$ring_left + 0.56}] $ring_top \
                           [expr {$ring_right - 0.56}] $ring_bottom $ring_right $ring_top] {
    rect hvpsd $x0 $y0 $x1 $y1
}
rect hvpsc [expr {$ring_left + 0.1}] [expr {$ring_bottom + 0.1}] [expr {$ring_right - 0.1}] [expr {$ring_bottom + 0.46}]
rect hvpsc [expr {$ring_left + 0.1}] [expr {$ring_top - 0.46}] [expr {$ring_right - 0.1}] [expr {$ring_top - 0.1}]
rect hvpsc [expr {$ring_left + 0.1}] [expr {$ring_bottom + 0.1}] [expr {$ring_left + 0.46}] [expr {$ring_top - 0.1}]
rect hvpsc [expr {$ring_right - 0.46}] [expr {$ring_bottom + 0.1}] [expr {$ring_right - 0.1}] [expr {$ring_top - 0.1}]
foreach y [list [expr {$ring_bottom + 0.28}] [expr {$ring_top - 0.28}]] {
    via {via1 via2} $line(vss) $y 0.4
    via via3 $line(vss) $y
    lappend span(vss) $y
}

# channel lines
foreach net [array names span] {
    set low [tcl::mathfunc::min {*}$span($net)]
    jog $line($net) $low [expr {max([tcl::mathfunc::max {*}$span($net)], $low + 1.0)}]
}

# ports, and the inner nets that the matched sets name (those with no channel line are labelled on their track)
foreach net {vss vdd en enb enc encb iref vbn vcn vcp vbp vcout vbu vcu helper vcpres vbusnk vcures ready} {
    name $net metal4 $line($net) [tcl::mathfunc::min {*}$span($net)]
}

select top cell
gds write build/gds/seigm_bias.gds
quit -noprompt
