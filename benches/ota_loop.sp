* stability of every loop of both otas, in reset, phase 1 and phase 2
.param t_en=200n
Vsup vdd 0 {vdd}
Vsig vd 0 0
.include clock10m.spice
.include drive.spice
.include probes.spice
.include ../cells/ariboost.spice
.save v(o1p) v(o1n) v(v1p) v(v1n) v(co1) v(o2p) v(o2n) v(voutp) v(voutn) v(co2) v(vdd)
+ v(g1p) v(g1n) v(g2p) v(g2n) v(cf1) v(cf2) v(ncg1p) v(ncg1n) v(pcg1p) v(pcg1n) v(nbo1p)
+ v(nbo1n) v(pbo1p) v(pbo1n) v(ncg2p) v(ncg2n) v(pcg2p) v(pcg2n) v(nbo2p) v(nbo2n) v(pbo2p)
+ v(pbo2n) v(xdut.xi1.xota.ncsp) v(xdut.xi1.xota.ncsn) v(xdut.xi1.xota.foldp)
+ v(xdut.xi1.xota.foldn) v(xdut.xi2.xota.ncsp) v(xdut.xi2.xota.ncsn) v(xdut.xi2.xota.foldp)
+ v(xdut.xi2.xota.foldn) i(vm1p) i(vm1n) i(vm2p) i(vm2n) i(vn1p) i(vn1n) i(vp1p) i(vp1n) i(vc1)
+ i(vn2p) i(vn2n) i(vp2p) i(vp2n) i(vc2)

.control
shell rm -f poles.txt
set st = 0
.endc
.include opcheck.spice
.include loop_ac.spice
.control
set st = 1
.endc
.include opcheck.spice
.include loop_ac.spice
.control
set st = 2
.endc
.include opcheck.spice
.include loop_ac.spice
.end
