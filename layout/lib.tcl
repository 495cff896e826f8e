# generic pieces of the drawn cells: shapes, the kit's generators, rows of devices wired through
# one metal3 channel (sourced by each layout script)

set gap 1.8
set pitch 0.7
set ntracks 19
set vw 0.2
set pad 0.3

# a cell's script opens with begin and closes with finish: its GDS in build/layout (or $GDS), its
# size in the log (w and h given, else the top cell's box)
proc begin {name} {
    set ::cell $name
    set ::out [expr {[info exists ::env(GDS)] ? $::env(GDS) : "build/layout/$name.gds"}]
    file mkdir [file dirname $::out]
    units microns
    drc off
    cellname create $name
    load $name
    tool box
}
proc finish {w h {what {}}} {
    select top cell
    if {$w eq {}} {
        lassign [box values] x1 y1 x2 y2
        set w [expr {$x2 - $x1}]
        set h [expr {$y2 - $y1}]
    }
    puts "$::cell: [format %.1f $w] x [format %.1f $h] um$what"
    gds write $::out
}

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

# the rows' ends: the least and greatest x of the placed elements
proc xspan {} {
    set xmin 1e9
    set xmax -1e9
    foreach n [array names ::el] {
        set xmin [expr {min($xmin, [dict get $::el($n) x])}]
        set xmax [expr {max($xmax, [dict get $::el($n) x] + [dict get $::el($n) w])}]
    }
    return [list $xmin $xmax]
}
# the supplies met in the channel (an nmos drain on vdd, a pmos drain on vss) taken to their
# rails at xs and xd
proc supplies {xs xd} {
    set chnets {}
    foreach d $::drops { dict set chnets [lindex $d 0] 1 }
    if {[dict exists $chnets vss]} {
        drop vss m2 $xs $::vssy
        via via1 $xs $::vssy
    }
    if {[dict exists $chnets vdd]} {
        drop vdd m4 $xd $::vddy
        foreach v {via1 via2 via3} { via $v $xd $::vddy }
    }
}
# the channel: the tracks from y0 at dy (the wide nets' 0.5 um), each drop led to its own;
# returns net -> track y
proc channel {tr y0 dy {wide {}}} {
    set tyn {}
    foreach {net t} $tr {
        lassign $t k a b
        set ty [expr {$y0 + $k*$dy}]
        dict set tyn $net $ty
        hline metal3 $ty $a $b [expr {$net in $wide ? 0.5 : 0.3}]
    }
    foreach d $::drops {
        lassign $d net layer x y
        set ty [dict get $tyn $net]
        if {$layer eq "m2"} {
            vline metal2 $x $y $ty
            via via2 $x $ty 0.15 0.15
        } else {
            vline metal4 $x $ty $y
            via via3 $x $ty 0.15 0.15
        }
    }
    return $tyn
}
# a tie and its metal1 rail
proc rail {type x1 x2 y} {
    tie $type $x1 $x2 $y
    pt metal1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}
# ports labelled and made ports on their tracks, vdd and vss on their rails from x; labels only
# labelled
proc chports {ports labels tr tyn x} {
    set k 0
    foreach p [concat $ports $labels] {
        incr k
        if {$p in {vdd vss}} {
            set y [expr {$p eq "vdd" ? $::vddy : $::vssy}]
            bx $x [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.1}]
            label $p c metal1
        } else {
            if {![dict exists $tr $p]} { error "no track for $p" }
            lassign [dict get $tr $p] t a b
            set ty [dict get $tyn $p]
            bx [expr {$a + 0.05}] [expr {$ty - 0.1}] [expr {$a + 0.25}] [expr {$ty + 0.1}]
            label $p c metal3
        }
        if {$k <= [llength $ports]} { port make $k }
    }
}

