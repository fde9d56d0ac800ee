# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# writes build/layout/*.gds; every size is in um

# delay cell as in xschem/delaycell.sch; tap inverter, tap buffer and start force as in spice/ring.spice
array set size {
    MSP {1.67 2}    MIP {0.6 0.26}   MKP {0.3 0.26}   MKSP {0.42 2}
    MSN {1.0 5.4}   MIN {0.3 0.26}   MKN {0.3 0.26}   MKSN {0.25 5.4}
    MF {0.15 0.13}  TP {0.3 0.3}     TN {0.15 0.3}    BP {1 0.13}   BN {0.5 0.13}
    MFP {0.3 0.13}  MFN {0.15 0.13}
}

# limiter as in spice/line.spice, with the fingers of the tail and loads; the pair is drawn as
# A B B A, so ML1 and ML2 keep two
array set size {
    ML0 {9.6 2 8}   ML1 {32 0.5 2}   ML2 {32 0.5 2}   ML3 {2.7 2.25}  ML4 {2.7 2.25}
    ML5 {4.8 2 4}   ML6 {2.7 2.25}   ML7 {4.8 2 4}    ML8 {2.7 2.25}
}

# tuning cell as in xschem/tuning.sch, a unit of a bus instance (MP0[8:0]) sized alone; a third
# figure splits a device into parts drawn side by side, as the limiter's fingers
array set size {
    MP0 {4.8 8}  MP1 {4.8 8}  MP2 {7.2 16 2}  MP3 {4.8 8}  MP4 {7.2 16 2}  MP5 {4.8 8}  MP6 {6.6 40}  MP7 {9.6 16 2}
    MPB {4.8 32}  MPK {0.6 2}
    MN0 {2.55 17}  MN1 {2.55 17}  MN2 {2.55 17}  MN3 {2.55 17}  MN4 {2.55 17}  MN5 {0.64 17}  MNB {0.64 17}
    MN6 {1 60}  MC2 {4 1}  MC4 {4 1}  MCB {1 1}
    MT {1.2 16}  MTR {1.2 16}  MTK {1.2 16}  MEN {9 0.13 3}  MENR {1 0.13}  MENK {1 0.13}
    RT {0.5 30}  RR {0.5 30}  RK {0.5 30}  RG {0.5 19.2}
}
array set units {MP0 9 MP1 6 MN0 6 MT 9 RT 9 MN6 16}

