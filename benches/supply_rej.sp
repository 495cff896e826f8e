* supply_rej: a sine on the filter's supply, zero input; outputs fitted at the sine
* clocks, enable and reference from a clean supply, as from the chip around the filter
.param t_en=300n a_rip=10m f_rip=250k t_stop=6.4u
.csparam t_stop={t_stop}
Vsup vdd 0 {vdd}
Vrip vdds 0 dc {vdd} sin({vdd} {a_rip} {f_rip})
Vsig vd 0 0
.include clock10m.spice
.include drive.spice
.include ../cells/ariboost.spice
.include start.spice
Xdut vdds 0 iref phi1 phi2 vinp vinn voutp voutn vcm en ariboost_an
.save v(vdds) v(voutp) v(voutn) v(vcm)
.control
set num_threads = 1
let tstop = t_stop
tran 0.5n $&tstop 1u
let vod = v(voutp) - v(voutn)
let voc = (v(voutp) + v(voutn))/2
wrdata supply_rej.txt v(vdds) vod voc v(vcm)
.endc
.end
