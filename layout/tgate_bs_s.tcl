# tgate_bs_s: the cmfb's small bootstrapped switch, g a port (make -C layout)

set out [expr {[info exists env(GDS)] ? $env(GDS) : "build/layout/tgate_bs_s.gds"}]
file mkdir [file dirname $out]
units microns
drc off
cellname create tgate_bs_s
load tgate_bs_s
tool box
source layout/lib.tcl

# items: name w l nf {d s g} well; tracks from the nmos row up: bot and top far apart for the
# capacitor's tabs
set n {
    {xmn  0.5 0.13 1 {d b s a g g}}
    {xmin 1   0.13 1 {d a s bot g g}}
    {xmxg 0.5 0.13 1 {d px s bot g g}}
    {xmxk 0.5 0.13 1 {d px s bot g ck}}
    {xmchb 0.5 0.13 1 {d bot s vss g ckb}}
    {xmgd 0.5 0.25 1 {d vss s gx g ckb}}
    {xmgp 0.5 0.25 1 {d gx s g g vdd}}
}
set p {
    {xmp  0.5 0.13 1 {d b s a g ckb} vdd}
    {xmpx 0.5 0.13 1 {d px s vdd g ck} vdd}
    {xmcht 1  0.13 1 {d vdd s top g g} top}
    {xmtg 1   0.13 1 {d top s g g px} top}
}
set c {{xcb 11.5 11.5 top bot}}
lassign [sleaf $n $p $c {px gx ck ckb bot g a vdd b top} {a b ck ckb vdd vss g}] w h ntr
select top cell
puts "tgate_bs_s: [format %.1f $w] x [format %.1f $h] um, $ntr tracks"
gds write $out
quit -noprompt