# the stages whose taps drive a buffer pair, and the names of the buffer outputs
set buffered {li.5 {loi_p loi_n} lq.5 {loq_p loq_n}}
for {set k 0} {$k < 12} {incr k} { dict set buffered ring.$k [list tap${k}_p tap${k}_n] }

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
# cells are drawn afresh, never over a stale .mag
file delete {*}[glob -nocomplain $out/*.mag]
drc off
snap internal

proc w {device} { expr {double([lindex $::size($device) 0])} }
proc l {device} { expr {double([lindex $::size($device) 1])} }
proc fingers {device} { expr {[llength $::size($device)] > 2 ? [lindex $::size($device) 2] : 1} }
proc part {device} { expr {[w $device] / [fingers $device]} }
proc units {device} { expr {[info exists ::units($device)] ? $::units($device) : 1} }
proc um {value} { format %.3f $value }

# every shape goes through the placement of the block being drawn: x0 y0, a mirror in x, a flip in y
set place {0 0 0 0}

proc placed {x y} { at $::place $x $y }

proc at {placement x y} {
    lassign $placement x0 y0 mirror flip
    list [expr {$mirror ? $x0 - $x : $x0 + $x}] [expr {$flip ? $y0 - $y : $y0 + $y}]
}

# edges go to the nearest point of the 5 nm grid, halves downwards, so a centred size of an odd
# number of grid steps keeps its size
proc on_grid {value} { expr {floor($value / 0.005 + 0.5 - 1e-6) * 0.005} }

proc rect {layer x1 y1 x2 y2} {
    lassign [placed $x1 $y1] x1 y1
    lassign [placed $x2 $y2] x2 y2
    box values [um [on_grid [expr {min($x1, $x2)}]]] [um [on_grid [expr {min($y1, $y2)}]]] \
        [um [on_grid [expr {max($x1, $x2)}]]] [um [on_grid [expr {max($y1, $y2)}]]]
    paint $layer
}

proc square {layer x y half {high ""}} {
    if {$high eq ""} { set high $half }
    rect $layer [expr {$x - $half}] [expr {$y - $high}] [expr {$x + $half}] [expr {$y + $high}]
}

proc label_at {text layer x y} {
    lassign [placed $x $y] x y
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $text c $layer
}

proc hwire {layer x1 x2 y {width 0.2}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $width / 2}] [expr {max($x1, $x2)}] [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 {width 0.26}} {
    rect $layer [expr {$x - $width / 2}] [expr {min($y1, $y2)}] [expr {$x + $width / 2}] [expr {max($y1, $y2)}]
}

# wire through a list of points, each segment carried half a width past its ends
proc path {layer width points} {
    set half [expr {$width / 2}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# vias; metal3 of via23 is kept to the track width, so pins on neighbouring tracks clear each other
proc via1_bus {x y} { square m1 $x $y 0.15; square via1 $x $y 0.1 }
proc via12 {x y} { via1_bus $x $y; square m2 $x $y 0.15 0.25 }
proc via12_channel {x y} { via1_bus $x $y; square m2 $x $y 0.15 0.1 }
proc via23 {x y} { square m2 $x $y 0.15; square m3 $x $y 0.17 0.1; square via2 $x $y 0.1 }
proc via34 {x y} { square m3 $x $y 0.15 0.25; square via3 $x $y 0.1; square m4 $x $y 0.15 }
proc via45 {x y} { square m4 $x $y 0.15 0.25; square via4 $x $y 0.1; square m5 $x $y 0.15 }

proc polycontact {x y} { square poly $x $y 0.15; square pc $x $y 0.08; square m1 $x $y 0.15 }

# metal1 over a whole diffusion contact
proc cover {x y height} { vwire m1 $x [expr {$y - max($height, 0.3) / 2}] [expr {$y + max($height, 0.3) / 2}] }

# diffusion contact column centred on x
proc contact {diff cont x y height} {
    set cut [expr {max($height - 0.14, 0.16)}]
    rect $diff [expr {$x - 0.15}] [expr {$y - max($height, 0.3) / 2}] [expr {$x + 0.15}] [expr {$y + max($height, 0.3) / 2}]
    rect $cont [expr {$x - 0.08}] [expr {$y - $cut / 2}] [expr {$x + 0.08}] [expr {$y + $cut / 2}]
}

# one row of devices on one diffusion, left to right from a contact centred on x
# items: {c height} contact, {g width length} gate, {s gap} shared node without contact
# returns the centre of every item
proc strip {diff cont x y items} {
    set centres {}
    set previous {}
    set count [llength $items]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $items $i] kind size length
        set size [expr {double($size)}]
        if {$kind eq "c"} {
            if {$previous eq "g"} { set x [expr {$x + 0.22}] }
            contact $diff $cont $x $y $size
            lappend centres $x
        } elseif {$kind eq "g"} {
            # 0.22 from a contact, so poly clears a wider contact's diffusion by 0.07
            if {$previous eq "c"} { set x [expr {$x + 0.22}] }
            rect $diff [expr {$x - 0.07}] [expr {$y - $size / 2}] [expr {$x + $length + 0.07}] [expr {$y + $size / 2}]
            lappend centres [expr {$x + $length / 2.0}]
            set x [expr {$x + $length}]
            set width $size
        } else {
            set next [lindex $items [expr {$i + 1}] 1]
            if {$width >= $next} {
                rect $diff $x [expr {$y - $width / 2}] [expr {$x + 0.23}] [expr {$y + $width / 2}]
            } else {
                rect $diff [expr {$x + $size - 0.23}] [expr {$y - $next / 2}] [expr {$x + $size}] [expr {$y + $next / 2}]
            }
            rect $diff $x [expr {$y - min($width, $next) / 2}] [expr {$x + $size}] [expr {$y + min($width, $next) / 2}]
            lappend centres [expr {$x + $size / 2}]
            set x [expr {$x + $size}]
        }
        set previous $kind
    }
    return $centres
}

# contact, gate, contact of one device, or of its fingers
proc device {device {length ""}} {
    set width [expr {[w $device] / [fingers $device]}]
    if {$length eq ""} { set length [l $device] }
    set items [list [list c $width]]
    for {set i 0} {$i < [fingers $device]} {incr i} { lappend items [list g $width $length] [list c $width] }
    return $items
}

# stage columns and the row grid, both from the sizes
proc geometry {} {
    global x grid column
    foreach {name p n} {s MSP MSN i MIP MIN k MKP MKN ks MKSP MKSN tap TP TN buffer BP BN} {
        set column($name) [expr {max([l $p], [l $n])}]
    }
    set x(rail_l) 0
    set x(s1) [expr {0.22 + $column(s) / 2}]
    set x(i1) [expr {0.6 + $column(s) + $column(i) / 2}]
    set x(y_p) [expr {0.82 + $column(s) + $column(i)}]
    set x(k1) [expr {$x(y_p) + 0.22 + $column(k) / 2}]
    set x(ks1) [expr {$x(y_p) + 0.6 + $column(k) + $column(ks) / 2}]
    set x(mid) [expr {$x(y_p) + 0.82 + $column(k) + $column(ks)}]
    # outside the main devices: tap inverter, tap buffer and start force, contacts 0.51 apart
    set x(t_p) -0.51
    set x(tap_p) [expr {$x(t_p) - 0.44 - $column(tap)}]
    set x(buffer_p) [expr {$x(tap_p) - 0.51}]
    set x(b_p) [expr {$x(buffer_p) - 0.44 - $column(buffer)}]
    set x(f2_y) [expr {$x(b_p) - 0.51}]
    set x(f2_vdd) [expr {$x(f2_y) - 0.44 - [l MF]}]
    set x(f2_pc) [expr {$x(f2_vdd) + 0.42 + [l MF] / 2}]
    set x(left) [expr {$x(f2_vdd) - 0.255}]
    foreach {a b} {rail_l rail_r s1 s2 i1 i2 y_p y_n k1 k2 ks1 ks2 t_p t_n tap_p tap_n f2_y f1_y f2_vdd f1_vss
                   f2_pc f1_pc buffer_p buffer_n b_p b_n left right} {
        set x($b) [expr {2 * $x(mid) - $x($a)}]
    }
    set x(a_p) [expr {$x(y_p) - 0.92}]
    set x(a_n) [expr {$x(y_n) - 0.92}]
    set grid(pitch) [expr {$x(right) - $x(left)}]

    set wn 0.3
    set wp 0.3
    foreach device {MSN MIN MKN MKSN MF TN BN MFN} { set wn [expr {max($wn, [w $device] / [fingers $device])}] }
    foreach device {MSP MIP MKP MKSP TP BP MFP} { set wp [expr {max($wp, [w $device] / [fingers $device])}] }
    set grid(wn) $wn
    set grid(wp) $wp
    set grid(force) 0.95
    set grid(nbus) 1.45
    set grid(npc) 1.95
    set grid(yn) [expr {2.5 + $wn / 2}]
    # three metal1 tracks between the device rows: y_n keeper, inputs, y_p keeper
    set grid(t2) [expr {$grid(yn) + $wn / 2 + 0.35}]
    set grid(t1) [expr {$grid(t2) + 0.65}]
    set grid(t3) [expr {$grid(t1) + 0.65}]
    set grid(well) [expr {$grid(t3) + 0.1}]
    set grid(yp) [expr {$grid(t3) + 0.45 + $wp / 2}]
    set grid(ppc) [expr {$grid(yp) + $wp / 2 + 0.25}]
    set grid(pbus) [expr {$grid(ppc) + 0.3}]
    set grid(height) [expr {$grid(ppc) + 1.4}]
    set grid(vdd) [expr {$grid(height) - 0.5}]
    # stage links on metal3, the p side above the nMOS row and the n side below the pMOS row
    set grid(plink) [expr {$grid(yn) + $wn / 2 + 0.1}]
    set grid(nlink) [expr {$grid(yp) - $wp / 2 + 0.2}]
}

# rails, ties and well of a stage row
proc rails {x1 x2} {
    global grid
    set y $grid(vdd)
    rect m1 $x1 0 $x2 0.5
    rect m1 $x1 $y $x2 $grid(height)
    rect psd $x1 0.05 $x2 0.45
    rect psc [expr {$x1 + 0.2}] 0.12 [expr {$x2 - 0.2}] 0.38
    rect nwell $x1 $grid(well) $x2 [expr {$grid(height) + 0.2}]
    rect nsd [expr {$x1 + 0.25}] [expr {$y + 0.05}] [expr {$x2 - 0.25}] [expr {$y + 0.45}]
    rect nsc [expr {$x1 + 0.35}] [expr {$y + 0.12}] [expr {$x2 - 0.35}] [expr {$y + 0.38}]
}

# gate across both device rows with its contact at y, or with the nMOS half apart and contacted at y_n;
# a gate shorter than its column is centred
proc gate {x p n y {y_n ""}} {
    global grid
    rect poly [expr {$x - [l $p] / 2}] $y [expr {$x + [l $p] / 2}] [expr {$grid(yp) + [w $p] / 2 + 0.18}]
    polycontact $x $y
    if {$y_n eq ""} { set y_n $y } else { polycontact $x $y_n }
    rect poly [expr {$x - [l $n] / 2}] [expr {$grid(yn) - [w $n] / 2 - 0.18}] [expr {$x + [l $n] / 2}] $y_n
}

# source contact to both rails
proc to_rails {x p n} {
    global grid
    vwire m1 $x [expr {$grid(yp) - max([w $p], 0.3) / 2}] $grid(height)
    vwire m1 $x 0 [expr {$grid(yn) + max([w $n], 0.3) / 2}]
}

# drain contacts joined on metal2
proc strap {x p n} {
    global grid
    cover $x $grid(yp) $p
    cover $x $grid(yn) $n
    via12 $x $grid(yp)
    via12 $x $grid(yn)
    vwire m2 $x $grid(yn) $grid(yp) 0.3
}

# one delay stage at the current placement, with its tap inverters, start force and tap buffers
# options: dummy (main devices only, every node on its rail, so LVS drops it), force (vss, or wire
# for the start force line), buffers (names of the two buffer outputs), taps
proc stage {args} {
    global x grid column
    array set option {dummy 0 force vss buffers {} taps 1}
    array set option $args
    set yn $grid(yn)
    set yp $grid(yp)
    rails $x(left) $x(right)

    # main devices, mirrored about the middle rail; a dummy has contacts in place of the shared nodes
    foreach diff {pdiff ndiff} cont {pdc ndc} y [list $yp $yn] devices {{MSP MIP MKP MKSP} {MSN MIN MKN MKSN}} {
        lassign [lmap device $devices {w $device}] s i k ks
        set gaps [expr {$option(dummy) ? [list [list c [expr {max($s, $i)}]] [list c [expr {max($k, $ks)}]]] : {{s 0.38} {s 0.38}}}]
        set half [list [list c $s] [list g $s $column(s)] [lindex $gaps 0] [list g $i $column(i)] \
            [list c [expr {max($i, $k)}]] [list g $k $column(k)] [lindex $gaps 1] [list g $ks $column(ks)]]
        set xs [strip $diff $cont [expr {$option(dummy) ? -0.12 : 0}] $y [concat $half [list [list c $ks]] [lreverse $half]]]
    }

    # starved gates, contacted outside the device rows; a gate shorter than its column is set
    # against the shared node, so that its extra diffusion lies on the rail side and not on the
    # starved node
    foreach index {1 7 9 15} p {MSP MKSP MKSP MSP} n {MSN MKSN MKSN MSN} inwards {1 -1 1 -1} {
        set column_length [expr {max([l $p], [l $n])}]
        foreach device [list $p $n] { set gate_x($device) [expr {[lindex $xs $index] + $inwards * ($column_length - [l $device]) / 2}] }
        set x_p $gate_x($p)
        set x_n $gate_x($n)
        rect poly [expr {$x_p - [l $p] / 2}] [expr {$yp - [w $p] / 2 - 0.18}] [expr {$x_p + [l $p] / 2}] $grid(ppc)
        polycontact $x_p $grid(ppc)
        rect poly [expr {$x_n - [l $n] / 2}] $grid(npc) [expr {$x_n + [l $n] / 2}] [expr {$yn + [w $n] / 2 + 0.18}]
        polycontact $x_n $grid(npc)
        if {$option(dummy)} continue
        vwire m1 $x_p [expr {$grid(ppc) - 0.15}] [expr {$grid(pbus) + 0.15}] 0.3
        via1_bus $x_p $grid(pbus)
        vwire m1 $x_n [expr {$grid(nbus) - 0.15}] [expr {$grid(npc) + 0.15}] 0.3
        via1_bus $x_n $grid(nbus)
    }

    if {$option(dummy)} {
        # in tall rows the nMOS gates are contacted lower, so that this plate and the next row's
        # stay under the 10 um of wide metal1 across their shared rail
        set track [expr {2 * $grid(t1) - 0.1 < 10 ? "t1" : "t2"}]
        foreach index {3 5 11 13} p {MIP MKP MKP MIP} n {MIN MKN MKN MIN} { gate [lindex $xs $index] $p $n $grid(t3) $grid($track) }
        set x1 [expr {[lindex $xs 0] - 0.25}]
        set x2 [expr {[lindex $xs end] + 0.25}]
        rect m1 $x1 0 $x2 [expr {$grid($track) + 0.2}]
        rect m1 $x1 [expr {$grid(t3) - 0.2}] $x2 $grid(height)
        return
    }
    foreach name {i1 k1 k2 i2} p {MIP MKP MKP MIP} n {MIN MKN MKN MIN} track {t1 t2 t3 t1} { gate $x($name) $p $n $grid($track) }
    foreach name {rail_l mid rail_r} p {MSP MKSP MSP} n {MSN MKSN MSN} { to_rails $x($name) $p $n }

    # outputs: drains joined on metal2, then to the other side's keeper on metal1
    foreach name {y_p y_n} track {t3 t2} {
        strap $x($name) [expr {max([w MIP], [w MKP])}] [expr {max([w MIN], [w MKN])}]
        via12 $x($name) $grid($track)
    }
    hwire m1 $x(y_p) $x(k2) $grid(t3)
    hwire m1 $x(k1) $x(y_n) $grid(t2)

    # inputs, brought out beside the output straps
    hwire m1 $x(a_p) $x(i1) $grid(t1)
    hwire m1 $x(i2) $x(a_n) $grid(t1)
    via12 $x(a_p) $grid(t1)
    via12 $x(a_n) $grid(t1)

    # tap inverters, each on the keeper track of its own output
    if {$option(taps)} {
        foreach start [list $x(tap_p) $x(t_n)] track {t3 t2} {
            lassign [strip pdiff pdc $start $yp [device TP $column(tap)]] first xg last
            strip ndiff ndc $start $yn [device TN $column(tap)]
            gate $xg TP TN $grid($track)
            to_rails [expr {$start < 0 ? $first : $last}] TP TN
            strap [expr {$start < 0 ? $last : $first}] [w TP] [w TN]
        }
    }

    # start force devices, contacts set inwards, clear of the outer source strap
    foreach start [list $x(f2_vdd) $x(f1_y)] pc [list $x(f2_pc) $x(f1_pc)] {
        set xg [lindex [strip ndiff ndc $start $yn [device MF]] 1]
        rect poly [expr {$xg - [l MF] / 2}] $grid(npc) [expr {$xg + [l MF] / 2}] [expr {$yn + [w MF] / 2 + 0.18}]
        polycontact $pc $grid(npc)
        if {$option(force) eq "vss"} {
            vwire m1 $pc 0.5 $grid(npc) 0.3
        } else {
            vwire m1 $pc $grid(force) $grid(npc) 0.3
            via1_bus $pc $grid(force)
        }
    }
    if {$option(force) ne "vss"} { hwire m2 [expr {$x(f2_pc) - 0.15}] [expr {$x(f1_pc) + 0.15}] $grid(force) 0.28 }
    vwire m1 $x(f2_vdd) $yn $grid(height)
    vwire m1 $x(f1_vss) 0 $yn
    foreach name {f2_vdd f2_y f1_y f1_vss} { square m1 $x($name) $yn 0.15 }
    vwire m1 $x(f2_y) $yn $grid(t3)
    hwire m1 $x(f2_y) $x(y_p) $grid(t3)
    vwire m1 $x(f1_y) $yn $grid(t2)
    hwire m1 $x(y_n) $x(f1_y) $grid(t2)

    # tap buffers, output outwards, fed on metal2 from the tap output; the feed lands beside the
    # buffer's rail contact, clear of its output strap
    foreach start [list $x(b_p) $x(buffer_n)] tap [list $x(t_p) $x(t_n)] track {t2 t3} name $option(buffers) {
        if {$name eq ""} continue
        lassign [strip pdiff pdc $start $yp [device BP $column(buffer)]] first xg last
        strip ndiff ndc $start $yn [device BN $column(buffer)]
        set output [expr {$start < 0 ? $first : $last}]
        set rail [expr {$start < 0 ? $last : $first}]
        gate $xg BP BN $grid($track)
        hwire m1 $xg $rail $grid($track)
        via12 $rail $grid($track)
        via12 $tap $grid($track)
        hwire m2 $rail $tap $grid($track)
        to_rails $rail BP BN
        strap $output [w BP] [w BN]
        label_at $name m2 $output $grid(t1)
    }

    # link pins: outputs on their straps, inputs by a short stub
    foreach name {y_p a_p y_n a_n} height {plink plink nlink nlink} { via23 $x($name) $grid($height) }
    vwire m2 $x(a_p) $grid(plink) $grid(t1) 0.3
    vwire m2 $x(a_n) $grid(t1) $grid(nlink) 0.3
}

# line limiter in the stage grid at the current placement; returns the x of lim_p and lim_n
# pMOS row: tail ML0, pair ML1 ML2 as A B B A, loads ML5 and ML7 about a shared vdd contact
# nMOS row: diodes ML3 ML4 under the pair, sinks ML6 and ML8 from their load drains
# a finger wider than its row is drawn as strips side by side, so the row grid follows the stage alone
proc strips {device widest {count ""}} {
    if {$count eq ""} { set count [fingers $device] }
    set steps [expr {round([w $device] / [fingers $device] / 0.005)}]
    set parts [expr {int(ceil($steps * 0.005 / $widest - 1e-6))}]
    # whole grid steps to each strip, the odd ones to the first
    set gates {}
    for {set i 0} {$i < $count} {incr i} {
        for {set k 0} {$k < $parts} {incr k} {
            set width [expr {($steps / $parts + ($k < $steps % $parts)) * 0.005}]
            lappend gates [list $device $width [l $device]]
        }
    }
    return $gates
}

proc run {gates} {
    set length 0
    foreach gate $gates { set length [expr {$length + [lindex $gate 2] + 0.44}] }
    return $length
}

# strip items for a list of gates, every contact as high as its wider neighbour
proc gate_items {gates} {
    set items {}
    set previous 0
    foreach gate $gates {
        lassign $gate - width length
        lappend items [list c [expr {max($previous, $width)}]] [list g $width $length]
        set previous $width
    }
    lappend items [list c $previous]
}

# net of every contact of a strip: a source net first, then alternating with each gate's drain
proc contact_nets {gates source drains first} {
    set nets [list $first]
    foreach gate $gates {
        set drain [dict get $drains [lindex $gate 0]]
        set before [lindex $nets end]
        if {$before ne $source && $before ne $drain} { error "limiter: [lindex $gate 0] meets $before" }
        lappend nets [expr {$before eq $source ? $drain : $source}]
    }
    return $nets
}

# the pair's strips are kept 0.2 narrower than the row, so its gate lines clear the contacts
proc limiter_gates {} {
    global grid
    set pair {}
    foreach device {ML1 ML2 ML2 ML1} { set pair [concat $pair [strips $device [expr {$grid(wp) - 0.2}] 1]] }
    list [strips ML0 $grid(wp)] $pair [concat [strips ML5 $grid(wp)] [strips ML7 $grid(wp)]] \
        [concat [strips ML3 $grid(wn)] [strips ML4 $grid(wn)]]
}

# gates joined on poly below the row, so the bar passes under the source contacts' metal1
# and takes in the contacts beside it
proc gate_bar {xs length y {contacts {}}} {
    set left [expr {min([tcl::mathfunc::min {*}$xs] - $length / 2, [tcl::mathfunc::min {*}$xs {*}$contacts] - 0.15)}]
    set right [expr {max([tcl::mathfunc::max {*}$xs] + $length / 2, [tcl::mathfunc::max {*}$xs {*}$contacts] + 0.15)}]
    rect poly $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
}

proc limiter_span {} {
    lassign [limiter_gates] tail pair loads
    expr {[run $tail] + [run $pair] + [run $loads] + 2 * 0.51 + 0.7}
}

proc limiter {in_p in_n} {
    global grid
    set yn $grid(yn)
    set yp $grid(yp)
    set ppc $grid(ppc)
    set npc $grid(npc)
    # channel tracks of its own between the device rows: db and the load drains, tail, da
    set track1 [expr {$grid(t2) + 0.1}]
    set track2 [expr {$track1 + 0.5}]
    set track3 [expr {$track2 + 0.5}]
    lassign [limiter_gates] tail pair loads diodes
    if {[llength [strips ML5 $grid(wp)]] % 2} { error "limiter: ML5 needs an even number of strips" }

    # pMOS row
    set x_pair [expr {[run $tail] + 0.51}]
    set x_loads [expr {$x_pair + [run $pair] + 0.51}]
    set drains {ML0 tail ML1 da ML2 db ML5 lim_p ML7 lim_n ML3 da ML4 db ML6 lim_p ML8 lim_n}
    set first_pair [expr {[llength $pair] / 4 % 2 ? "da" : "tail"}]
    set xs(tail) [strip pdiff pdc 0 $yp [gate_items $tail]]
    set xs(pair) [strip pdiff pdc $x_pair $yp [gate_items $pair]]
    set xs(loads) [strip pdiff pdc $x_loads $yp [gate_items $loads]]
    set nets(tail) [contact_nets $tail vdd $drains vdd]
    set nets(pair) [contact_nets $pair tail $drains $first_pair]
    set nets(loads) [contact_nets $loads vdd $drains vdd]

    # gates: bias to the p bus, the pair's A gates on one line and its B gates above
    set y_b [expr {$ppc + 0.5}]
    foreach group {tail pair loads} {
        set gates [set $group]
        for {set i 0} {$i < [llength $gates]} {incr i} {
            lassign [lindex $gates $i] device width length
            set xg [lindex $xs($group) [expr {2 * $i + 1}]]
            set y [expr {$device eq "ML2" ? $y_b : $ppc}]
            rect poly [expr {$xg - $length / 2}] [expr {$yp - $width / 2 - 0.18}] [expr {$xg + $length / 2}] $y
            polycontact $xg $y
            lappend gate_x($device) $xg
            if {$group eq "pair"} continue
            vwire m1 $xg [expr {$ppc - 0.15}] [expr {$grid(pbus) + 0.15}] 0.3
            via1_bus $xg $grid(pbus)
        }
    }
    hwire m1 [lindex $gate_x(ML1) 0] [lindex $gate_x(ML1) end] $ppc 0.3
    hwire m1 [lindex $gate_x(ML2) 0] [lindex $gate_x(ML2) end] $y_b 0.3
    label_at $in_p m1 [lindex $gate_x(ML1) 0] $ppc
    label_at $in_n m1 [lindex $gate_x(ML2) 0] $y_b

    # contacts: vdd up to the rail, the rest down to their tracks
    array set track [list tail $track2 da $track3 db $track1 lim_p $track1 lim_n $track1]
    foreach group {tail pair loads} {
        set items [gate_items [set $group]]
        foreach net $nets($group) {xc -} $xs($group) {height -} [lmap item $items {lindex $item 1}] {
            cover $xc $yp $height
            if {$net eq "vdd"} {
                vwire m1 $xc $yp $grid(height)
                continue
            }
            vwire m1 $xc $track($net) $yp
            via12_channel $xc $track($net)
            lappend at($net) $xc
        }
    }
    set lim_p [lindex $at(lim_p) end]
    set lim_n [lindex $at(lim_n) 0]

    # diodes centred under the pair; their drains rise on metal3 to the channel, clear of the pair's contacts
    set wd [tcl::mathfunc::max {*}[lmap gate $diodes {lindex $gate 1}]]
    set dnets [contact_nets $diodes vss $drains [expr {[llength [strips ML3 $grid(wn)]] % 2 ? "da" : "vss"}]]
    set x_d [expr {$x_pair + [run $pair] / 2 - [run $diodes] / 2}]
    set xs(diodes) [strip ndiff ndc $x_d $yn [gate_items $diodes]]
    set xs(sinks) {}
    # sinks mirrored about the loads' vdd contact: ML6 reaches left from lim_p, ML8 right from lim_n
    foreach device {ML6 ML8} lim [list $lim_p $lim_n] {
        set gates [strips $device $grid(wn)]
        set count [llength $gates]
        set pitch [expr {[l $device] + 0.44}]
        if {$device eq "ML6"} {
            set first vss
            set start [expr {$lim - ($count % 2 ? $count : $count - 1) * $pitch}]
        } else {
            set first [expr {$count % 2 ? [dict get $drains $device] : "vss"}]
            set start [expr {$count % 2 ? $lim : $lim - $pitch}]
        }
        set sink($device) [strip ndiff ndc $start $yn [gate_items $gates]]
        set sink_nets($device) [contact_nets $gates vss $drains $first]
        set sink_gates($device) $gates
        set sink_output($device) $lim
    }

    # diodes: sources to vss, drains down to their gate bar and up to their track
    foreach net $dnets {xc xg} $xs(diodes) gate $diodes {
        cover $xc $yn $wd
        if {$net eq "vss"} {
            vwire m1 $xc 0 $yn
        } else {
            vwire m1 $xc $npc $yn
            polycontact $xc $npc
            lappend bar_contacts([expr {$net eq "da" ? "ML3" : "ML4"}]) $xc
            via12 $xc $yn
            via23 $xc $yn
            vwire m3 $xc $yn $track($net) 0.3
            via23 $xc $track($net)
            lappend at($net) $xc
        }
        if {$gate eq ""} continue
        lassign $gate device width length
        rect poly [expr {$xg - $length / 2}] [expr {$npc - 0.15}] [expr {$xg + $length / 2}] [expr {$yn + $width / 2 + 0.18}]
        polycontact $xg $npc
        lappend gate_x($device) $xg
    }
    foreach device {ML3 ML4} { gate_bar $gate_x($device) [l $device] $npc $bar_contacts($device) }

    # sinks: sources to vss, drains on the load's pickup or else up to the channel's output track,
    # gates joined below the row; ML6 takes da from the channel's da track, ML8 takes db on metal2
    # below the row
    foreach device {ML6 ML8} {
        set gates $sink_gates($device)
        set xg_all {}
        foreach net $sink_nets($device) {xc xg} $sink($device) gate $gates {
            cover $xc $yn [lindex $gates 0 1]
            if {$net eq "vss"} {
                vwire m1 $xc 0 $yn
            } elseif {abs($xc - $sink_output($device)) > 0.01} {
                vwire m1 $xc $yn $track1
                via12_channel $xc $track1
                lappend at($net) $xc
            }
            if {$gate eq ""} continue
            lassign $gate - width length
            rect poly [expr {$xg - $length / 2}] [expr {$npc - 0.15}] [expr {$xg + $length / 2}] [expr {$yn + $width / 2 + 0.18}]
            polycontact $xg $npc
            lappend xg_all $xg
        }
        gate_bar $xg_all [l $device] $npc
        set sink_gate($device) [lindex $xg_all 0]
    }
    set xg $sink_gate(ML6)
    rect poly [expr {$xg - [l ML6] / 2}] [expr {$yn + [lindex $sink_gates(ML6) 0 1] / 2}] [expr {$xg + [l ML6] / 2}] [expr {$track3 + 0.15}]
    polycontact $xg $track3
    via12_channel $xg $track3
    lappend at(da) $xg
    via12_channel [lindex $gate_x(ML4) end] $npc
    via12_channel $sink_gate(ML8) $npc
    hwire m2 [lindex $gate_x(ML4) end] $sink_gate(ML8) $npc

    # channel tracks
    foreach net {tail da db lim_p lim_n} {
        set sorted [lsort -real $at($net)]
        if {[llength $sorted] > 1} { hwire m2 [lindex $sorted 0] [lindex $sorted end] $track($net) }
    }

    # outputs: load to sink on metal1, then up to the link tracks
    foreach xc [list $lim_p $lim_n] {
        vwire m1 $xc $yn $yp
        via12 $xc $track2
        vwire m2 $xc [expr {$grid(plink) - 0.25}] [expr {$grid(nlink) + 0.25}] 0.3
    }
    list $lim_p $lim_n
}

# a row of six stages between two dummies, chain.k at each position from the left, with its rails
# and buses from x1 to x2; neighbouring rows share a rail
proc row {name index flip mirror stages x1 x2 bus_x1} {
    global x grid slot rows buffered
    set y0 [expr {$index * ($grid(height) - 0.5) + ($flip ? $grid(height) : 0)}]
    dict set rows $name [list 0 $y0 0 $flip]
    for {set position -1} {$position <= 6} {incr position} {
        set ::place [list [expr {$position * $grid(pitch) + ($mirror ? 2 * $x(mid) : 0)}] $y0 $mirror $flip]
        set stage [lindex $stages $position]
        if {$stage eq ""} {
            set slot($name.$position) $::place
            stage dummy 1
            continue
        }
        set slot($stage) $::place
        set options {}
        if {[dict exists $buffered $stage]} { lappend options buffers [dict get $buffered $stage] }
        if {$stage eq "ring.0"} { lappend options force wire }
        stage {*}$options
    }
    set ::place [dict get $rows $name]
    rails $x1 $x2
    foreach bus {pbus nbus} { hwire m2 $bus_x1 $x2 $grid($bus) 0.28 }
    set ::place {0 0 0 0}
}

# a point of a stage in core coordinates, such as [pin ring.3 y_p]; links and spurs note their
# drawn length in wiring, {stage side metal3 metal5 kind}, for the padding
set wiring {}

proc pin {stage side} {
    global x grid slot
    at $slot($stage) $x($side) $grid([expr {$side in {y_p a_p} ? "plink" : "nlink"}])
}

proc row_y {row height} { lindex [at [dict get $::rows $row] 0 $height] 1 }

proc link {from to} {
    foreach out {y_p y_n} in {a_p a_n} {
        lassign [pin $from $out] x1 y
        set x2 [lindex [pin $to $in] 0]
        hwire m3 $x1 $x2 $y
        lappend ::wiring [list $from $out [expr {abs($x2 - $x1)}] 0 link]
    }
}

# ring turn between the outer rows: each side runs along its link track in both rows to its own
# column, which crosses the lines on metal5
proc turn {from to sides} {
    foreach {out in column} $sides {
        lassign [pin $from $out] x1 y1
        lassign [pin $to $in] x2 y2
        hwire m3 $x1 $column $y1
        hwire m3 $column $x2 $y2
        foreach y [list $y1 $y2] { via34 $column $y; via45 $column $y }
        vwire m5 $column $y1 $y2 0.2
        lappend ::wiring [list $from $out [expr {abs($column - $x1) + abs($x2 - $column)}] [expr {abs($y2 - $y1)}] $from.$out]
    }
}

# the last stage of a line drives a link to an input pad on the dummy
proc line_end {line} {
    global x grid slot
    foreach out {y_p y_n} in {a_p a_n} {
        set ::place $slot($line.6)
        set height [expr {$in eq "a_p" ? "plink" : "nlink"}]
        via23 $x($in) $grid($height)
        vwire m2 $x($in) $grid($height) $grid(t1) 0.3
        set x2 [lindex [placed $x($in) 0] 0]
        set ::place {0 0 0 0}
        lassign [pin $line.5 $out] x1 y
        hwire m3 $x1 $x2 $y
        lappend ::wiring [list $line.5 $out [expr {abs($x2 - $x1)}] 0 end.$out]
    }
}

# limiter from x0, linked to the line's first stage; lim_p's link starts in a dead end, because
# lim_n carries more although its link is the shorter (length from the extraction)
set lim_spur 14.2

proc line_start {line x0} {
    global grid
    set placement [lreplace [dict get $::rows $line] 0 0 $x0]
    set ::place $placement
    foreach xo [limiter ${line}_p ${line}_n] side {a_p a_n} height {plink nlink} spur [list $::lim_spur 0] {
        via23 $xo $grid($height)
        lassign [at $placement [expr {$xo - $spur}] $grid($height)] x1 y
        set ::place {0 0 0 0}
        hwire m3 $x1 [lindex [pin $line.0 $side] 0] $y
        set ::place $placement
    }
    set ::place {0 0 0 0}
}

# start force inverter at x in the first ring row, onto the force line of r0; returns where en lands
proc start_force {x0} {
    global x grid slot
    set ::place [dict get $::rows ringa]
    lassign [strip pdiff pdc $x0 $grid(yp) [device MFP]] rail xg output
    strip ndiff ndc $x0 $grid(yn) [device MFN]
    gate $xg MFP MFN $grid(t2)
    to_rails $rail MFP MFN
    strap $output [w MFP] [w MFN]
    vwire m2 $output $grid(force) $grid(yn) 0.3
    hwire m2 $output [lindex [at $slot(ring.0) $x(f2_pc) 0] 0] $grid(force) 0.28
    set en [expr {$x0 + 1.2}]
    hwire m1 $xg $en $grid(t2)
    via12 $en $grid(t2)
    label_at en m1 $xg $grid(t2)
    set ::place {0 0 0 0}
    return $en
}

# metal3 and metal4 over a rail, so the links and spurs of neighbouring rows couple to the rail and
# not to each other; metal4 leaves a gap where the tuning cell's columns rise
proc shield {row height x0 x2 gap1 gap2} {
    set ::place [dict get $::rows $row]
    hwire m3 $x0 $x2 $height 0.3
    hwire m4 $x0 $gap1 $height 0.3
    hwire m4 $gap2 $x2 $height 0.3
    foreach xs [list [expr {$gap1 - 0.4}] [expr {$gap2 + 0.4}] [expr {6.5 * $::grid(pitch)}]] {
        via12 $xs $height
        via23 $xs $height
        via34 $xs $height
    }
    set ::place {0 0 0 0}
}

# padding: every output is brought to the largest drawn load by a dead-end spur on metal4 over its
# row's bias bus. Wiring counts in um of track, about 0.06 fF each on metal3 and metal5 here; the
# offsets are what the extraction finds beyond that: the y_n side's own strap and tracks, a turn's
# ends and crossings, the next stage's input that a line end lacks (growing by 3.9 for each um2
# of that input's gate between the device rows), and the tap feed and buffer that a stage without
# buffers lacks. An output can also be named alone, as r0's y_p, which the extraction finds lighter
# than the other links. A um of spur counts 1.46, its jog and vias 2.5.
set offset {
    y_n 1.66 bare -3.58 end.y_p -7.04 end.y_n -7.88
    ring.5.y_p 3.9 ring.5.y_n 4.38 ring.11.y_p 6.49 ring.11.y_n -4.25 ring.0.y_p -1.3
}

proc pad {} {
    global offset buffered
    set length {}
    foreach entry $::wiring {
        lassign $entry stage side m3 m5 kind
        set extra [expr {$side eq "y_n" ? [dict get $offset y_n] : 0}]
        foreach key [lsort -unique [list $kind $stage.$side]] {
            if {[dict exists $offset $key]} { set extra [expr {$extra + [dict get $offset $key]}] }
        }
        if {[string match end.* $kind]} {
            set poly [expr {$::column(i) * ($::grid(yp) - $::grid(yn) - [w MIP] / 2 - [w MIN] / 2)}]
            set extra [expr {$extra - 3.9 * $poly}]
        }
        if {![dict exists $buffered $stage]} { set extra [expr {$extra + [dict get $offset bare]}] }
        dict set length [list $stage $side] [expr {$m3 + $m5 + $extra}]
    }
    set most [tcl::mathfunc::max {*}[dict values $length]]
    dict for {key value} $length {
        set spur [expr {($most - $value - 2.5) / 1.46}]
        puts "spur $key [format %.2f $spur]"
        if {$spur > 0.5} { spur {*}$key $spur }
    }
}

# dead-end spur from an output pin along its link, on lanes as far from the rail on either side
proc spur {stage side length} {
    global x grid slot
    set ::place $slot($stage)
    lassign [expr {$side eq "y_p" ? [list $grid(plink) $grid(nbus)] : [list $grid(nlink) [expr {$grid(height) - $grid(nbus)}]]}] from lane
    via34 $x($side) $from
    path m4 0.2 [list $x($side) $from $x($side) $lane [expr {$x($side) + $length}] $lane]
    set ::place {0 0 0 0}
}

proc core {} {
    global x grid
    load core
    set x1 [expr {$x(left) - $grid(pitch)}]
    set x2 [expr {$x(right) + 6 * $grid(pitch)}]
    set x_limiter [expr {$x1 - 2.6 - [limiter_span]}]
    set x0 [expr {$x_limiter - 0.6}]

    # rows from the bottom: ring back (r11 to r6), line Q, line I, ring out (r0 to r5)
    row ringb 0 1 1 {ring.11 ring.10 ring.9 ring.8 ring.7 ring.6} $x0 $x2 $x1
    row lq 1 0 0 {lq.0 lq.1 lq.2 lq.3 lq.4 lq.5} $x0 $x2 $x0
    row li 2 1 0 {li.0 li.1 li.2 li.3 li.4 li.5} $x0 $x2 $x0
    row ringa 3 0 0 {ring.0 ring.1 ring.2 ring.3 ring.4 ring.5} $x0 $x2 $x1
    set top [expr {$grid(height) - 0.25}]
    foreach row {ringb ringb lq li ringa} height [list $top 0.25 $top 0.25 $top] {
        shield $row $height $x0 $x2 [expr {$x1 - 1.6}] [expr {$x1 + 5.0}]
    }

    # links in the rows; each turn column sits between its output and input where the link tracks
    # are free, and the two columns of the uncrossed turn stay 2.5 apart, because closer columns
    # couple more than the longer track adds
    foreach {chain count} {ring 12 li 6 lq 6} {
        for {set k 0} {$k < $count - 1} {incr k} {
            if {$chain ne "ring" || $k != 5} { link $chain.$k $chain.[expr {$k + 1}] }
        }
    }
    set column [lindex [pin ring.5 y_n] 0]
    turn ring.5 ring.6 [list y_p a_p [expr {max([lindex [pin ring.6 a_p] 0] + 0.6, $column + 2.5)}] y_n a_n $column]
    turn ring.11 ring.0 [list y_n a_p [expr {[lindex [pin ring.0 a_p] 0] - 0.6}] y_p a_n [expr {[lindex [pin ring.0 a_n] 0] - 0.6}]]
    foreach line {li lq} {
        line_start $line $x_limiter
        line_end $line
    }
    set en [start_force [expr {$x1 - 2.0}]]

    # tuning cell below the rows' left end, its columns rising over the left dummies on metal4
    set reach [list [list en [row_y ringa $grid(t2)] m2]]
    foreach {net row height} [list vss ringb 0.25 vss li 0.25 vdd ringb $top vdd lq $top vdd ringa $top] {
        lappend reach [list $net [row_y $row $height] m1]
    }
    foreach {net row} {vp_ring ringb vp_ring ringa vp_li li vp_lq lq} { lappend reach [list $net [row_y $row $grid(pbus)] m2] }
    foreach {net row} {vn_ring ringb vn_ring ringa dac_i li dac_q lq} { lappend reach [list $net [row_y $row $grid(nbus)] m2] }
    tuning $en -2.0 $reach {vtune vbp dac_i dac_q vn_dac icp knee}
    set ::place [dict get $::rows ringa]
    label_at vdd m1 [expr {$x1 + 1}] [expr {$grid(vdd) + 0.25}]
    label_at vss m1 [expr {$x1 + 1}] 0.25
    set ::place {0 0 0 0}
    pad
}

# tuning cell: blocks of two device rows facing one metal2 channel, with a track for every net of
# each row; metal3 columns join a net's tracks and rails, metal4 joins the columns of a net used on
# both sides; elements {p|n device source gate drain} or {r device end end}, sized from the table
array set tuning {gap 0.8 res_gap 1.5 rail_gap 0.8 pitch 0.5 column 0.6}
set tracks {}
set tuning_rails {}

proc row_nets {items rail} {
    set nets {}
    foreach element $items {
        foreach net [lrange $element 2 [expr {[lindex $element 0] eq "r" ? 3 : 4}]] {
            if {$net ne $rail && $net ni $nets} { lappend nets $net }
        }
    }
    return $nets
}

# x of every element from the row's start, then the row's length and depth
proc row_plan {items} {
    global tuning
    set xs {}
    set x 0
    set depth 0
    set previous ""
    foreach element $items {
        lassign $element kind device
        if {$previous ne ""} { set x [expr {$x + ($previous eq "r" || $kind eq "r" ? $tuning(res_gap) : $tuning(gap))}] }
        lappend xs $x
        set x [expr {$x + [l $device] + ($kind eq "r" ? 0.86 : 0.74)}]
        set depth [expr {max($depth, [part $device])}]
        set previous $kind
    }
    list $xs $x $depth
}

# terminal from y to its channel track
proc terminal {net x y track_y} {
    vwire m1 $x $y $track_y 0.3
    via1_bus $x $track_y
    lappend ::tracks [list $net $track_y $x $::tuning(group)]
}

# one row facing the channel edge; facing -1 puts the channel below, +1 above
proc tuning_row {items x0 edge facing rail rail_y track} {
    foreach element $items x [lindex [row_plan $items] 0] {
        lassign $element kind device a b c
        set x [expr {$x0 + $x}]
        set w [part $device]
        set l [l $device]
        set y [expr {$edge - $facing * $w / 2}]
        if {$kind eq "r"} {
            # heads as the kit's rppd with bar 0 draws them, one contact 0.2 from the body
            set body [expr {$x + 0.43}]
            rect ppolyres $body [expr {$y - $w / 2}] [expr {$body + $l}] [expr {$y + $w / 2}]
            foreach head [list $x [expr {$body + $l}]] net [list $a $b] {
                rect poly $head [expr {$y - $w / 2}] [expr {$head + 0.43}] [expr {$y + $w / 2}]
                set centre [expr {$head < $body ? $body - 0.28 : $head + 0.28}]
                square pc $centre $y 0.08 [expr {$w / 2 - 0.07}]
                square m1 $centre $y 0.145 [expr {$w / 2 - 0.02}]
                terminal $net $centre $y [dict get $track $net]
            }
            continue
        }
        set diff [expr {$kind eq "p" ? "pdiff" : "ndiff"}]
        set cont [expr {$kind eq "p" ? "pdc" : "ndc"}]
        lassign [strip $diff $cont [expr {$x + 0.15}] $y [list [list c $w] [list g $w $l] [list c $w]]] xs xg xd
        rect poly [expr {$xg - $l / 2}] [expr {$y - $w / 2 - 0.18}] [expr {$xg + $l / 2}] [expr {$y + $w / 2 + 0.18}]
        foreach xc [list $xs $xd] net [list $a $c] {
            cover $xc $y $w
            if {$net eq $rail} { vwire m1 $xc $y $rail_y } else { terminal $net $xc $y [dict get $track $net] }
        }
        # gate contact beyond the channel edge; a short gate takes it over the source, clear of the drain's wire
        set gate_edge [expr {$edge + $facing * 0.18}]
        set pad [expr {$gate_edge + $facing * 0.45}]
        set pc [expr {$l >= 0.3 ? $xg : $xg - 0.5 * ($xg > $xs ? 1 : -1)}]
        set half [expr {min($l, 0.3) / 2}]
        rect poly [expr {$xg - $half}] $gate_edge [expr {$xg + $half}] $pad
        if {$l < 0.3} { rect poly [expr {min($pc, $xg) - 0.15}] [expr {$pad - 0.15}] [expr {max($pc, $xg) + 0.15}] [expr {$pad + 0.15}] }
        polycontact $pc $pad
        terminal $b $pc $pad [dict get $track $b]
    }
}

proc tuning_rail {net y x1 x2 tie} {
    rect m1 $x1 $y $x2 [expr {$y + 0.5}]
    if {$tie eq "n"} {
        rect nsd [expr {$x1 + 0.25}] [expr {$y + 0.05}] [expr {$x2 - 0.25}] [expr {$y + 0.45}]
        rect nsc [expr {$x1 + 0.35}] [expr {$y + 0.12}] [expr {$x2 - 0.35}] [expr {$y + 0.38}]
    } else {
        rect psd $x1 [expr {$y + 0.05}] $x2 [expr {$y + 0.45}]
        rect psc [expr {$x1 + 0.2}] [expr {$y + 0.12}] [expr {$x2 - 0.2}] [expr {$y + 0.38}]
    }
    lappend ::tuning_rails [list $net [expr {$y + 0.25}] $::tuning(group) $x1 $x2]
}

# one block down from its top, starting at x0 or, with align right, ending there; row a sits above
# the channel; returns the block's bottom
proc tuning_block {top x0 align rail items_a items_b} {
    global tuning
    lassign [row_plan $items_a] - length_a depth_a
    lassign [row_plan $items_b] - length_b depth_b
    set nets_a [row_nets $items_a $rail]
    set nets_b [row_nets $items_b $rail]
    set count [expr {[llength $nets_a] + [llength $nets_b]}]
    set y0 [expr {$top - 2 * (0.5 + $tuning(rail_gap)) - $depth_a - $depth_b - 2.1 - $tuning(pitch) * ($count - 1)}]
    if {$align eq "right"} { set x0 [expr {$x0 - max($length_a, $length_b)}] }
    set x1 [expr {$x0 - 0.6}]
    set x2 [expr {$x0 + max($length_a, $length_b) + 0.6}]
    set tie [expr {$rail eq "vdd" ? "n" : "p"}]

    set edge_b [expr {$y0 + 0.5 + $tuning(rail_gap) + $depth_b}]
    set y [expr {$edge_b + 1.05}]
    foreach row {b a} {
        set track($row) {}
        foreach net [set nets_$row] {
            dict set track($row) $net $y
            set y [expr {$y + $tuning(pitch)}]
        }
    }
    set edge_a [expr {$y - $tuning(pitch) + 1.05}]
    set rail_a [expr {$edge_a + $depth_a + $tuning(rail_gap)}]
    tuning_rail $rail $y0 $x1 $x2 $tie
    tuning_rail $rail $rail_a $x1 $x2 $tie
    tuning_row $items_b $x0 $edge_b 1 $rail [expr {$y0 + 0.25}] $track(b)
    tuning_row $items_a $x0 $edge_a -1 $rail [expr {$rail_a + 0.25}] $track(a)
    if {$tie eq "n"} { rect nwell [expr {$x1 - 0.3}] [expr {$y0 - 0.3}] [expr {$x2 + 0.3}] [expr {$rail_a + 0.8}] }
    return $y0
}

# DAC diode down from its top: MN6 in units, two to a strip about a shared drain
proc dac_diode {top x0} {
    set w [w MN6]
    set l [l MN6]
    set pitch [expr {$w + 1.1}]
    set strips [expr {[units MN6] / 2}]
    set y0 [expr {$top - 2.7 - $w - ($strips - 1) * $pitch}]
    tuning_rail vss $y0 [expr {$x0 - 0.6}] [expr {$x0 + 2 * $l + 1.78}] p
    set base [expr {$y0 + 1.6 + $w / 2}]
    for {set i 0} {$i < $strips} {incr i} {
        set y [expr {$base + $pitch * $i}]
        lassign [strip ndiff ndc [expr {$x0 + 0.15}] $y [list [list c $w] [list g $w $l] [list c $w] [list g $w $l] [list c $w]]] left g1 middle g2 right
        set pad [expr {$y - $w / 2 - 0.45}]
        foreach g [list $g1 $g2] side {1 -1} {
            rect poly [expr {$g - $l / 2}] [expr {$y - $w / 2 - 0.18}] [expr {$g + $l / 2}] [expr {$y + $w / 2 + 0.18}]
            set x [expr {$middle - $side * 0.72}]
            rect poly [expr {$x - 0.15}] $pad [expr {$x + 0.15}] [expr {$y - $w / 2 - 0.18}]
            polycontact $x $pad
            hwire m1 $x $middle $pad 0.3
        }
        foreach x [list $left $middle $right] { cover $x $y $w }
    }
    set y [expr {$y + $w / 2}]
    foreach x [list $left $right] { vwire m1 $x $y0 $y 0.3 }
    vwire m1 $middle [expr {$base - $w / 2 - 0.6}] [expr {$y + 0.6}] 0.3
    via12 $middle [expr {$y + 0.6}]
    lappend ::tracks [list vn_dac [expr {$y + 0.6}] $middle $::tuning(group)]
}

proc elements {table names} { lmap name $names {dict get $table $name} }

# nets of a block, counted once for each half of the channel and each rail
proc block_nets {counts rail items_a items_b} {
    foreach net [concat [row_nets $items_a $rail] [row_nets $items_b $rail]] { dict incr counts $net }
    dict incr counts $rail 2
    return $counts
}

# columns of one group: a net takes one where it has two tracks or rails, leaves the group, or is
# a port; external nets take one in any case
proc group_columns {counts other external ports} {
    set nets $external
    dict for {net n} $counts {
        if {$net ni $nets && ($n > 1 || [dict exists $other $net] || $net in $ports)} { lappend nets $net }
    }
    return $nets
}

# the tuning cell's groups: masters left of the columns, tuning units and the DAC diode right of them;
# reach: {net y landing} where the external nets land in the rows, on metal2 or metal1
proc tuning {x_spine y_top reach ports} {
    global tuning tracks tuning_rails
    # pMOS masters: ring units at the corners, MP7 at the centre, the line copies MP2 and MP4
    # common-centroid and the line diodes MP3 and MP5 point-symmetric
    set masters {
        MP0 {p MP0 vdd vp_ring vp_ring}  MP1 {p MP1 vdd vp_ring vn_ring}  MP2 {p MP2 vdd vp_master dac_i}
        MP3 {p MP3 vdd vp_li vp_li}  MP4 {p MP4 vdd vp_master dac_q}  MP5 {p MP5 vdd vp_lq vp_lq}
        MP6 {p MP6 vdd vp_master vn_dac}  MP7 {p MP7 vdd vp_master vp_master}  MPB {p MPB vdd vp_master vcas}
        MPK {p MPK vdd vbp knee}
        MN0 {n MN0 vss vn_ring vn_ring}  MN1 {n MN1 vss dac_i dac_i}  MN2 {n MN2 vss dac_i cas_i}
        MN3 {n MN3 vss dac_q dac_q}  MN4 {n MN4 vss dac_q cas_q}  MN5 {n MN5 vss vn_ring icp}
        MNB {n MNB vss ycas ycas}  MCB {n MCB ycas vcas vcas}  MC2 {n MC2 cas_i vcas vp_li}
        MC4 {n MC4 cas_q vcas vp_lq}  RR {r RR net2 net3}  RK {r RK net4 net5}  RG {r RG vtune gate}
    }
    set p_a [elements $masters {MP0 MP1 MP2 MP0 MP3 MP7 MP1 MP0 MP4 MP1 MP0 MP6 MPK}]
    set p_b [elements $masters {MP0 MP1 MP4 MP0 MP1 MP7 MP5 MP0 MP2 MP1 MP0 MP0 MPB}]
    # nMOS masters: line Q's diode and copy are line I's moved by one place, both about the ring's units
    set n_a [elements $masters {MN0 MN0 MN1 MN3 MN0 MN0 MN2 MN4 MN0 MN0}]
    set n_b [elements $masters {MN5 MNB MCB MC2 MC4 RR RK RG}]
    set t_a {}
    set t_b {}
    for {set k 0} {$k < [units MT]} {incr k} {
        lappend t_a [list n MT tsrc$k gate vp_ring]
        lappend t_b [list r RT tsrc$k net1]
    }
    lappend t_a {n MTR net2 gate vp_master} {n MTK net4 knee knee} {*}[lrepeat [fingers MEN] {n MEN vss en net1}] \
        {n MENR vss en net3} {n MENK vss vdd net5}
    set drawn [lmap element [concat $p_a $p_b $n_a $n_b $t_a $t_b] {lindex $element 1}]
    foreach device [lsort -unique $drawn] {
        set count [llength [lsearch -all -exact $drawn $device]]
        if {$count != [units $device] * [fingers $device]} { error "tuning: $device drawn $count times" }
    }

    # columns: the right group's first are the external nets, at the spine
    set external {}
    foreach entry $reach { if {[lindex $entry 0] ni $external} { lappend external [lindex $entry 0] } }
    set left [block_nets [block_nets {} vdd $p_a $p_b] vss $n_a $n_b]
    set right [block_nets {} vss $t_a $t_b]
    # the DAC diode's drain and rail
    dict incr right vn_dac
    dict incr right vss
    set nets(left) [group_columns $left $right {} $ports]
    set nets(right) [group_columns $right $left $external $ports]
    set column {}
    foreach group {left right} step [list [expr {-$tuning(column)}] $tuning(column)] start [list [expr {$x_spine - $tuning(column)}] $x_spine] {
        set x $start
        foreach net $nets($group) {
            dict set column $group $net $x
            set x [expr {$x + $step}]
        }
        set edge($group) [expr {$x + ($step > 0 ? 1.0 : -1.0)}]
    }

    set tuning(group) left
    set y [tuning_block $y_top $edge(left) right vdd $p_a $p_b]
    tuning_block [expr {$y - 2.0}] $edge(left) right vss $n_a $n_b
    set tuning(group) right
    set y [tuning_block $y_top $edge(right) left vss $t_a $t_b]
    dac_diode [expr {$y - 1.5}] $edge(right)

    # one track per net and height, from its column to its farthest terminal
    set span {}
    foreach entry $tracks {
        lassign $entry net y x group
        set key [list $net $y $group]
        set range [expr {[dict exists $span $key] ? [dict get $span $key] : [list $x $x]}]
        dict set span $key [list [expr {min([lindex $range 0], $x)}] [expr {max([lindex $range 1], $x)}]]
    }
    dict for {key range} $span {
        lassign $key net y group
        lassign $range lo hi
        if {[dict exists $column $group $net]} {
            set x [dict get $column $group $net]
            set lo [expr {min($lo, $x)}]
            set hi [expr {max($hi, $x)}]
            via23 $x $y
            lappend extent($group.$net) $y
        }
        hwire m2 [expr {$lo - 0.15}] [expr {$hi + 0.15}] $y 0.28
    }
    foreach entry $tuning_rails {
        lassign $entry net y group x1 x2
        set x [dict get $column $group $net]
        hwire m1 [expr {min($x1, $x - 0.3)}] [expr {max($x2, $x + 0.3)}] $y 0.5
        via12 $x $y
        via23 $x $y
        lappend extent($group.$net) $y
    }

    # nets on both sides joined on metal4 just below the rows
    set y [expr {$y_top - 0.8}]
    foreach net $nets(right) {
        if {![dict exists $column left $net]} continue
        set x1 [dict get $column left $net]
        set x2 [dict get $column right $net]
        via34 $x1 $y
        via34 $x2 $y
        hwire m4 $x1 $x2 $y 0.3
        lappend extent(left.$net) $y
        lappend extent(right.$net) $y
        set y [expr {$y - $tuning(column)}]
    }

    # external nets turn onto metal4 below the rows, clear of the rails' metal3, and rise to land
    foreach entry $reach {
        lassign $entry net y landing
        set x [dict get $column right $net]
        via34 $x -1.0
        vwire m4 $x -1.0 $y 0.3
        via34 $x $y
        via23 $x $y
        if {$landing eq "m1"} { via12 $x $y }
        lappend extent(right.$net) -1.0
    }

    foreach group {left right} {
        dict for {net x} [dict get $column $group] {
            set ys [lsort -real $extent($group.$net)]
            vwire m3 $x [expr {min([lindex $ys 0], [lindex $ys end] - 0.5)}] [lindex $ys end] 0.3
            if {$net in $ports && ![info exists labelled($net)]} {
                label_at $net m3 $x [expr {min([lindex $ys end], -2.5)}]
                set labelled($net) 1
            }
        }
    }
}

# the delay cell alone, for DRC and its junction areas
proc delaycell {} {
    global x grid
    load delaycell
    stage force wire taps 0
    foreach bus {pbus nbus} { hwire m2 [expr {$x(s1) - 0.15}] [expr {$x(s2) + 0.15}] $grid($bus) 0.28 }
    foreach {name layer xl height} [list a_p m1 $x(i1) t1 a_n m1 $x(i2) t1 y_p m2 $x(y_p) t3 y_n m2 $x(y_n) t2 \
            vp m2 $x(s1) pbus vn m2 $x(s1) nbus force m2 $x(mid) force] {
        label_at $name $layer $xl $grid($height)
    }
    label_at vdd m1 $x(mid) [expr {$grid(vdd) + 0.25}]
    label_at vss m1 $x(mid) 0.25
    # metal3 stubs on the link pins for the minimum area
    foreach name {y_p a_p y_n a_n} step {0.8 -0.8 0.8 -0.8} height {plink plink nlink nlink} {
        hwire m3 $x($name) [expr {$x($name) + $step}] $grid($height)
    }
}

proc check {cell} {
    load $cell
    select top cell
    drc on
    drc check
    drc catchup
    puts "DRC $cell [drc list count total]"
    foreach {why boxes} [drc listall why] { puts "  $why : [llength $boxes] first [lindex $boxes 0]" }
    drc off
}

geometry
cd $out
foreach cell {delaycell core} {
    $cell
    check $cell
    load $cell
    gds write $cell.gds
}
