# seigm_dac, drawn from the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/seigm_dac.tcl
# writes build/gds/seigm_dac.gds; every coordinate is in um

cellname rename (UNNAMED) seigm_dac

# placement
# a device is placed by the centre of its diffusion, with its gate contacts on one side only (side -1 below,
# 1 above), so that its source and drain strips are free to run on metal2 to tracks on the other side; strips
# are numbered from the left and gate bars are metal2
proc device {name type x y w l nf side {joined ""}} {
    if {$joined eq ""} { set joined [expr {$nf > 1}] }
    set top [expr {$side > 0 ? 1 : 0}]
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 0 topc $top botc [expr {1 - $top}] \
        conn_gates $joined viasrc 90 viadrn 90
    set def [instance list celldef $name]
    select cell $name
    delete
    box 0 0 0 0
    # the generator's origin lies 0.095 um from the diffusion centre, toward the gate contact
    getcell $def child 0 0 parent ${x}um [expr {$y + 0.095 * $side}]um
    identify $name
    set ::geometry($name) [list $x $y $w $l $nf $side]
}

proc strip {name k} {
    lassign $::geometry($name) x y w l nf
    expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}
}

proc finger {name k} {
    lassign $::geometry($name) x y w l nf
    expr {$x + ($k + 0.5 - $nf / 2.0) * ($l + 0.38)}
}

proc bar {name} {
    lassign $::geometry($name) x y w l nf side
    expr {$y + $side * ($w / 2.0 + 0.22)}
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
    rect metal3 [expr {min($x0, $x1) - 0.15}] [expr {$y - 0.15}] [expr {max($x0, $x1) + 0.15}] [expr {$y + 0.15}]
}

proc riser {x y0 y1} {
    rect metal4 [expr {$x - 0.15}] [expr {min($y0, $y1) - 0.15}] [expr {$x + 0.15}] [expr {max($y0, $y1) + 0.15}]
}

proc up {x y} { via via3 $x $y }

# strip k carried on metal2 to the track at y, which must lie on the side away from the gate bar
proc drop {name k y} {
    lassign $::geometry($name) cx cy w l nf side
    if {($y - $cy) * $side > 0.01} { error "$name strip $k cannot reach $y past its gate bar" }
    set x [strip $name $k]
    rect metal2 [expr {$x - 0.1}] [expr {min($y, $cy)}] [expr {$x + 0.1}] [expr {max($y, $cy)}]
    via via2 $x $y
    return $x
}

# strip k lifted to metal4 inside the device, off its centre on a narrow one to keep clear of the gate bar
proc lift {name k} {
    lassign $::geometry($name) cx cy w l nf side
    set x [strip $name $k]
    via {via2 via3} $x [expr {$cy - $side * max(0, 0.55 - $w / 2.0)}] 0.4
    return $x
}

# gate of finger k by a metal2 stub from its bar to the track at y
proc gate {name k y} {
    set x [finger $name $k]
    set g [bar $name]
    rect metal2 [expr {$x - 0.15}] [expr {min($y, $g)}] [expr {$x + 0.15}] [expr {max($y, $g)}]
    via via2 $x $y
    return $x
}

# a dummy: one metal2 plate over both strip ends and the gate bar shorts it; dx and dy place a device of
# the unit at one of its copies
proc short {name {dx 0} {dy 0}} {
    lassign $::geometry($name) cx cy w l nf side
    set inner [expr {$dy + $cy + $side * ($w / 2.0 - 0.3)}]
    set outer [expr {$dy + [bar $name] + $side * 0.145}]
    rect metal2 [expr {$dx + [strip $name 0] - 0.1}] $inner [expr {$dx + [strip $name 1] + 0.1}] $outer
}

proc name {net layer x y} {
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $net c $layer
}

proc ptie {x0 y x1} { rect hvpsc $x0 [expr {$y - 0.18}] $x1 [expr {$y + 0.18}] }
# magic draws the end contacts of an n-tap 0.02 um from its ends, so its diffusion is carried 0.2 um further
proc ntie {x0 y x1} {
    rect hvnsd [expr {$x0 - 0.2}] [expr {$y - 0.18}] [expr {$x1 + 0.2}] [expr {$y + 0.18}]
    rect hvnsc $x0 [expr {$y - 0.18}] $x1 [expr {$y + 0.18}]
}

