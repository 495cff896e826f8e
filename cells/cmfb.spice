* switched-capacitor common-mode feedback, no static current: cmc = vcmc + (out cm) - vcmo
.subckt cmfb vdd vss outp outn cmc vcmo vcmc p1 p1b p2 p2b
* sense: 177 fF, 194 fF at the slow cap corner (budget 0.2 pf)
XCCP outp cmc cap_cmim w=10.8u l=10.8u
XCCN outn cmc cap_cmim w=10.8u l=10.8u
* refresh: about c_c/2; its switches' charge over c_s is the static cm error (a few mv)
XCSP sp sbp cap_cmim w=8u l=8u
XCSN sn sbn cap_cmim w=8u l=8u
* phase 1: c_s to vcmo - vcmc; small switches (0.25 ns with c_s) for little charge; the
* bootstrapped gates named (gs*) for the frozen states
XS1P vcmo sp  p1 p1b vdd vss gs1p tgate_bs_s
XS1N vcmo sn  p1 p1b vdd vss gs1n tgate_bs_s
XS2P vcmc sbp p1 p1b vdd vss tgate_s                  ; vcmc 0.33 to 0.40 v: nmos leads
XS2N vcmc sbn p1 p1b vdd vss tgate_s
* phase 2: c_s across c_c
XS3P outp sp  p2 p2b vdd vss gs3p tgate_bs_s
XS3N outn sn  p2 p2b vdd vss gs3n tgate_bs_s
XS4P cmc  sbp p2 p2b vdd vss tgate_s
XS4N cmc  sbn p2 p2b vdd vss tgate_s
.ends cmfb
