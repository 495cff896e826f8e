# generic pieces of the drawn cells: shapes, the kit's generators, rows of devices wired through
# one metal3 channel (sourced by each layout script)

set gap 1.8
set pitch 0.7
set ntracks 19
set vw 0.2
set pad 0.3

proc bx {x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um }
proc pt {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    bx $x1 $y1 $x2 $y2
    paint $layer
}
# a via pad long enough for the metals' least area (0.144 um2)
proc via {type x y {h 0.15} {v 0.25}} { pt $type [expr {$x-$h}] [expr {$y-$v}] [expr {$x+$h}] [expr {$y+$v}] }
proc vline {layer x y1 y2} { pt $layer [expr {$x-$::vw/2}] $y1 [expr {$x+$::vw/2}] $y2 }
proc hline {layer y x1 x2 {w 0.3}} { pt $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }

# a tie strip 0.4 um wide, its length cut so that Magic's centred contact row keeps 0.12 um
# of active at each end (0.34 um contact pitch)
proc tie {type x1 x2 y} {
    set x1 [expr {round($x1*100)/100.0}]
    set n [expr {int(floor(($x2 - $x1 - 0.06)/0.34))}]
    pt $type $x1 [expr {$y - 0.2}] [expr {$x1 + 0.34*$n + 0.06}] [expr {$y + 0.2}]
}