# extent of a list of points, for a track that must reach them all
proc reach {args} { list [tcl::mathfunc::min {*}$args] [tcl::mathfunc::max {*}$args] }

# unit: source 2.5/20, cascode 2/1 and its clamp; the unit's origin is the centre of the source
# the source's bar (vbu) is below it and the cascode's (vcu) and the clamp's (enb) above them, so the mid
# net runs up on metal2 from the source's left strip into the cascode and across to the clamp
load seigm_dac_unit
device xsource sg13_hv_nmos 0 0 2.5 20 1 -1
device xcascode sg13_hv_nmos -10.88 2.75 2 1 1 1
device xoffmid sg13_hv_nmos -8.4 2.75 0.5 0.6 1 1
rect metal2 -10.29 1.0 -10.09 2.0
rect metal2 -10.29 1.6 -8.79 1.9
rect metal2 -8.99 1.6 -8.79 2.75
rect metal2 -8.01 0 -7.81 2.75
via via2 -7.91 0
via via2 10.19 0

# dummy unit: the source alone, which is what sets a unit's current and needs the same surroundings at the
# array's edge; a cascode and clamp in every dummy would add 100 devices to every simulation of the channel
load seigm_dac_dummy
device xsource sg13_hv_nmos 0 0 2.5 20 1 -1
via via2 10.19 0
load seigm_dac

# unit array: every active unit, both sides and the tracking and keep units, in 11 columns by 12 rows with one
# spare, inside a ring of dummy units; row r has the tracks vbu (r - 1.47), vss (r), the unit outputs (r + 2.2), enb
# (r + 3.22) and vcu (r + 3.97), and a substrate tie at r - 2.4
set pitch_x 23.6
set pitch_y 7.2
set x0 20.0
set y0 33.0
set columns 13
set rows 14
proc column {c} { expr {$::x0 + $c * $::pitch_x} }
proc row {r} { expr {$::y0 + $r * $::pitch_y} }

# the units are read from the netlist that cells/seigm_dac.py writes, so the drawing follows its names
set netlist [open cells/seigm_dac.spice]
set units {}
foreach text [split [read $netlist] \n] {
    if {[regexp {^(x\S+) (\S+) vbu vcu enb vss seigm_dac_unit} $text all unit net]} {
        dict lappend units $net $unit
    }
}
close $netlist

# points of the active grid pair up through the centre (column 6, between rows 6 and 7), so every set drawn
# in whole pairs has its centroid there; pairs are ranked by their distance from the centre
set pairs {}
for {set r 1} {$r <= 6} {incr r} {
    for {set c 1} {$c <= 11} {incr c} {
        set dx [expr {($c - 6) * $pitch_x}]
        set dy [expr {($r - 6.5) * $pitch_y}]
        lappend pairs [list [expr {$dx * $dx + $dy * $dy}] $c $r]
    }
}
set pairs [lsort -real -index 0 $pairs]

# bit 0 of each side takes the nearest pair, one unit either side of the centre, and the keep unit the
# farthest, opposite a spare dummy; each other set spreads its pairs evenly over the ranking, a and b in
# turn, so that a gradient that grows away from the centre reaches every set in proportion to its size
set spread {groupa1 groupb1 icgate groupa2 groupb2 groupa3 groupb3 groupa4 groupb4 groupa5 groupb5}
set tokens {}
set order 0
foreach net $spread {
    set count [llength [dict get $units $net]]
    if {$count % 2} { error "$net has $count units, which cannot be drawn in pairs" }
    for {set k 0} {$k < $count / 2} {incr k} {
        lappend tokens [list [expr {($k + 0.5) / ($count / 2)}] $order $net]
    }
    incr order
}
set tokens [lsort -real -index 0 [lsort -integer -index 1 $tokens]]
if {[llength $tokens] + 2 != [llength $pairs]} { error "[llength $tokens] pairs of units for [llength $pairs] places" }

set taken [dict create]
foreach net [dict keys $units] { dict set taken $net 0 }
proc take {net} {
    set index [dict get $::taken $net]
    dict incr ::taken $net
    lindex [dict get $::units $net] $index
}

