# cmfb: the switched-capacitor common-mode feedback (make -C layout); the n side is drawn right of
# the axis and mirrored to the p side: sense and refresh capacitors side by side at the axis, one
# metal2 bus a net beside them, the switches at the array's edge; the shared nets cross on metal3
# below the capacitors

source layout/lib.tcl
begin cmfb
gds read build/layout/tgate_bs_s.gds
gds read build/layout/tgate_s.gds
# each switch cell's box and port labels, in its own um
foreach c {tgate_bs_s tgate_s} {
    load $c
    select top cell
    set bb($c) [box values]
    set ports($c) {}
    foreach p {a b ck ckb g vdd vss} {
        set v [label_at $c $p]
        if {$v ne {}} { dict set ports($c) $p $v }
    }
}
load cmfb

# u: distance from the axis; sx: +1 on the n side, -1 on the p side
set sx 1
proc X {u} { expr {$::sx*$u} }
proc P {layer u1 y1 u2 y2} { pt $layer [X $u1] $y1 [X $u2] $y2 }
proc V {type u y {h 0.15} {v 0.25}} { via $type [X $u] $y $h $v }

# metal3 outside the switch cells, checked for spacing as it is drawn (each side in its u)
set m3 {}
proc m3free {net u1 u2 y} {
    foreach r $::m3 {
        lassign $r n a b c s
        if {$n eq $net || $s != $::sx} continue
        if {$u1 < $b + 0.51 && $a < $u2 + 0.51 && abs($c - $y) < 0.51} { return 0 }
    }
    return 1
}
proc m3 {net u1 u2 y} {
    if {$u1 > $u2} { lassign [list $u2 $u1] u1 u2 }
    if {![m3free $net $u1 $u2 $y]} { error "metal3 $net at $y ($u1 to $u2) too close" }
    lappend ::m3 [list $net $u1 $u2 $y $::sx]
    P metal3 $u1 [expr {$y - 0.15}] $u2 [expr {$y + 0.15}]
}
# the y nearest y0 (stepping by dy) where a metal3 run is free
proc m3find {net u1 u2 y0 dy ymin ymax} {
    if {$u1 > $u2} { lassign [list $u2 $u1] u1 u2 }
    for {set y $y0} {$y >= $ymin && $y <= $ymax} {set y [expr {$y + $dy}]} {
        if {[m3free $net $u1 $u2 $y]} { return $y }
    }
    error "$net: no free metal3 between $ymin and $ymax"
}

# buses, from the capacitors outward
set busnets {out cmc s sb vcmo vcmc p1 p1b p2 p2b vdd vss}
set shared {cmc vcmo vcmc p1 p1b p2 p2b vdd vss}
set cc [make cap_cmim {w 10.8 l 10.8} {C1 C2}]
set cs [make cap_cmim {w 8 l 8} {C1 C2}]
set ccw [dict get $cc w]
set csw [dict get $cs w]
set ub0 [expr {0.5 + $ccw + 3.5}]
set k 0
foreach n $busnets { set ub($n) [expr {$ub0 + 0.7*$k}]; incr k }
set usw [expr {$ub(vss) + 1.0}]

# the switch column, top down: s3 (out), s1 (vcmo), s4 (cmc), s2 (vcmc)
set col {
    s3 tgate_bs_s {a out b s ck p2 ckb p2b g gs3}
    s1 tgate_bs_s {a vcmo b s ck p1 ckb p1b g gs1}
    s4 tgate_s    {a cmc b sb ck p2 ckb p2b}
    s2 tgate_s    {a vcmc b sb ck p1 ckb p1b}
}
set ytop 0
foreach side {n p} sgn {1 -1} {
    set sx $sgn
    set y $ytop
    foreach {inst c nets} $col {
        lassign $bb($c) l b r t
        set y [expr {$y - ($t - $b)}]
        if {$sx > 0} { bx $usw $y $usw $y } else { bx [expr {-($usw + $r - $l)}] $y [expr {-($usw + $r - $l)}] $y }
        getcell $c
        if {$sx < 0} { sideways }
        identify $inst$side
        foreach {p v} $ports($c) {
            lassign $v lx ly
            set u [expr {$usw + $lx - $l}]
            set yy [expr {$y + $ly - $b}]
            if {$p eq "g"} {
                set net [dict get $nets g]$side
                m3 $net [expr {$usw - 0.6}] $u $yy
                bx [expr {[X [expr {$usw - 0.5}]] - 0.1}] [expr {$yy - 0.1}] [expr {[X [expr {$usw - 0.5}]] + 0.1}] [expr {$yy + 0.1}]
                label $net c metal3
                continue
            }
            set net [expr {[dict exists $nets $p] ? [dict get $nets $p] : $p}]
            # rails on metal1 (tgate_bs_s has its vdd on a track)
            if {$net eq "vss" || ($net eq "vdd" && $c eq "tgate_s")} {
                P metal1 $ub($net) [expr {$yy - 0.3}] $u [expr {$yy + 0.3}]
                V via1 $ub($net) $yy
                lappend taps($net,$side) $yy
            } else {
                m3 $net $ub($net) $u $yy
                V via2 $ub($net) $yy 0.15 0.15
                lappend taps($net,$side) $yy
            }
        }
        set y [expr {$y - 0.9}]
    }
    set ybot [expr {$y + 0.9}]
}

