# tgate: the integrators' reference-side transmission gate (make -C layout)

set out [expr {[info exists env(GDS)] ? $env(GDS) : "build/layout/tgate.gds"}]
file mkdir [file dirname $out]
units microns
drc off
cellname create tgate
load tgate
tool box
source layout/lib.tcl

# items: name w l nf {d s g} well
set n {{xmn 1 0.13 1 {d a s b g ck}}}
set p {{xmp 3 0.13 2 {d a s b g ckb} vdd}}
lassign [sleaf $n $p {} {a b ck ckb} {a b ck ckb vdd vss}] w h ntr
select top cell
puts "tgate: [format %.1f $w] x [format %.1f $h] um, $ntr tracks"
gds write $out
quit -noprompt
