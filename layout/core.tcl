# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# writes build/layout/*.gds; every size is in um

# delay cell as in xschem/delaycell.sch; tap inverter, tap buffer and start force as in spice/ring.spice
array set size {
    MSP {1.2 2}     MIP {0.3 0.13}   MKP {0.15 0.13}  MKSP {0.3 2}
    MSN {0.6 2}     MIN {0.15 0.13}  MKN {0.15 0.13}  MKSN {0.15 2}
    MF {0.15 0.13}  TP {0.3 0.3}     TN {0.15 0.3}    BP {1 0.13}   BN {0.5 0.13}
    MFP {0.3 0.13}  MFN {0.15 0.13}
}

# limiter as in spice/line.spice, with its fingers
array set size {
    ML0 {4.8 2 4}   ML1 {2 0.5 2}    ML2 {2 0.5 2}    ML3 {0.6 1 1}  ML4 {0.6 1 1}
    ML5 {2.4 2 2}   ML6 {0.6 1 1}    ML7 {2.4 2 2}    ML8 {0.6 1 1}
}

# tuning cell as in xschem/tuning.sch; MT and RT stand for each of their four units, MN6 has 16
array set size {
    MP0 {4.8 8}  MP1 {4.8 8}  MP2 {3.36 8}  MP3 {4.8 8}  MP4 {3.36 8}  MP5 {4.8 8}  MP6 {4.8 40}  MP7 {4.8 8}
    MPB {4.8 32}  MPK {0.6 2}
    MN0 {3.6 12}  MN1 {3.6 12}  MN2 {3.6 12}  MN3 {3.6 12}  MN4 {3.6 12}  MN5 {0.9 12}  MNB {0.9 12}
    MN6 {1 60 16}  MC2 {4 1}  MC4 {4 1}  MCB {1 1}
    MT {1.2 16}  MTR {1.2 16}  MTK {1.2 16}  MEN {4 0.13}  MENR {1 0.13}  MENK {1 0.13}
    RT {0.5 30}  RR {0.5 30}  RK {0.5 30}  RG {0.5 19.2}
}

