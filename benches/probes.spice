* the filter with its probe pairs opened, for ota_dc, ota_noise and ota_loop
Xdut vdd 0 iref phi1 phi2 vinp vinn voutp voutn vcm en vcmi v1p v1n
+ g1p g1n o1p o1n cf1 co1 nbo1p nbo1n ncg1p ncg1n pbo1p pbo1n pcg1p pcg1n
+ g2p g2n o2p o2n cf2 co2 nbo2p nbo2n ncg2p ncg2n pbo2p pbo2n pcg2p pcg2n ariboost_core

* tian probes: 0 v source and current source, + on the driven side
Vm1p o1p g1p dc 0 ac 0
Vm1n o1n g1n dc 0 ac 0
Im1p 0 o1p dc 0 ac 0
Im1n 0 o1n dc 0 ac 0
Vn1p ncg1p nbo1p dc 0 ac 0
Vn1n ncg1n nbo1n dc 0 ac 0
Vp1p pcg1p pbo1p dc 0 ac 0
Vp1n pcg1n pbo1n dc 0 ac 0
In1p 0 ncg1p dc 0 ac 0
In1n 0 ncg1n dc 0 ac 0
Ip1p 0 pcg1p dc 0 ac 0
Ip1n 0 pcg1n dc 0 ac 0
Vc1 co1 cf1 dc 0 ac 0
Ic1 0 co1 dc 0 ac 0
Vm2p o2p g2p dc 0 ac 0
Vm2n o2n g2n dc 0 ac 0
Im2p 0 o2p dc 0 ac 0
Im2n 0 o2n dc 0 ac 0
Vn2p ncg2p nbo2p dc 0 ac 0
Vn2n ncg2n nbo2n dc 0 ac 0
Vp2p pcg2p pbo2p dc 0 ac 0
Vp2n pcg2n pbo2n dc 0 ac 0
In2p 0 ncg2p dc 0 ac 0
In2n 0 ncg2n dc 0 ac 0
Ip2p 0 pcg2p dc 0 ac 0
Ip2n 0 pcg2n dc 0 ac 0
Vc2 co2 cf2 dc 0 ac 0
Ic2 0 co2 dc 0 ac 0

* dc-only paths: 1 ohm in the frozen solves, 1e15 in the transient, open and silent in ac and noise
.subckt dcpath a b
R a b 1e15 ac=1e15 noisy=0
.ends dcpath

* integrating capacitors held at their clocked voltage (vdl), plus an output offset (vsw)
Xd1p v1p ld1p dcpath
Vdl1p ld1p ed1p dc 0
Vsw1p ed1p g1n dc 0
Xd1n v1n ld1n dcpath
Vdl1n ld1n ed1n dc 0
Vsw1n ed1n g1p dc 0
Xd2p voutp ld2p dcpath
Vdl2p ld2p ed2p dc 0
Vsw2p ed2p g2n dc 0
Xd2n voutn ld2n dcpath
Vdl2n ld2n ed2n dc 0
Vsw2n ed2n g2p dc 0

* cmc servo: cmc = vcok + 10 x (output cm - vcmk), within the rails; vcok and vcmk are the
* clocked cmc and output cm
Xc1 co1 lc1 dcpath
Vco1 k1 0 dc 0.3
Vcmt1 t1 0 dc 0.6
Bc1 lc1 0 V = min(max(v(k1) + 10*((v(v1p) + v(v1n))/2 - v(t1)), 0), v(vdd))
Xc2 co2 lc2 dcpath
Vco2 k2 0 dc 0.3
Vcmt2 t2 0 dc 0.6
Bc2 lc2 0 V = min(max(v(k2) + 10*((v(voutp) + v(voutn))/2 - v(t2)), 0), v(vdd))

* start in a settled reset: with the outputs shorted their common mode has no dc path, so for the
* transient's first solve and its first 100 ns a current into cmc holds it at vcm; dc value 0,
* so it is gone from the frozen solves, ac and noise
Vst st 0 dc 0 pwl(0 1 100n 1 110n 0)
Bst1 0 co1 I = v(st)*1m*((v(v1p) + v(v1n))/2 - v(vcm))
Bst2 0 co2 I = v(st)*1m*((v(voutp) + v(voutn))/2 - v(vcm))

