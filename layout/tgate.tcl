# tgate: the integrators' reference-side transmission gate (make -C layout)

source layout/lib.tcl
source layout/switch.tcl
begin tgate
lassign [tgate 1 3 2] w h ntr
finish $w $h ", $ntr tracks"
quit -noprompt
