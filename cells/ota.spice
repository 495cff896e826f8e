* fully differential gain-boosted folded cascode, nmos input, about 0.6 ma with its boosters (tt)
.subckt ota vdd vss inp inn outp outn cmc vbn vbp vbcn vbcp nbo_p nbo_n ncg_p ncg_n pbo_p pbo_n pcg_p pcg_n
* input pair: 0.8 ua/um for gm/id about 19, gm1 1.9 ma/v; l = 1 um halves its gds at the fold;
* 120 um2 each for flicker; two instances so that the halves mismatch apart
XM1   foldn inp  tail vss sg13_lv_nmos w=120u l=1u ng=15
XM2   foldp inn  tail vss sg13_lv_nmos w=120u l=1u ng=15
XMT   tail  vbn  vss  vss sg13_lv_nmos w=40u l=1u ng=20    ; 20 x the iref diode, 200 ua
* pmos sources: the whole tail plus 37 ua, so no folding node runs dry on a full-scale transfer
XMPS1 foldn vbp  vdd  vdd sg13_lv_pmos w=250u l=1u ng=25   ; 25 x the vbp diode, 237 ua
XMPS2 foldp vbp  vdd  vdd sg13_lv_pmos w=250u l=1u ng=25
* cascodes, 137 ua: short l for a light booster load and a high fold pole; the boosters give
* the gain that short l loses
XMPC1 outn  pcg_n foldn vdd sg13_lv_pmos w=100u l=0.2u ng=10
XMPC2 outp  pcg_p foldp vdd sg13_lv_pmos w=100u l=0.2u ng=10
XMNC1 outn  ncg_n ncsn vss sg13_lv_nmos w=40u l=0.3u ng=5
XMNC2 outp  ncg_p ncsp vss sg13_lv_nmos w=40u l=0.3u ng=5
* sinks on cmc: 4 um fingers, the vcmc replica's own (an 8 um finger ran 14 % high)
XMNS1 ncsn  cmc  vss  vss sg13_lv_nmos w=80u l=1u ng=20
XMNS2 ncsp  cmc  vss  vss sg13_lv_nmos w=80u l=1u ng=20
* boosters: each loop a pin pair (booster output, cascode gate) that the top joins
XBN1  vdd vss ncsp nbo_p vbcn vbp vbn booster_n
XBN2  vdd vss ncsn nbo_n vbcn vbp vbn booster_n
XBP1  vdd vss foldp pbo_p vbcp vbn vbp booster_p
XBP2  vdd vss foldn pbo_n vbcp vbn vbp booster_p
.ends ota
