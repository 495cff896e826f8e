# tgate_s: the cmfb's small transmission gate (make -C layout)

source layout/lib.tcl
source layout/switch.tcl
begin tgate_s
lassign [tgate 0.5 1 1] w h ntr
finish $w $h ", $ntr tracks"
quit -noprompt