# two rows closed: their ends (lm left of the leftmost element), the supplies, the channel over
# ych0, the vss tie, the pmos row's well from ypb and its vdd tie, the ports at the left end;
# returns {xmin xmax ntr}
proc rows_close {lm guess ych0 ypb well ports labels} {
    lassign [xspan] xmin xmax
    set xmin [expr {$xmin - $lm}]
    set xmax [expr {$xmax + 1.5}]
    supplies [expr {$xmin + 1.0}] [expr {$xmin + 2.0}]
    lassign [tracks] ntr tr
    if {$ntr > $guess} { error "channel: $ntr tracks, room for $guess" }
    set tyn [channel $tr [expr {$ych0 + 1.0}] $::pitch]
    rail psc $xmin $xmax $::vssy
    if {$well} {
        pt nwell [expr {$xmin - 0.6}] [expr {$ypb - 0.8}] [expr {$xmax + 0.6}] [expr {$::vddy + 1.0}]
        rail nsc $xmin $xmax $::vddy
    }
    chports $ports $labels $tr $tyn [expr {$xmin + 0.5}]
    return [list $xmin $xmax $ntr]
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
    lassign [rows_close 3.0 $guess $ych0 $ypb [llength $prow] $ports $labels] xmin xmax ntr
    set top [expr {[llength $prow] ? $::vddy + 1.0 : $::vssy + 0.3}]
    return [list [expr {$xmax - $xmin}] [expr {$top - $::vssy + 0.3}] $ntr]
}

