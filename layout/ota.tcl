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

# ---- sizes per finger, read by hand from cells/ota.spice, booster_n.spice, booster_p.spice ----
# core; the pair's 15 fingers as units of 8 and 7
set pair8 [mosinfo n 8 1 8]     ;# xm1, xm2: 120u/1u ng=15
set pair7 [mosinfo n 8 1 7]
set dum   [mosinfo n 8 1 1]
set tail  [mosinfo n 2 1 10]    ;# xmt: 40u/1u ng=20, two halves
set psrc  [mosinfo p 10 1 25]   ;# xmps: 250u/1u ng=25
set pcas  [mosinfo p 10 0.2 10] ;# xmpc: 100u/0.2u ng=10
set ncas  [mosinfo n 8 0.3 5]   ;# xmnc: 40u/0.3u ng=5
set sink  [mosinfo n 4 1 20]    ;# xmns: 80u/1u ng=20

# booster_n, one instance: nmos row (with its capacitors and the input pair's own well), pmos row
proc booster_n {} {
    set n [list \
        Mcd  [mosinfo n 1.2 0.5 1]  {d cg g cg s e} \
        Mnd  [mosinfo n 2 4 1]      {d e g e s vss} \
        Cs   [make cap_cmim {w 17 l 17} {C1 C2}] {c {s vdd}} \
        Mrd  [mosinfo n 5 1 3]      {d rd g rd s vss} \
        M1   [mosinfo p 4 0.5 4 1]  {d d g in s s} \
        Mr   [mosinfo p 4 0.5 6 1]  {d rd g vbcn s s} \
        Mf2  [mosinfo n 3.65 1 1]   {d f1 g vbn s vss} \
        Mf   [mosinfo n 3.65 1 1]   {d d g vbn s f1} \
        Mcg  [mosinfo n 4 0.5 1]    {d out g cg s d} \
        Mcn  [mosinfo n 1 0.5 1]    {d vdd g cg s out} \
        Cc   [make cap_cmim {w 2 l 2} {C1 C2}] {c {out vss}}]
    set p [list \
        Mb   [mosinfo p 4.2 4 1]    {d cg g vbp s vdd} \
        Mt   [mosinfo p 6.6 1 2]   {d s g vbp s vdd} \
        Ml   [mosinfo p 14.7 4 1]   {d out g vbp s vdd}]
    return [list $n $p]
}
# booster_p, one instance
proc booster_p {} {
    set n [list \
        Mnh  [mosinfo n 0.3 5 1]    {d vch g vbn s vss} \
        Mnc  [mosinfo n 0.3 5 1]    {d vcg g vbn s vss} \
        Ml   [mosinfo n 2.5 6 1]   {d out g vbn s vss} \
        Mb   [mosinfo n 4.46 1 1]   {d ls g vbn s vss} \
        Mcll [mosinfo n 0.3 0.13 1]   {d vdd g ls s out} \
        Mr   [mosinfo n 2 0.5 16]    {d dr g vbcp s ls} \
        Min  [mosinfo n 2 0.5 8]    {d x g in s ls}]
    set p [list \
        Mdh1 [mosinfo p 1 2 1]      {d vhm g vhm s vdd} \
        Mdh2 [mosinfo p 4 0.5 1]    {d vch g vch s vhm} \
        Mclh [mosinfo p 4 0.2 2]    {d vss g vch s out} \
        Mccg [mosinfo p 10 8 1]     {d vdd g vcg s vdd} \
        Mdc  [mosinfo p 0.3 4 1]    {d vcg g vcg s vdd} \
        Mcls [mosinfo p 10 8 1]     {d vdd g ls s vdd} \
        Mdr  [mosinfo p 10 0.3 4]   {d dr g dr s vdd} \
        Mt   [mosinfo p 3.64 1 3]    {d x g vbp s vdd} \
        Mcg  [mosinfo p 4 0.3 1]    {d out g vcg s x}]
    return [list $n $p]
}

# ---- rows: left half from the outside in; the right half is its mirror image ----
# nmos row over a vss tie, pmos row under a vdd tie, one wiring channel between them: nmos
# terminals rise on metal2, pmos terminals fall on metal4, each net has one metal3 track
# booster ports map to the core's nets; other nets are the booster's own
proc bnets {prefix ports nets} {
    set m {}
    foreach {k v} $nets {
        set o {}
        foreach n $v {
            if {[dict exists $ports $n]} { lappend o [dict get $ports $n] } \
            elseif {$n in {vdd vss vbn vbp vbcn vbcp}} { lappend o $n } else { lappend o ${prefix}_$n }
        }
        if {$k eq "c"} { lappend m $k $o } else { lappend m $k [lindex $o 0] }
    }
    return $m
}
proc group {prefix ports items} {
    set g {}
    foreach {n info nets} $items {
        set kind [expr {[dict exists $nets c] ? "c" : "m"}]
        lappend g [list ${prefix}_$n $info $kind [bnets $prefix $ports $nets]]
    }
    return $g
}

