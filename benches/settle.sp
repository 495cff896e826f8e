* settle: integrator 1 in its charge-transfer phase, every period of a full-scale step sequence
* the input holds -0.4 v from reset; v1 reaches its negative peak (-0.39 v, ideal) in period 13,
* where the input steps to +0.4 v (phase 2, sampled in period 14): the full-scale step, then v1
* overshoots to its positive peak (+0.42 v, periods 23 to 25) while integrator 2 samples it.
* benches/settle_fit.py judges periods 8 to 27 and prints the worst; its band is relative to
* v1's full-scale step in one period, k1 x 0.8 v = 0.16 v
* a block bench: the analog part alone, its reset (run) driven by the bench's enable source through
* 50 ohm with real edges, not by the control logic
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
* reltol 1e-3 and the solver's step held to 0.5 ns, the record at 0.1 ns: against reltol 1e-4 and
* a 0.1 ns step, t_0p1 0.15 ns shorter and t_0p01 0.17 ns (tt), in half the time
option reltol=1e-3
tran 0.1n 2.8u 0.8u 0.5n
let v1d = v(xdut.v1p) - v(xdut.v1n)
wrdata settle.txt v1d v(xdut.xcore.xi1.xota.foldp) v(xdut.xcore.xi1.xota.foldn) v(xdut.nb1p) v(xdut.nb1n) v(xdut.pb1p) v(xdut.pb1n)
* each booster's set-point error: the node it holds against its set-point line, mean over the
* judged periods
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
