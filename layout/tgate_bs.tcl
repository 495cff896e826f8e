# tgate_bs: the integrators' bootstrapped switch, its gate g labelled (make -C layout)

source layout/lib.tcl
source layout/switch.tcl
begin tgate_bs
lassign [tgate_bs 2 1 {a b ck ckb vdd vss} {g}] w h ntr
finish $w $h ", $ntr tracks"
quit -noprompt