# small switch leaves (l = 0.13 um, 0.51 um finger pitch): every column and gate drops on its own;
# nmos columns rise on metal2, pmos columns fall on metal4 from a via stack, one metal3 track a
# net; rails and well ties joined on metal1; a mim capacitor at the right, its plates led to their
# tracks by tabs
proc s_drop {net layer x y} { lappend ::sdrops [list $net $layer $x $y] }
proc s_left {info} { return [expr {[lindex [dict get $info D0] 0] - 0.15}] }
proc s_cols {name nets} {
    set e $::el($name)
    lassign [pos $name D0] x0 yc
    set out {}
    for {set k 0} {$k <= [dict get $e nf]} {incr k} {
        lappend out [list [expr {$x0 + $k*[dict get $e pitch]}] [dict get $nets [expr {$k % 2 ? "s" : "d"}]]]
    }
    return $out
}
# a row from x0: items {name w l nf nets ?well? ?least x?}; returns its right edge and sets
# ::sinfo(name) {cols gcol activ_left activ_right}
proc s_row {items type x0 y} {
    set right [expr {$x0 - 0.3}]
    set aright -1e9
    set well {}
    foreach it $items {
        lassign $it name w l nf nets wnet xmin
        set info [mosinfo $type $w $l $nf]
        set req [expr {$right + 0.3}]
        if {$xmin ne {}} { set req [expr {max($req, $xmin)}] }
        if {$type eq "p" && $well ne {} && $wnet ne $well} { set req [expr {max($req, $aright + 1.4)}] }
        set well $wnet
        place $name $info [expr {$req - [s_left $info]}] $y
        set cols [s_cols $name $nets]
        set gcol [expr {[lindex $cols end 0] + 0.56}]
        set ::sinfo($name) [list $cols $gcol $req [expr {[lindex $cols end 0] + 0.15}]]
        set right [expr {$gcol + 0.15}]
        set aright [expr {[lindex $cols end 0] + 0.15}]
    }
    return $right
}
# a column or gate on its rail (metal1) or to its track
proc s_term {name type nets rail yrail need} {
    lassign $::sinfo($name) cols gcol
    lassign [pos $name D0] x0 yc
    foreach c $cols {
        lassign $c cx net
        if {$net eq $rail} {
            pt metal1 [expr {$cx - 0.15}] $yc [expr {$cx + 0.15}] $yrail
            # the generator's metal2 on a narrow finger is under metal2's least area
            if {$net ni $need} { pt metal2 [expr {$cx - 0.15}] [expr {$yc - 0.25}] [expr {$cx + 0.15}] [expr {$yc + 0.25}]; continue }
        }
        s_rise $type $net $cx $yc
    }
    lassign [pos $name G] gx gy
    pt metal1 [expr {$gx - 0.1}] [expr {$gy - 0.08}] $gcol [expr {$gy + 0.08}]
    via via1 $gcol $gy 0.15 0.18
    s_rise $type [dict get $nets g] $gcol $gy
}
proc s_rise {type net x y} {
    if {$type eq "n"} {
        s_drop $net m2 $x $y
    } else {
        via via2 $x $y 0.15 0.24
        via via3 $x $y 0.15 0.24
        s_drop $net m4 $x $y
    }
}
proc sleaf {nrow prow caps order ports {labels {}}} {
    global el
    set ::sdrops {}
    # nmos over the vss rail (y 0), gate contacts up
    set nright [s_row $nrow n 0 0.35]
    set ntop 0
    foreach it $nrow { set ntop [expr {max($ntop, [lindex [pos [lindex $it 0] G] 1] + 0.18)}] }
    set y0 [expr {$ntop + 0.4}]
    set k 0
    foreach net $order { set ty($net) [expr {$y0 + 0.6*$k}]; incr k }
    set ylast [expr {$y0 + 0.6*($k - 1)}]
    # pmos under their wells' ties, gate contacts down
    set pright [s_row $prow p 0 [expr {$ylast + 0.5}]]
    set ptop 0
    foreach it $prow {
        lassign [pos [lindex $it 0] D0] x yc
        set ptop [expr {max($ptop, $yc + [dict get $el([lindex $it 0]) fw]/2)}]
    }
    set ytie [expr {$ptop + 0.7}]
    foreach it $nrow { s_term [lindex $it 0] n [lindex $it 4] vss 0 $order }
    set groups {}
    foreach it $prow {
        lassign $it name w l nf nets wnet
        s_term $name p $nets $wnet $ytie $order
        lassign $::sinfo($name) cols gcol al ar
        if {[llength $groups] && [lindex $groups end 0] eq $wnet} {
            lset groups end 2 $ar
        } else {
            lappend groups [list $wnet $al $ar]
        }
    }
    set xl [expr {-0.6}]
    set xr [expr {max($nright, $pright) + 0.3}]
    # the capacitor: top plate by a TopMetal1 tab to a metal5 island, bottom plate by a metal5 tab
    set cell_r $xr
    set cell_t [expr {[llength $prow] ? $ytie + 0.6 : $ylast + 0.5}]
    set cell_b -0.3
    foreach c $caps {
        lassign $c name cw cl top bot
        set info [make cap_cmim [list w $cw l $cl] {C1 C2}]
        set xc [expr {$xr + 3.0}]
        set h [expr {$cl + 1.2}]
        set ym [expr {($ty($top) + $ty($bot))/2.0}]
        set yc [expr {min(max($ym - $h/2, $cell_b), $cell_t - $h)}]
        if {$ty($top) - 0.9 < $yc + 0.8 || $ty($top) + 0.9 > $yc + $h - 0.8} { error "$name: top tab off the plate" }
        if {abs($ty($top) - $ty($bot)) < 1.15} { error "$name: top and bot tracks too close" }
        place $name $info $xc $yc
        set t $ty($top)
        pt metal6 [expr {$xc - 2.1}] [expr {$t - 0.9}] [expr {$xc + 1.6}] [expr {$t + 0.9}]
        pt metal5 [expr {$xc - 3.0}] [expr {$t - 0.65}] [expr {$xc - 0.8}] [expr {$t + 0.65}]
        pt via5 [expr {$xc - 2.1}] [expr {$t - 0.65}] [expr {$xc - 0.8}] [expr {$t + 0.65}]
        via via4 [expr {$xc - 2.6}] $t
        via via3 [expr {$xc - 2.6}] $t 0.15 0.15
        s_drop $top m3 [expr {$xc - 2.6}] $t
        set b $ty($bot)
        pt metal5 [expr {$xc - 1.25}] [expr {$b - 0.25}] [expr {$xc + 0.1}] [expr {$b + 0.25}]
        via via4 [expr {$xc - 0.95}] $b
        via via3 [expr {$xc - 0.95}] $b 0.15 0.15
        s_drop $bot m3 [expr {$xc - 0.95}] $b
        set cell_r [expr {$xc + $cw + 1.2}]
        set cell_b [expr {min($cell_b, $yc)}]
        set cell_t [expr {max($cell_t, $yc + $h)}]
    }
    # tracks
    foreach net $order {
        set a 1e9
        set z -1e9
        foreach d $::sdrops {
            lassign $d n layer x y
            if {$n ne $net} continue
            set a [expr {min($a, $x)}]
            set z [expr {max($z, $x)}]
            if {$layer eq "m2"} {
                vline metal2 $x $y $ty($net)
                via via2 $x $ty($net) 0.15 0.15
            } elseif {$layer eq "m4"} {
                vline metal4 $x $ty($net) $y
                via via3 $x $ty($net) 0.15 0.15
            }
        }
        # ports reach the left edge only (a track across the capacitor couples a to b)
        if {$net in $ports} { set a [expr {min($a, $xl + 0.15)}] }
        if {$a > $z} { error "track $net: nothing on it" }
        hline metal3 $ty($net) [expr {$a - 0.15}] [expr {$z + 0.15}]
        set tra($net) [expr {$a - 0.15}]
    }
    # ties, rails and wells
    tie psc $xl $xr 0
    pt metal1 $xl -0.3 $xr 0.3
    foreach gr $groups {
        lassign $gr wnet al ar
        set wl [expr {$al - 0.35}]
        set wr [expr {$ar + 0.35}]
        pt nwell $wl [expr {$ylast + 0.55}] $wr [expr {$ytie + 0.5}]
        tie nsc [expr {$wl + 0.3}] [expr {$wr - 0.3}] $ytie
        pt metal1 [expr {$wl + 0.25}] [expr {$ytie - 0.3}] [expr {$wr - 0.25}] [expr {$ytie + 0.3}]
        if {![info exists railx($wnet)]} { set railx($wnet) [expr {$wl + 0.35}] }
    }
    set k 0
    foreach p [concat $ports $labels] {
        incr k
        if {$p eq "vss"} {
            bx [expr {$xl + 0.1}] -0.1 [expr {$xl + 0.3}] 0.1
            label vss c metal1
        } elseif {[info exists railx($p)] && ![info exists ty($p)]} {
            bx $railx($p) [expr {$ytie - 0.1}] [expr {$railx($p) + 0.2}] [expr {$ytie + 0.1}]
            label $p c metal1
        } else {
            if {![info exists ty($p)]} { error "no track for $p" }
            bx [expr {$tra($p) + 0.05}] [expr {$ty($p) - 0.1}] [expr {$tra($p) + 0.25}] [expr {$ty($p) + 0.1}]
            label $p c metal3
        }
        if {$k <= [llength $ports]} { port make $k }
    }
    return [list [expr {$cell_r - $xl}] [expr {$cell_t - $cell_b}] [llength $order]]
}

