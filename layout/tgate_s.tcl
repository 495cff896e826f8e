# tgate_s: the cmfb's small transmission gate (make -C layout)

set out [expr {[info exists env(GDS)] ? $env(GDS) : "build/layout/tgate_s.gds"}]
file mkdir [file dirname $out]
units microns
drc off
cellname create tgate_s
load tgate_s
tool box
source layout/lib.tcl

set n {{xmn 0.5 0.13 1 {d a s b g ck}}}
set p {{xmp 1 0.13 1 {d a s b g ckb} vdd}}
lassign [sleaf $n $p {} {a b ck ckb} {a b ck ckb vdd vss}] w h ntr
select top cell
puts "tgate_s: [format %.1f $w] x [format %.1f $h] um, $ntr tracks"
gds write $out
quit -noprompt
