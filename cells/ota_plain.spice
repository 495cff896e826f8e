* the ota's folded cascode without boosters, for comparison: the same core devices and branch
* currents, each cascode gate on a replica bias line in place of its booster; the booster pins
* (nbo_*, ncg_*, pbo_*, pcg_*) connect to nothing inside, and the nets the top makes of them
* carry no current
.subckt ota_plain vdd vss inp inn outp outn cmc vbn vbp vbcn vbcp nbo_p nbo_n ncg_p ncg_n pbo_p pbo_n pcg_p pcg_n
* input pair, tail, pmos sources: as in ota
XM1   foldn inp  tail vss sg13_lv_nmos w=120u l=1u ng=15
XM2   foldp inn  tail vss sg13_lv_nmos w=120u l=1u ng=15
XMT   tail  vbn  vss  vss sg13_lv_nmos w=40u l=1u ng=20
XMPS1 foldn vbp  vdd  vdd sg13_lv_pmos w=250u l=1u ng=25
XMPS2 foldp vbp  vdd  vdd sg13_lv_pmos w=250u l=1u ng=25
* cascodes: as in ota, gates on the replica lines
XMPC1 outn  pcg  foldn vdd sg13_lv_pmos w=100u l=0.2u ng=10
XMPC2 outp  pcg  foldp vdd sg13_lv_pmos w=100u l=0.2u ng=10
XMNC1 outn  ncg  ncsn vss sg13_lv_nmos w=40u l=0.3u ng=5
XMNC2 outp  ncg  ncsp vss sg13_lv_nmos w=40u l=0.3u ng=5
* sinks on cmc: as in ota
XMNS1 ncsn  cmc  vss  vss sg13_lv_nmos w=80u l=1u ng=20
XMNS2 ncsp  cmc  vss  vss sg13_lv_nmos w=80u l=1u ng=20
* nmos cascode line: a cascode replica at the cascode's density (3.4 ua/um) as a diode, its
* source on a device in triode under the same gate, so the cascodes' sources sit near the
* replica's: at vbcn (0.18 v) at tt 1.08 v
XMRp  ncg   vbp  vdd  vdd sg13_lv_pmos w=5u   l=1u ng=1    ; pmos source density, 4.8 ua
XMRc  ncg   ncg  xn   vss sg13_lv_nmos w=1.39u l=0.3u ng=1
XMRt  xn    ncg  vss  vss sg13_lv_nmos w=0.76u l=2u ng=1   ; xn 0.155 v: the cascodes, at lower vds, sit 28 mv above
* pmos cascode line, the mirror image: replica at the cascode's 1.38 ua/um, its source 0.23 v
* under vdd at tt 1.08 v, the folding nodes 0.22 v, at vbcp
XMRn  pcg   vbn  vss  vss sg13_lv_nmos w=1u   l=1u ng=1    ; the iref diode's density, 5 ua
XMRpc pcg   pcg  xp   vdd sg13_lv_pmos w=3.63u l=0.2u ng=1
XMRpt xp    pcg  vdd  vdd sg13_lv_pmos w=1.8u l=2u ng=1    ; width sets vdd - xp
* decoupling, as the bias lines
XCn   ncg   vss  cap_cmim w=20u l=20u
XCp   pcg   vdd  cap_cmim w=20u l=20u
.ends ota_plain
