* ariboost: 500 khz second-order switched-capacitor low-pass, fully differential, 10 mhz
* low-q fleischer-laker biquad; integrator 1 samples in phase 1 and transfers in phase 2,
* integrator 2 samples v1 in phase 2 and transfers in phase 1:
*   v1(n) = v1(n-1) + K1 x(n) - K4 y(n)
*   (1 + K6) y(n+1) = y(n) + K5 v1(n)
* output valid through phase 2; unit counts from model/coefficients.py, drawn in the arrays arr1
* and arr2 (a test holds both to this line, which the model reads)
.param na=20 n1=4 n4=4 nb=20 n5=12 n6=11 cu_w=8.12u

* integrator 1; probe pins, which the top joins: g1 virtual grounds, o1 ota inputs (main loop),
* cf/co cmfb output and ota cmc (cm loop), nbo/ncg and pbo/pcg (boost loops)
.subckt integ1 vdd vss vinp vinn voutp voutn v1p v1n
+ vbn vbp vbcn vbcp vcmo vcmi vcmc p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb r1 r1b r2 r2b
+ g1p g1n o1p o1n cf co nbop nbon ncgp ncgn pbop pbon pcgp pcgn
Xota vdd vss o1p o1n v1p v1n co vbn vbp vbcn vbcp nbop nbon ncgp ncgn pbop pbon pcgp pcgn ota
Xcmfb vdd vss v1p v1n cf vcmo vcmc p1 p1b p2 p2b cmfb
* c_a, k1 (from the input), k4 (from the output) and the hold-phase load in one array; driven
* plates through tgate_bs (signal, vcmo), right plates at vcmi through tgate on the early phases
Xarr g1p g1n r1p r1n v1p v1n l1p l1n l4p l4n d1p d1n vss arr1
XS1p vinp  l1p p1 p1b vdd vss tgate_bs
XS1n vinn  l1n p1 p1b vdd vss tgate_bs
XS1cp vcmo l1p p2 p2b vdd vss tgate_bs
XS1cn vcmo l1n p2 p2b vdd vss tgate_bs
XS4p voutp l4p p1 p1b vdd vss tgate_bs
XS4n voutn l4n p1 p1b vdd vss tgate_bs
XS4cp vcmo l4p p2 p2b vdd vss tgate_bs
XS4cn vcmo l4n p2 p2b vdd vss tgate_bs
XSRip vcmi r1p p1e p1eb vdd vss tgate
XSRin vcmi r1n p1e p1eb vdd vss tgate
XSRgp r1p g1p p2e p2eb vdd vss tgate
XSRgn r1n g1n p2e p2eb vdd vss tgate
* hold-phase load, phase 1
XSDp vcmo d1p p1 p1b vdd vss tgate_bs
XSDn vcmo d1n p1 p1b vdd vss tgate_bs
* reset: outputs shorted on alternate phases (each bootstrap recharges), the cmfb holding their
* common mode at vcmo; virtual grounds to vcmi (shorting c_a would put the inputs at vcmo, under
* vgs plus the tail's vdsat). outputs tied to vcmo instead drew the otas' common-mode current
* error through vcmo's divider and moved it 0.16 to 0.31 v
XSO1 v1p v1n r1 r1b vdd vss tgate_bs
XSO2 v1p v1n r2 r2b vdd vss tgate_bs
XSGp vcmi g1p rst rstb vdd vss tgate
XSGn vcmi g1n rst rstb vdd vss tgate
* wire estimates
XWgp g1p vss cparasitic c=5f
XWgn g1n vss cparasitic c=5f
XWop v1p vss cparasitic c=15f
XWon v1n vss cparasitic c=15f
XWrp r1p vss cparasitic c=5f
XWrn r1n vss cparasitic c=5f
.ends integ1

* integrator 2, damped by k6 (reset in phase 2, across output and virtual ground in phase 1)
.subckt integ2 vdd vss v1p v1n voutp voutn
+ vbn vbp vbcn vbcp vcmo vcmi vcmc p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb r1 r1b r2 r2b
+ g2p g2n o2p o2n cf co nbop nbon ncgp ncgn pbop pbon pcgp pcgn
Xota vdd vss o2p o2n voutp voutn co vbn vbp vbcn vbcp nbop nbon ncgp ncgn pbop pbon pcgp pcgn ota
Xcmfb vdd vss voutp voutn cf vcmo vcmc p1 p1b p2 p2b cmfb
* c_b, k5 (from v1), k6 (damping) and the hold-phase load in one array
Xarr g2p g2n r2p r2n voutp voutn l5p l5n l6p l6n d2p d2n vss arr2
XS5p v1p   l5p p2 p2b vdd vss tgate_bs
XS5n v1n   l5n p2 p2b vdd vss tgate_bs
XS5cp vcmo l5p p1 p1b vdd vss tgate_bs
XS5cn vcmo l5n p1 p1b vdd vss tgate_bs
XS6p voutp l6p p1 p1b vdd vss tgate_bs
XS6n voutn l6n p1 p1b vdd vss tgate_bs
XS6cp vcmo l6p p2 p2b vdd vss tgate_bs
XS6cn vcmo l6n p2 p2b vdd vss tgate_bs
XSRip vcmi r2p p2e p2eb vdd vss tgate
XSRin vcmi r2n p2e p2eb vdd vss tgate
XSRgp r2p g2p p1e p1eb vdd vss tgate
XSRgn r2n g2n p1e p1eb vdd vss tgate
* hold-phase load, phase 2
XSDp vcmo d2p p2 p2b vdd vss tgate_bs
XSDn vcmo d2n p2 p2b vdd vss tgate_bs
* reset: outputs shorted on alternate phases (each bootstrap recharges), the cmfb holding their
* common mode at vcmo; virtual grounds to vcmi (shorting c_a would put the inputs at vcmo, under
* vgs plus the tail's vdsat). outputs tied to vcmo instead drew the otas' common-mode current
* error through vcmo's divider and moved it 0.16 to 0.31 v
XSO1 voutp voutn r1 r1b vdd vss tgate_bs
XSO2 voutp voutn r2 r2b vdd vss tgate_bs
XSGp vcmi g2p rst rstb vdd vss tgate
XSGn vcmi g2n rst rstb vdd vss tgate
* wire estimates
XWgp g2p vss cparasitic c=5f
XWgn g2n vss cparasitic c=5f
XWop voutp vss cparasitic c=15f
XWon voutn vss cparasitic c=15f
XWrp r2p vss cparasitic c=5f
XWrn r2n vss cparasitic c=5f
.ends integ2

* the filter with its probe pins open, as the loop and noise benches break them
.subckt ariboost_core vdd vss iref phi1 phi2 vinp vinn voutp voutn vcm run vcmi v1p v1n
+ g1p g1n o1p o1n cf1 co1 nbo1p nbo1n ncg1p ncg1n pbo1p pbo1n pcg1p pcg1n
+ g2p g2n o2p o2n cf2 co2 nbo2p nbo2n ncg2p ncg2n pbo2p pbo2n pcg2p pcg2n
Xbias vdd vss iref vbn vbp vbcn vbcp vcm vcmi vcmc bias
Xclk vdd vss phi1 phi2 p1 p1b p1e p1eb p2 p2b p2e p2eb clkdrv
Xrst vdd vss run p1 p2 rst rstb r1 r1b r2 r2b rstgate
Xi1 vdd vss vinp vinn voutp voutn v1p v1n
+ vbn vbp vbcn vbcp vcm vcmi vcmc p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb r1 r1b r2 r2b
+ g1p g1n o1p o1n cf1 co1 nbo1p nbo1n ncg1p ncg1n pbo1p pbo1n pcg1p pcg1n integ1
Xi2 vdd vss v1p v1n voutp voutn
+ vbn vbp vbcn vbcp vcm vcmi vcmc p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb r1 r1b r2 r2b
+ g2p g2n o2p o2n cf2 co2 nbo2p nbo2n ncg2p ncg2n pbo2p pbo2n pcg2p pcg2n integ2
* clock line estimates, about 30 switches each
XWp1 p1 vss cparasitic c=20f
XWp2 p2 vss cparasitic c=20f
XWp1e p1e vss cparasitic c=20f
XWp2e p2e vss cparasitic c=20f
XWp1b p1b vss cparasitic c=20f
XWp2b p2b vss cparasitic c=20f
XWp1eb p1eb vss cparasitic c=20f
XWp2eb p2eb vss cparasitic c=20f
.ends ariboost_core

* the analog part alone, for block benches: run low resets it
.subckt ariboost_an vdd vss iref phi1 phi2 vinp vinn voutp voutn vcm run
Xcore vdd vss iref phi1 phi2 vinp vinn voutp voutn vcm run vcmi v1p v1n
+ g1p g1n g1p g1n cm1 cm1 nb1p nb1n nb1p nb1n pb1p pb1n pb1p pb1n
+ g2p g2n g2p g2n cm2 cm2 nb2p nb2n nb2p nb2n pb2p pb2n pb2p pb2n ariboost_core
.ends ariboost_an

* the filter; ctrl holds it in reset (run low) while en is low and 17 phase-1 periods after en
* rises, and raises ready 32 periods after run
.subckt ariboost vdd vss iref phi1 phi2 vinp vinn voutp voutn vcm en ready
Xctrl vdd vss phi1 en run ready ctrl
Xcore vdd vss iref phi1 phi2 vinp vinn voutp voutn vcm run vcmi v1p v1n
+ g1p g1n g1p g1n cm1 cm1 nb1p nb1n nb1p nb1n pb1p pb1n pb1p pb1n
+ g2p g2n g2p g2n cm2 cm2 nb2p nb2n nb2p nb2n pb2p pb2n pb2p pb2n ariboost_core
* wire estimates: run to the reset gating, ready to the pin
XWrun run vss cparasitic c=20f
XWrdy ready vss cparasitic c=20f
.ends ariboost
