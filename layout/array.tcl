# common-centroid mim arrays (arr1, arr2), sourced after lib.tcl: units in rows, each row's top
# plates led up or down on topmetal1 to a track of their net in the channel beside the row; bottom
# plates dropped to metal4 lines under their column, which run down to metal3 buses; a ring of
# dummies with both plates on vss

# metal5 plate 9.32 um + 0.24 (Mn.e); two 1.64 um tracks at 1.64 um (TM1.a, TM1.b) between rows
set upx 10.32
set upy 15.92
set tslot 6.32
set stubw 2.0
# metal4 lines under a column, one a bottom net
set m4off {-2.5 -1.5 -0.5 0.5 1.5 2.5}
set m4w 0.4
set busp 1.2

proc ctr {x y} { list [expr {$x - 4.66}] [expr {$y - 4.66}] }

# a dummy's plates joined and led to the vss strip on side s (l r b t); gap from plate to strip 0.6
proc dummy_tie {cx cy s} {
    global stubw
    set h [expr {$stubw / 2}]
    switch $s {
        l { set d {-1 0} }
        r { set d {1 0} }
        b { set d {0 -1} }
        t { set d {0 1} }
    }
    lassign $d dx dy
    # plate edge 4.66, strip 5.26 .. 7.26, its centre 6.26
    set a 3.5
    set e 6.91
    set vx [expr {$cx + $dx*6.26}]
    set vy [expr {$cy + $dy*6.26}]
    if {$dx != 0} {
        pt metal6 [expr {$cx + $dx*$a}] [expr {$cy - $h}] [expr {$cx + $dx*$e}] [expr {$cy + $h}]
        pt metal5 [expr {$cx + $dx*4.5}] [expr {$cy - $h}] [expr {$cx + $dx*5.5}] [expr {$cy + $h}]
    } else {
        pt metal6 [expr {$cx - $h}] [expr {$cy + $dy*$a}] [expr {$cx + $h}] [expr {$cy + $dy*$e}]
        pt metal5 [expr {$cx - $h}] [expr {$cy + $dy*4.5}] [expr {$cx + $h}] [expr {$cy + $dy*5.5}]
    }
    pt via5 [expr {$vx - 0.31}] [expr {$vy - 0.31}] [expr {$vx + 0.31}] [expr {$vy + 0.31}]
}

