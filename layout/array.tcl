# common-centroid mim arrays (arr1, arr2), sourced after lib.tcl: units in rows, each row's top
# plates led up or down on topmetal1 to a track of their net in the channel beside the row; bottom
# plates dropped to metal4 stubs into a channel beside the row, onto metal3 lines of their net that
# run to metal4 trunks under the ring's side dummies; a ring of dummies with both plates on vss

# metal5 plates 1 um apart (at 0.24, Mn.e, the two sides' plates coupled 70 fF more); two 1.64 um
# tracks at 1.64 um (TM1.a, TM1.b) between rows
set upx 10.32
set upy 15.92
set tslot 6.32
set stubw 2.0
# the channels' vss shield off the plates, to the tracks' outer edge
set shoff 0.84
# bottom stubs: metal4 0.3 um wide, off the unit's centre by bstub (left from below, right from above)
set m4w 0.3
set bstub 2.0

# a bottom net's rows to the channels of mask m (channel k below row k), two rows of the net on
# one channel where they can be: row -> channel
proc bcover {rows m} {
    set at {}
    set mine {}
    foreach r [lsort -integer $rows] {
        set k {}
        foreach c [list $r [expr {$r + 1}]] { if {[lsearch $mine $c] >= 0} { set k $c } }
        if {$k eq {}} {
            set c {}
            foreach q [list $r [expr {$r + 1}]] { if {($m >> $q) & 1} { lappend c $q } }
            set has1 [expr {[lsearch $rows [expr {$r + 1}]] >= 0}]
            set has0 [expr {[lsearch $rows [expr {$r - 1}]] >= 0}]
            if {[llength $c] == 2 && !$has1 && $has0} { set k $r } else { set k [lindex $c end] }
            lappend mine $k
        }
        dict set at $r $k
    }
    return $at
}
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
# of the left side's trunks, then the right side's mirrored; left, right: {outer inner} top nets whose trunks stand on that side
# (outer on topmetal1, inner on metal5); holds: {name top bottom side} single capacitors over the
# array; returns {width height units}
proc carray {rows kinds bots left right holds ports} {
    global upx upy tslot stubw m4w bstub shoff
    set u [make cap_cmim {w 8.12 l 8.12} {C1 C2}]
    set R [llength $rows]
    set C [string length [lindex $rows 0 0]]
    set xmid [expr {($C - 1) * $upx / 2.0}]
    set h [expr {$stubw / 2}]
    set nu 0
    set tracks {}
    set units {}
    set tch {}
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
            lappend tch [list $down $r]
            if {$up ne {}} {
                lappend tracks [list $up [expr {$cy + $tslot}]]
                lappend tch [list $up [expr {$r + 1}]]
            }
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
            lappend units [list $r $c $b]
        }
    }

    # bottom plates: each unit dropped by via4 to a metal4 stub into a channel beside its row (a
    # channel k lies below row k), on a metal3 line of its net
    foreach b $bots { set brows($b) {} }
    foreach un $units {
        lassign $un r c b
        if {[lsearch $brows($b) $r] < 0} { lappend brows($b) $r }
    }
    # the channels that hold lines (and a shield under their tracks): every row beside one; each
    # top net over as many shielded tracks as its other side, each bottom net on as many lines as
    # its other side; the fewest shielded tracks, then the fewest lines
    set nb [llength $bots]
    set best {}
    for {set m 1} {$m < (1 << ($R + 1))} {incr m} {
        set ok 1
        for {set r 0} {$r < $R} {incr r} {
            if {!(($m >> $r) & 3)} { set ok 0; break }
        }
        if {!$ok} continue
        foreach t [concat $left $right] { set nsh($t) 0 }
        set cost 0
        foreach tc $tch {
            lassign $tc t k
            if {($m >> $k) & 1} { incr nsh($t); incr cost 1000 }
        }
        foreach a $left b $right { if {$nsh($a) != $nsh($b)} { set ok 0 } }
        foreach b $bots {
            set cv($b) [bcover $brows($b) $m]
            incr cost [llength [lsort -unique [dict values $cv($b)]]]
        }
        for {set i 0} {$i < $nb} {incr i} {
            set a [lindex $bots $i]
            set b [lindex $bots [expr {$nb - 1 - $i}]]
            if {[llength [lsort -unique [dict values $cv($a)]]] != [llength [lsort -unique [dict values $cv($b)]]]} { incr cost 100000 }
        }
        if {!$ok} continue
        if {$best eq {} || $cost < $best} { set best $cost; set bm $m; array set chb [array get cv] }
    }
    if {$best eq {}} { error "no balanced set of channels" }
    set chans {}
    foreach b $bots {
        dict for {r k} $chb($b) {
            set chof($b,$r) $k
            if {[lsearch $chans $k] < 0} { lappend chans $k }
            if {![info exists chnets($k)] || [lsearch $chnets($k) $b] < 0} { lappend chnets($k) $b }
        }
    }
    # a channel's lines spread over it
    foreach k $chans {
        # lines low in the channel for nets whose units lie mostly below it
        set sc {}
        foreach b $chnets($k) {
            set q 0
            foreach un $units {
                lassign $un r c ub
                if {$ub eq $b && $chof($b,$r) == $k} { incr q [expr {$r < $k ? -1 : 1}] }
            }
            lappend sc [list $b [expr {$q + 0.01*[lsearch $bots $b]}]]
        }
        set ns {}
        foreach e [lsort -real -index 1 $sc] { lappend ns [lindex $e 0] }
        set n [llength $ns]
        set y0 [expr {($k - 1)*$upy + 4.66 + $shoff + 0.4}]
        set y1 [expr {$k*$upy - 4.66 - $shoff - 0.4}]
        set i 0
        foreach b $ns {
            set liney($k,$b) [expr {$n == 1 ? ($y0 + $y1)/2 : $y0 + $i*($y1 - $y0)/($n - 1)}]
            set linex($k,$b) {}
            incr i
        }
    }
    foreach un $units {
        lassign $un r c b
        set k $chof($b,$r)
        set cx [expr {$c * $upx}]
        set cy [expr {$r * $upy}]
        set s [expr {$k > $r ? 1 : -1}]
        set x [expr {$cx - $s*$bstub}]
        set y [expr {$cy + $s*3.0}]
        via via4 $x $y
        pt metal4 [expr {$x - $m4w/2}] $y [expr {$x + $m4w/2}] $liney($k,$b)
        via via3 $x $liney($k,$b) 0.15 0.25
        lappend linex($k,$b) $x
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
    # a vss shield on metal5, shoff off the plates, under the channels chosen for bottom lines (the
    # tracks face it rather than the lines) and, in every channel, over the trunks beside the array
    set xsl [expr {-$upx + 5.16}]
    set xsr [expr {($C - 1)*$upx + $upx - 5.16}]
    for {set k 0} {$k <= $R} {incr k} {
        set y0 [expr {($k - 1)*$upy + 4.66 + $shoff}]
        set y1 [expr {$k*$upy - 4.66 - $shoff}]
        if {($bm >> $k) & 1} {
            pt metal5 $xl $y0 $xr $y1
        } else {
            pt metal5 $xl $y0 $xsl $y1
            pt metal5 $xsr $y0 $xr $y1
        }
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

    # trunks of the bottom nets: metal4 under the ring's side dummies, one side's nets left and the
    # other's mirrored right, 3 um apart
    set nb [llength $bots]
    set i 0
    foreach b $bots {
        set j [expr {$i < $nb/2 ? $i : $nb - 1 - $i}]
        set x [expr {-$upx + ($j - ($nb/2 - 1)/2.0)*3.0}]
        set tx($b) [expr {$i < $nb/2 ? $x : 2*$xmid - $x}]
        set tlo($b) 1e9
        set thi($b) -1e9
        incr i
    }
    foreach key [array names liney] {
        lassign [split $key ,] k b
        set y $liney($key)
        set xs [concat $linex($key) $tx($b)]
        hline metal3 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        via via3 $tx($b) $y 0.15 0.25
        set tlo($b) [expr {min($tlo($b), $y)}]
        set thi($b) [expr {max($thi($b), $y)}]
    }

    # single capacitors over the array, their bottom plates reached by metal3 from their trunks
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
        # the via clear of the edge of the contact under topmetal1 (MIM.i in Magic's rules)
        set xc [expr {$x0 + $w/2 + ($tx($b) < $x0 ? -12.0 : 12.0)}]
        set xv [expr {$xc + ($tx($b) < $xc ? -0.8 : 0.8)}]
        via via4 $xc $hcy 0.25 0.15
        via via3 $xv $hcy 0.25 0.15
        via via3 $tx($b) $hcy 0.15 0.25
        hline metal3 $hcy [expr {min($xv, $tx($b)) - 0.25}] [expr {max($xv, $tx($b)) + 0.25}]
        pt metal4 [expr {min($xc, $xv) - 0.25}] [expr {$hcy - 0.15}] [expr {max($xc, $xv) + 0.25}] [expr {$hcy + 0.15}]
        set thi($b) [expr {max($thi($b), $hcy)}]
        set hold($t) [list [expr {$x0 + $w / 2}] [expr {$yh + $w - 1.5}]]
        set ytop [expr {max($ytop, $yh + $w)}]
    }
    set ytop [expr {$ytop + 1.0}]

    # top trunks: inner on metal5 1 um off the vss strip, outer on topmetal1 beyond the inner net's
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

    # each trunk as long as its other side's
    set i 0
    foreach b $bots {
        set o [lindex $bots [expr {$nb - 1 - $i}]]
        set lo [expr {min($tlo($b), $tlo($o))}]
        set hi [expr {max($thi($b), $thi($o))}]
        pt metal4 [expr {$tx($b) - $m4w/2}] [expr {$lo - 0.25}] [expr {$tx($b) + $m4w/2}] [expr {$hi + 0.25}]
        incr i
    }
    set ymin [expr {$yb - 2}]

    # ports: top nets at the top of their trunks, bottom nets at the top of theirs,
    # vss on the ring's top left corner
    set k 0
    foreach p $ports {
        incr k
        if {[info exists trunk($p)]} {
            lassign $trunk($p) x layer
            bx [expr {$x - 0.5}] [expr {$ytop - 1.5}] [expr {$x + 0.5}] [expr {$ytop - 0.5}]
        } elseif {[info exists tx($p)]} {
            set layer metal4
            bx [expr {$tx($p) - 0.15}] [expr {$thi($p) - 0.5}] [expr {$tx($p) + 0.15}] [expr {$thi($p)}]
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
