* startup: the whole top with its logic from a supply ramp, clocks and reference running
.param t_en=1.4u t_ramp=1u t_stop=6.6u vin_dc=0.1
.csparam t_stop={t_stop}
.csparam half={vdd/2}
* 2 ff from every node: the logic's cells stop with 'timestep too small' at 1 ff at ff_cold
.options cshunt=2e-15
Vsup vdd 0 pwl(0 0 {t_ramp} {vdd})
Vsig vd 0 {vin_dc}
.include clock10m.spice
.include drive.spice
.include ../cells/ariboost.spice
Xdut vdd 0 iref phi1 phi2 vinp vinn voutp voutn vcm en ready ariboost
.save v(vdd) v(xdut.xcore.vbn) v(xdut.xcore.vbp) v(xdut.xcore.vbcn) v(xdut.xcore.vbcp) v(vcm)
+ v(xdut.vcmi) v(xdut.xcore.vcmc) v(xdut.nb1p) v(xdut.nb1n) v(xdut.pb1p) v(xdut.pb1n)
+ v(xdut.nb2p) v(xdut.nb2n) v(xdut.pb2p) v(xdut.pb2n) v(xdut.v1p) v(xdut.v1n) v(voutp) v(voutn)
+ v(xdut.xcore.xi1.xota.ncsp) v(xdut.xcore.xi1.xota.ncsn) v(xdut.xcore.xi1.xota.foldp)
+ v(xdut.xcore.xi1.xota.foldn) v(xdut.xcore.xi2.xota.ncsp) v(xdut.xcore.xi2.xota.ncsn)
+ v(xdut.xcore.xi2.xota.foldp) v(xdut.xcore.xi2.xota.foldn) v(vinp) v(vinn) v(ready) v(xdut.run)
.control
set num_threads = 1
* bands of 1 mv: reltol 1e-3 is enough
option reltol=1e-3
let tstop = t_stop
tran 0.5n $&tstop
let cm1 = (v(xdut.v1p) + v(xdut.v1n))/2
let cm2 = (v(voutp) + v(voutn))/2
let d1 = v(xdut.v1p) - v(xdut.v1n)
let vod = v(voutp) - v(voutn)
let vid = v(vinp) - v(vinn)
set sig = ( v(vdd) v(xdut.xcore.vbn) v(xdut.xcore.vbp) v(xdut.xcore.vbcn) v(xdut.xcore.vbcp) v(vcm) v(xdut.vcmi) v(xdut.xcore.vcmc) v(xdut.nb1p) v(xdut.nb1n) v(xdut.pb1p) v(xdut.pb1n) v(xdut.nb2p) v(xdut.nb2n) v(xdut.pb2p) v(xdut.pb2n) cm1 cm2 v(xdut.xcore.xi1.xota.ncsp) v(xdut.xcore.xi1.xota.ncsn) v(xdut.xcore.xi1.xota.foldp) v(xdut.xcore.xi1.xota.foldn) v(xdut.xcore.xi2.xota.ncsp) v(xdut.xcore.xi2.xota.ncsn) v(xdut.xcore.xi2.xota.foldp) v(xdut.xcore.xi2.xota.foldn) v(ready) )
wrdata startup.txt $sig
* leaving reset: output common mode against vcm and differential, one period after run rises
meas tran t_run when v(xdut.run)=half rise=1
let tl = t_run + 195n
meas tran lv_cm1 find cm1 at=$&tl
meas tran lv_vcm find v(vcm) at=$&tl
meas tran lv_d1 find d1 at=$&tl
let lv_cm1_mv = (lv_cm1 - lv_vcm)*1000
let lv_diff1_mv = lv_d1*1000
print lv_cm1_mv lv_diff1_mv
* the filter works after the long reset: unity dc gain on the held offset, last microsecond
let t1 = t_stop - 1u
meas tran vo_dc avg vod from=$&t1 to=$&tstop
meas tran vi_dc avg vid from=$&t1 to=$&tstop
let dc_err_pct = (vo_dc/vi_dc - 1)*100
print dc_err_pct
.endc
.end
