* power: the whole filter's mean supply power, clocks running, zero input
.param t_en=400n
* 1 ff from every node: the logic's cells stop with 'timestep too small' without it
.options cshunt=1e-15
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
tran 0.5n 4.8u
meas tran isup avg i(vsup) from=2.8u to=4.8u
meas tran vsup avg v(vdd) from=2.8u to=4.8u
let power_mw = (-isup + 10u)*vsup*1000
print power_mw
.endc
.end