# capacitors at the axis, sense over refresh; tabs toward the buses, each at a free height
set ycc [expr {$ytop - [dict get $cc h]}]
set ycs [expr {$ycc - 1.0 - [dict get $cs h]}]
foreach side {n p} sgn {1 -1} {
    set sx $sgn
    foreach {name info y top bot} [list cc $cc $ycc out cmc cs $cs $ycs s sb] {
        set w [dict get $info w]
        set h [dict get $info h]
        if {$sx > 0} { place $name$side $info 0.5 $y } else { place $name$side $info [expr {-0.5 - $w}] $y }
        set r [expr {0.5 + $w}]
        # the top tab low, clear of the capacitor above (TopMetal1 1.64 um apart)
        set ty [m3find $top [expr {$r + 2.6}] $ub($top) [expr {$y + 1.7}] 0.05 [expr {$y + 1.7}] [expr {$y + $h - 1.75}]]
        P metal6 [expr {$r - 1.6}] [expr {$ty - 0.9}] [expr {$r + 2.1}] [expr {$ty + 0.9}]
        P metal5 [expr {$r + 0.8}] [expr {$ty - 0.65}] [expr {$r + 3.0}] [expr {$ty + 0.65}]
        P via5 [expr {$r + 0.8}] [expr {$ty - 0.65}] [expr {$r + 2.1}] [expr {$ty + 0.65}]
        V via4 [expr {$r + 2.6}] $ty
        V via3 [expr {$r + 2.6}] $ty 0.15 0.15
        m3 $top [expr {$r + 2.6}] $ub($top) $ty
        V via2 $ub($top) $ty 0.15 0.15
        lappend taps($top,$side) $ty
        set by [m3find $bot [expr {$r + 0.95}] $ub($bot) [expr {$ty + 1.2}] 0.05 [expr {$ty + 1.2}] [expr {$y + $h - 0.3}]]
        P metal5 [expr {$r - 0.1}] [expr {$by - 0.25}] [expr {$r + 1.25}] [expr {$by + 0.25}]
        V via4 [expr {$r + 0.95}] $by
        V via3 [expr {$r + 0.95}] $by 0.15 0.15
        m3 $bot [expr {$r + 0.95}] $ub($bot) $by
        V via2 $ub($bot) $by 0.15 0.15
        lappend taps($bot,$side) $by
    }
}

# the shared nets cross below the capacitors, each at the highest free height
set ych [expr {$ycs - 0.8}]
foreach n $shared {
    set y $ych
    while 1 {
        set sx 1
        set y [m3find $n 0 $ub($n) $y -0.05 [expr {$ybot - 10}] $ych]
        set sx -1
        if {[m3free $n 0 $ub($n) $y]} break
        set y [expr {$y - 0.05}]
    }
    foreach side {n p} sgn {1 -1} {
        set sx $sgn
        m3 $n 0 $ub($n) $y
        V via2 $ub($n) $y 0.15 0.15
        lappend taps($n,$side) $y
    }
    set yport($n) $y
}

# the buses
foreach side {n p} sgn {1 -1} {
    set sx $sgn
    foreach n $busnets {
        set ys [lsort -real $taps($n,$side)]
        P metal2 [expr {$ub($n) - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$ub($n) + 0.15}] [expr {[lindex $ys end] + 0.15}]
        set ybus($n,$side) [lindex $ys end]
    }
}

# ports: the shared nets at the axis, the outputs and inner nets on their buses
set k 0
foreach p {vdd vss outp outn cmc vcmo vcmc p1 p1b p2 p2b} {
    incr k
    if {$p in {outp outn}} {
        set side [string index $p end]
        set sx [expr {$side eq "n" ? 1 : -1}]
        set x [X $ub(out)]
        set y $ybus(out,$side)
        bx [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        label $p c metal2
    } else {
        bx -0.1 [expr {$yport($p) - 0.1}] 0.1 [expr {$yport($p) + 0.1}]
        label $p c metal3
    }
    port make $k
}
foreach n {s sb} {
    foreach side {n p} sgn {1 -1} {
        set sx $sgn
        set x [X $ub($n)]
        set y $ybus($n,$side)
        bx [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        label [string index $n 0][expr {$n eq "sb" ? "b" : ""}]$side c metal2
    }
}
finish {} {}
quit -noprompt
