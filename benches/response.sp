* response: the analog part, six tones at once from 100 khz to 1.5 mhz, for the datasheet
.param t_en=300n t_on=1.06u t_stop=12.06u a=0.05
.param f1=100k f2=300k f3=500k f4=700k f5=900k f6=1.5meg
.param ph1=32.357 ph2=279.868 ph3=191.469 ph4=344.271 ph5=129.651 ph6=187.061
.csparam t_stop={t_stop}
Vsup vdd 0 {vdd}
Von  von 0 pwl(0 0 {t_on} 0 {t_on+1n} 1)
Bvd  vd 0 V = v(von)*{a}*(sin({2*pi*f1}*(time-{t_on}) + {ph1*pi/180})
+ + sin({2*pi*f2}*(time-{t_on}) + {ph2*pi/180}) + sin({2*pi*f3}*(time-{t_on}) + {ph3*pi/180})
+ + sin({2*pi*f4}*(time-{t_on}) + {ph4*pi/180}) + sin({2*pi*f5}*(time-{t_on}) + {ph5*pi/180})
+ + sin({2*pi*f6}*(time-{t_on}) + {ph6*pi/180}))
.include clock10m.spice
.include drive.spice
.include ../cells/ariboost.spice
.include start.spice
Xdut vdd 0 iref phi1 phi2 vinp vinn voutp voutn vcm en ariboost_an
.save v(voutp) v(voutn) v(vinp) v(vinn)
.control
set num_threads = 1
let tstop = t_stop
tran 0.5n $&tstop
linearize v(voutp) v(voutn) v(vinp) v(vinn)
wrdata response.txt v(voutp)-v(voutn) v(vinp)-v(vinn)
let vod = v(voutp) - v(voutn)
meas tran vout_pp_v pp vod from=0 to=$&tstop
.endc
.end
