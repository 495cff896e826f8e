* gain booster for the ota's pmos cascodes
.subckt booster_p vdd vss in out vbcp vbn vbp
* mirrors: vbp 0.95 ua/um, vbn 5 ua/um, l = 1 um as in bias
XMt   x    vbp  vdd  vdd sg13_lv_pmos w=14u l=1u ng=4     ; 14.8 ua
XMb   ls   vbn  vss  vss sg13_lv_nmos w=2.95u l=1u ng=1   ; 16.8 ua
XMl   out  vbn  vss  vss sg13_lv_nmos w=1.22u l=4u ng=1   ; 2.2 ua, long for gain
* input and its level-shift replica, 2 um fingers at one density
XMin  x    in   ls   vss sg13_lv_nmos w=12u   l=0.5u ng=6 ; 14.8 - 2.2 = 12.6 ua
XMr   dr   vbcp ls   vss sg13_lv_nmos w=4u    l=0.5u ng=2 ; 16.8 - 12.6 = 4.2 ua, a third
XMdr  dr   dr   vdd  vdd sg13_lv_pmos w=20u   l=0.3u ng=2 ; drops Mr's vds to about Min's (dibl)
* range: a source follower each way
XMcll vdd  ls   out  vss sg13_lv_nmos w=4u   l=0.13u ng=1
XMclh vss  vch  out  vdd sg13_lv_pmos w=8u   l=0.2u  ng=2
* level-shift bypass: without it Mr degenerates Min's source
XMcls vdd  ls   vdd  vdd sg13_lv_pmos w=10u  l=8u  ng=1
* fold
XMcg  out  vcg  x    vdd sg13_lv_pmos w=4u   l=0.3u ng=1
XMdc  vcg  vcg  vdd  vdd sg13_lv_pmos w=0.3u l=4u  ng=1
XMnc  vcg  vbn  vss  vss sg13_lv_nmos w=0.3u l=5u  ng=1   ; 0.3 ua
* upper limit's gate, two diodes below vdd
XMdh1 vhm  vhm  vdd  vdd sg13_lv_pmos w=1u   l=2u  ng=1
XMdh2 vch  vch  vhm  vdd sg13_lv_pmos w=4u   l=0.5u ng=1
XMnh  vch  vbn  vss  vss sg13_lv_nmos w=0.3u l=5u  ng=1   ; 0.3 ua
.ends booster_p