# sides: n is the outn side (xm1 drain foldn), p the outp side
set bp {n {in foldn out pbo_n} p {in foldp out pbo_p}}
set bn {n {in ncsn out nbo_n} p {in ncsp out nbo_p}}
proc half {s} {
    global tail psrc pcas ncas sink bp bn
    set i [expr {$s eq "n" ? 1 : 2}]
    set bi [expr {$s eq "n" ? 2 : 1}]
    lassign [booster_n] bnn bnp
    lassign [booster_p] bpn bpp
    set nrow [concat \
        [group xbp$bi [dict get $bp $s] $bpn] \
        [group xbn$bi [dict get $bn $s] $bnn] \
        [list [list xmnc$i $ncas m [list d out$s g ncg_$s s ncs$s]] \
              [list xmns$i $sink m [list d ncs$s g cmc s vss]] \
              [list xmt$i $tail m [list d tail g vbn s vss]]]]
    set prow [concat \
        [group xbp$bi [dict get $bp $s] $bpp] \
        [group xbn$bi [dict get $bn $s] $bnp] \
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
# pair block: upper units [xm1a xm2a] rise on metal2, lower [xm2b xm1b] rise on metal4, one
# dummy finger at each end of each row; each device has its 8 fingers in the left column and its
# 7 in the right, so the x centroids meet and the y centroids lie 1/15 of the row pitch apart
set pw [expr {2*[dict get $dum w] + [dict get $pair8 w] + [dict get $pair7 w] + 4*$gap}]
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
set yu [expr {[dict get $pair8 h] + 2.6}]
set x [expr {$nx0l + $gap/2}]
foreach {lo up info} [list xdl1 xdu1 $dum xm2b xm1a $pair8 xm1b xm2a $pair7 xdr1 xdu2 $dum] {
    place $lo $info $x $yl
    place $up $info $x $yu
    set x [expr {$x + [dict get $info w] + $gap}]
}
# substrate tie between the pair's rows: the upper row's far edge would lie 19.3 um from the vss tie
set ytie [expr {[dict get $pair8 h] + 1.3}]
tie psc [expr {$nx0l + $gap/2}] [expr {$nx0r - $gap/2}] $ytie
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
    if {$kind eq "c"} { cap $name {*}[dict get $nets c] }
}

# booster_n's input and replica: pmos on their common source, in a well of their own with its
# tie above them, joined to the source's rising metal2
foreach b {xbn1 xbn2} {
    set x1 1e9; set x2 -1e9; set y2 0
    foreach m {M1 Mr} {
        set e $el(${b}_$m)
        set x1 [expr {min($x1, [dict get $e x])}]
        set x2 [expr {max($x2, [dict get $e x] + [dict get $e w])}]
        set y2 [expr {max($y2, [dict get $e y] + [dict get $e h])}]
    }
    set yt [expr {$y2 + 0.7}]
    pt nwell [expr {$x1 - 0.3}] -0.3 [expr {$x2 + 0.3}] [expr {$yt + 0.6}]
    tie nsc $x1 $x2 $yt
    pt metal1 $x1 [expr {$yt - 0.3}] $x2 [expr {$yt + 0.3}]
    via via1 $dropx(${b}_M1,s) $yt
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
# ends of the rows, and the supplies met in the channel (an nmos drain on vdd, a pmos drain on
# vss) taken down to their rails at the left end
set xmin 1e9
set xmax -1e9
foreach n [array names el] {
    set xmin [expr {min($xmin, [dict get $el($n) x])}]
    set xmax [expr {max($xmax, [dict get $el($n) x] + [dict get $el($n) w])}]
}
set xmin [expr {$xmin - 6.0}]
set xmax [expr {$xmax + 1.5}]
set chnets {}
foreach d $drops { dict set chnets [lindex $d 0] 1 }
if {[dict exists $chnets vss]} {
    set x [expr {$xmin + 1.0}]
    drop vss m2 $x $vssy
    via via1 $x $vssy
}
if {[dict exists $chnets vdd]} {
    set x [expr {$xmin + 2.0}]
    drop vdd m4 $x $vddy
    foreach v {via1 via2 via3} { via $v $x $vddy }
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
tie psc $xmin $xmax $vssy
pt metal1 $xmin [expr {$vssy - 0.3}] $xmax [expr {$vssy + 0.3}]
pt nwell [expr {$xmin - 0.6}] [expr {$ypb - 0.8}] [expr {$xmax + 0.6}] [expr {$vddy + 1.0}]
tie nsc $xmin $xmax $vddy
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
