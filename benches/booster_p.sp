* booster_p around one pmos source and cascode of the ota, loaded as in the ota
* Figures (one half of the ota at rest, its output held at vdd/2, the bias cell making every line):
*   boost_a_db       the booster's gain, from the folding node to its output, at 10 hz
*   boost_ugf_mhz    unity-gain frequency of the boost loop (Tian's double injection at the
*                    booster's output and the cascode's gate, as in ota_loop)
*   pm_boost_deg     its phase margin
*   pole_mhz         the cascode's pole: -3 dB of its source following its gate, from 1 khz
*   pole_ugf_ratio   that pole over the boost loop's unity-gain frequency
*   knee_mv          the pmos source's knee, measured here: the |Vds| where its gds is 8 times
*                    its value at |Vds| = 0.4 V
*   spt_v            the folding node (the set point the booster holds)
*   spt_err_mv       the folding node against vdd - knee - 40 mV
*   out_rest_v       the booster's output at rest
*   rout_mohm        the pmos side's output resistance at the ota's output
*   boost_i_ua       the booster's supply current
*   out_lo_v, out_hi_v  the booster's output range, its input swept 0.25 V either side of
*                    the set point with no loop around it
* The knee's factor of 8 puts the set point about 0.2 V below vdd at tt, where the swing plan
* has it; at a factor of 2 the source would sit 0.29 V down.
* Not a sign-off bench: run with plain ngspice from a deck that holds the corner's .lib lines,
* .temp and .param vdd, then this deck's lines.
Vsup vdd 0 {vdd}
Vsb vddb 0 {vdd}
Iref 0 iref 10u
Rirf iref 0 10Meg
Cirf iref 0 1p
.include ../cells/bias.spice
.include ../cells/booster_p.spice
Xbias vdd 0 iref vbn vbp vbcn vbcp vcmo vcmi vcmc bias

* one half of the ota: pair device on its share of the tail, pmos source, pmos cascode
XM1   fold vcmi tail 0   sg13_lv_nmos w=120u l=1u ng=15
XMT   tail vbn  0    0   sg13_lv_nmos w=20u  l=1u ng=10
XMPS  fold vbp  vdd  vdd sg13_lv_pmos w=250u l=1u ng=25
XMPC  outm pcg  fold vdd sg13_lv_pmos w=100u l=0.2u ng=10
XCwf  fold 0 cparasitic c=10f
Vout  outm 0 dc {vdd/2} ac 0
XBP   vddb 0 fold pbo vbcp vbn vbp booster_p
* boost loop probe: voltage injection (+ on the cascode's gate), current injection into it
Vp    pcg pbo dc 0 ac 0
Ip    0 pcg dc 0 ac 0

* knee of the pmos source: a copy on vbp, its |Vds| swept by Vk
XMk   dk vbp vdd vdd sg13_lv_pmos w=250u l=1u ng=25
Vk    vdd dk dc 0.3

* output range: a second booster, its input driven
XBPs  vdd 0 ins outs vbcp vbn vbp booster_p
XCs   outs 0 cparasitic c=200f
Vins  ins 0 dc 0

.control
set num_threads = 1
op
set opp = $curplot
let vdd0 = v(vdd)
let vfold = v(fold)
let spt_v = v(fold)
let out_rest_v = v(pbo)
let boost_i_ua = -i(vsb)*1e6
print spt_v out_rest_v boost_i_ua

* knee
dc vk 0.02 0.6 0.001
let gk = abs(deriv(i(vk)))
meas dc gk4 find gk at=0.4
let rk = gk/gk4
meas dc kn when rk=8 fall=1
let knee_mv = kn*1000
let spt_err_mv = ({$opp}.vfold - ({$opp}.vdd0 - kn - 0.04))*1000
print knee_mv spt_err_mv

* output range
dc vins 0.4 1.6 0.005
let lo = {$opp}.vfold - 0.25
let hi = {$opp}.vfold + 0.25
meas dc out_hi_v find v(outs) at=lo
meas dc out_lo_v find v(outs) at=hi

* boost loop, voltage run
alter @vp[acmag] = 1
ac dec 20 1k 20g
set pa = $curplot
let tv = -v(pbo)/v(pcg)
let hs = mag(v(fold)/v(pcg))
let hn = hs/hs[0]
meas ac fp when hn=0.7071 fall=1
let pole_mhz = fp/1e6
let ga = mag(v(pbo)/v(fold))
let boost_a_db = db(ga[0])
print boost_a_db pole_mhz
alter @vp[acmag] = 0
* current run
alter @ip[acmag] = 1
ac dec 20 1k 20g
alter @ip[acmag] = 0
let ti = i(vp)/(1 - i(vp))
let t = ({$pa}.tv*ti - 1)/({$pa}.tv + ti + 2)
let tm = mag(t)
meas ac fu when tm=1 fall=1
let boost_ugf_mhz = fu/1e6
let tph = 180/pi*cph(t)
meas ac phu find tph at=fu
let pm_boost_deg = 180 + phu
let pole_ugf_ratio = {$pa}.pole_mhz/boost_ugf_mhz
print boost_ugf_mhz pm_boost_deg pole_ugf_ratio

* pmos side's output resistance
alter @vout[acmag] = 1
ac lin 1 10 10
let rout_mohm = abs(1/i(vout))/1e6
print rout_mohm
.endc
.end
