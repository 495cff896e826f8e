* filter_ac: whole filter, offset, dc gain and gain at 250 and 500 khz
* the whole top with its logic: en low four periods, then ctrl holds the reset 17 more (run at
* 2.1 us); no input until t_on, then a dc level and two tones together
* start phases: at t_on the ideal filter's steady-state response to them is zero (y at the first
* input sample, v1 a period before), so it starts without a free response of its own
* windows (post line): offset 0.8 to 1.4 us after reset, where an offset building up from reset
* has reached 99 %; fit from 1 us after t_on, where a circuit 0.2 % off the ideal coefficients
* has left its free response 0.001 dB behind
.param t_en=400n t_on=3.56u
.param vdc=0.1 a1=0.1 f1=250k ph1=13.234 a2=0.1 f2=500k ph2=317.231
* 1 ff from every node to ground: the routed logic's cells alone stopped with 'timestep too small'
* at a clock edge at ff_cold (gear or trapezoidal, rshunt on or off, reltol 1e-4 or 1e-3); with
* it they ran through (doc/failures.md, the top with its logic)
.options cshunt=1e-15
Vsup vdd 0 {vdd}
Von  von 0 pwl(0 0 {t_on} 0 {t_on+1n} 1)
Bvd  vd 0 V = v(von)*({vdc} + {a1}*sin({2*pi*f1}*(time-{t_on}) + {ph1*pi/180})
+ + {a2}*sin({2*pi*f2}*(time-{t_on}) + {ph2*pi/180}))
.include clock10m.spice
.include drive.spice
.include ../cells/ariboost.spice
.include start.spice
Xdut vdd 0 iref phi1 phi2 vinp vinn voutp voutn vcm en ready ariboost
.save v(voutp) v(voutn) v(vinp) v(vinn)
.control
set num_threads = 1
* reltol 1e-3: against 1e-4 the figures moved by 0.0014 db at most and the offset by 0.011 mv (tt,
* analog part alone), for 45 % less time
option reltol=1e-3
tran 0.5n 6.56u
linearize v(voutp) v(voutn) v(vinp) v(vinn)
wrdata filter_ac.txt v(voutp)-v(voutn) v(vinp)-v(vinn)
.endc
.end
