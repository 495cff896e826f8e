* model: the analog part at 250 khz and full scale, then a full-scale step of integrator 1
.param t_en=300n a1=0.4 f1=250k ph1=84 t_step=2501n vstep=0.4
Vsup vdd 0 {vdd}
Vstp stp 0 pwl(0 0 {t_step} 0 {t_step+1n} 1)
Bvd  vd 0 V = (1 - v(stp))*{a1}*sin({2*pi*f1}*time + {ph1*pi/180}) + v(stp)*{vstep}
.include clock10m.spice
.include drive.spice
.include ../cells/ariboost.spice
.include start.spice
Xdut vdd 0 iref phi1 phi2 vinp vinn voutp voutn vcm en ariboost_an
.save v(voutp) v(voutn) v(vinp) v(vinn) v(xdut.v1p) v(xdut.v1n)
.control
set num_threads = 1
* reltol 1e-3, as filter_ac
option reltol=1e-3
* 0.1 ns records for the step's settling; the solver's own step held to 0.5 ns
tran 0.1n 2.6u 0 0.5n
let tend = time[length(time) - 1]
if tend < 2.599u
  echo "Error: the transient stopped at $&tend s, short of 2.6 us"
  quit 1
end
linearize v(voutp) v(voutn) v(vinp) v(vinn) v(xdut.v1p) v(xdut.v1n)
wrdata model_tone.txt v(voutp)-v(voutn) v(vinp)-v(vinn) v(xdut.v1p)-v(xdut.v1n)
.endc
.end
