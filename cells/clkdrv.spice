* clock driver: complements and early phases for bottom-plate sampling, no static current
* inverters, one cell a size; the pmos 2.5 x the nmos for equal edges
.subckt clkdrv_inv1 vdd vss in out
XMN out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP out in vdd vdd sg13_lv_pmos w=1.25u l=0.13u ng=1
.ends clkdrv_inv1

* fan-out 4
.subckt clkdrv_inv2 vdd vss in out
XMN out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP out in vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
.ends clkdrv_inv2

* 300 fF in 0.5 ns at ss_cold 1.08 v: about 0.6 ma of drive
.subckt clkdrv_inv8 vdd vss in out
XMN out in vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XMP out in vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1
.ends clkdrv_inv8

* early lead, drawn, 300 ff a line: 0.41 ns (ff_cold) to 0.99 ns (ss_hot); l = 0.6 um gave 0.50
* to 1.20 ns drawn (0.36 to 0.81 on the schematic), and the late phases 0.23 ns later at ss_hot
.subckt clkdrv_invd vdd vss in out
XMN out in vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMP out in vdd vdd sg13_lv_pmos w=0.75u l=0.5u ng=1
.ends clkdrv_invd

* always-on pass gate: one small inverter's delay
.subckt clkdrv_pass vdd vss a b
XMN a vdd b vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP a vss b vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends clkdrv_pass

* true and complement from one input, crossing within 0.13 ns at every corner
.subckt clkdrv_pair vdd vss in out outb
Xc   vdd vss in   inb  clkdrv_inv1
Xt   vdd vss in   ind  clkdrv_pass                   ; matches Xc's delay
Xmt  vdd vss ind  mt   clkdrv_inv2
Xmc  vdd vss inb  mc   clkdrv_inv2
Xdt  vdd vss mt   out  clkdrv_inv8
Xdc  vdd vss mc   outb clkdrv_inv8
.ends clkdrv_pair

* one phase: buffer, early pair, delay, late pair
.subckt clkdrv_phase vdd vss phi p pb pe peb
Xi0  vdd vss phi  phib clkdrv_inv1
Xi1  vdd vss phib e    clkdrv_inv1
Xpe  vdd vss e    pe peb clkdrv_pair
Xd1  vdd vss e    d1   clkdrv_invd
Xd2  vdd vss d1   l    clkdrv_invd
Xpl  vdd vss l    p  pb  clkdrv_pair
.ends clkdrv_phase

.subckt clkdrv vdd vss phi1 phi2 p1 p1b p1e p1eb p2 p2b p2e p2eb
X1 vdd vss phi1 p1 p1b p1e p1eb clkdrv_phase
X2 vdd vss phi2 p2 p2b p2e p2eb clkdrv_phase
.ends clkdrv
