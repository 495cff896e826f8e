# ota core with its four boosters, from the kit's device generators (make -C layout)

set out [expr {[info exists env(OTA_GDS)] ? $env(OTA_GDS) : "build/layout/ota.gds"}]
file mkdir [file dirname $out]

units microns
drc off
cellname create ota
load ota
tool box

set gap 1.8
set pitch 0.7
set ntracks 14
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
proc mosinfo {type w l nf} {
    # w is the finger width; gate contacts face the channel, gates joined on metal1 only
    if {$type eq "n"} { set gen sg13_lv_nmos; set c {topc 1 botc 0} } else { set gen sg13_lv_pmos; set c {topc 0 botc 1} }
    set p [list w $w l $l nf $nf guard 0 conn_gates 1 viagate 0 viasrc 100 viadrn 100 {*}$c]
    if {$nf == 1} { set names {D0|D S1|S G} } else { set names {D0 S1 G} }
    set i [make $gen $p $names]
    dict set i type $type
    dict set i nf $nf
    dict set i fw $w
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
    foreach u $::m4x { if {abs($u-$x) < 0.75} { return 0 } }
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
    if {$style eq "auto"} { set style [expr {$type eq "n" ? "m2" : "m4"}] }
    set right [expr {[dict get $e x] + [dict get $e w]}]
    set ybot [expr {$yc - $fw/2 + 0.15}]
    set ytop [expr {$yc + $fw/2 - 0.15}]
    # the generator's pads on a narrow finger are under metal1's least area
    if {$fw < 0.6} {
        for {set k 0} {$k <= $nf} {incr k} {
            set cx [expr {$x0 + $k*$pitch}]
            if {$type eq "n"} { pt metal1 [expr {$cx-0.15}] [expr {$yc-0.5}] [expr {$cx+0.15}] [expr {$yc+0.1}] } \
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
        if {[llength $cols] > 1 || $style eq "m4"} {
            foreach cx $cols { via via2 $cx $sy }
            hline metal3 $sy [expr {[lindex $cols 0]-$pad/2}] [expr {[lindex $cols end]+$pad/2}]
        }
        if {$style eq "m2"} {
            drop $net m2 [lindex $cols end] $ytop
        } else {
            set cx {}
            foreach c [lreverse $cols] { if {[m4free $c]} { set cx $c; break } }
            if {$cx eq {}} { error "$name $term: no free metal4 column" }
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
    set off [expr {$type eq "n" ? 0.05 : -0.05}]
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

# poly resistor: both heads (metal2 already) rise on metal2, the lower one beside the body
proc res {name a b} {
    lassign [pos $name R1] x1 y1
    lassign [pos $name R2] x2 y2
    drop $a m2 $x1 $y1
    set xs [expr {$x2 + 0.6}]
    hline metal2 $y2 $x2 [expr {$xs + 0.1}]
    drop $b m2 $xs $y2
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

# ---- sizes per finger, read by hand from cells/ota.spice, booster_n.spice, booster_p.spice ----
# core
set pair  [mosinfo n 8 1 6]     ;# xm1, xm2: 96u/1u ng=12, four units of six fingers
set dum   [mosinfo n 8 1 1]
set tail  [mosinfo n 2 1 8]     ;# xmt: 32u/1u ng=16, two halves
set psrc  [mosinfo p 10 1 20]   ;# xmps: 200u/1u ng=20
set pcas  [mosinfo p 10 0.2 8]  ;# xmpc: 80u/0.2u ng=8
set ncas  [mosinfo n 8 0.3 4]   ;# xmnc: 32u/0.3u ng=4
set sink  [mosinfo n 4 1 16]    ;# xmns: 64u/1u ng=16

# booster_n, one instance: its nmos part (with resistor and capacitors) and its pmos part
proc bn_n {} {
    return [list \
        Mcs  [mosinfo n 3 0.3 1]    {d a g g s vss} \
        Mca  [mosinfo n 2 0.5 1]    {d out g nb s a} \
        Mnd1 [mosinfo n 1 1 1]      {d nb g nb s nm} \
        Mnd2 [mosinfo n 1 1 1]      {d nm g nm s vss} \
        Mpf  [mosinfo n 0.3 0.3 1]  {d pb g g s vss} \
        Mcl  [mosinfo n 0.15 0.13 1] {d out g out s g} \
        Rls  [make rhigh {w 0.5 l 22 bar 0} {R1 R2}] {r {g in}} \
        Cls  [make cap_cmim {w 8 l 8} {C1 C2}] {c {g in}} \
        Cc   [make cap_cmim {w 5 l 5} {C1 C2}] {c {out vss}}]
}
proc bn_p {} {
    return [list \
        Mb1 [mosinfo p 2 1 1]     {d g g vbcn s vdd} \
        Ml  [mosinfo p 12 1 1]    {d pl g vbcn s vdd} \
        Mb3 [mosinfo p 1 1 1]     {d nb g vbcn s vdd} \
        Mpc [mosinfo p 8 0.5 2]   {d out g pb s pl} \
        Mpd [mosinfo p 0.5 3 1]   {d pb g pb s vdd}]
}
# booster_p, one instance
proc bp_n {} {
    return [list \
        Mb1 [mosinfo n 1 1 1]     {d g g vbcp s vss} \
        Mb3 [mosinfo n 0.5 1 1]   {d pb g vbcp s vss} \
        Ml  [mosinfo n 10 8 2]    {d out g vbcp s vss} \
        Rls [make rhigh {w 0.5 l 24 bar 0} {R1 R2}] {r {in g}} \
        Cls [make cap_cmim {w 8 l 8} {C1 C2}] {c {in g}} \
        Cc  [make cap_cmim {w 3.6 l 3.6} {C1 C2}] {c {out vss}}]
}
proc bp_p {} {
    return [list \
        Mcs [mosinfo p 6 0.3 4]   {d a g g s vdd} \
        Mca [mosinfo p 8 0.5 2]   {d out g pb s a} \
        Mpd [mosinfo p 0.5 2 1]   {d pb g pb s vdd} \
        Mcl [mosinfo p 0.3 2 1]   {d out g out s g}]
}

# ---- rows: left half from the outside in; the right half is its mirror image ----
# nmos row over a vss tie, pmos row under a vdd tie, one wiring channel between them: nmos
# terminals rise on metal2, pmos terminals fall on metal4, each net has one metal3 track
# booster ports: in, out, vbcn/vbcp from the core; other nets are the booster's own
proc bnets {prefix ports nets} {
    set m {}
    foreach {k v} $nets {
        if {$k eq "c" || $k eq "r"} { set v [list [lindex $v 0] [lindex $v 1]] }
        set o {}
        foreach n $v {
            if {[dict exists $ports $n]} { lappend o [dict get $ports $n] } elseif {$n in {vdd vss}} { lappend o $n } else { lappend o ${prefix}_$n }
        }
        if {$k in {c r}} { lappend m $k $o } else { lappend m $k [lindex $o 0] }
    }
    return $m
}
proc group {prefix ports items} {
    set g {}
    foreach {n info nets} $items {
        if {[dict exists $nets c]} { set kind c } elseif {[dict exists $nets r]} { set kind r } else { set kind m }
        lappend g [list ${prefix}_$n $info $kind [bnets $prefix $ports $nets]]
    }
    return $g
}

# sides: n is the outn side (xm1 drain foldn), p the outp side
set bp {n {in foldn out pbo_n vbcp vbcp} p {in foldp out pbo_p vbcp vbcp}}
set bn {n {in ncsn out nbo_n vbcn vbcn} p {in ncsp out nbo_p vbcn vbcn}}
proc half {s} {
    global pair dum tail psrc pcas ncas sink bp bn
    set i [expr {$s eq "n" ? 1 : 2}]
    set bpi [expr {$s eq "n" ? 2 : 1}]
    set nrow [concat \
        [group xbp$bpi [dict get $bp $s] [bp_n]] \
        [group xbn$bpi [dict get $bn $s] [bn_n]] \
        [list [list xmnc$i $ncas m [list d out$s g ncg_$s s ncs$s]] \
              [list xmns$i $sink m [list d ncs$s g cmc s vss]] \
              [list xmt$i $tail m [list d tail g vbn s vss]]]]
    set prow [concat \
        [group xbn$bpi [dict get $bn $s] [bn_p]] \
        [group xbp$bpi [dict get $bp $s] [bp_p]] \
        [list [list xmpc$i $pcas m [list d out$s g pcg_$s s fold$s]] \
              [list xmps$i $psrc m [list d fold$s g vbp s vdd]]]]
    return [list $nrow $prow]
}
lassign [half n] nl pl
lassign [half p] nr pr

proc rowwidth {row} {
    set w 0
    foreach it $row { set w [expr {$w + [dict get [lindex $it 1] w] + $::gap + ([lindex $it 2] eq "c" ? 3.0 : 0)}] }
    return $w
}
# pair block: upper units [xm1a xm2a] rise on metal2, lower [xm2b xm1b] rise on metal4;
# one dummy finger at each end of each row
set pw [expr {2*[dict get $dum w] + 2*[dict get $pair w] + 4*$gap}]
set half_n [expr {[rowwidth $nl] + $gap}]
set half_p [rowwidth $pl]
set xc [expr {max($half_n + $pw/2.0, $half_p + $gap)}]

set vssy -1.2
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

# nmos row
set nx0l [expr {$xc - $pw/2.0}]
set nx0r [expr {$xc + $pw/2.0}]
foreach it [concat $nl $nr] { set item([lindex $it 0]) $it }
foreach {n x} [concat [rowx $nl $nx0l -1] [rowx $nr $nx0r 1]] {
    place $n [lindex $item($n) 1] $x 0
}
set yl 0
set yu [expr {[dict get $pair h] + 2.6}]
set x [expr {$nx0l + $gap/2}]
foreach {lo up info} [list xdl1 xdu1 $dum xm2b xm1a $pair xm1b xm2a $pair xdr1 xdu2 $dum] {
    place $lo $info $x $yl
    place $up $info $x $yu
    set x [expr {$x + [dict get $info w] + $gap}]
}
# substrate tie between the pair's rows: the upper row's far edge would lie 19.3 um from the vss tie
set ytie [expr {[dict get $pair h] + 1.3}]
pt psc [expr {$nx0l + $gap/2}] [expr {$ytie - 0.2}] [expr {$nx0r - $gap/2}] [expr {$ytie + 0.2}]
set ntop 0
foreach n [array names el] { set ntop [expr {max($ntop, [dict get $el($n) y] + [dict get $el($n) h])}] }

# wiring of the nmos row
foreach n [array names item] {
    lassign $item($n) name info kind nets
    if {$kind eq "m"} { mos $name $nets }
}
mos xm1a {d foldn g inp s tail}
mos xm2a {d foldp g inn s tail}
mos xdu1 {d tail g tail s tail}
mos xdu2 {d tail g tail s tail}
mos xm2b {d foldp g inn s tail} m4
mos xm1b {d foldn g inp s tail} m4
mos xdl1 {d vss g vss s vss}
mos xdr1 {d vss g vss s vss}
foreach n [array names item] {
    lassign $item($n) name info kind nets
    if {$kind eq "r"} { res $name {*}[dict get $nets r] }
    if {$kind eq "c"} { cap $name {*}[dict get $nets c] }
}

# tracks: one a net, packed left to right; the channel sits over the tallest nmos element
# (the resistors), the pmos row over the channel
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

# pmos row: placed once the channel height is known, so the nmos drops and a guess first
set pmos_items {}
foreach it [concat $pl $pr] { set item([lindex $it 0]) $it; lappend pmos_items [lindex $it 0] }
set px0l [expr {$xc - $gap/2}]
set px0r [expr {$xc + $gap/2}]
set ppos [concat [rowx $pl $px0l -1] [rowx $pr $px0r 1]]
set nnets {}
foreach d $drops { dict set nnets [lindex $d 0] 1 }
set guess $ntracks
set ych0 [expr {$ntop + 1.2}]
set ypb [expr {$ych0 + 1.0 + $guess*$pitch + 1.4}]
set ptop 0
foreach {n x} $ppos {
    place $n [lindex $item($n) 1] $x $ypb
    set ptop [expr {max($ptop, $ypb + [dict get [lindex $item($n) 1] h])}]
}
set vddy [expr {$ptop + 1.2}]
foreach n $pmos_items {
    lassign $item($n) name info kind nets
    mos $name $nets
}
lassign [tracks] ntr tr
if {$ntr > $guess} { error "channel: $ntr tracks, room for $guess" }

# channel
foreach {net t} $tr {
    lassign $t k a b
    set ty [expr {$ych0 + 1.0 + $k*$pitch}]
    set ty_($net) $ty
    hline metal3 $ty $a $b
}
foreach d $drops {
    lassign $d net layer x y
    set ty $ty_($net)
    if {$layer eq "m2"} {
        vline metal2 $x $y $ty
        via via2 $x $ty 0.15 0.15
    } else {
        vline metal4 $x $ty $y
        via via3 $x $ty 0.15 0.15
    }
}

# ties and wells
set xmin 1e9
set xmax -1e9
foreach n [array names el] {
    set xmin [expr {min($xmin, [dict get $el($n) x])}]
    set xmax [expr {max($xmax, [dict get $el($n) x] + [dict get $el($n) w])}]
}
set xmin [expr {$xmin - 5.0}]
set xmax [expr {$xmax + 1.5}]
pt psc $xmin [expr {$vssy - 0.2}] $xmax [expr {$vssy + 0.2}]
pt metal1 $xmin [expr {$vssy - 0.3}] $xmax [expr {$vssy + 0.3}]
pt nwell [expr {$xmin - 0.6}] [expr {$ypb - 0.8}] [expr {$xmax + 0.6}] [expr {$vddy + 1.0}]
pt nsc $xmin [expr {$vddy - 0.2}] $xmax [expr {$vddy + 0.2}]
pt metal1 $xmin [expr {$vddy - 0.3}] $xmax [expr {$vddy + 0.3}]

# ports: on their tracks, supplies on their ties
set ports {vdd vss inp inn outp outn cmc vbn vbp vbcn vbcp nbo_p nbo_n ncg_p ncg_n pbo_p pbo_n pcg_p pcg_n}
set k 0
foreach p $ports {
    incr k
    if {$p eq "vdd"} {
        bx [expr {$xmin + 0.5}] [expr {$vddy - 0.1}] [expr {$xmin + 0.7}] [expr {$vddy + 0.1}]
        label vdd c metal1
    } elseif {$p eq "vss"} {
        bx [expr {$xmin + 0.5}] [expr {$vssy - 0.1}] [expr {$xmin + 0.7}] [expr {$vssy + 0.1}]
        label vss c metal1
    } else {
        lassign [dict get $tr $p] t a b
        bx [expr {$a + 0.05}] [expr {$ty_($p) - 0.1}] [expr {$a + 0.25}] [expr {$ty_($p) + 0.1}]
        label $p c metal3
    }
    port make $k
}

select top cell
puts "ota: [format %.1f [expr {$xmax - $xmin}]] x [format %.1f [expr {$vddy + 1.0 - $vssy + 0.3}]] um, $ntr tracks"
gds write $out
quit -noprompt