# rows: bottom to top, each {map down}: map one code a column, down the top net led down (the
# row's other top net is led up); kinds: code -> {top bottom}, "." a dummy; bots: the bottom nets
# in their metal4 order; left, right: {outer inner} top nets whose trunks stand on that side
# (outer on topmetal1, inner on metal5); holds: {name top bottom side} single capacitors over the
# array; returns {width height units}
proc carray {rows kinds bots left right holds ports} {
    global upx upy tslot stubw m4off m4w busp
    set u [make cap_cmim {w 8.12 l 8.12} {C1 C2}]
    set R [llength $rows]
    set C [string length [lindex $rows 0 0]]
    set xmid [expr {($C - 1) * $upx / 2.0}]
    set h [expr {$stubw / 2}]
    foreach b $bots o $m4off { set off($b) $o }
    set nu 0
    set tracks {}
    set lines {}
    for {set r -1} {$r <= $R} {incr r} {
        set cy [expr {$r * $upy}]
        if {$r >= 0 && $r < $R} {
            lassign [lindex $rows $r] map down
            set up {}
            foreach ch [split $map {}] {
                if {$ch eq "."} continue
                set t [lindex [dict get $kinds $ch] 0]
                if {$t ne $down && $up eq {}} { set up $t }
                if {$t ne $down && $t ne $up} { error "row $r: a third top net $t" }
            }
            lappend tracks [list $down [expr {$cy - $tslot}]]
            if {$up ne {}} { lappend tracks [list $up [expr {$cy + $tslot}]] }
        }
        for {set c -1} {$c <= $C} {incr c} {
            set cx [expr {$c * $upx}]
            place u[expr {$r + 1}]_[expr {$c + 1}] $u {*}[ctr $cx $cy]
            if {$r < 0} { dummy_tie $cx $cy b; continue }
            if {$r == $R} { dummy_tie $cx $cy t; continue }
            if {$c < 0} { dummy_tie $cx $cy l; continue }
            if {$c == $C} { dummy_tie $cx $cy r; continue }
            set ch [string index [lindex $rows $r 0] $c]
            if {$ch eq "."} {
                # an inner dummy at a row's end: joined to the ring dummy beside it
                set s [expr {$c == 0 ? -1 : 1}]
                if {$c != 0 && $c != $C - 1} { error "row $r: a dummy inside the row" }
                pt metal6 [expr {$cx + $s*3.5}] [expr {$cy - $h}] [expr {$cx + $s*($upx - 3.5)}] [expr {$cy + $h}]
                pt metal5 [expr {$cx + $s*4.5}] [expr {$cy - $h}] [expr {$cx + $s*($upx - 4.5)}] [expr {$cy + $h}]
                continue
            }
            lassign [dict get $kinds $ch] t b
            incr nu
            # top plate: a stub to its track, the same for every unit
            set s [expr {$t eq $down ? -1 : 1}]
            pt metal6 [expr {$cx - $h}] [expr {$cy + $s*3.5}] [expr {$cx + $h}] [expr {$cy + $s*$tslot}]
            # bottom plate: down to its metal4 line
            set x [expr {$cx + $off($b)}]
            via via4 $x $cy
            dict set lines $c,$b [list $x [expr {$cy + 0.25}]]
        }
    }

    # vss ring of metal5 around the dummies, 0.6 off their plates
    set xl [expr {-$upx - 5.26}]
    set xr [expr {$C * $upx + 5.26}]
    set yb [expr {-$upy - 5.26}]
    set yt [expr {$R * $upy + 5.26}]
    pt metal5 [expr {$xl - 2}] [expr {$yb - 2}] $xl [expr {$yt + 2}]
    pt metal5 $xr [expr {$yb - 2}] [expr {$xr + 2}] [expr {$yt + 2}]
    pt metal5 $xl [expr {$yb - 2}] $xr $yb
    pt metal5 $xl $yt $xr [expr {$yt + 2}]
    # a vss shield on metal5 under each channel, 0.5 um off the plates: the tracks face it rather
    # than the bottom plates beside them and the metal4 lines under them
    for {set c 0} {$c <= $R} {incr c} {
        pt metal5 $xl [expr {($c - 1)*$upy + 5.16}] $xr [expr {$c*$upy - 5.16}]
    }
    # substrate ties under the side strips, at mid height
    set ym [expr {($R - 1) * $upy / 2.0 + $upy / 2.0}]
    foreach xs [list [expr {$xl - 1}] [expr {$xr + 1}]] {
        pt psd [expr {$xs - 1.0}] [expr {$ym - 0.3}] [expr {$xs + 1.0}] [expr {$ym + 0.3}]
        tie psc [expr {$xs - 0.9}] [expr {$xs + 0.9}] $ym
        pt metal1 [expr {$xs - 0.9}] [expr {$ym - 0.3}] [expr {$xs + 0.9}] [expr {$ym + 1.0}]
        # a staircase up to the strip, each via in pads of both its metals
        set k 0
        foreach v {via1 via2 via3 via4} m {metal2 metal3 metal4 {}} {
            set y [expr {$ym + 0.1 + 0.6*$k}]
            if {$m ne {}} { pt $m [expr {$xs - 0.3}] [expr {$y - 0.35}] [expr {$xs + 0.3}] [expr {$y + 0.95}] }
            via $v $xs $y
            incr k
        }
    }

    # single capacitors over the array, their bottom plates on the metal4 lines beneath
    set yh [expr {$yt + 2 + 1.5}]
    set ytop $yh
    foreach hd $holds {
        lassign $hd name t b side
        # its contact and topmetal1 cut to 28 um wide, under the 30 um that needs slits (Slt.c)
        set hi [make cap_cmim {w 36.5 l 36.5 wmax 40 lmax 40 ccov 78} {C1 C2}]
        set w [dict get $hi w]
        set x0 [expr {$side eq "left" ? $xmid - 0.5 - $w : $xmid + 0.5}]
        place $name $hi $x0 $yh
        set hcy [expr {$yh + $w / 2}]
        set n 0
        for {set c 0} {$c < $C} {incr c} {
            set x [expr {$c * $upx + $off($b)}]
            # clear of the edge of the contact under topmetal1 (MIM.i in Magic's rules)
            if {abs($x - $x0 - $w/2) > 13.0} continue
            if {![dict exists $lines $c,$b]} continue
            via via4 $x $hcy
            dict set lines $c,$b [list $x [expr {$hcy + 0.25}]]
            incr n
        }
        if {!$n} { error "$name: no $b line beneath" }
        set hold($t) [list [expr {$x0 + $w / 2}] [expr {$yh + $w - 1.5}]]
        set ytop [expr {max($ytop, $yh + $w)}]
    }
    set ytop [expr {$ytop + 1.0}]

    # trunks: inner on metal5 1 um off the vss strip, outer on topmetal1 beyond the inner net's
    # via pads; the other side mirrored about the array's centre
    set xri [expr {$xl - 2 - 1 - 1}]
    set xgo [expr {$xri - 0.65 - 1.64 - 1}]
    foreach {side nets} [list left $left right $right] {
        lassign $nets go ri
        set m [expr {$side eq "left" ? 1 : -1}]
        set xf [expr {$side eq "left" ? ($C - 1) * $upx + $h : -$h}]
        set xi [expr {$m > 0 ? $xri : 2*$xmid - $xri}]
        set xo [expr {$m > 0 ? $xgo : 2*$xmid - $xgo}]
        set ylo($go) 1e9
        set ylo($ri) 1e9
        foreach tr $tracks {
            lassign $tr net y
            if {$net eq $go} {
                hline metal6 $y $xf [expr {$xo - $m}] 1.64
            } elseif {$net eq $ri} {
                hline metal6 $y $xf [expr {$xi - $m*0.65}] 1.64
                pt via5 [expr {$xi - 0.31}] [expr {$y - 0.31}] [expr {$xi + 0.31}] [expr {$y + 0.31}]
            } else continue
            set ylo($net) [expr {min($ylo($net), $y)}]
        }
        pt metal5 [expr {$xi - 1}] [expr {$ylo($ri) - 0.65}] [expr {$xi + 1}] $ytop
        pt metal6 [expr {$xo - 1}] [expr {$ylo($go) - 0.82}] [expr {$xo + 1}] $ytop
        set trunk($go) [list $xo metal6]
        set trunk($ri) [list $xi metal5]
    }
    set xmin [expr {$xgo - 1.5}]
    set xmax [expr {2*$xmid - $xgo + 1.5}]

    # metal4 lines down to the metal3 buses under the vss strip
    set ybus [expr {$yb - 2 - 1.5}]
    set k 0
    foreach b $bots {
        set y [expr {$ybus - $k*$busp}]
        set busy($b) $y
        hline metal3 $y $xmin $xmax 0.6
        incr k
    }
    dict for {key v} $lines {
        lassign [split $key ,] c b
        lassign $v x y1
        pt metal4 [expr {$x - $m4w/2}] [expr {$busy($b) - 0.25}] [expr {$x + $m4w/2}] $y1
        via via3 $x $busy($b) 0.15 0.25
    }
    set ymin [expr {$ybus - ($k - 1)*$busp - 1.0}]

    # ports: top nets at the top of their trunks, bottom nets at the left end of their buses,
    # vss on the ring's top left corner
    set k 0
    foreach p $ports {
        incr k
        if {[info exists trunk($p)]} {
            lassign $trunk($p) x layer
            bx [expr {$x - 0.5}] [expr {$ytop - 1.5}] [expr {$x + 0.5}] [expr {$ytop - 0.5}]
        } elseif {[info exists busy($p)]} {
            set layer metal3
            bx [expr {$xmin + 0.2}] [expr {$busy($p) - 0.2}] [expr {$xmin + 1.2}] [expr {$busy($p) + 0.2}]
        } elseif {[info exists hold($p)]} {
            set layer metal6
            lassign $hold($p) x y
            bx [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        } elseif {$p eq "vss"} {
            set layer metal5
            bx [expr {$xl - 1.5}] [expr {$yt + 0.5}] [expr {$xl - 0.5}] [expr {$yt + 1.5}]
        } else {
            error "port $p: nowhere to label"
        }
        paint $layer
        label $p c $layer
        port make $k
    }
    return [list [expr {$xmax - $xmin}] [expr {$ytop - $ymin}] $nu]
}
