* ota core alone, dc gain loaded as integrator 1 loads it
* 2 pF integrating capacitors over 0.86 pF on the input side: a feedback factor of 0.7 less the
* pair's own gate capacitance; the dc loops close through 1 TH inductors, open at 10 hz
Vsup vdd 0 {vdd}
Iref vdd iref 10u
Xbias vdd 0 iref vbn vbp vbcn vbcp vcmo vcmi vcmc bias

Xdut vdd 0 inp inn outp outn cmc vbn vbp vbcn vbcp nbp nbn nbp nbn pbp pbn pbp pbn ota

* integrator 1: feedback, input side, load
Cfp outp inn 2p
Cfn outn inp 2p
Csp inp sp 0.86p
Csn inn sn 0.86p
Vtp sp vcmi dc 0 ac 0.5
Vtn sn vcmi dc 0 ac 0.5 180
Clp outp 0 1.8p
Cln outn 0 1.8p

* dc loops: differential through the inputs, common mode through cmc
Bdp dp 0 V = v(vcmi) - 0.5*(v(outp) - v(outn))
Bdn dn 0 V = v(vcmi) + 0.5*(v(outp) - v(outn))
Ldp dp inp 1e12
Ldn dn inn 1e12
Bcm cm 0 V = v(vcmc) + 10*(0.5*(v(outp) + v(outn)) - v(vcmo))
Lcm cm cmc 1e12
* outputs start at mid-supply: from zero the extracted core's first solve failed at ss_cold; the
* cascode gates near their rest levels: with booster_p's replica at twice the input's current the
* first solve failed at tt and ff, -40 c
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(nbp)=0.55 v(nbn)=0.55 v(pbp)=0.3 v(pbn)=0.3

.include ../cells/bias.spice

.control
ac lin 1 10 10
let gain_db = db(abs((v(outp) - v(outn))/(v(inp) - v(inn))))
print gain_db
op
let vocm_mv = 1000*(0.5*(v(outp) + v(outn)) - v(vcmo))
let vod_mv = 1000*(v(outp) - v(outn))
print vocm_mv vod_mv
.endc
.end
