# ota core with its four boosters, from the kit's device generators (make -C layout)

source layout/lib.tcl
begin ota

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

# pair block: upper units [xm1a xm2a] rise on metal2, lower [xm2b xm1b] rise on metal4, one
# dummy finger at each end of each row; each device has its 8 fingers in the left column and its
# 7 in the right, so the x centroids meet and the y centroids lie 1/15 of the row pitch apart
set pw [expr {2*[dict get $dum w] + [dict get $pair8 w] + [dict get $pair7 w] + 4*$gap}]
set half_n [expr {[rowwidth $nl] + $gap}]
set half_p [rowwidth $pl]
set xc [expr {max($half_n + $pw/2.0, $half_p + $gap)}]

set vssy -1.2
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
# ends of the rows, the supplies met in the channel, the channel, ties and wells; ports on their
# tracks, supplies on their ties
set ports {vdd vss inp inn outp outn cmc vbn vbp vbcn vbcp nbo_p nbo_n ncg_p ncg_n pbo_p pbo_n pcg_p pcg_n}
lassign [rows_close 6.0 $guess $ych0 $ypb 1 $ports {}] xmin xmax ntr
finish [expr {$xmax - $xmin}] [expr {$vddy + 1.0 - $vssy + 0.3}] ", $ntr tracks"
quit -noprompt
