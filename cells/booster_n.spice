* booster for the ota's nmos cascodes, about 18 ua
.subckt booster_n vdd vss in out vbcn vbp vbn
* mirrors from vbp (bias diode 10u/1u at 9.5 ua, 0.95 ua/um) and vbn (iref diode 2u/1u at 10 ua)
XMt   s    vbp  vdd  vdd sg13_lv_pmos w=13.2u l=1u ng=2   ; tail 13 ua: the replica 1.5 times the input
XMl   out  vbp  vdd  vdd sg13_lv_pmos w=14.7u l=4u ng=1   ; load 3.5 ua, l = 4 um for ro
XMb   cg   vbp  vdd  vdd sg13_lv_pmos w=4.2u l=4u ng=1    ; 1 ua into the common gate's bias
* common gate's bias: its source, the fold node, one weak-inversion vgs up
XMcd  cg   cg   e    vss sg13_lv_nmos w=1.2u l=0.5u ng=1  ; the common gate's density
XMnd  e    e    vss  vss sg13_lv_nmos w=2u   l=4u ng=1    ; fold node near 0.27 v, the fold sink out of triode
* input: its gate on the sink drain; replica: gate on the set point, same density
XM1   d    in   s    s   sg13_lv_pmos w=16u  l=0.5u ng=4
XMr   rd   vbcn s    s   sg13_lv_pmos w=24u  l=0.5u ng=6    ; 1.5 times the input: less degeneration, less noise
XMrd  rd   rd   vss  vss sg13_lv_nmos w=15u  l=1u ng=3    ; the replica's drain near the fold node, for equal dibl
* fold: about 9.5 ua sink (the input's share of the tail plus the load), common gate at the load's 3.5 ua;
* the sink on vbn, a line shared by both sides, so that its gate noise is common mode
XMf   d    vbn  f1   vss sg13_lv_nmos w=3.65u l=1u ng=1   ; two in series for ro, each at the iref diode's l
XMf2  f1   vbn  vss  vss sg13_lv_nmos w=3.65u l=1u ng=1   ; so that the fold tracks vbn over corners
XMcg  out  cg   d    vss sg13_lv_nmos w=4u   l=0.5u ng=1
* lower range limit: a follower from the common gate's bias holds out near the fold node's level
* (0.2 to 0.25 v), so the cascode's gate recovers within a few ns; at rest its vgs is 0.2 v at most
XMcn  vdd  cg   out  vss sg13_lv_nmos w=1u   l=0.5u ng=1
* local compensation, with the cascode's gate (about 40 fF)
XCc   out  vss  cap_cmim w=2u l=2u
* source bypass: full input gm above about 60 mhz (a doublet there settles in about 3 ns)
XCs   s    vdd  cap_cmim w=17u l=17u
.ends booster_n
