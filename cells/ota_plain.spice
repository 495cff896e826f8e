* the ota's folded cascode without boosters, for comparison: the same core devices and branch
* currents; on each booster's output pin (nbo_*, pbo_*), which the top joins to its cascode's
* gate pin (ncg_*, pcg_*), a replica bias branch in place of the booster
.subckt ota_plain vdd vss inp inn outp outn cmc vbn vbp vbcn vbcp nbo_p nbo_n ncg_p ncg_n pbo_p pbo_n pcg_p pcg_n
* core: as in ota
XM1   foldn inp  tail vss sg13_lv_nmos w=120u l=1u ng=15
XM2   foldp inn  tail vss sg13_lv_nmos w=120u l=1u ng=15
XMT   tail  vbn  vss  vss sg13_lv_nmos w=40u l=1u ng=20
XMPS1 foldn vbp  vdd  vdd sg13_lv_pmos w=250u l=1u ng=25
XMPS2 foldp vbp  vdd  vdd sg13_lv_pmos w=250u l=1u ng=25
XMPC1 outn  pcg_n foldn vdd sg13_lv_pmos w=100u l=0.2u ng=10
XMPC2 outp  pcg_p foldp vdd sg13_lv_pmos w=100u l=0.2u ng=10
XMNC1 outn  ncg_n ncsn vss sg13_lv_nmos w=40u l=0.3u ng=5
XMNC2 outp  ncg_p ncsp vss sg13_lv_nmos w=40u l=0.3u ng=5
XMNS1 ncsn  cmc  vss  vss sg13_lv_nmos w=80u l=1u ng=20
XMNS2 ncsp  cmc  vss  vss sg13_lv_nmos w=80u l=1u ng=20
* nmos cascode lines: a cascode replica at the cascode's density (3.4 ua/um) as a diode, its
* source on a device in triode under the same gate, so the cascodes' sources sit near the
* replica's: at vbcn (0.18 v) at tt 1.08 v
XMRp1 nbo_p vbp  vdd  vdd sg13_lv_pmos w=5u   l=1u ng=1    ; pmos source density, 4.8 ua
XMRc1 nbo_p nbo_p xn1 vss sg13_lv_nmos w=1.39u l=0.3u ng=1
XMRt1 xn1   nbo_p vss vss sg13_lv_nmos w=0.76u l=2u ng=1   ; xn 0.155 v: the cascodes, at lower vds, sit 28 mv above
XMRp2 nbo_n vbp  vdd  vdd sg13_lv_pmos w=5u   l=1u ng=1
XMRc2 nbo_n nbo_n xn2 vss sg13_lv_nmos w=1.39u l=0.3u ng=1
XMRt2 xn2   nbo_n vss vss sg13_lv_nmos w=0.76u l=2u ng=1
* pmos cascode lines, the mirror image: replica at the cascode's 1.38 ua/um, its source 0.23 v
* under vdd at tt 1.08 v, the folding nodes 0.22 v, at vbcp
XMRn1 pbo_p vbn  vss  vss sg13_lv_nmos w=1u   l=1u ng=1    ; the iref diode's density, 5 ua
XMRd1 pbo_p pbo_p xp1 vdd sg13_lv_pmos w=3.63u l=0.2u ng=1
XMRs1 xp1   pbo_p vdd vdd sg13_lv_pmos w=1.8u l=2u ng=1    ; width sets vdd - xp
XMRn2 pbo_n vbn  vss  vss sg13_lv_nmos w=1u   l=1u ng=1
XMRd2 pbo_n pbo_n xp2 vdd sg13_lv_pmos w=3.63u l=0.2u ng=1
XMRs2 xp2   pbo_n vdd vdd sg13_lv_pmos w=1.8u l=2u ng=1
* decoupling, 2.4 pf a line: a full-scale transfer's charge through the cascodes' gates moves a
* line 0.8 mv (0.6 pf: 2.9 mv, and 0.1 % settling at tt 35.5 ns in place of 29.0)
XCn1  nbo_p vss  cap_cmim w=40u l=40u
XCn2  nbo_n vss  cap_cmim w=40u l=40u
XCp1  pbo_p vdd  cap_cmim w=40u l=40u
XCp2  pbo_n vdd  cap_cmim w=40u l=40u
.ends ota_plain
