# bias: nmos row with the resistors, pmos row, one metal3 channel; the decoupling mims beside
# the rows and under them, their leads rising on metal4 (make -C layout)

source layout/lib.tcl
begin bias

# resistor: the top head rises on metal2, the bottom head is taken right on metal1 first
proc rwire {name nets} {
    lassign [pos $name R1] x1 y1
    lassign [pos $name R2] x2 y2
    drop [dict get $nets 1] m2 $x1 $y1
    set rx [gcol $name]
    pt metal2 [expr {$x2 - 0.18}] [expr {$y2 - 0.19}] [expr {$x2 + 0.18}] [expr {$y2 + 0.3}]
    hline metal1 $y2 $x2 [expr {$rx + 0.15}] 0.29
    via via1 $rx $y2 0.15 0.25
    drop [dict get $nets 2] m2 $rx $y2
}
# mim: top plate led out on TopMetal1 to the left and down to metal4, bottom plate by a metal5
# tab to the left; ly is the leads' height in the cell, toward the channel
proc cwire {name nets} {
    set e $::el($name)
    set l [dict get $e x]
    set ly [expr {[dict get $e y] + [dict get $e ly]}]
    pt metal6 [expr {$l - 2.1}] [expr {$ly - 0.9}] [expr {$l + 2.0}] [expr {$ly + 0.9}]
    pt via5 [expr {$l - 2.1}] [expr {$ly - 0.9}] [expr {$l - 0.8}] [expr {$ly + 0.4}]
    pt metal5 [expr {$l - 3.0}] [expr {$ly - 0.9}] [expr {$l - 2.1}] [expr {$ly - 0.3}]
    set xt [expr {$l - 2.7}]
    via via4 $xt [expr {$ly - 0.6}] 0.15 0.25
    drop [lindex $nets 0] m4 $xt [expr {$ly - 0.6}]
    # magic refuses a via4 in the bottom plate's border: a tab out to the left
    set xb [expr {$l - 1.0}]
    set yb [expr {$ly + 1.1}]
    pt metal5 [expr {$l - 1.3}] [expr {$yb - 0.3}] [expr {$l + 0.3}] [expr {$yb + 0.3}]
    via via4 $xb $yb 0.15 0.25
    drop [lindex $nets 1] m4 $xb $yb
}
proc elwire {name} {
    set e $::el($name)
    switch [dict get $e type] {
        r { rwire $name [dict get $e nets] }
        c { cwire $name [dict get $e nets] }
        default { wire $name [dict get $e nets] }
    }
}

# elements, left to right in their rows
set nrow [list \
    XR2   [make rhigh {w 1 l 9 bar 0 guard 0} {R1 R2}] {1 vdd 2 vcmo} \
    XR3   [make rhigh {w 1 l 9 bar 0 guard 0} {R1 R2}] {1 vcmo 2 vss} \
    XMN5  [mosinfo n 5.7 0.5 3] {d xi g xi s vss} \
    XR1   [make rhigh {w 1.5 l 16 bar 0 guard 0} {R1 R2}] {1 vcmi 2 xi} \
    XR0   [make rppd {w 0.5 l 2 bar 0 guard 0} {R1 R2}] {1 iref 2 vbn} \
    XMN0  [mosinfo n 2 1 1] {d iref g iref s vss} \
    XMN1  [mosinfo n 1.9 1 1] {d vbp g iref s vss} \
    XMN3  [mosinfo n 1 1 1] {d vbcpc g iref s vss} \
    XMK1  [mosinfo n 4 1 1] {d vbcn g vcmc s vss} \
    XMK2  [mosinfo n 10 1 35] {d vcmc g vcmc s vbcn}]
set prow [list \
    XMP5  [mosinfo p 10 1 3] {d vcmi g vbp s vdd} \
    XMP1  [mosinfo p 10 1 1] {d vbp g vbp s vdd} \
    XMP2  [mosinfo p 6.53 1 1] {d vcmc g vbp s vdd} \
    XMP3  [mosinfo p 5 1 1] {d vbcp g vbp s vdd} \
    XMP3c [mosinfo p 5 1 1] {d vss g vbcpc s vbcp} \
    XMP3d [mosinfo p 0.29 1 2] {d vbcpc g vbcpc s vdd}]
set cap20 [make cap_cmim {w 20 l 20} {}]
# 80 x 80 um as 3 x 3 of the generator's largest, the same capacitance with the edges
set cap80 [make cap_cmim {w 26.63 l 26.63 nx 3 ny 3} {}]
set ncaps {XC1 {iref vss} XC1b {vbn vss} XC3 {vbcn vss} XC5 {vcmc vss}}
set pcaps {XC2 {vbp vdd} XC4 {vbcp vdd}}
set fcaps {XC6 {vcmi vss} XC7 {vcmo vss}}