* bootstrapped gates held at their clocked level (a dc solve holds no bootstrap charge)
.subckt bghold g
R g h 1e15 ac=1e15 noisy=0
V h 0 dc 0
.ends bghold
* the references too: the switches' charge moves vcmi, vcmo and vcmc in the clocked filter
Xrf1 vcmi bghold
Xrf2 vcm bghold
Xrf3 xdut.vcmc bghold
.save v(vcmi) v(vcm) v(xdut.vcmc)
Xbg1 xdut.xi1.xs1p.g bghold
Xbg2 xdut.xi1.xs1n.g bghold
Xbg3 xdut.xi1.xs1cp.g bghold
Xbg4 xdut.xi1.xs1cn.g bghold
Xbg5 xdut.xi1.xs4p.g bghold
Xbg6 xdut.xi1.xs4n.g bghold
Xbg7 xdut.xi1.xs4cp.g bghold
Xbg8 xdut.xi1.xs4cn.g bghold
Xbg9 xdut.xi1.xsdp.g bghold
Xbg10 xdut.xi1.xsdn.g bghold
Xbg11 xdut.xi1.xso1.g bghold
Xbg12 xdut.xi1.xso2.g bghold
Xbg13 xdut.xi1.xcmfb.gs1p bghold
Xbg14 xdut.xi1.xcmfb.gs1n bghold
Xbg15 xdut.xi1.xcmfb.gs3p bghold
Xbg16 xdut.xi1.xcmfb.gs3n bghold
Xbg17 xdut.xi2.xs5p.g bghold
Xbg18 xdut.xi2.xs5n.g bghold
Xbg19 xdut.xi2.xs5cp.g bghold
Xbg20 xdut.xi2.xs5cn.g bghold
Xbg21 xdut.xi2.xs6p.g bghold
Xbg22 xdut.xi2.xs6n.g bghold
Xbg23 xdut.xi2.xs6cp.g bghold
Xbg24 xdut.xi2.xs6cn.g bghold
Xbg25 xdut.xi2.xsdp.g bghold
Xbg26 xdut.xi2.xsdn.g bghold
Xbg27 xdut.xi2.xso1.g bghold
Xbg28 xdut.xi2.xso2.g bghold
Xbg29 xdut.xi2.xcmfb.gs1p bghold
Xbg30 xdut.xi2.xcmfb.gs1n bghold
Xbg31 xdut.xi2.xcmfb.gs3p bghold
Xbg32 xdut.xi2.xcmfb.gs3n bghold
.save v(xdut.xi1.xs1p.g) v(xdut.xi1.xs1n.g) v(xdut.xi1.xs1cp.g) v(xdut.xi1.xs1cn.g)
.save v(xdut.xi1.xs4p.g) v(xdut.xi1.xs4n.g) v(xdut.xi1.xs4cp.g) v(xdut.xi1.xs4cn.g)
.save v(xdut.xi1.xsdp.g) v(xdut.xi1.xsdn.g) v(xdut.xi1.xso1.g) v(xdut.xi1.xso2.g)
.save v(xdut.xi1.xcmfb.gs1p) v(xdut.xi1.xcmfb.gs1n) v(xdut.xi1.xcmfb.gs3p) v(xdut.xi1.xcmfb.gs3n)
.save v(xdut.xi2.xs5p.g) v(xdut.xi2.xs5n.g) v(xdut.xi2.xs5cp.g) v(xdut.xi2.xs5cn.g)
.save v(xdut.xi2.xs6p.g) v(xdut.xi2.xs6n.g) v(xdut.xi2.xs6cp.g) v(xdut.xi2.xs6cn.g)
.save v(xdut.xi2.xsdp.g) v(xdut.xi2.xsdn.g) v(xdut.xi2.xso1.g) v(xdut.xi2.xso2.g)
.save v(xdut.xi2.xcmfb.gs1p) v(xdut.xi2.xcmfb.gs1n) v(xdut.xi2.xcmfb.gs3p) v(xdut.xi2.xcmfb.gs3n)
.save v(vinp) v(vinn) v(vcm) v(v1p) v(v1n) v(voutp) v(voutn) v(vdd)
