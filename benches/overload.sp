* overload: the input at full scale, twice full scale for t_ov, then full scale again
.param t_en=300n t_hi=3.3u t_ov=2u t_stop=9.4u fs=0.4
.csparam t_stop={t_stop}
Vsup vdd 0 {vdd}
Vsig vd 0 pwl(0 {fs} {t_hi} {fs} {t_hi+1n} {2*fs} {t_hi+t_ov} {2*fs} {t_hi+t_ov+1n} {fs})
.include clock10m.spice
.include drive.spice
.include ../cells/ariboost.spice
.include start.spice
Xdut vdd 0 iref phi1 phi2 vinp vinn voutp voutn vcm en ariboost_an
.save v(vinp) v(vinn) v(voutp) v(voutn) v(xdut.v1p) v(xdut.v1n) v(vcm)
+ v(xdut.xcore.xi1.xota.foldp) v(xdut.xcore.xi1.xota.foldn) v(xdut.xcore.xi2.xota.foldp)
+ v(xdut.xcore.xi2.xota.foldn) v(xdut.nb1p) v(xdut.nb1n) v(xdut.pb1p) v(xdut.pb1n)
+ v(xdut.nb2p) v(xdut.nb2n) v(xdut.pb2p) v(xdut.pb2n)
.control
set num_threads = 1
option reltol=1e-3
let tstop = t_stop
tran 0.5n $&tstop 1u
let vid = v(vinp) - v(vinn)
let v1d = v(xdut.v1p) - v(xdut.v1n)
let vod = v(voutp) - v(voutn)
let cm1 = (v(xdut.v1p) + v(xdut.v1n))/2 - v(vcm)
let cm2 = (v(voutp) + v(voutn))/2 - v(vcm)
set sig = ( vid v1d vod cm1 cm2 v(xdut.xcore.xi1.xota.foldp) v(xdut.xcore.xi1.xota.foldn) v(xdut.xcore.xi2.xota.foldp) v(xdut.xcore.xi2.xota.foldn) v(xdut.nb1p) v(xdut.nb1n) v(xdut.pb1p) v(xdut.pb1n) v(xdut.nb2p) v(xdut.nb2n) v(xdut.pb2p) v(xdut.pb2n) )
wrdata overload.txt $sig
.endc
.end