# generator cells: made once at a scratch place, their labels read, the use removed
set scratch 0
proc label_at {def name} {
    bx 9999 9999 9999 9999
    findlabel $name
    set b [box values]
    if {[lindex $b 0] == 9999} { return {} }
    return [list [expr {([lindex $b 0]+[lindex $b 2])/2.0}] [expr {([lindex $b 1]+[lindex $b 3])/2.0}]]
}
proc make {gen params names} {
    global scratch
    set key "$gen $params"
    if {[info exists ::made($key)]} { return $::made($key) }
    incr scratch
    set u scratch$scratch
    bx 5000 5000 5000 5000
    magic::gencell sg13g2::$gen $u {*}$params
    set def [instance list celldef $u]
    pushstack $def
    select top cell
    lassign [box values] cx1 cy1 cx2 cy2
    # a generated cell is placed by its fixed box, which may lie inside its shapes
    set fb [property FIXED_BBOX]
    if {$fb eq {}} { set fb [list $cx1 $cy1] }
    set info [dict create def $def w [expr {$cx2-$cx1}] h [expr {$cy2-$cy1}] \
        dx [expr {[lindex $fb 0]-$cx1}] dy [expr {[lindex $fb 1]-$cy1}]]
    foreach n $names {
        set p {}
        foreach alt [split $n |] {
            set p [label_at $def $alt]
            if {$p ne {}} break
        }
        if {$p eq {}} { error "$gen: no label $n" }
        dict set info [lindex [split $n |] 0] [list [expr {[lindex $p 0]-$cx1}] [expr {[lindex $p 1]-$cy1}]]
    }
    popstack
    select cell $u
    delete
    set ::made($key) $info
    return $info
}
proc mosinfo {type w l nf {up {}}} {
    # w is the finger width; gate contacts face the channel, gates joined on metal1 only
    if {$up eq {}} { set up [expr {$type eq "n"}] }
    set gen [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set p [list w $w l $l nf $nf guard 0 conn_gates 1 viagate 0 viasrc 100 viadrn 100 topc $up botc [expr {!$up}]]
    if {$nf == 1} { set names {D0|D S1|S G} } else { set names {D0 S1 G} }
    set i [make $gen $p $names]
    dict set i type $type
    dict set i up $up
    dict set i nf $nf
    dict set i fw [expr {double($w)}]
    dict set i pitch [expr {[lindex [dict get $i S1] 0] - [lindex [dict get $i D0] 0]}]
    return $i
}

# every placed element: name -> info with its place; nets on its terminals
set drops {}
set m4x {}
proc place {name info x y} {
    set ::el($name) [dict merge $info [dict create x $x y $y]]
    set px [expr {$x + [dict get $info dx]}]
    set py [expr {$y + [dict get $info dy]}]
    bx $px $py $px $py
    getcell [dict get $info def]
    identify $name
}
proc pos {name term} {
    set e $::el($name)
    set p [dict get $e $term]
    return [list [expr {[dict get $e x]+[lindex $p 0]}] [expr {[dict get $e y]+[lindex $p 1]}]]
}
proc m4free {x} {
    foreach u $::m4x { if {abs($u-$x) < 0.55} { return 0 } }
    return 1
}
proc drop {net layer x y} { lappend ::drops [list $net $layer $x $y] }

# one transistor: columns alternate d, s; rails for vss (nmos) and vdd (pmos), drops otherwise
proc mos {name nets {style auto}} {
    global el vssy vddy pad
    set e $el($name)
    lassign [pos $name D0] x0 yc
    set pitch [dict get $e pitch]
    set nf [dict get $e nf]
    set fw [dict get $e fw]
    set type [dict get $e type]
    set up [dict get $e up]
    if {$style eq "auto"} { set style [expr {$up ? "m2" : "m4"}] }
    set right [expr {[dict get $e x] + [dict get $e w]}]
    set ybot [expr {$yc - $fw/2 + 0.15}]
    set ytop [expr {$yc + $fw/2 - 0.15}]
    # the generator's pads on a narrow finger are under metal1's least area
    if {$fw < 0.6} {
        for {set k 0} {$k <= $nf} {incr k} {
            set cx [expr {$x0 + $k*$pitch}]
            if {$up} { pt metal1 [expr {$cx-0.15}] [expr {$yc-0.5}] [expr {$cx+0.15}] [expr {$yc+0.1}] } \
            else { pt metal1 [expr {$cx-0.15}] [expr {$yc-0.1}] [expr {$cx+0.15}] [expr {$yc+0.5}] }
        }
    }
    foreach {term parity} {d 0 s 1} {
        set net [dict get $nets $term]
        set cols {}
        for {set k $parity} {$k <= $nf} {incr k 2} { lappend cols [expr {$x0 + $k*$pitch}] }
        if {$net eq "vss" && $type eq "n"} {
            foreach cx $cols { vline metal2 $cx $vssy $ybot; via via1 $cx $vssy }
            continue
        }
        if {$net eq "vdd" && $type eq "p"} {
            foreach cx $cols { vline metal2 $cx $ytop $vddy; via via1 $cx $vddy }
            continue
        }
        # strap on metal3 across the columns of this terminal
        set sy [expr {$parity == 0 ? $yc + $fw/4 : $yc - $fw/4}]
        if {$fw < 1.2} { set sy $yc }
        set y0 $ytop
        if {[llength $cols] > 1 || $style eq "m4"} {
            foreach cx $cols { via via2 $cx $sy }
            hline metal3 $sy [expr {[lindex $cols 0]-$pad/2}] [expr {[lindex $cols end]+$pad/2}]
            # the rise starts in its pad: the label's centre can lie 5 nm off the column's, and a
            # rise starting above the pad left a notch
            set y0 $sy
        }
        if {$style eq "m2"} {
            set ::dropx($name,$term) [lindex $cols end]
            drop $net m2 [lindex $cols end] $y0
        } else {
            set cx {}
            foreach c [lreverse $cols] { if {[m4free $c]} { set cx $c; break } }
            if {$cx eq {}} { error "$name $term: no free metal4 column ($cols, pitch $pitch, [lsort -real $::m4x])" }
            lappend ::m4x $cx
            via via3 $cx $sy
            drop $net m4 $cx $sy
        }
    }
    # gate: the joined contacts, carried out to the right edge
    lassign [pos $name G] gx gy
    set net [dict get $nets g]
    set gxr [expr {$right + 0.6}]
    if {$style eq "m4"} {
        while {![m4free $gxr]} { set gxr [expr {$gxr + 0.75}] }
    }
    # a narrow bar set off from the contacts, clear of the source and drain pads
    set off [expr {$up ? 0.05 : -0.05}]
    hline metal1 [expr {$gy + $off}] [expr {$x0 + $pitch/2 - 0.15}] [expr {$gxr + 0.15}] 0.16
    via via1 $gxr $gy
    if {$net eq "vss"} {
        vline metal2 $gxr $vssy $gy
        via via1 $gxr $vssy
    } elseif {$style eq "m2"} {
        drop $net m2 $gxr $gy
    } else {
        via via2 $gxr $gy
        via via3 $gxr $gy
        lappend ::m4x $gxr
        drop $net m4 $gxr $gy
    }
}

# mim capacitor: top plate led out on TopMetal1 to the left, bottom plate taken at its right edge;
# each comes down to metal2 and rises, or falls to the vss rail
proc down_to_m2 {x y} {
    via via4 $x $y
    via via3 $x $y
    via via2 $x $y
}
proc cap {name top bot} {
    global vssy
    set e $::el($name)
    lassign [pos $name C1] cx cy
    set left [dict get $e x]
    pt metal6 [expr {$left - 2.1}] [expr {$cy - 0.9}] $cx [expr {$cy + 0.9}]
    pt via5 [expr {$left - 2.1}] [expr {$cy - 0.9}] [expr {$left - 0.8}] [expr {$cy + 0.4}]
    pt metal5 [expr {$left - 3.0}] [expr {$cy - 0.9}] [expr {$left - 2.1}] [expr {$cy - 0.3}]
    set xv [expr {$left - 2.7}]
    set yv [expr {$cy - 0.6}]
    down_to_m2 $xv $yv
    lassign [pos $name C2] bx2 by2
    set xb [expr {$bx2 + 0.15}]
    down_to_m2 $xb $by2
    foreach {net x y} [list $top $xv $yv $bot $xb $by2] {
        if {$net eq "vss"} {
            vline metal2 $x $vssy $y
            via via1 $x $vssy
        } else {
            drop $net m2 $x $y
        }
    }
}

proc rowwidth {row} {
    set w 0
    foreach it $row { set w [expr {$w + [dict get [lindex $it 1] w] + $::gap + ([lindex $it 2] eq "c" ? 3.0 : 0)}] }
    return $w
}

proc rowx {row x0 dir} {
    # places from x0 outward: dir -1 to the left, +1 to the right; returns name x pairs
    set out {}
    set x $x0
    foreach it [lreverse $row] {
        set w [dict get [lindex $it 1] w]
        set extra [expr {[lindex $it 2] eq "c" ? 3.0 : 0}]
        if {$dir < 0} {
            set x [expr {$x - $::gap - $w}]
            lappend out [lindex $it 0] $x
            set x [expr {$x - $extra}]
        } else {
            set x [expr {$x + $::gap + $extra}]
            lappend out [lindex $it 0] $x
            set x [expr {$x + $w}]
        }
    }
    return $out
}


# tracks: one a net, packed left to right; the channel sits over the tallest nmos element
# (the capacitors), the pmos row over the channel
proc tracks {} {
    set span {}
    foreach d $::drops {
        lassign $d net layer x y
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] a b
            dict set span $net [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
        } else {
            dict set span $net [list $x $x]
        }
    }
    set order [lsort -real -index 1 [lmap {k v} $span {list $k [lindex $v 0] [lindex $v 1]}]]
    set ends {}
    set tr {}
    foreach s $order {
        lassign $s net a b
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] > $a - 1.0} { incr k }
        if {$k == [llength $ends]} { lappend ends $b } else { lset ends $k $b }
        dict set tr $net [list $k [expr {$a - 0.25}] [expr {$b + 0.25}]]
    }
    return [list [llength $ends] $tr]
}