set plan [dict create]
lassign [lindex $pairs 0] d c r
dict set plan $c,$r [list [take groupa0] groupa0]
dict set plan [expr {12 - $c}],[expr {13 - $r}] [list [take groupb0] groupb0]
lassign [lindex $pairs end] d c r
dict set plan $c,$r [list [take dump] dump]
foreach token $tokens place [lrange $pairs 1 end-1] {
    set net [lindex $token 2]
    lassign $place d c r
    dict set plan $c,$r [list [take $net] $net]
    dict set plan [expr {12 - $c}],[expr {13 - $r}] [list [take $net] $net]
}
dict for {net names} $units {
    if {[dict get $taken $net] != [llength $names]} { error "$net: [dict get $taken $net] of [llength $names] units placed" }
}

# output trunks on metal4, one for each net in each column that has its units, and the buses below the array
set outputs {dump icgate groupa0 groupa1 groupa2 groupa3 groupa4 groupa5 groupb0 groupb1 groupb2 groupb3 groupb4 groupb5}
set n 0
foreach net $outputs {
    set offset($net) [expr {-6.0 + 0.6 * $n}]
    set bus($net) [expr {22.2 + 0.6 * $n}]
    set ends($net) {}
    incr n
}

set left(ring) 1.18
set left(vss) 4.0
set left(vbu) 6.0
set left(vcu) 6.6
set left(enb) 7.2
set right(vss) 316.5
set right(ring) 318.18

for {set r 0} {$r < $rows} {incr r} {
    set y [row $r]
    for {set c 0} {$c < $columns} {incr c} {
        set x [column $c]
        if {[dict exists $plan $c,$r]} {
            lassign [dict get $plan $c,$r] unit net
        } else {
            set unit xdummy_${c}_$r
            set net ""
        }
        box 0 0 0 0
        if {$net eq ""} {
            # dummy: its source shorted and tied to vss through its own source strip
            getcell seigm_dac_dummy child 0 0 parent ${x}um ${y}um
            identify $unit
            short xsource $x $y
            continue
        }
        getcell seigm_dac_unit child 0 0 parent ${x}um ${y}um
        identify $unit
        via via2 [expr {$x + 8.0}] [expr {$y - 1.47}]
        via via2 [expr {$x - 10.88}] [expr {$y + 3.97}]
        via via2 [expr {$x - 8.4}] [expr {$y + 3.22}]
        # the clamp's short gate bar is widened upward to metal2's least area
        rect metal2 [expr {$x - 8.55}] [expr {$y + 3.075}] [expr {$x - 8.25}] [expr {$y + 3.6}]
        via via2 [expr {$x - 11.57}] [expr {$y + 2.2}]
        track [expr {$y + 2.2}] [expr {$x - 11.57}] [expr {$x + $offset($net)}]
        up [expr {$x + $offset($net)}] [expr {$y + 2.2}]
        lappend top($c,$net) [expr {$y + 2.2}]
    }

    # row tracks and the substrate tie, strapped to the ring at both ends
    track $y $left(ring) $right(ring)
    foreach x [list $left(ring) $right(ring)] { via {via1 via2} $x $y 0.4 }
    foreach x [list $left(vss) $right(vss)] { up $x $y }
    ptie $left(ring) [expr {$y - 2.4}] $right(ring)
    if {$r > 0 && $r < $rows - 1} {
        set east [expr {[column [expr {$columns - 1}]] + 10.6}]
        track [expr {$y - 1.47}] $left(vbu) $east
        track [expr {$y + 3.22}] $left(enb) $east
        track [expr {$y + 3.97}] $left(vcu) $east
        up $left(vbu) [expr {$y - 1.47}]
        up $left(enb) [expr {$y + 3.22}]
        up $left(vcu) [expr {$y + 3.97}]
    }
}

foreach key [array names top] {
    lassign [split $key ,] c net
    set x [expr {[column $c] + $offset($net)}]
    riser $x $bus($net) [tcl::mathfunc::max {*}$top($key)]
    up $x $bus($net)
    lappend ends($net) $x
}

set first [row 1]
set last [row [expr {$rows - 2}]]
riser $left(vbu) [expr {$first - 1.47}] [expr {$last - 1.47}]
riser $left(vcu) [expr {$first + 3.97}] [expr {$last + 3.97}]

