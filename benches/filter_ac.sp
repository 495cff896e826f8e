* filter_ac: whole filter, offset, dc gain and gain at 250 and 500 khz
.param t_en=400n t_on=3.56u
.csparam half={vdd/2}
.param vdc=0.1 a1=0.1 f1=250k ph1=13.234 a2=0.1 f2=500k ph2=317.231
Vsup vdd 0 {vdd}
Von  von 0 pwl(0 0 {t_on} 0 {t_on+1n} 1)
Bvd  vd 0 V = v(von)*({vdc} + {a1}*sin({2*pi*f1}*(time-{t_on}) + {ph1*pi/180})
+ + {a2}*sin({2*pi*f2}*(time-{t_on}) + {ph2*pi/180}))
.include clock10m.spice
.include drive.spice
.include ../cells/ariboost.spice
.include start.spice
Xdut vdd 0 iref phi1 phi2 vinp vinn voutp voutn vcm run ariboost_an

* ctrl as its routed netlist with the kit's verilog cells (build/flow/ctrl.vvp, make logic), in
* place of the top's transistor cells, which double the run's time; joined as in the top
Actin [phi1 en] [clk_d en_d] ctrl_in
Actrl [clk_d en_d] [run_d ready_d] ctrl_sim
Actout [run_d ready_d] [run ready] ctrl_out
* the cells switch at half the supply; clk's buffer and wire 10 ff, en's 5 ff
.model ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
Cck phi1 0 10f
Cen en 0 5f
* the transistor ctrl's edges (ctrl_tr, tt): run half-way 0.65 ns after clk, 10 to 90 % in 0.33 ns
.model ctrl_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/flow/ctrl.vvp"] delay=0.44n
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.41n t_fall=0.41n)
XWrun run 0 cparasitic c=20f
XWrdy ready 0 cparasitic c=20f
.save v(voutp) v(voutn) v(vinp) v(vinn) v(run)
.control
set num_threads = 1
* reltol 1e-3: against 1e-4 the figures moved by 0.0014 db at most and the offset by 0.011 mv (tt,
* analog part alone), for 45 % less time
option reltol=1e-3
* ngspice sets trtol to 1 where a deck holds xspice devices; its 7, as without them
set xtrtol = 7
tran 0.5n 6.56u
* the logic ran: run on edge 18 after en (2.1 us)
meas tran t_run when v(run)=half rise=1
let t_run_us = t_run*1e6
print t_run_us
linearize v(voutp) v(voutn) v(vinp) v(vinn)
wrdata filter_ac.txt v(voutp)-v(voutn) v(vinp)-v(vinn)
.endc
.end
