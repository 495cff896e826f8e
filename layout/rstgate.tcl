# rstgate: one nmos row and one pmos row, one metal3 channel (make -C layout)

set out [expr {[info exists env(GDS)] ? $env(GDS) : "build/layout/rstgate.gds"}]
file mkdir [file dirname $out]
units microns
drc off
cellname create rstgate
load rstgate
tool box
source layout/lib.tcl

# rows of small devices, one drop a column: nmos terminals rise on metal2, pmos terminals fall
# on metal4, each gate taken by a metal1 bar to a column of its own right of its device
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
    if {[dict exists $chnets vss]} {
        set x [expr {$xmin + 0.8}]
        via via1 $x $::vssy 0.15 0.25
        drop vss m2 $x $::vssy
    }
    if {[dict exists $chnets vdd]} {
        set x [expr {$xmin + 1.6}]
        foreach v {via1 via2 via3} { via $v $x $::vddy 0.15 0.25 }
        drop vdd m4 $x $::vddy
    }
    foreach {net t} $tr {
        lassign $t k a b
        set ty [expr {$ych + $k*$tpitch}]
        set tyn($net) $ty
        hline metal3 $ty $a $b [expr {$net in $wide ? 0.5 : 0.3}]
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
    pt nwell [expr {$xmin - 0.3}] [expr {$ypb - 0.3}] [expr {$xmax + 0.3}] [expr {$::vddy + 0.7}]
    tie nsc $xmin $xmax $::vddy
    pt metal1 $xmin [expr {$::vddy - 0.3}] $xmax [expr {$::vddy + 0.3}]
    set k 0
    foreach p $ports {
        incr k
        if {$p in {vdd vss}} {
            set y [expr {$p eq "vdd" ? $::vddy : $::vssy}]
            bx [expr {$xmin + 0.3}] [expr {$y - 0.1}] [expr {$xmin + 0.5}] [expr {$y + 0.1}]
            label $p c metal1
        } else {
            lassign [dict get $tr $p] t a b
            bx [expr {$a + 0.05}] [expr {$tyn($p) - 0.1}] [expr {$a + 0.25}] [expr {$tyn($p) + 0.1}]
            label $p c metal3
        }
        port make $k
    }
    return [list [expr {$xmax - $xmin}] [expr {$::vddy + 0.7 - $::vssy + 0.3}] $ntr]
}

proc pn {name nn np wn wp} {
    list [list ${name}_n [mosinfo n $wn 0.13 1] $nn] [list ${name}_p [mosinfo p $wp 0.13 1] $np]
}
set groups [list \
    [pn en {d rst g run s vss} {d rst g run s vdd} 1 2] \
    [pn rb {d rstb g rst s vss} {d rstb g rst s vdd} 1 2]]
foreach i {1 2} {
    lappend groups \
        [pn m${i}a [list d r${i}b g p$i s n$i] [list d r${i}b g p$i s vdd] 2 2] \
        [pn m${i}b [list d n$i g rst s vss] [list d r${i}b g rst s vdd] 2 2] \
        [pn m${i}i [list d r$i g r${i}b s vss] [list d r$i g r${i}b s vdd] 2 4]
}
lassign [rows $groups {vdd vss run p1 p2 rst rstb r1 r1b r2 r2b}] w h ntr
select top cell
puts "rstgate: [format %.1f $w] x [format %.1f $h] um, $ntr tracks"
gds write $out
quit -noprompt