# the probed unit: its mid node is labelled for the dac bench
foreach key [dict keys $plan] {
    lassign [dict get $plan $key] unit net
    if {$unit eq "xunita5_0"} {
        lassign [split $key ,] c r
        set x [column $c]
        set y [row $r]
        rect metal2 [expr {$x - 10.29}] [expr {$y + 1.2}] [expr {$x - 10.09}] [expr {$y + 1.5}]
        name xunita5_0_mid metal2 [expr {$x - 10.19}] [expr {$y + 1.35}]
    }
}

# periphery: a row of nmos (gates below, strips up to the tracks and buses above) over a row of pmos (gates
# above, strips down to the tracks below), with the gate tracks between them
set row_n 17.5
set row_p 9.0
set slot(casa) 19.7
set slot(casb) 20.3
set slot(vss) 20.9
set slot(ix) 21.5
set slot(enb) 13.8
set slot(s1) 13.2
set slot(s2) 12.6
set slot(s3) 12.0
set slot(s4) 11.4
set slot(vdd) 6.8
set slot(t1) 6.2
set slot(t2) 5.6
set slot(t3) 5.0
set slot(t4) 4.4
set gap 1.5

# tracking source: the diode's five fingers and the copies into ixa and ixb in one row, dummies at the ends;
# the diode's centroid is the middle finger and each copy sits one pitch to a side of it
set roles {dummy diode diode copy_a diode copy_b diode diode dummy}
set ic_pitch 5.6
set x 14.5
set i 0
set diode {}
foreach role $roles {
    set name xic${role}_$i
    device $name sg13_hv_pmos $x $row_p 2 4 1 1
    drop $name 0 $slot(vdd)
    switch $role {
        dummy { short $name }
        diode { lappend diode [drop $name 1 $slot(t1)] }
        copy_a { lappend copy_a [drop $name 1 $slot(t2)] }
        copy_b { lappend copy_b [drop $name 1 $slot(t3)] }
    }
    if {$role ne "dummy"} { lappend icgates [gate $name 0 $slot(s3)] }
    set x [expr {$x + $ic_pitch}]
    incr i
}
set line(icgate) [expr {14.5 + 4.5 * $ic_pitch}]

# dump diode and the pmos clamps
set x [expr {$x - $ic_pitch + 2.34 + $gap + 6.9}]
device xdump sg13_hv_pmos $x $row_p 2 1 10 1
for {set k 0} {$k <= 10} {incr k 2} { drop xdump $k $slot(vdd) }
for {set k 1} {$k <= 10} {incr k 2} { lappend dumps [drop xdump $k $slot(t4)] }
set dumpgate [gate xdump 0 $slot(s1)]
set line(dump) [finger xdump 5]
set x [expr {$x + 6.9 + $gap + 0.44}]
device xoffdump sg13_hv_pmos $x $row_p 1 0.5 1 1
lappend dumps [drop xoffdump 0 $slot(t4)]
drop xoffdump 1 $slot(vdd)
set engates [gate xoffdump 0 $slot(s2)]
set x [expr {$x + 0.88 + $gap}]
device xofficgate sg13_hv_pmos $x $row_p 1 0.5 1 1
lappend diode [drop xofficgate 0 $slot(t1)]
drop xofficgate 1 $slot(vdd)
lappend engates [gate xofficgate 0 $slot(s2)]
set ic_end [expr {$x + 1.5}]

track $slot(t1) {*}[reach {*}$diode $line(icgate)]
track $slot(s3) {*}[reach {*}$icgates $line(icgate)]
track $slot(t4) {*}[reach {*}$dumps $line(dump)]
track $slot(s1) {*}[reach $dumpgate $line(dump)]
track $slot(s2) {*}[reach {*}$engates]
riser $line(icgate) $slot(t1) $bus(icgate)
riser $line(dump) $slot(t4) $bus(dump)
foreach y [list $slot(t1) $slot(s3) $bus(icgate)] { up $line(icgate) $y }
foreach y [list $slot(t4) $slot(s1) $bus(dump)] { up $line(dump) $y }
lappend ends(icgate) $line(icgate)
lappend ends(dump) $line(dump)

