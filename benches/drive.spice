* what every bench puts around the filter; the deck defines vsup, the unit sources u1 u2 ue of
* clock10m.spice and a source on vd, the differential input
* clocks and enable, 50 ohm
Bph1 ph1s 0 V = v(vdd)*v(u1)
Bph2 ph2s 0 V = v(vdd)*v(u2)
Ben  ens  0 V = v(vdd)*v(ue)
Rph1 ph1s phi1 50
Rph2 ph2s phi2 50
Ren  ens  en   50

* reference: 10 ua once the supply is up
Biref 0 iref I = 10u*min(1, max(0, v(vdd)/{vdd}))
Rirf iref 0 10Meg
Cirf iref 0 1p

* input: common mode from vcm, 1 kohm a side
Bsip sips 0 V = v(vcm) + 0.5*v(vd)
Bsin sins 0 V = v(vcm) - 0.5*v(vd)
Rsip sips vinp 1k
Rsin sins vinn 1k

* loads: the next stage's sampling capacitors, 0.5 pf a side
XClp voutp 0 cap_cmim w=18u l=18u
XCln voutn 0 cap_cmim w=18u l=18u
XClc vcm   0 cap_cmim w=8u l=8u
