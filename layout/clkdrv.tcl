# clkdrv: both phases in one nmos row and one pmos row, one metal3 channel (make -C layout)

source layout/lib.tcl
begin clkdrv

# one group a schematic cell; the drivers folded to the row's height
proc inv {name in out wn wp l {nfn 1} {nfp 1}} {
    list [list ${name}_n [mosinfo n [expr {double($wn)/$nfn}] $l $nfn] [list d $out g $in s vss]] \
         [list ${name}_p [mosinfo p [expr {double($wp)/$nfp}] $l $nfp] [list d $out g $in s vdd]]
}
proc pair {x in out outb} {
    list [list [list ${x}t_n [mosinfo n 0.5 0.13 1] [list d $in g vdd s ${x}_ind]] \
               [list ${x}t_p [mosinfo p 0.5 0.13 1] [list d $in g vss s ${x}_ind]]] \
         [inv ${x}c $in ${x}_inb 0.5 1.25 0.13] \
         [inv ${x}mt ${x}_ind ${x}_mt 1 2.5 0.13] \
         [inv ${x}mc ${x}_inb ${x}_mc 1 2.5 0.13] \
         [inv ${x}dt ${x}_mt $out 4 10 0.13 2 4] \
         [inv ${x}dc ${x}_mc $outb 4 10 0.13 2 4]
}
proc phase {x phi p pb pe peb} {
    concat [list [inv ${x}i0 $phi ${x}_phib 0.5 1.25 0.13] [inv ${x}i1 ${x}_phib ${x}_e 0.5 1.25 0.13]] \
        [pair ${x}pe ${x}_e $pe $peb] \
        [list [inv ${x}d1 ${x}_e ${x}_d1 0.3 0.75 0.5] [inv ${x}d2 ${x}_d1 ${x}_l 0.3 0.75 0.5]] \
        [pair ${x}pl ${x}_l $p $pb]
}
set outs {p1 p1b p1e p1eb p2 p2b p2e p2eb}
set groups [concat [phase x1 phi1 p1 p1b p1e p1eb] [phase x2 phi2 p2 p2b p2e p2eb]]
lassign [rows $groups {vdd vss phi1 phi2 p1 p1b p1e p1eb p2 p2b p2e p2eb} $outs] w h ntr
finish $w $h ", $ntr tracks"
quit -noprompt