# output cascodes and their clamps, right of the tracking source
set x [expr {$ic_end + 6.0 + 6.9}]
device xouta sg13_hv_nmos $x $row_n 2.5 1 10 -1
set x [expr {$x + 6.9 + $gap + 0.49}]
device xoffcasa sg13_hv_nmos $x $row_n 1 0.6 1 -1
set x [expr {$x + 0.98 + $gap}]
device xoffcasb sg13_hv_nmos $x $row_n 1 0.6 1 -1
set x [expr {$x + 0.49 + $gap + 6.9}]
device xoutb sg13_hv_nmos $x $row_n 2.5 1 10 -1
set vcout {}
foreach side {a b} copy {t2 t3} {
    set name xout$side
    set drains {}
    for {set k 0} {$k <= 10} {incr k 2} { lappend drains [drop $name $k $slot(ix)] }
    for {set k 1} {$k <= 10} {incr k 2} { lappend cas$side [drop $name $k $slot(cas$side)] }
    lappend vcout [gate $name 5 $slot(s4)]
    track $slot(ix) {*}[reach {*}$drains]
    set line(ix$side) [finger $name 8]
    riser $line(ix$side) $slot($copy) $slot(ix)
    up $line(ix$side) $slot(ix)
    up $line(ix$side) $slot($copy)
    lappend cas$side [drop xoffcas$side 0 $slot(cas$side)]
    drop xoffcas$side 1 $slot(vss)
    lappend enbs [gate xoffcas$side 0 $slot(enb)]
}
track $slot(s4) {*}[reach {*}$vcout]
track $slot(t2) {*}[reach {*}$copy_a $line(ixa)]
track $slot(t3) {*}[reach {*}$copy_b $line(ixb)]

# steering switches and drivers, one block a bit: the four switches of both sides, the nor of the code
# bit with enb (its two nmos in one device with split gates), the stack clamp and the inverter over
# pmos nor and inverter to their right; shunt, steer and nor run between the rows on metal4
set x [expr {[strip xoutb 10] + 6.0}]
set widths {1 1 1 1 2 4}
for {set b 0} {$b < 6} {incr b} {
    set nf [lindex $widths $b]
    set steers {}
    set shunts {}
    foreach kind {steer shunt} {
        foreach side {a b} {
            set name x$kind$side$b
            set x [expr {$x + $nf * 0.49}]
            device $name sg13_hv_nmos $x $row_n 2 0.6 $nf -1
            for {set k 0} {$k <= $nf} {incr k 2} {
                if {$kind eq "steer"} {
                    lappend cas$side [drop $name $k $slot(cas$side)]
                } else {
                    lappend ends(dump) [drop $name $k $bus(dump)]
                }
            }
            for {set k 1} {$k <= $nf} {incr k 2} { lappend ends(group$side$b) [drop $name $k $bus(group$side$b)] }
            lappend ${kind}s [gate $name 0 $slot([expr {$kind eq "steer" ? "s1" : "s2"}])]
            set x [expr {$x + $nf * 0.49 + $gap}]
        }
    }

    set x [expr {$x + 0.98}]
    device xnorn$b sg13_hv_nmos $x $row_n 1 0.6 2 -1 0
    drop xnorn$b 0 $slot(vss)
    drop xnorn$b 2 $slot(vss)
    set line(shunt) [lift xnorn$b 1]
    set gm [gate xnorn$b 0 $slot(s3)]
    lappend enbs [gate xnorn$b 1 $slot(enb)]
    set x [expr {$x + 0.98 + $gap + 0.49}]
    device xoffnor$b sg13_hv_nmos $x $row_n 0.5 0.6 1 -1
    set line(nor) [lift xoffnor$b 0]
    drop xoffnor$b 1 $slot(vss)
    lappend enbs [gate xoffnor$b 0 $slot(enb)]
    set x [expr {$x + 0.98 + $gap}]
    device xinvn$b sg13_hv_nmos $x $row_n 1 0.6 1 -1
    set line(steer) [lift xinvn$b 0]
    drop xinvn$b 1 $slot(vss)
    lappend shunts [gate xinvn$b 0 $slot(s2)]

    set x [expr {$x + 0.49 + $gap + 0.88}]
    device xnorp$b sg13_hv_pmos $x $row_p 1 0.5 2 1 0
    drop xnorp$b 0 $slot(vdd)
    set nor [drop xnorp$b 1 $slot(t1)]
    set shunt [drop xnorp$b 2 $slot(t2)]
    lappend enbs [gate xnorp$b 0 $slot(enb)]
    lappend gm [gate xnorp$b 1 $slot(s3)]
    set x [expr {$x + 0.88 + $gap + 0.44}]
    device xinvp$b sg13_hv_pmos $x $row_p 1 0.5 1 1
    set steer [drop xinvp$b 0 $slot(t3)]
    drop xinvp$b 1 $slot(vdd)
    lappend shunts [gate xinvp$b 0 $slot(s2)]

    track $slot(s1) {*}[reach {*}$steers $line(steer)]
    track $slot(s2) {*}[reach {*}$shunts $line(shunt)]
    track $slot(s3) {*}[reach {*}$gm]
    track $slot(t1) $nor $line(nor)
    track $slot(t2) $shunt $line(shunt)
    track $slot(t3) $steer $line(steer)
    riser $line(shunt) $slot(t2) $row_n
    riser $line(nor) $slot(t1) $row_n
    riser $line(steer) $slot(t3) $row_n
    up $line(shunt) $slot(s2)
    up $line(shunt) $slot(t2)
    up $line(nor) $slot(t1)
    up $line(steer) $slot(s1)
    up $line(steer) $slot(t3)
    name gm$b metal3 [lindex $gm 0] $slot(s3)
    name shunt$b metal3 $shunt $slot(t2)
    name steer$b metal3 $steer $slot(t3)
    name nor$b metal3 $nor $slot(t1)
    set x [expr {$x + 0.44 + 3.0}]
}
set periphery_end $x

