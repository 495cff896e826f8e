* gain booster for the ota's pmos cascodes, about 30 ua
.subckt booster_p vdd vss in out vbcp vbn vbp
* mirrors: vbp 0.95 ua/um, vbn 5 ua/um, l = 1 um as in bias
XMt   x    vbp  vdd  vdd sg13_lv_pmos w=10.92u l=1u ng=3  ; 11.5 ua: 3.64 um fingers run 7 % above the 10 um diode
XMb   ls   vbn  vss  vss sg13_lv_nmos w=4.46u l=1u ng=1   ; 26 ua
XMl   out  vbn  vss  vss sg13_lv_nmos w=2.5u  l=6u ng=1   ; 3 ua at l = 6 um: r_out sets the gain, the common gate's current its pole
* input on the folding node, and its level-shift replica on the set point: one density, weak
* inversion (0.5 ua/um) for gm/id; the replica at twice the input's current, since below about
* 30 mhz the bypass is open and the input is referred through 1/gm_in + 1/gm_r
XMin  x    in   ls   vss sg13_lv_nmos w=16u   l=0.5u ng=8 ; 11.5 - 3 = 8.5 ua
XMr   dr   vbcp ls   vss sg13_lv_nmos w=32u   l=0.5u ng=16 ; 26 - 8.5 = 17.5 ua, twice the input
XMdr  dr   dr   vdd  vdd sg13_lv_pmos w=40u   l=0.3u ng=4 ; replica vds near the input's (dibl)
* level-shift bypass: the replica alone would leave the input half its gm
XMcls vdd  ls   vdd  vdd sg13_lv_pmos w=10u   l=8u  ng=1  ; about 0.8 pf
* fold
XMcg  out  vcg  x    vdd sg13_lv_pmos w=4u    l=0.3u ng=1
XMdc  vcg  vcg  vdd  vdd sg13_lv_pmos w=0.3u  l=4u  ng=1  ; x about 0.3 v below vdd
XMnc  vcg  vbn  vss  vss sg13_lv_nmos w=0.3u  l=5u  ng=1  ; 0.3 ua
XMccg vdd  vcg  vdd  vdd sg13_lv_pmos w=10u   l=8u  ng=1  ; filters the diode's noise above 0.5 mhz
* range: a follower each way, about 0.23 v below and 0.3 v above the rest level
XMcll vdd  ls   out  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 ; narrow: 4 um leaked 0.1 ua at ff 85 c
XMclh vss  vch  out  vdd sg13_lv_pmos w=8u    l=0.2u ng=2
XMdh1 vhm  vhm  vdd  vdd sg13_lv_pmos w=1u    l=2u  ng=1
XMdh2 vch  vch  vhm  vdd sg13_lv_pmos w=4u    l=0.5u ng=1 ; vch about vdd - 0.9 v
XMnh  vch  vbn  vss  vss sg13_lv_nmos w=0.3u  l=5u  ng=1  ; 0.3 ua
.ends booster_p
