* filter power from its supply, clocks running: mean over 20 periods, zero input; the 10 ua
* reference is counted, the clock sources are not
.param t_en=300n
Vsup vdd 0 {vdd}
Vsig vd 0 0
.include clock10m.spice
.include drive.spice
.include ../cells/ariboost.spice
.include start.spice
Xdut vdd 0 iref phi1 phi2 vinp vinn voutp voutn vcm en ready ariboost
.save i(vsup) v(vdd)
.control
set num_threads = 1
* a mean current: reltol 1e-3 is enough
option reltol=1e-3
tran 0.5n 3u
meas tran isup avg i(vsup) from=1u to=3u
meas tran vsup avg v(vdd) from=1u to=3u
let power_mw = (-isup + 10u)*vsup*1000
print power_mw
.endc
.end