proc put {name info type x y nets {ly 0}} {
    set ::el($name) [dict merge $info [dict create x $x y $y nets $nets]]
    if {$type ne "m"} { dict set ::el($name) type $type }
    if {$type eq "c"} { dict set ::el($name) ly $ly }
}
set x 0
set nh 0
foreach {n i nets} $nrow {
    put $n $i [expr {[dict exists $i type] ? "m" : "r"}] $x 0 $nets
    set x [expr {$x + [dict get $i w] + 1.0}]
    set nh [expr {max($nh, [dict get $i h])}]
}
set xnend $x
set x [expr {$x + 3.0}]
foreach {n nets} $ncaps {
    put $n $cap20 c $x 0 $nets [expr {[dict get $cap20 h] - 2.5}]
    set x [expr {$x + [dict get $cap20 w] + 3.6}]
    set nh [expr {max($nh, [dict get $cap20 h])}]
}
set xmin -3.0
set x 0.5
set yf [expr {-2.4 - [dict get $cap80 h]}]
foreach {n nets} $fcaps {
    put $n $cap80 c $x $yf $nets [expr {[dict get $cap80 h] - 2.5}]
    set x [expr {$x + [dict get $cap80 w] + 3.6}]
}
set x 0
set ph 0
foreach {n i nets} $prow {
    put $n $i m $x 0 $nets
    set x [expr {$x + [dict get $i w] + 1.0}]
    set ph [expr {max($ph, [dict get $i h])}]
}
set xpend $x
set x [expr {$x + 3.0}]
foreach {n nets} $pcaps {
    put $n $cap20 c $x 0 $nets 2.5
    set x [expr {$x + [dict get $cap20 w] + 3.6}]
}

# the channel's tracks from a dry run of the wiring: drops depend on x alone
set vssy -1.2
set vddy 0
rename pt pt_paint
proc pt {args} {}
set drops {}
foreach n [array names el] { elwire $n }
drop vss m2 [expr {$xmin + 0.8}] 0
drop vdd m4 [expr {$xmin + 1.6}] 0
rename pt {}
rename pt_paint pt
lassign [tracks] ntr tr
set ych [expr {$nh + 1.0}]
set ypb [expr {$ych + ($ntr - 1)*$tpitch + 1.2}]
set vddy [expr {$ypb + $ph + 1.2}]
foreach n [array names el] {
    set e $el($n)
    if {[dict get $e type] eq "p" || [dict exists $pcaps $n]} {
        dict set el($n) y $ypb
    }
    place $n $el($n) [dict get $el($n) x] [dict get $el($n) y]
}
set drops {}
foreach n [lsort [array names el]] { elwire $n }
supplies [expr {$xmin + 0.8}] [expr {$xmin + 1.6}]
set tyn [channel $tr $ych $tpitch]

# the 3 x 3 arrays: columns joined, the bottom plate as one sheet, the top plates by a strap
foreach n {XC6 XC7} {
    set e $el($n)
    set x0 [dict get $e x]
    set y0 [dict get $e y]
    set x1 [expr {$x0 + [dict get $e w]}]
    set y1 [expr {$y0 + [dict get $e h]}]
    pt metal5 $x0 $y0 $x1 $y1
    pt metal6 [expr {$x0 + 0.8}] [expr {$y0 - 2.1}] [expr {$x1 - 0.8}] [expr {$y0 + 1.1}]
}

set xnmax [expr {$xnend + 0.5}]
set xpmax [expr {$xpend + 0.5}]
rail psc $xmin $xnmax $vssy
pt nwell [expr {$xmin - 0.3}] [expr {$ypb - 0.3}] [expr {$xpmax + 0.3}] [expr {$vddy + 0.7}]
rail nsc $xmin $xpmax $vddy
chports {vdd vss iref vbn vbp vbcn vbcp vcmo vcmi vcmc} {} $tr $tyn [expr {$xmin + 0.3}]
finish {} {} ", $ntr tracks"

# magic writes rppd and rhigh without EXTBlock, and rhigh without nSD: both added over each
# resistor's pSD
set boxes {}
foreach {n i nets} $nrow {
    if {[dict get $el($n) type] ne "r"} continue
    set e $el($n)
    lappend boxes [list [expr {[string match XR0 $n] ? 0 : 1}] \
        [expr {[dict get $e x] - 0.18}] [expr {[dict get $e y] - 0.18}] \
        [expr {[dict get $e x] + [dict get $e w] + 0.18}] [expr {[dict get $e y] + [dict get $e h] + 0.18}]]
}
set py [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $py - $out $boxes << {
import sys, klayout.db as db
ly = db.Layout()
ly.read(sys.argv[1])
top = ly.top_cells()[0]
ext, nsd = ly.layer(111, 0), ly.layer(7, 0)
v = sys.argv[2].replace('{', ' ').replace('}', ' ').split()
for k in range(0, len(v), 5):
    hi, x1, y1, x2, y2 = int(v[k]), *map(float, v[k + 1:k + 5])
    b = db.DBox(x1, y1, x2, y2)
    top.shapes(ext).insert(b)
    if hi:
        top.shapes(nsd).insert(b)
ly.write(sys.argv[1])
}
quit -noprompt