# a leaf in two rows: the nmos row (capacitors too) over a vss tie, the pmos row under a vdd tie,
# one metal3 channel between them; items are {name info kind nets ?style?}, kind m (mos, style as
# mos takes it) or c (mim, nets {c {top bot}}); ports are labelled and made ports on their tracks (vdd and vss on their ties),
# labels only labelled; returns {width height tracks}
proc tworow {nrow prow ports {labels {}}} {
    global el
    set ::vssy -1.2
    foreach it [concat $nrow $prow] { set item([lindex $it 0]) $it }
    foreach {n x} [rowx [lreverse $nrow] 0 1] { place $n [lindex $item($n) 1] $x 0 }
    set ntop 0
    foreach n [array names el] { set ntop [expr {max($ntop, [dict get $el($n) y] + [dict get $el($n) h])}] }
    foreach it $nrow {
        lassign $it name info kind nets style
        if {$style eq {}} { set style auto }
        if {$kind eq "m"} { mos $name $nets $style } else { cap $name {*}[dict get $nets c] }
    }
    # at most one track a net
    set nets {}
    foreach it [concat $nrow $prow] {
        foreach {k v} [lindex $it 3] { foreach n $v { dict set nets $n 1 } }
    }
    set guess [dict size $nets]
    set ych0 [expr {$ntop + 1.2}]
    set ypb [expr {$ych0 + 1.0 + $guess*$::pitch + 1.4}]
    set ptop $ypb
    foreach {n x} [rowx [lreverse $prow] 0 1] {
        place $n [lindex $item($n) 1] $x $ypb
        set ptop [expr {max($ptop, $ypb + [dict get [lindex $item($n) 1] h])}]
    }
    set ::vddy [expr {$ptop + 1.2}]
    foreach it $prow {
        lassign $it name info kind nets style
        if {$style eq {}} { set style auto }
        mos $name $nets $style
    }
    set xmin 1e9
    set xmax -1e9
    foreach n [array names el] {
        set xmin [expr {min($xmin, [dict get $el($n) x])}]
        set xmax [expr {max($xmax, [dict get $el($n) x] + [dict get $el($n) w])}]
    }
    set xmin [expr {$xmin - 3.0}]
    set xmax [expr {$xmax + 1.5}]
    set chnets {}
    foreach d $::drops { dict set chnets [lindex $d 0] 1 }
    if {[dict exists $chnets vss]} {
        set x [expr {$xmin + 1.0}]
        drop vss m2 $x $::vssy
        via via1 $x $::vssy
    }
    if {[dict exists $chnets vdd]} {
        set x [expr {$xmin + 2.0}]
        drop vdd m4 $x $::vddy
        foreach v {via1 via2 via3} { via $v $x $::vddy }
    }
    lassign [tracks] ntr tr
    if {$ntr > $guess} { error "channel: $ntr tracks, room for $guess" }
    foreach {net t} $tr {
        lassign $t k a b
        set ty [expr {$ych0 + 1.0 + $k*$::pitch}]
        set tyn($net) $ty
        hline metal3 $ty $a $b
    }
    foreach d $::drops {
        lassign $d net layer x y
        set ty $tyn($net)
        if {$layer eq "m2"} {
            vline metal2 $x $y $ty
            via via2 $x $ty 0.15 0.15
        } else {
            vline metal4 $x $ty $y
            via via3 $x $ty 0.15 0.15
        }
    }
    tie psc $xmin $xmax $::vssy
    pt metal1 $xmin [expr {$::vssy - 0.3}] $xmax [expr {$::vssy + 0.3}]
    if {[llength $prow]} {
        pt nwell [expr {$xmin - 0.6}] [expr {$ypb - 0.8}] [expr {$xmax + 0.6}] [expr {$::vddy + 1.0}]
        tie nsc $xmin $xmax $::vddy
        pt metal1 $xmin [expr {$::vddy - 0.3}] $xmax [expr {$::vddy + 0.3}]
    }
    set k 0
    foreach p [concat $ports $labels] {
        incr k
        if {$p in {vdd vss}} {
            set y [expr {$p eq "vdd" ? $::vddy : $::vssy}]
            bx [expr {$xmin + 0.5}] [expr {$y - 0.1}] [expr {$xmin + 0.7}] [expr {$y + 0.1}]
            label $p c metal1
        } else {
            if {![dict exists $tr $p]} { error "no track for $p" }
            lassign [dict get $tr $p] t a b
            bx [expr {$a + 0.05}] [expr {$tyn($p) - 0.1}] [expr {$a + 0.25}] [expr {$tyn($p) + 0.1}]
            label $p c metal3
        }
        if {$k <= [llength $ports]} { port make $k }
    }
    set top [expr {[llength $prow] ? $::vddy + 1.0 : $::vssy + 0.3}]
    return [list [expr {$xmax - $xmin}] [expr {$top - $::vssy + 0.3}] $ntr]
}
