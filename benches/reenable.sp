* re-enable: en falls in the middle of ctrl's count, rises again, falls with ready high
* en's edges sit mid-period, away from phi1's rising edge
.param t_en=100u t_en1=450n t_off1=3.95u t_en2=4.55u t_off2=10.05u t_stop=10.3u vin_dc=0.1
.csparam t_stop={t_stop}
* 1 ff from every node: the logic's cells stop with 'timestep too small' without it
.options cshunt=1e-15
Vsup vdd 0 {vdd}
Vsig vd 0 {vin_dc}
.include clock10m.spice
.include drive.spice
.include ../cells/ariboost.spice
.include start.spice
* en with two pulses, 50 ohm and 0.5 ns edges as drive.spice's (whose own en stays low, unused)
Vue2 ue2 0 pwl(0 0 {t_en1} 0 {t_en1+0.5n} 1 {t_off1} 1 {t_off1+0.5n} 0 {t_en2} 0 {t_en2+0.5n} 1
+ {t_off2} 1 {t_off2+0.5n} 0)
Ben2 ens2 0 V = v(vdd)*v(ue2)
Ren2 ens2 enp 50
Xdut vdd 0 iref phi1 phi2 vinp vinn voutp voutn vcm enp ready ariboost
.save v(vdd) v(enp) v(phi1) v(ready) v(xdut.run) v(voutp) v(voutn) v(xdut.v1p) v(xdut.v1n)
.control
set num_threads = 1
* edges and a reset level: reltol 1e-3 is enough
option reltol=1e-3
let tstop = t_stop
tran 0.5n $&tstop
let vod = v(voutp) - v(voutn)
let v1d = v(xdut.v1p) - v(xdut.v1n)
wrdata reenable.txt v(vdd) v(enp) v(phi1) v(xdut.run) v(ready) vod v1d
.endc
.end