# buses from the trunks to the switches
foreach net $outputs {
    track $bus($net) {*}[reach {*}$ends($net)]
}

# supply and enable tracks of the periphery
track $slot(casa) {*}[reach {*}$casa]
track $slot(casb) {*}[reach {*}$casb]
track $slot(vss) $left(ring) $right(ring)
track $slot(enb) $left(enb) {*}[lrange [reach {*}$enbs] 1 1]
track $slot(vdd) 10.0 $periphery_end
riser $left(enb) $slot(enb) [expr {$last + 3.22}]
up $left(enb) $slot(enb)
foreach x [list $left(vss) $right(vss)] {
    rect metal4 [expr {$x - 1.0}] [expr {$slot(vss) - 0.5}] [expr {$x + 1.0}] [expr {[row [expr {$rows - 1}]] + 0.5}]
    up $x $slot(vss)
}
foreach x [list $left(ring) $right(ring)] { via {via1 via2} $x $slot(vss) 0.4 }

# n-well of the pmos row, tied to vdd along its length
set well_end [expr {$periphery_end - 1.0}]
rect nwell 10.0 [expr {$slot(vdd) - 0.8}] $well_end [expr {$row_p + 1.62}]
ntie 11.0 $slot(vdd) [expr {$well_end - 1.0}]
foreach i {0 2 4 6} {
    via {via1 via2} [expr {14.5 + ($i + 0.5) * $ic_pitch}] $slot(vdd) 0.4
}
via {via1 via2} [expr {$well_end - 1.2}] $slot(vdd) 0.4

# substrate ties: under the nmos row and the ring around the DAC
ptie $left(ring) [expr {$row_n - 2.4}] $right(ring)
set ring_top [expr {[row [expr {$rows - 1}]] + 4.8}]
rect hvpsc 1.0 2.0 [expr {$right(ring) + 0.18}] 2.36
rect hvpsc 1.0 [expr {$ring_top - 0.18}] [expr {$right(ring) + 0.18}] [expr {$ring_top + 0.18}]
rect hvpsc 1.0 2.0 1.36 [expr {$ring_top + 0.18}]
rect hvpsc [expr {$right(ring) - 0.18}] 2.0 [expr {$right(ring) + 0.18}] [expr {$ring_top + 0.18}]

# ports
name vss metal4 $left(vss) 60
name vdd metal3 12.0 $slot(vdd)
name en metal3 [lindex $engates 0] $slot(s2)
name enb metal4 $left(enb) 60
name vbu metal4 $left(vbu) 60
name vcu metal4 $left(vcu) 60
name vcout metal3 [lindex $vcout 0] $slot(s4)
name ixa metal4 $line(ixa) 10.0
name ixb metal4 $line(ixb) 10.0

# inner nets that benches probe, that the matching sets name or that a reader looks for
name casa metal3 [lindex $casa 0] $slot(casa)
name casb metal3 [lindex $casb 0] $slot(casb)
foreach net $outputs {
    name $net metal3 [lindex $ends($net) 0] $bus($net)
}

select top cell
gds write build/gds/seigm_dac.gds
quit -noprompt
