# the switches (tgate, tgate_s, tgate_bs, tgate_bs_s), sourced after lib.tcl: each cell's script
# gives its sizes and ports; items: name w l nf {d s g} well

# transmission gate: nmos wn, pmos nfp fingers of wp
proc tgate {wn wp nfp} {
    set n [list [list xmn $wn 0.13 1 {d a s b g ck}]]
    set p [list [list xmp $wp 0.13 $nfp {d a s b g ckb} vdd]]
    sleaf $n $p {} {a b ck ckb} {a b ck ckb vdd vss}
}

# bootstrapped switch: the pass nmos wn and pmos wp; tracks from the nmos row up, bot and top far
# apart for the capacitor's tabs
proc tgate_bs {wn wp ports {labels {}}} {
    set n [subst {
        {xmn  $wn 0.13 1 {d b s a g g}}
        {xmin 1   0.13 1 {d a s bot g g}}
        {xmxg 0.5 0.13 1 {d px s bot g g}}
        {xmxk 0.5 0.13 1 {d px s bot g ck}}
        {xmchb 0.5 0.13 1 {d bot s vss g ckb}}
        {xmgd 0.5 0.25 1 {d vss s gx g ckb}}
        {xmgp 0.5 0.25 1 {d gx s g g vdd}}
    }]
    set p [subst {
        {xmp  $wp 0.13 1 {d b s a g ckb} vdd}
        {xmpx 0.5 0.13 1 {d px s vdd g ck} vdd}
        {xmcht 1  0.13 1 {d vdd s top g g} top}
        {xmtg 1   0.13 1 {d top s g g px} top}
    }]
    set c {{xcb 11.5 11.5 top bot}}
    sleaf $n $p $c {px gx ck ckb bot g a vdd b top} $ports $labels
}
