# rstgate: one nmos row and one pmos row, one metal3 channel (make -C layout)

source layout/lib.tcl
begin rstgate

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
finish $w $h ", $ntr tracks"
quit -noprompt
