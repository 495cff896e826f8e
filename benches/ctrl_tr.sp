* ctrl as the kit's transistor-level cells: run and ready after an enable, in clock periods
.param t_en1=0.12u t_off=0.52u t_en2=0.62u t_edge1=0.65u trap=0
.csparam trap={trap}
.csparam t_off={t_off}
.csparam t_en2={t_en2}
.csparam t_edge1={t_edge1}
.csparam half={vdd/2}
Vsup vdd 0 {vdd}

* 10 mhz from 50 ohm, 0.5 ns edges; rising edges at 50 ns + k 100 ns
Vck cks 0 pulse(0 {vdd} 49.75n 0.5n 0.5n 49.5n 100n)
Rck cks clk 50
* en from 50 ohm, 2 ns edges: with 0.5 ns the clear stopped the run at ff_cold (timestep too small)
Ven ens 0 pwl(0 0 {t_en1} 0 {t_en1+2n} {vdd} {t_off} {vdd} {t_off+2n} 0 {t_en2} 0
+ {t_en2+2n} {vdd})
Ren ens en 50

.include ../cells/ctrl.spice
Xctrl vdd 0 clk en run ready ctrl
* the analog part's reset switches, and the flag's wire
XCrun run 0 cparasitic c=50f
XCready ready 0 cparasitic c=20f

.save v(clk) v(en) v(run) v(ready) i(Vsup)
.control
set num_threads = 1
* the configuration's reltol 1e-4, 20 ns steps at most; looser runs lost a count. gear stops at a
* clock edge at ff_cold and trapezoidal at ss_hot (doc/failures.md): trap=1 picks trapezoidal
if trap > 0
  option method=trap
end
tran 2n 5.7u 0 20n
meas tran t_run when v(run)=half rise=1
meas tran t_ready when v(ready)=half rise=1
meas tran run_before_v max v(run) from=0 to=$&t_en2
meas tran ready_before_run_v max v(ready) from=0 to=$&t_run
let run_edge = 1 + (t_run - t_edge1)/100n
let ready_edge = 1 + (t_ready - t_edge1)/100n
let run_periods = (t_run - t_en2)/100n
let ready_periods = (t_ready - t_en2)/100n
print run_edge ready_edge run_periods ready_periods run_before_v ready_before_run_v
.endc
.end
