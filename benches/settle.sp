* settle: integrator 1 after a full-scale step, every period judged
.param t_en=300n t_step=1360n
Vsup vdd 0 {vdd}
Vsig vd 0 pwl(0 -0.4 {t_step} -0.4 {t_step+1n} 0.4)
.include clock10m.spice
.include drive.spice
.include ../cells/ariboost.spice
.include start.spice
Xdut vdd 0 iref phi1 phi2 vinp vinn voutp voutn vcm en ariboost_an
.save v(xdut.v1p) v(xdut.v1n) v(xdut.xcore.xi1.xota.foldp) v(xdut.xcore.xi1.xota.foldn)
+ v(xdut.nb1p) v(xdut.nb1n) v(xdut.pb1p) v(xdut.pb1n) v(xdut.xcore.xi1.xota.ncsp)
+ v(xdut.xcore.xi1.xota.ncsn) v(xdut.xcore.vbcn) v(xdut.xcore.vbcp)
.control
set num_threads = 1
* reltol 1e-3, step 0.5 ns: t_0p1 0.15 ns shorter than at 1e-4 and 0.1 ns (tt), in half the time
option reltol=1e-3
tran 0.1n 2.8u 0.8u 0.5n
let v1d = v(xdut.v1p) - v(xdut.v1n)
wrdata settle.txt v1d v(xdut.xcore.xi1.xota.foldp) v(xdut.xcore.xi1.xota.foldn) v(xdut.nb1p) v(xdut.nb1n) v(xdut.pb1p) v(xdut.pb1n)
* set-point errors over the judged periods
let en1p = v(xdut.xcore.xi1.xota.ncsp) - v(xdut.xcore.vbcn)
let en1n = v(xdut.xcore.xi1.xota.ncsn) - v(xdut.xcore.vbcn)
let ep1p = v(xdut.xcore.xi1.xota.foldp) - v(xdut.xcore.vbcp)
let ep1n = v(xdut.xcore.xi1.xota.foldn) - v(xdut.xcore.vbcp)
foreach b n1p n1n p1p p1n
  meas tran e_$b avg e$b from=0.85u to=2.75u
  let spe_{$b}_mv = e_$b*1000
  print spe_{$b}_mv
end
.endc
.end