# the ring taps that drive a buffer pair, and the names of the buffer outputs
set buffered {ring.6 {ring_p ring_n} li.5 {loi_p loi_n} lq.5 {loq_p loq_n}}

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
# cells are drawn afresh, never over a stale .mag
file delete {*}[glob -nocomplain $out/*.mag]
drc off
snap internal

proc w {device} { expr {double([lindex $::size($device) 0])} }
proc l {device} { expr {double([lindex $::size($device) 1])} }
proc fingers {device} {
    set count [lindex $::size($device) 2]
    expr {$count eq "" ? 1 : $count}
}
proc um {value} { format %.3f $value }

# every shape goes through the placement of the block being drawn: x0 y0, a mirror in x, a flip in y
set place {0 0 0 0}

proc placed {x y} {
    lassign $::place x0 y0 mirror flip
    list [expr {$mirror ? $x0 - $x : $x0 + $x}] [expr {$flip ? $y0 - $y : $y0 + $y}]
}

proc at {placement x y} {
    set saved $::place
    set ::place $placement
    set point [placed $x $y]
    set ::place $saved
    return $point
}

proc rect {layer x1 y1 x2 y2} {
    lassign [placed $x1 $y1] x1 y1
    lassign [placed $x2 $y2] x2 y2
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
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
    set width [expr {double([w $device]) / [fingers $device]}]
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
    # outside the main devices: tap inverter, start force and tap buffer, contacts 0.51 apart
    set x(t_p) -0.51
    set x(tap_p) [expr {$x(t_p) - 0.44 - $column(tap)}]
    set x(f2_y) [expr {$x(tap_p) - 0.51}]
    set x(f2_vdd) [expr {$x(f2_y) - 0.44 - [l MF]}]
    set x(buffer_p) [expr {$x(f2_vdd) - 0.51}]
    set x(b_p) [expr {$x(buffer_p) - 0.44 - $column(buffer)}]
    set x(left) [expr {$x(b_p) - 0.255}]
    foreach {a b} {rail_l rail_r s1 s2 i1 i2 y_p y_n k1 k2 ks1 ks2 t_p t_n tap_p tap_n f2_y f1_y f2_vdd f1_vss
                   buffer_p buffer_n b_p b_n left right} {
        set x($b) [expr {2 * $x(mid) - $x($a)}]
    }
    set x(a_p) [expr {$x(y_p) - 0.92}]
    set x(a_n) [expr {$x(y_n) - 0.92}]
    set grid(pitch) [expr {$x(right) - $x(left)}]

    set wn 0.3
    set wp 0.3
    foreach device {MSN MIN MKN MKSN MF TN BN MFN ML3 ML4 ML6 ML8} {
        set wn [expr {max($wn, double([w $device]) / [fingers $device])}]
    }
    foreach device {MSP MIP MKP MKSP TP BP MFP ML0 ML1 ML2 ML5 ML7} {
        set wp [expr {max($wp, double([w $device]) / [fingers $device])}]
    }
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

# gate across both device rows with its contact at y; a gate shorter than its column is centred
proc gate {x p n y} {
    global grid
    rect poly [expr {$x - [l $p] / 2.0}] $y [expr {$x + [l $p] / 2.0}] [expr {$grid(yp) + [w $p] / 2.0 + 0.18}]
    rect poly [expr {$x - [l $n] / 2.0}] [expr {$grid(yn) - [w $n] / 2.0 - 0.18}] [expr {$x + [l $n] / 2.0}] $y
    polycontact $x $y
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

# one delay stage at the current placement, its tap inverters and optionally the tap buffers
# options: dummy (main devices only, every node on its rail, so LVS drops it),
# force (vss, or wire for the start force line), buffers (names of the two buffer outputs), taps
proc stage {args} {
    global x grid column
    array set option {dummy 0 force vss buffers {} taps 1}
    array set option $args
    set yn $grid(yn)
    set yp $grid(yp)
    rails $x(left) $x(right)

    # main devices, mirrored about the middle rail
    foreach diff {pdiff ndiff} cont {pdc ndc} y [list $yp $yn] devices {{MSP MIP MKP MKSP} {MSN MIN MKN MKSN}} {
        lassign [lmap device $devices {w $device}] s i k ks
        set gaps [expr {$option(dummy) ? [list [list c [expr {max($s, $i)}]] [list c [expr {max($k, $ks)}]]] : {{s 0.38} {s 0.38}}}]
        set half [list [list c $s] [list g $s $column(s)] [lindex $gaps 0] [list g $i $column(i)] \
            [list c [expr {max($i, $k)}]] [list g $k $column(k)] [lindex $gaps 1] [list g $ks $column(ks)]]
        set xs [strip $diff $cont [expr {$option(dummy) ? -0.12 : 0}] $y [concat $half [list [list c $ks]] [lreverse $half]]]
    }

    if {$option(dummy)} {
        foreach index {1 7 9 15} p {MSP MKSP MKSP MSP} n {MSN MKSN MKSN MSN} {
            set xg [lindex $xs $index]
            rect poly [expr {$xg - [l $p] / 2.0}] [expr {$yp - [w $p] / 2.0 - 0.18}] [expr {$xg + [l $p] / 2.0}] $grid(ppc)
            polycontact $xg $grid(ppc)
            rect poly [expr {$xg - [l $n] / 2.0}] $grid(npc) [expr {$xg + [l $n] / 2.0}] [expr {$yn + [w $n] / 2.0 + 0.18}]
            polycontact $xg $grid(npc)
        }
        foreach index {3 5 11 13} p {MIP MKP MKP MIP} n {MIN MKN MKN MIN} {
            set xg [lindex $xs $index]
            rect poly [expr {$xg - [l $p] / 2.0}] $grid(t3) [expr {$xg + [l $p] / 2.0}] [expr {$yp + [w $p] / 2.0 + 0.18}]
            polycontact $xg $grid(t3)
            rect poly [expr {$xg - [l $n] / 2.0}] [expr {$yn - [w $n] / 2.0 - 0.18}] [expr {$xg + [l $n] / 2.0}] $grid(t1)
            polycontact $xg $grid(t1)
        }
        set x1 [expr {[lindex $xs 0] - 0.25}]
        set x2 [expr {[lindex $xs end] + 0.25}]
        rect m1 $x1 0 $x2 [expr {$grid(t1) + 0.2}]
        rect m1 $x1 [expr {$grid(t3) - 0.2}] $x2 $grid(height)
        return
    }

    # starved gates to the bias buses, the others across both rows
    foreach name {s1 ks1 ks2 s2} p {MSP MKSP MKSP MSP} n {MSN MKSN MKSN MSN} {
        set xg $x($name)
        rect poly [expr {$xg - [l $p] / 2.0}] [expr {$yp - [w $p] / 2.0 - 0.18}] [expr {$xg + [l $p] / 2.0}] $grid(ppc)
        polycontact $xg $grid(ppc)
        vwire m1 $xg [expr {$grid(ppc) - 0.15}] [expr {$grid(pbus) + 0.15}] 0.3
        via1_bus $xg $grid(pbus)
        rect poly [expr {$xg - [l $n] / 2.0}] $grid(npc) [expr {$xg + [l $n] / 2.0}] [expr {$yn + [w $n] / 2.0 + 0.18}]
        polycontact $xg $grid(npc)
        vwire m1 $xg [expr {$grid(nbus) - 0.15}] [expr {$grid(npc) + 0.15}] 0.3
        via1_bus $xg $grid(nbus)
    }
    foreach name {i1 k1 k2 i2} p {MIP MKP MKP MIP} n {MIN MKN MKN MIN} track {t1 t2 t3 t1} {
        gate $x($name) $p $n $grid($track)
    }
    foreach name {rail_l mid rail_r} p {MSP MKSP MSP} n {MSN MKSN MSN} { to_rails $x($name) $p $n }

    # outputs: drains joined on metal2, then to the other side's keeper on metal1
    strap $x(y_p) [expr {max([w MIP], [w MKP])}] [expr {max([w MIN], [w MKN])}]
    via12 $x(y_p) $grid(t3)
    hwire m1 $x(y_p) $x(k2) $grid(t3)
    strap $x(y_n) [expr {max([w MIP], [w MKP])}] [expr {max([w MIN], [w MKN])}]
    via12 $x(y_n) $grid(t2)
    hwire m1 $x(k1) $x(y_n) $grid(t2)

    # inputs, brought out beside the output straps
    hwire m1 $x(a_p) $x(i1) $grid(t1)
    hwire m1 $x(i2) $x(a_n) $grid(t1)
    via12 $x(a_p) $grid(t1)
    via12 $x(a_n) $grid(t1)

    # tap inverters, each on the keeper track of its own output
    if {$option(taps)} {
        foreach start [list $x(tap_p) $x(t_n)] track {t3 t2} {
            set xs [strip pdiff pdc $start $yp [device TP $column(tap)]]
            strip ndiff ndc $start $yn [device TN $column(tap)]
            lassign $xs first xg last
            gate $xg TP TN $grid($track)
            to_rails [expr {$start < 0 ? $first : $last}] TP TN
            strap [expr {$start < 0 ? $last : $first}] [w TP] [w TN]
        }
    }

    # start force devices, contacts set inwards, clear of the outer source strap
    set pcs {}
    foreach start [list $x(f2_vdd) $x(f1_y)] shift {0.2 -0.2} {
        set xg [lindex [strip ndiff ndc $start $yn [device MF]] 1]
        rect poly [expr {$xg - [l MF] / 2.0}] $grid(npc) [expr {$xg + [l MF] / 2.0}] [expr {$yn + [w MF] / 2.0 + 0.18}]
        set pc [expr {$xg + $shift}]
        polycontact $pc $grid(npc)
        if {$option(force) eq "vss"} {
            vwire m1 $pc 0.5 $grid(npc) 0.3
        } else {
            vwire m1 $pc $grid(force) $grid(npc) 0.3
            via1_bus $pc $grid(force)
        }
        lappend pcs $pc
    }
    if {$option(force) ne "vss"} { hwire m2 [expr {[lindex $pcs 0] - 0.15}] [expr {[lindex $pcs 1] + 0.15}] $grid(force) 0.28 }
    vwire m1 $x(f2_vdd) $yn $grid(height)
    vwire m1 $x(f1_vss) 0 $yn
    foreach name {f2_vdd f2_y f1_y f1_vss} { square m1 $x($name) $yn 0.15 }
    vwire m1 $x(f2_y) $yn $grid(t3)
    hwire m1 $x(f2_y) $x(y_p) $grid(t3)
    vwire m1 $x(f1_y) $yn $grid(t2)
    hwire m1 $x(y_n) $x(f1_y) $grid(t2)

    # tap buffers, fed from the tap outputs on metal2
    foreach start [list $x(b_p) $x(buffer_n)] tap [list $x(t_p) $x(t_n)] track {t2 t3} name $option(buffers) {
        if {$name eq ""} continue
        set xs [strip pdiff pdc $start $yp [device BP $column(buffer)]]
        strip ndiff ndc $start $yn [device BN $column(buffer)]
        lassign $xs first xg last
        set output [expr {$start < 0 ? $first : $last}]
        set rail [expr {$start < 0 ? $last : $first}]
        gate $xg BP BN $grid($track)
        # the feed lands over the rail contact, clear of the output strap
        hwire m1 $xg $rail $grid($track)
        via12 $rail $grid($track)
        via12 $tap $grid($track)
        hwire m2 $rail $tap $grid($track)
        to_rails $rail BP BN
        strap $output [w BP] [w BN]
        label_at $name m2 $output $grid(t1)
    }

    # link pins: outputs on their straps, inputs by a short stub
    via23 $x(y_p) $grid(plink)
    via23 $x(y_n) $grid(nlink)
    vwire m2 $x(a_p) $grid(plink) $grid(t1) 0.3
    via23 $x(a_p) $grid(plink)
    vwire m2 $x(a_n) $grid(t1) $grid(nlink) 0.3
    via23 $x(a_n) $grid(nlink)
}

# the delay cell alone, for DRC and its junction areas
proc delaycell {} {
    global x grid
    load delaycell
    stage force wire taps 0
    foreach bus {pbus nbus} { hwire m2 [expr {$x(s1) - 0.15}] [expr {$x(s2) + 0.15}] $grid($bus) 0.28 }
    label_at a_p m1 $x(i1) $grid(t1)
    label_at a_n m1 $x(i2) $grid(t1)
    label_at y_p m2 $x(y_p) $grid(t3)
    label_at y_n m2 $x(y_n) $grid(t2)
    label_at vp m2 $x(s1) $grid(pbus)
    label_at vn m2 $x(s1) $grid(nbus)
    label_at force m2 $x(mid) $grid(force)
    label_at vdd m1 $x(mid) [expr {$grid(vdd) + 0.25}]
    label_at vss m1 $x(mid) 0.25
    # metal3 stubs on the link pins for the minimum area
    foreach name {y_p a_p y_n a_n} step {0.8 -0.8 0.8 -0.8} height {plink plink nlink nlink} {
        hwire m3 $x($name) [expr {$x($name) + $step}] $grid($height)
    }
}

# line limiter in the stage grid at the current placement; returns the x of lim_p and lim_n
# pMOS row: load ML5, pair ML1 ML2 in two fingers each as A B B A, tail ML0, load ML7
# nMOS row: sink ML6 under the first load, diodes ML3 ML4 under the pair, sink ML8 under the other load
proc limiter_span {} {
    set span 1.53
    foreach device {ML5 ML0 ML7} { set span [expr {$span + [fingers $device] * (0.44 + [l $device])}] }
    expr {$span + 2.45 + 2 * ([l ML1] + [l ML2])}
}

proc limiter {in_p in_n} {
    global grid
    set yn $grid(yn)
    set yp $grid(yp)
    set ppc $grid(ppc)
    set npc $grid(npc)
    # channel tracks in their own order, between the device rows
    set track1 [expr {$grid(t2) + 0.1}]
    set track2 [expr {$track1 + 0.5}]
    set track3 [expr {$track2 + 0.5}]

    set load_p [strip pdiff pdc 0 $yp [device ML5]]
    set wa [expr {[w ML1] / 2.0}]
    set wb [expr {[w ML2] / 2.0}]
    set c [list c [expr {max($wa, $wb)}]]
    set a [list g $wa [l ML1]]
    set b [list g $wb [l ML2]]
    set pair [strip pdiff pdc [expr {[lindex $load_p end] + 0.51}] $yp [list $c $a $c $b $c $b $c $a $c]]
    set tail [strip pdiff pdc [expr {[lindex $pair end] + 0.51}] $yp [device ML0]]
    set load_n [strip pdiff pdc [expr {[lindex $tail end] + 0.51}] $yp [device ML7]]
    set lim_p [lindex $load_p 2]
    set lim_n [lindex $load_n 2]
    set sink_p [strip ndiff ndc [expr {$lim_p - 0.44 - [l ML6]}] $yn [device ML6]]
    set wd [expr {max([w ML3], [w ML4])}]
    set diodes [strip ndiff ndc [lindex $pair 0] $yn [list [list c $wd] [list g [w ML3] [l ML3]] [list c $wd] [list g [w ML4] [l ML4]] [list c $wd]]]
    set sink_n [strip ndiff ndc $lim_n $yn [device ML8]]

    # bias gates to the p bus; sources to vdd, every other contact from the outer ones
    set tails {}
    foreach group [list $load_p $tail $load_n] device {ML5 ML0 ML7} offset {0 1 0} {
        set height [expr {double([w $device]) / [fingers $device]}]
        set drains {}
        for {set i 0} {$i < [llength $group]} {incr i} {
            set xi [lindex $group $i]
            if {$i % 2} {
                rect poly [expr {$xi - [l $device] / 2.0}] [expr {$yp - $height / 2 - 0.18}] [expr {$xi + [l $device] / 2.0}] $ppc
                polycontact $xi $ppc
                vwire m1 $xi [expr {$ppc - 0.15}] [expr {$grid(pbus) + 0.15}] 0.3
                via1_bus $xi $grid(pbus)
                continue
            }
            cover $xi $yp $height
            if {($i / 2 + $offset) % 2 == 0} {
                vwire m1 $xi $yp $grid(height)
            } elseif {$device eq "ML0"} {
                lappend tails $xi
            } else {
                lappend drains $xi
            }
        }
        # further load fingers join the first on metal2
        if {[llength $drains] > 1} {
            foreach xi $drains { vwire m1 $xi $track1 $yp; via12_channel $xi $track1 }
            hwire m2 [lindex $drains 0] [lindex $drains end] $track1
        }
    }

    # input pair, gates joined above the row
    lassign [lmap i {1 3 5 7} {lindex $pair $i}] a1 b1 b2 a2
    set y_b [expr {$ppc + 0.5}]
    foreach xg [list $a1 $a2 $b1 $b2] device {ML1 ML1 ML2 ML2} y [list $ppc $ppc $y_b $y_b] {
        rect poly [expr {$xg - [l $device] / 2.0}] [expr {$yp - [w $device] / 4.0 - 0.18}] [expr {$xg + [l $device] / 2.0}] $y
        polycontact $xg $y
    }
    hwire m1 $a1 $a2 $ppc 0.3
    hwire m1 $b1 $b2 $y_b 0.3
    label_at $in_p m1 $a1 $ppc
    label_at $in_n m1 $b1 $y_b

    # pair drains and tail, down into the channel
    lassign [lmap i {0 2 4 6 8} {lindex $pair $i}] da1 t1 db t2 da2
    foreach xc [list $da1 $t1 $db $t2 $da2] { cover $xc $yp [lindex $c 1] }
    lassign $diodes da_n g3 vss_n g4 db_n
    foreach xc [list $da_n $vss_n $db_n] { cover $xc $yn $wd }
    vwire m1 $da1 $yn $yp
    foreach xc [list $da1 $da2] { via12_channel $xc $track3 }
    vwire m1 $da2 $track3 $yp
    hwire m2 $da1 $da2 $track3
    foreach xc [concat $t1 $t2 $tails] {
        vwire m1 $xc $track2 $yp
        via12_channel $xc $track2
    }
    hwire m2 $t1 [lindex $tails end] $track2
    vwire m1 $db $track1 $yp
    via12_channel $db $track1
    hwire m2 $db $db_n $track1
    via12_channel $db_n $track1
    vwire m1 $db_n $yn $track1

    # loads to sinks, sinks to vss
    foreach xc [list $lim_p $lim_n] { vwire m1 $xc $yn $yp }
    foreach xc [list [lindex $sink_p 0] [lindex $sink_p end] [lindex $sink_n 0] [lindex $sink_n end]] device {ML6 ML6 ML8 ML8} {
        cover $xc $yn [w $device]
    }
    foreach xc [list [lindex $sink_p 0] $vss_n [lindex $sink_n end]] { vwire m1 $xc 0 $yn }

    # sink gates from the diodes, below the row
    foreach xg [list [lindex $sink_p 1] $g3 $g4 [lindex $sink_n 1]] device {ML6 ML3 ML4 ML8} {
        rect poly [expr {$xg - [l $device] / 2.0}] [expr {$npc - 0.15}] [expr {$xg + [l $device] / 2.0}] [expr {$yn + [w $device] / 2.0 + 0.18}]
        polycontact $xg $npc
        via12_channel $xg $npc
    }
    hwire m2 [lindex $sink_p 1] $g3 $npc
    hwire m2 $g4 [lindex $sink_n 1] $npc
    hwire m1 $da_n $g3 $npc 0.3
    vwire m1 $da_n $npc $yn
    hwire m1 $g4 $db_n $npc 0.3
    vwire m1 $db_n $npc $yn

    # outputs to the link tracks
    foreach xc [list $lim_p $lim_n] {
        via12 $xc $track2
        vwire m2 $xc [expr {$grid(plink) - 0.25}] [expr {$grid(nlink) + 0.25}] 0.3
    }
    list $lim_p $lim_n
}

# a row of six stages between two dummies, chain.k at each position from the left;
# flip in y and mirror in x, and neighbouring rows share a rail
proc row {name index flip mirror stages} {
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
    set ::place {0 0 0 0}
}

# stage pin in core coordinates, such as [pin ring.3 y_p]
proc pin {stage side} {
    global x grid slot
    at $slot($stage) $x($side) $grid([expr {$side in {y_p a_p} ? "plink" : "nlink"}])
}

# a row's y in core coordinates
proc row_y {row height} { lindex [at [dict get $::rows $row] 0 $height] 1 }

# each output's drawn wiring, {stage side metal3 metal5}, for the padding
set wiring {}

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

# tuning cell: blocks of two device rows facing one metal2 channel, below the stage rows
# elements: {p|n device source gate drain} or {r device end end}, sized from the table
set tuning(gap) 0.8
set tuning(res_gap) 1.5
set tuning(rail_gap) 0.8
set tuning(pitch) 0.5
set tuning(column) 0.6
set tracks {}
set tuning_rails {}

proc element_span {element} {
    expr {[l [lindex $element 1]] + ([lindex $element 0] eq "r" ? 0.86 : 0.74)}
}

proc element_terminals {element} {
    lrange $element 2 [expr {[lindex $element 0] eq "r" ? 3 : 4}]
}

proc row_nets {items rail} {
    set nets {}
    foreach element $items {
        foreach net [element_terminals $element] {
            if {$net ne $rail && $net ni $nets} { lappend nets $net }
        }
    }
    return $nets
}

# length and depth of a row of elements
proc row_size {items} {
    global tuning
    set length 0
    set depth 0
    set previous ""
    foreach element $items {
        if {$previous ne ""} {
            set resistor [expr {[lindex $previous 0] eq "r" || [lindex $element 0] eq "r"}]
            set length [expr {$length + ($resistor ? $tuning(res_gap) : $tuning(gap))}]
        }
        set length [expr {$length + [element_span $element]}]
        set depth [expr {max($depth, [w [lindex $element 1]])}]
        set previous $element
    }
    list $length $depth
}

proc block_height {rail items_a items_b} {
    global tuning
    set count [expr {[llength [row_nets $items_a $rail]] + [llength [row_nets $items_b $rail]]}]
    expr {2 * (0.5 + $tuning(rail_gap)) + [lindex [row_size $items_a] 1] + [lindex [row_size $items_b] 1] + 2.1 + $tuning(pitch) * ($count - 1)}
}

# terminal from y_from to its channel track
proc terminal {net x y_from track_y} {
    vwire m1 $x $y_from $track_y 0.3
    via1_bus $x $track_y
    lappend ::tracks [list $net $track_y $x $::tuning(group)]
}

proc gate_contact {x length edge facing net track_y source_x} {
    set pad [expr {$edge + $facing * 0.45}]
    if {$length >= 0.3} {
        rect poly [expr {$x - 0.15}] $edge [expr {$x + 0.15}] $pad
        polycontact $x $pad
        terminal $net $x $pad $track_y
        return
    }
    # a short gate takes its contact over the source, clear of the drain's wire
    set pc [expr {$x - 0.5 * ($x > $source_x ? 1 : -1)}]
    rect poly [expr {$x - $length / 2}] $edge [expr {$x + $length / 2}] $pad
    rect poly [expr {min($pc, $x) - 0.15}] [expr {$pad - 0.15}] [expr {max($pc, $x) + 0.15}] [expr {$pad + 0.15}]
    polycontact $pc $pad
    terminal $net $pc $pad $track_y
}

# one row facing the channel edge; facing -1 puts the channel below, +1 above
proc tuning_row {items x0 edge facing rail rail_y track} {
    global tuning
    set x $x0
    set previous ""
    foreach element $items {
        if {$previous ne ""} {
            set resistor [expr {[lindex $previous 0] eq "r" || [lindex $element 0] eq "r"}]
            set x [expr {$x + ($resistor ? $tuning(res_gap) : $tuning(gap))}]
        }
        lassign $element kind device a b c
        set w [expr {double([w $device])}]
        set l [expr {double([l $device])}]
        set y [expr {$edge - $facing * $w / 2}]
        if {$kind eq "r"} {
            # heads as the kit's rppd with bar 0 draws them, one contact 0.2 from the body
            set body [expr {$x + 0.43}]
            rect ppolyres $body [expr {$y - $w / 2}] [expr {$body + $l}] [expr {$y + $w / 2}]
            foreach head [list [expr {$body - 0.43}] [expr {$body + $l}]] net [list $a $b] {
                rect poly $head [expr {$y - $w / 2}] [expr {$head + 0.43}] [expr {$y + $w / 2}]
                set centre [expr {$head < $body ? $body - 0.28 : $head + 0.28}]
                square pc $centre $y 0.08 [expr {$w / 2 - 0.07}]
                square m1 $centre $y 0.145 [expr {$w / 2 - 0.02}]
                terminal $net $centre $y [dict get $track $net]
            }
        } else {
            set diff [expr {$kind eq "p" ? "pdiff" : "ndiff"}]
            set cont [expr {$kind eq "p" ? "pdc" : "ndc"}]
            lassign [strip $diff $cont [expr {$x + 0.15}] $y [list [list c $w] [list g $w $l] [list c $w]]] xs xg xd
            rect poly [expr {$xg - $l / 2}] [expr {$y - $w / 2 - 0.18}] [expr {$xg + $l / 2}] [expr {$y + $w / 2 + 0.18}]
            foreach xc [list $xs $xd] net [list $a $c] {
                cover $xc $y $w
                if {$net eq $rail} {
                    vwire m1 $xc $y $rail_y
                } else {
                    terminal $net $xc $y [dict get $track $net]
                }
            }
            gate_contact $xg $l [expr {$edge + $facing * 0.18}] $facing $b [dict get $track $b] $xs
        }
        set x [expr {$x + [element_span $element]}]
        set previous $element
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

# rails and rows of one block from y0 upwards; row a sits above the channel
proc tuning_block {y0 x0 rail items_a items_b} {
    global tuning
    lassign [row_size $items_a] length_a depth_a
    lassign [row_size $items_b] length_b depth_b
    set x1 [expr {$x0 - 0.6}]
    set x2 [expr {$x0 + max($length_a, $length_b) + 0.6}]
    set tie [expr {$rail eq "vdd" ? "n" : "p"}]

    tuning_rail $rail $y0 $x1 $x2 $tie
    set edge_b [expr {$y0 + 0.5 + $tuning(rail_gap) + $depth_b}]
    set y [expr {$edge_b + 1.05}]
    foreach row {b a} {
        set track($row) {}
        foreach net [row_nets [set items_$row] $rail] {
            dict set track($row) $net $y
            set y [expr {$y + $tuning(pitch)}]
        }
    }
    set edge_a [expr {$y - $tuning(pitch) + 1.05}]
    set top [expr {$edge_a + $depth_a + $tuning(rail_gap)}]
    tuning_rail $rail $top $x1 $x2 $tie

    tuning_row $items_b $x0 $edge_b 1 $rail [expr {$y0 + 0.25}] $track(b)
    tuning_row $items_a $x0 $edge_a -1 $rail [expr {$top + 0.25}] $track(a)
    if {$tie eq "n"} { rect nwell [expr {$x1 - 0.3}] [expr {$y0 - 0.3}] [expr {$x2 + 0.3}] [expr {$top + 0.8}] }
}

# DAC diode: MN6 in units, two to a strip about a shared drain
proc dac_diode {y0 x0} {
    set w [w MN6]
    set l [l MN6]
    set pitch [expr {$w + 1.1}]
    tuning_rail vss $y0 [expr {$x0 - 0.6}] [expr {$x0 + 2 * $l + 1.78}] p
    set base [expr {$y0 + 1.6 + $w / 2.0}]
    for {set i 0} {$i < [fingers MN6] / 2} {incr i} {
        set y [expr {$base + $pitch * $i}]
        lassign [strip ndiff ndc [expr {$x0 + 0.15}] $y [list [list c $w] [list g $w $l] [list c $w] [list g $w $l] [list c $w]]] left g1 middle g2 right
        set pad [expr {$y - $w / 2.0 - 0.45}]
        foreach g [list $g1 $g2] side {1 -1} {
            rect poly [expr {$g - $l / 2.0}] [expr {$y - $w / 2.0 - 0.18}] [expr {$g + $l / 2.0}] [expr {$y + $w / 2.0 + 0.18}]
            set x [expr {$middle - $side * 0.72}]
            rect poly [expr {$x - 0.15}] $pad [expr {$x + 0.15}] [expr {$y - $w / 2.0 - 0.18}]
            polycontact $x $pad
            hwire m1 $x $middle $pad 0.3
        }
        foreach x [list $left $middle $right] { cover $x $y $w }
    }
    set top [expr {$y + $w / 2.0}]
    foreach x [list $left $right] { vwire m1 $x $y0 $top 0.3 }
    set stub [expr {$top + 0.6}]
    vwire m1 $middle [expr {$base - $w / 2.0 - 0.6}] $stub 0.3
    via12 $middle $stub
    lappend ::tracks [list vn_dac $stub $middle $::tuning(group)]
}

# nets of a block, counted once for each half of the channel and each rail
proc block_nets {counts rail items_a items_b} {
    foreach net [concat [row_nets $items_a $rail] [row_nets $items_b $rail]] { dict incr counts $net }
    dict incr counts $rail 2
    return $counts
}

# columns of one group: a net takes one where it has two tracks or rails, leaves the group,
# or is a port; external nets take one in any case
proc group_columns {counts other external ports} {
    set nets $external
    dict for {net n} $counts {
        if {$net in $nets} continue
        if {$n > 1 || [dict exists $other $net] || $net in $ports} { lappend nets $net }
    }
    return $nets
}

# columns: metal3 verticals that join a group's tracks and rails; a net in both groups
# is joined on metal4, and external nets rise into the rows
# reach: {net y landing}, landing m2 or m1
proc tuning_columns {column joins reach} {
    global tracks tuning_rails

    # one track per net and height, from its column to its farthest terminal
    set span {}
    foreach entry $tracks {
        lassign $entry net y x group
        set key [list $net $y $group]
        if {[dict exists $span $key]} {
            lassign [dict get $span $key] lo hi
            dict set span $key [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set span $key [list $x $x]
        }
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

    foreach {net y} $joins {
        set x1 [dict get $column left $net]
        set x2 [dict get $column right $net]
        via34 $x1 $y
        via34 $x2 $y
        hwire m4 $x1 $x2 $y 0.3
        lappend extent(left.$net) $y
        lappend extent(right.$net) $y
    }

    # the turn onto metal4 sits below the rows, clear of the rail's metal3
    foreach entry $reach {
        lassign $entry net y landing
        set x [dict get $column right $net]
        set turn -1.0
        via34 $x $turn
        vwire m4 $x $turn $y 0.3
        via34 $x $y
        lappend extent(right.$net) $turn
        via23 $x $y
        if {$landing eq "m1"} { via12 $x $y }
    }

    set ends {}
    foreach group {left right} {
        foreach net [dict keys [dict get $column $group]] {
            set x [dict get $column $group $net]
            set ys [lsort -real $extent($group.$net)]
            set lo [expr {min([lindex $ys 0], [lindex $ys end] - 0.5)}]
            vwire m3 $x $lo [lindex $ys end] 0.3
            if {![dict exists $ends $net]} { dict set ends $net [list $x [lindex $ys end]] }
        }
    }
    return $ends
}

# the tuning cell's groups: masters left of the columns, tuning units and the DAC diode right of them
proc tuning {x_spine y_top external ports} {
    global tuning
    # pMOS masters: the ring's four units at the corners, line I and line Q point-symmetric
    set p_a {
        {p MP0 vdd vp_ring vp_ring} {p MP2 vdd vp_master dac_i} {p MP7 vdd vp_master vp_master}
        {p MP5 vdd vp_lq vp_lq} {p MP0 vdd vp_ring vp_ring} {p MP6 vdd vp_master vn_dac} {p MPK vdd vbp knee}
    }
    set p_b {
        {p MP0 vdd vp_ring vp_ring} {p MP3 vdd vp_li vp_li} {p MP1 vdd vp_ring vn_ring}
        {p MP4 vdd vp_master dac_q} {p MP0 vdd vp_ring vp_ring} {p MPB vdd vp_master vcas}
    }
    # nMOS masters: both lines' diodes and copies centred on the ring's
    set n_a {
        {n MN5 vss vn_ring icp} {n MN1 vss dac_i dac_i} {n MN3 vss dac_q dac_q} {n MN0 vss vn_ring vn_ring}
        {n MN4 vss dac_q cas_q} {n MN2 vss dac_i cas_i} {n MNB vss ycas ycas}
    }
    set n_b {
        {n MCB ycas vcas vcas} {n MC2 cas_i vcas vp_li} {n MC4 cas_q vcas vp_lq}
        {r RR net2 net3} {r RK net4 net5} {r RG vtune gate}
    }
    set t_a {
        {n MT tsrc0 gate vp_ring} {n MT tsrc1 gate vp_ring} {n MT tsrc2 gate vp_ring} {n MT tsrc3 gate vp_ring}
        {n MTR net2 gate vp_master} {n MTK net4 knee knee} {n MEN vss en net1} {n MENR vss en net3} {n MENK vss vdd net5}
    }
    set t_b {{r RT tsrc0 net1} {r RT tsrc1 net1} {r RT tsrc2 net1} {r RT tsrc3 net1}}

    set left [block_nets [block_nets {} vdd $p_a $p_b] vss $n_a $n_b]
    set right [block_nets {} vss $t_a $t_b]
    dict incr right vn_dac
    dict incr right vss
    set nets(left) [group_columns $left $right {} $ports]
    set nets(right) [group_columns $right $left $external $ports]
    set column {}
    set x [expr {$x_spine - $tuning(column)}]
    foreach net $nets(left) {
        dict set column left $net $x
        set x [expr {$x - $tuning(column)}]
    }
    set x_left [expr {$x - 1.0}]
    set x $x_spine
    foreach net $nets(right) {
        dict set column right $net $x
        set x [expr {$x + $tuning(column)}]
    }
    set x_right [expr {$x + 1.0}]

    set tuning(group) left
    set y [expr {$y_top - [block_height vdd $p_a $p_b]}]
    tuning_block $y [expr {$x_left - max([lindex [row_size $p_a] 0], [lindex [row_size $p_b] 0])}] vdd $p_a $p_b
    set y [expr {$y - 2.0 - [block_height vss $n_a $n_b]}]
    tuning_block $y [expr {$x_left - max([lindex [row_size $n_a] 0], [lindex [row_size $n_b] 0])}] vss $n_a $n_b

    set tuning(group) right
    set y [expr {$y_top - [block_height vss $t_a $t_b]}]
    tuning_block $y $x_right vss $t_a $t_b
    set y [expr {$y - 1.5 - 2.7 - [w MN6] - ([fingers MN6] / 2 - 1) * ([w MN6] + 1.1)}]
    dac_diode $y $x_right

    set joins {}
    set y [expr {$y_top - 0.8}]
    foreach net $nets(right) {
        if {[dict exists $column left $net]} {
            lappend joins $net $y
            set y [expr {$y - $tuning(column)}]
        }
    }
    list $column $joins
}

proc core {} {
    global x grid slot size
    load core
    set pitch $grid(pitch)
    set x1 [expr {$x(left) - $pitch}]
    set x2 [expr {$x(right) + 6 * $pitch}]
    set x_limiter [expr {$x1 - 2.6 - [limiter_span]}]
    set x0 [expr {$x_limiter - 0.6}]

    # rows from the bottom: ring back (r11 to r6), line Q, line I, ring out (r0 to r5)
    row ringb 0 1 1 {ring.11 ring.10 ring.9 ring.8 ring.7 ring.6}
    row lq 1 0 0 {lq.0 lq.1 lq.2 lq.3 lq.4 lq.5}
    row li 2 1 0 {li.0 li.1 li.2 li.3 li.4 li.5}
    row ringa 3 0 0 {ring.0 ring.1 ring.2 ring.3 ring.4 ring.5}
    foreach row {ringb lq li ringa} {
        set ::place [dict get $::rows $row]
        rails $x0 $x2
        foreach bus {pbus nbus} { hwire m2 [expr {$row in {li lq} ? $x0 : $x1}] $x2 $grid($bus) 0.28 }
    }
    # metal3 and metal4 over every rail, so the links and spurs of neighbouring rows couple to the
    # rail and not to each other, and the outer rows see what the inner ones see; metal4 leaves a
    # gap where the tuning cell's columns rise
    set top [expr {$grid(height) - 0.25}]
    foreach row {ringb ringb lq li ringa} height [list $top 0.25 $top 0.25 $top] {
        set ::place [dict get $::rows $row]
        hwire m3 $x0 $x2 $height 0.3
        hwire m4 $x0 [expr {$x1 - 1.6}] $height 0.3
        hwire m4 [expr {$x1 + 5.0}] $x2 $height 0.3
        foreach xs [list [expr {$x1 - 2.0}] [expr {$x1 + 5.4}] [expr {6.5 * $pitch}]] {
            via12 $xs $height
            via23 $xs $height
            via34 $xs $height
        }
    }
    set ::place {0 0 0 0}

    # links in the rows, the ring's turns over both lines
    foreach {chain count} {ring 12 li 6 lq 6} {
        for {set k 0} {$k < $count - 1} {incr k} {
            if {$chain ne "ring" || $k != 5} { link $chain.$k $chain.[expr {$k + 1}] }
        }
    }
    # each column sits between its output and input where the link tracks are free, and the two
    # columns of a turn stay 2.5 apart, because closer columns couple more than the longer track adds
    set column_n [lindex [pin ring.5 y_n] 0]
    set column_p [expr {max([lindex [pin ring.6 a_p] 0] + 0.6, $column_n + 2.5)}]
    turn ring.5 ring.6 [list y_p a_p $column_p y_n a_n $column_n]
    turn ring.11 ring.0 [list y_n a_p [expr {[lindex [pin ring.0 a_p] 0] - 0.6}] y_p a_n [expr {[lindex [pin ring.0 a_n] 0] - 0.6}]]

    # the last line stages drive a link to an input pad on the dummy
    foreach line {li lq} {
        set ::place $slot($line.6)
        foreach out {y_p y_n} in {a_p a_n} height {plink nlink} {
            via23 $x($in) $grid($height)
            vwire m2 $x($in) $grid($height) $grid(t1) 0.3
            lassign [placed $x($in) $grid($height)] x_in y
            set ::place {0 0 0 0}
            set x_out [lindex [pin $line.5 $out] 0]
            hwire m3 $x_out $x_in $y
            lappend ::wiring [list $line.5 $out [expr {abs($x_in - $x_out)}] 0 end.$out]
            set ::place $slot($line.6)
        }
    }

    # limiters at the input end of each line
    foreach line {li lq} {
        set placement [list $x_limiter [lindex [dict get $::rows $line] 1] 0 [lindex [dict get $::rows $line] 3]]
        set ::place $placement
        set outputs [limiter ${line}_p ${line}_n]
        foreach xo $outputs side {a_p a_n} height {plink nlink} {
            set ::place $placement
            via23 $xo $grid($height)
            lassign [placed $xo $grid($height)] x_out y
            set ::place {0 0 0 0}
            hwire m3 $x_out [lindex [pin $line.0 $side] 0] $y
        }
    }

    # start force inverter beside the first ring row's dummy, onto the force line
    set ::place [dict get $::rows ringa]
    set start [expr {$x1 - 2.0}]
    lassign [strip pdiff pdc $start $grid(yp) [device MFP]] rail xg output
    strip ndiff ndc $start $grid(yn) [device MFN]
    gate $xg MFP MFN $grid(t2)
    to_rails $rail MFP MFN
    strap $output [w MFP] [w MFN]
    vwire m2 $output $grid(force) $grid(yn) 0.3
    hwire m2 $output [lindex [at $slot(ring.0) [expr {$x(f2_vdd) + 0.42 + [l MF] / 2.0}] 0] 0] $grid(force) 0.28
    set en_x [expr {$start + 1.2}]
    hwire m1 $xg $en_x $grid(t2)
    via12 $en_x $grid(t2)
    label_at en m1 $xg $grid(t2)
    set ::place {0 0 0 0}

    # tuning cell below the rows' left end, its columns rising over the left dummies on metal4
    set external {en vss vdd vp_ring vp_li vp_lq vn_ring dac_i dac_q}
    set ports {vtune vbp dac_i dac_q vn_dac icp knee}
    lassign [tuning $en_x -2.0 $external $ports] column joins
    set reach [list [list en [row_y ringa $grid(t2)] m2]]
    foreach {row height} [list ringb 0.25 li 0.25 ringb [expr {$grid(height) - 0.25}] lq [expr {$grid(height) - 0.25}] ringa [expr {$grid(height) - 0.25}]] {
        lappend reach [list [expr {$height < 1 ? "vss" : "vdd"}] [row_y $row $height] m1]
    }
    foreach {net row} {vp_ring ringb vp_ring ringa vp_li li vp_lq lq} { lappend reach [list $net [row_y $row $grid(pbus)] m2] }
    foreach {net row} {vn_ring ringb vn_ring ringa dac_i li dac_q lq} { lappend reach [list $net [row_y $row $grid(nbus)] m2] }
    set ends [tuning_columns $column $joins $reach]
    foreach net $ports {
        lassign [dict get $ends $net] x_port y
        label_at $net m3 $x_port [expr {min($y, -2.5)}]
    }
    set ::place [dict get $::rows ringa]
    label_at vdd m1 [expr {$x1 + 1}] [expr {$grid(vdd) + 0.25}]
    label_at vss m1 [expr {$x1 + 1}] 0.25
    set ::place {0 0 0 0}
    pad
}

# padding: every output is brought to the largest drawn load by a dead-end spur on metal4 over its
# row's bias bus. Wiring counts in um of track, about 0.06 fF each on metal3 and metal5 here; the
# offsets are what the extraction finds beyond that: the y_n side's own strap and tracks, a turn's
# ends and crossings, and the next stage's input that a line end lacks. A um of spur counts 1.46,
# its jog and vias 2.5.
set offset {y_n 0.75 ring.5.y_p 5.9 ring.5.y_n 4.6 ring.11.y_p 5.9 ring.11.y_n -3.0 end.y_p -7.2 end.y_n -9.25}

proc pad {} {
    global offset
    set length {}
    foreach entry $::wiring {
        lassign $entry stage side m3 m5 kind
        set extra [expr {($side eq "y_n" ? [dict get $offset y_n] : 0) + ($kind eq "link" ? 0 : [dict get $offset $kind])}]
        dict set length [list $stage $side] [expr {$m3 + $m5 + $extra}]
    }
    set most [tcl::mathfunc::max {*}[dict values $length]]
    dict for {key value} $length {
        set spur [expr {($most - $value - 2.5) / 1.46}]
        puts "wiring $key [format %.2f $value] spur [format %.2f $spur]"
        if {$spur > 0.5} { spur {*}$key $spur }
    }
}

# dead-end spur on metal4 from an output pin, along its link over the row's bias bus
proc spur {stage side length} {
    global x grid slot
    set ::place $slot($stage)
    # lanes as far from the rail on either side
    lassign [expr {$side eq "y_p" ? [list $grid(plink) $grid(nbus)] : [list $grid(nlink) [expr {$grid(height) - $grid(nbus)}]]}] from lane
    via34 $x($side) $from
    path m4 0.2 [list $x($side) $from $x($side) $lane [expr {$x($side) + $length}] $lane]
    set ::place {0 0 0 0}
}

proc check {cell} {
    load $cell
    select top cell
    drc on
    drc check
    drc catchup
    set count [drc list count total]
    puts "DRC $cell $count"
    foreach {why boxes} [drc listall why] {
        puts "  $why : [llength $boxes] first [lindex $boxes 0]"
    }
    drc off
}

geometry
cd $out
delaycell
check delaycell
load delaycell
gds write delaycell.gds
core
check core
load core
gds write core.gds
