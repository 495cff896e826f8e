* cells/ota.spice - fully differential gain-boosted folded-cascode OTA, NMOS input (about 0.54 mA at tt with its boosters)
*
* Currents (tt): tail 200 uA (100 uA a side), each PMOS source 237 uA, each output branch 137 uA
* at rest. Each PMOS source carries the whole tail plus 37 uA, so on a full-scale step the folding
* node that loses the tail still feeds 37 uA to its cascode: the folding nodes cannot collapse and
* no clamp is needed.
* gm1 = gm/Id (about 19 at 0.8 uA/um, L = 1 um) * 100 uA = 1.9 mS at tt. Currents are 25 % above
* the first cut for noise (weak inversion: noise power goes as 1/I), at the same densities.
* Stack at 1.08 V (ss_hot): sink + NMOS cascode below the output, PMOS source + PMOS cascode above,
* each held near Vdsat + margin by the boosters' level shifts; vcmo about vdd/2. The weak-inversion
* floor of Vdsat (0.15 to 0.19 V at ss_hot) leaves about +-0.14 V a side with 30 mV margins there.
* Internal nodes for probes: foldp foldn (folding nodes = PMOS cascode sources),
* ncsp ncsn (NMOS cascode sources = sink drains), tail; booster outputs are the pins
* nbo_p nbo_n pbo_p pbo_n.
.subckt ota vdd vss inp inn outp outn cmc vbn vbp vbcn vbcp nbo_p nbo_n ncg_p ncg_n pbo_p pbo_n pcg_p pcg_n
* input pair: weak-to-moderate inversion (0.8 uA/um) for gm/Id about 18; L = 1 um halves its
* drain conductance at the folding node (the PMOS side's output resistance is
* gm_pc ro_pc (ro_ps || ro_in) (1 + A_boost)); W*L = 120 um2 each for flicker noise;
* separate instances so that the halves mismatch independently
XM1   foldn inp  tail vss sg13_lv_nmos w=120u l=1u ng=15
XM2   foldp inn  tail vss sg13_lv_nmos w=120u l=1u ng=15
* tail: 20 x the bias's iref diode (2u/1u at 10 uA) = 200 uA, same 2 um fingers; L = 1 um
XMT   tail  vbn  vss  vss sg13_lv_nmos w=40u l=1u ng=20
* PMOS sources: 25 x the bias's 10u/1u diode at 9.5 uA = 237 uA; L = 1 um and W*L = 250 um2 for
* flicker noise; Vdsat about 0.17 V
XMPS1 foldn vbp  vdd  vdd sg13_lv_pmos w=250u l=1u ng=25
XMPS2 foldp vbp  vdd  vdd sg13_lv_pmos w=250u l=1u ng=25
* PMOS cascodes: 137 uA, minimum L: small gate capacitance for the booster's UGF (its load) and
* a high folding-node pole (gm_cp / C_fold); the booster supplies the gain that short L loses
XMPC1 outn  pcg_n foldn vdd sg13_lv_pmos w=100u l=0.2u ng=10
XMPC2 outp  pcg_p foldp vdd sg13_lv_pmos w=100u l=0.2u ng=10
* NMOS cascodes: 137 uA, short L for the same reasons; gates driven by booster_n
XMNC1 outn  ncg_n ncsn vss sg13_lv_nmos w=40u l=0.3u ng=5
XMNC2 outp  ncg_p ncsp vss sg13_lv_nmos w=40u l=0.3u ng=5
* sinks: take the common-mode control; 20 fingers of 4 um (132 uA), each the bias's vcmc replica (4u/1u)
* at its current density (an 8 um finger against the 4 um replica ran 14 % high, and in reset
* that error flowed into vcmo)
XMNS1 ncsn  cmc  vss  vss sg13_lv_nmos w=80u l=1u ng=20
XMNS2 ncsp  cmc  vss  vss sg13_lv_nmos w=80u l=1u ng=20
* boosters: one per cascode; each loop comes out as a pin pair (booster output, cascode gate)
XBN1  vdd vss ncsp nbo_p vbcn vbp vbn booster_n
XBN2  vdd vss ncsn nbo_n vbcn vbp vbn booster_n
XBP1  vdd vss foldp pbo_p vbcp vbn vbp booster_p
XBP2  vdd vss foldn pbo_n vbcp vbn vbp booster_p
.ends ota
