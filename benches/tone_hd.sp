* tone_hd: the analog part's harmonics at full scale, a coherent record of output samples
.param t_en=300n a1=0.4 f1=195.3125k
Vsup vdd 0 {vdd}
Bvd  vd 0 V = {a1}*sin({2*pi*f1}*time)
.include clock10m.spice
.include drive.spice
.include ../cells/ariboost.spice
.include start.spice
Xdut vdd 0 iref phi1 phi2 vinp vinn voutp voutn vcm en ariboost_an
.save v(voutp) v(voutn)
.control
set num_threads = 1
* t_en plus 64 settling and 256 recorded periods, and one more
tran 1n 32.4u 0 0.5n
linearize v(voutp) v(voutn)
wrdata tone_hd.txt v(voutp)-v(voutn)
.endc
.end
