# tgate_bs_s: the cmfb's small bootstrapped switch, g a port (make -C layout)

source layout/lib.tcl
source layout/switch.tcl
begin tgate_bs_s
lassign [tgate_bs 0.5 0.5 {a b ck ckb vdd vss g}] w h ntr
finish $w $h ", $ntr tracks"
quit -noprompt
