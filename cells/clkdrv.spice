* clock driver: complements and early phases for bottom-plate sampling, no static current
.subckt clkdrv_inv vdd vss in out wn=0.5u nl=0.13u wp=1.25u pl=0.13u
XMN out in vss vss sg13_lv_nmos w={wn} l={nl} ng=1
XMP out in vdd vdd sg13_lv_pmos w={wp} l={pl} ng=1   ; 2.5 x wn for equal edges
.ends clkdrv_inv

* always-on pass gate: one small inverter's delay
.subckt clkdrv_pass vdd vss a b wn=0.5u wp=0.5u
XMN a vdd b vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMP a vss b vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends clkdrv_pass

* true and complement from one input, crossing within 0.13 ns at every corner
.subckt clkdrv_pair vdd vss in out outb
Xc   vdd vss in   inb  clkdrv_inv wn=0.5u wp=1.25u
Xt   vdd vss in   ind  clkdrv_pass                   ; matches Xc's delay
Xmt  vdd vss ind  mt   clkdrv_inv wn=1u wp=2.5u      ; fan-out 4
Xmc  vdd vss inb  mc   clkdrv_inv wn=1u wp=2.5u
* 300 fF in 0.5 ns at ss_cold 1.08 v: about 0.6 ma of drive
Xdt  vdd vss mt   out  clkdrv_inv wn=4u wp=10u
Xdc  vdd vss mc   outb clkdrv_inv wn=4u wp=10u
.ends clkdrv_pair

* one phase: buffer, early pair, delay, late pair
.subckt clkdrv_phase vdd vss phi p pb pe peb
Xi0  vdd vss phi  phib clkdrv_inv wn=0.5u wp=1.25u
Xi1  vdd vss phib e    clkdrv_inv wn=0.5u wp=1.25u
Xpe  vdd vss e    pe peb clkdrv_pair
* early lead 0.36 ns (ff_cold) to 0.81 ns (ss_hot); l = 0.5 um gave 0.28 ns at ff_cold
Xd1  vdd vss e    d1   clkdrv_inv wn=0.3u nl=0.6u wp=0.75u pl=0.6u
Xd2  vdd vss d1   l    clkdrv_inv wn=0.3u nl=0.6u wp=0.75u pl=0.6u
Xpl  vdd vss l    p  pb  clkdrv_pair
.ends clkdrv_phase

.subckt clkdrv vdd vss phi1 phi2 p1 p1b p1e p1eb p2 p2b p2e p2eb
X1 vdd vss phi1 p1 p1b p1e p1eb clkdrv_phase
X2 vdd vss phi2 p2 p2b p2e p2eb clkdrv_phase
.ends clkdrv