# rows of small devices (clkdrv, rstgate; bias places its own), one drop a column: nmos terminals
# rise on metal2, pmos terminals fall on metal4, each gate taken by a metal1 bar to a column of its
# own right of its device
set tpitch 0.8
proc stack {x y vias} { foreach v $vias { via $v $x $y 0.13 0.3 } }
proc gcol {name} { expr {[dict get $::el($name) x] + [dict get $::el($name) w] + 0.45} }
proc wire {name nets} {
    global el vssy vddy
    set e $el($name)
    set type [dict get $e type]
    lassign [pos $name D0] x0 yc
    set pitch [dict get $e pitch]
    for {set k 0} {$k <= [dict get $e nf]} {incr k} {
        set net [dict get $nets [expr {$k % 2 ? "s" : "d"}]]
        set cx [expr {$x0 + $k*$pitch}]
        # the generator's pads on a narrow finger are under metal1's least area
        if {[dict get $e fw] < 0.6} {
            if {$type eq "n"} { pt metal1 [expr {$cx-0.15}] [expr {$yc-0.52}] [expr {$cx+0.15}] [expr {$yc+0.08}] } \
            else { pt metal1 [expr {$cx-0.15}] [expr {$yc-0.08}] [expr {$cx+0.15}] [expr {$yc+0.52}] }
        }
        if {$type eq "n" && $net eq "vss"} {
            vline metal2 $cx $vssy $yc
            via via1 $cx $vssy 0.15 0.25
        } elseif {$type eq "p" && $net eq "vdd"} {
            vline metal2 $cx $yc $vddy
            via via1 $cx $vddy 0.15 0.25
        } elseif {$type eq "n"} {
            drop $net m2 $cx $yc
        } else {
            stack $cx $yc {via2 via3}
            drop $net m4 $cx $yc
        }
    }
    lassign [pos $name G] gx gy
    # the label's centre lies up to 5 nm off the contacts'
    set gy [expr {floor($gy*100 + 1e-6)/100.0}]
    set gxr [gcol $name]
    hline metal1 $gy [expr {$gx - 0.1}] [expr {$gxr + 0.15}] 0.16
    via via1 $gxr $gy 0.15 0.25
    if {$type eq "n"} {
        drop [dict get $nets g] m2 $gxr $gy
    } else {
        foreach v {via2 via3} { via $v $gxr $gy 0.15 0.25 }
        drop [dict get $nets g] m4 $gxr $gy
    }
}
# groups are lists of {name info nets}, one nmos and one pmos sharing a column slot
proc rows {groups ports {wide {}}} {
    global el tpitch
    set xn 0
    set xp 0
    set nh 0
    set ph 0
    foreach g $groups {
        set x [expr {max($xn, $xp)}]
        foreach it $g {
            lassign $it name info nets
            set ::el($name) [dict merge $info [dict create x $x y 0 nets $nets]]
            set nx [expr {$x + [dict get $info w] + 1.0}]
            if {[dict get $info type] eq "n"} {
                set xn $nx
                set nh [expr {max($nh, [dict get $info h])}]
            } else {
                set xp $nx
                set ph [expr {max($ph, [dict get $info h])}]
            }
        }
    }
    set xmin -2.5
    set xmax [expr {max($xn, $xp) + 0.5}]
    # tracks from the columns alone, so the pmos row's height is known before any wiring
    set ::drops {}
    foreach {n e} [array get el] {
        set type [dict get $e type]
        set nets [dict get $e nets]
        set x0 [expr {[dict get $e x] + [lindex [dict get $e D0] 0]}]
        for {set k 0} {$k <= [dict get $e nf]} {incr k} {
            set net [dict get $nets [expr {$k % 2 ? "s" : "d"}]]
            if {($type eq "n" && $net eq "vss") || ($type eq "p" && $net eq "vdd")} continue
            drop $net x [expr {$x0 + $k*[dict get $e pitch]}] 0
        }
        drop [dict get $nets g] x [gcol $n] 0
    }
    set chnets {}
    foreach d $::drops { dict set chnets [lindex $d 0] 1 }
    if {[dict exists $chnets vss]} { drop vss x [expr {$xmin + 0.8}] 0 }
    if {[dict exists $chnets vdd]} { drop vdd x [expr {$xmin + 1.6}] 0 }
    lassign [tracks] ntr tr
    set ::vssy -1.2
    set ych [expr {$nh + 1.0}]
    set ypb [expr {$ych + ($ntr - 1)*$tpitch + 1.2}]
    set ::vddy [expr {$ypb + $ph + 1.2}]
    foreach n [array names el] {
        if {[dict get $el($n) type] eq "p"} { dict set el($n) y $ypb }
        place $n $el($n) [dict get $el($n) x] [dict get $el($n) y]
    }
    set ::drops {}
    foreach n [lsort [array names el]] { wire $n [dict get $el($n) nets] }
    supplies [expr {$xmin + 0.8}] [expr {$xmin + 1.6}]
    set tyn [channel $tr $ych $tpitch $wide]
    rail psc $xmin $xmax $::vssy
    pt nwell [expr {$xmin - 0.3}] [expr {$ypb - 0.3}] [expr {$xmax + 0.3}] [expr {$::vddy + 0.7}]
    rail nsc $xmin $xmax $::vddy
    chports $ports {} $tr $tyn [expr {$xmin + 0.3}]
    return [list [expr {$xmax - $xmin}] [expr {$::vddy + 0.7 - $::vssy + 0.3}] $ntr]
}
