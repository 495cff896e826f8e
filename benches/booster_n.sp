* booster_n around a sink and an nmos cascode as in the ota
Vsup vdd 0 {vdd}
Vbd vdd vddb 0
Iref 0 iref 10u
Rirf iref 0 10Meg
Cirf iref 0 1p
Xbias vdd 0 iref vbn vbp vbcn vbcp vcmo vcmi vcmc bias
* ota half: sink and cascode, output held at vdd/2 through a noiseless 1 kohm
XMns ncs vcmc 0 0 sg13_lv_nmos w=80u l=1u ng=20
XMnc o ncg ncs 0 sg13_lv_nmos w=40u l=0.3u ng=5
Vo oo 0 {vdd/2}
Ro o oo 1k noisy=0
Xbn vddb 0 ncs nbo vbcn vbp vbn booster_n
* tian probe: x the cascode gate, y the booster output
Vx ncg nbo dc 0 ac 0
Ix 0 ncg dc 0 ac 0
* knee of a copy of the sink
XMk kd vcmc 0 0 sg13_lv_nmos w=80u l=1u ng=20
Vk kd 0 0.4

.control
dc vk 0.02 0.6 0.005
let gds = deriv(-i(vk))
let r = gds/gds[96]
meas dc knee when r=2 fall=1
let target = knee + 0.04
set tg = "$&target"
* set point: the sink's drain against its knee (gds twice its value at 0.5 v) plus 40 mv
op
let knee_mv = $tg*1000 - 40
let vset_mv = v(ncs)*1000
let setpoint_err_mv = (v(ncs) - $tg)*1000
let idd_ua = i(vbd)*1e6
let vbcn_mv = v(vbcn)*1000
let nbo_mv = v(nbo)*1000
print knee_mv vset_mv setpoint_err_mv idd_ua vbcn_mv nbo_mv
let i_in_ua = @n.xbn.xm1.nsg13_lv_pmos[ids]*1e6
let i_rep_ua = @n.xbn.xmr.nsg13_lv_pmos[ids]*1e6
print i_in_ua i_rep_ua
* boost loop, broken at the cascode's gate by tian's double injection
alter @vx[acmag] = 1
ac dec 40 10 20g
set pa = $curplot
let tv = -v(nbo)/v(ncg)
let a = -v(nbo)/v(ncs)
let a_db = db(a[0])
let hs = mag(v(ncs)/v(ncg))
let hn = hs/hs[0]
meas ac pole when hn=0.7071 fall=1
let pole_mhz = pole/1e6
print a_db pole_mhz
set pl = "$&pole"
alter @vx[acmag] = 0
alter @ix[acmag] = 1
ac dec 40 10 20g
let ti = i(vx)/(1 - i(vx))
let t = ({$pa}.tv*ti - 1)/({$pa}.tv + ti + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac ugf when tm=1 fall=1
meas ac ph find tp at=ugf
let t0_db = db(tm[0])
let ugf_mhz = ugf/1e6
let pm_deg = 180 + ph
let pole_ugf_ratio = $pl/ugf
print t0_db ugf_mhz pm_deg pole_ugf_ratio
* output current noise at 1 mhz: the booster's own devices against the sink's
alter @ix[acmag] = 0
noise v(o) vx lin 1 1meg 1meg 1
let bsq = 0
foreach dv xmt xml xmb xm1 xmr
  let bsq = bsq + onoise_n.xbn.{$dv}.nsg13_lv_pmos^2
end
foreach dv xmcd xmnd xmf xmf2 xmcg xmrd xmcn
  let bsq = bsq + onoise_n.xbn.{$dv}.nsg13_lv_nmos^2
end
let boost_noise_pa = sqrt(bsq)/1k*1e12
let sink_noise_pa = onoise_n.xmns.nsg13_lv_nmos/1k*1e12
print boost_noise_pa sink_noise_pa
.endc
.end
