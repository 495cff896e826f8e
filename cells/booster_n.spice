* booster for the ota's nmos cascodes, about 18 ua
.subckt booster_n vdd vss in out vbcn vbp
* mirrors from vbp (bias diode 10u/1u at 9.5 ua, 0.95 ua/um)
XMt   s    vbp  vdd  vdd sg13_lv_pmos w=10.5u l=1u ng=1   ; tail 10 ua, twice the input's share
XMl   out  vbp  vdd  vdd sg13_lv_pmos w=7.35u l=2u ng=1   ; load 3.5 ua at 2 um for ro
XMb   cg   vbp  vdd  vdd sg13_lv_pmos w=12.6u l=4u ng=3   ; 3 ua into the local nmos diodes: the fold copies their noise
* local nmos diodes: fold-sink gate and the common gate's bias
XMcd  cg   cg   e    vss sg13_lv_nmos w=13.8u l=1u ng=3   ; a quarter of the common gate's density: d below e
XMnd  e    e    vss  vss sg13_lv_nmos w=12u  l=4u ng=3    ; weak inversion
* input: its gate on the sink drain; replica: gate on the set point, same density
XM1   d    in   s    s   sg13_lv_pmos w=24u  l=0.5u ng=4
XMr   vss  vbcn s    s   sg13_lv_pmos w=24u  l=0.5u ng=4
* fold: about 9.5 ua sink (the input's half of the tail plus the load), common gate at the load's 3.5 ua
XMf   d    e    vss  vss sg13_lv_nmos w=22.7u l=2u ng=7
XMcg  out  cg   d    vss sg13_lv_nmos w=4u   l=1u ng=1
* upper range limit: conducts once out rises about |vth| above the common gate's bias
XMcl  vss  cg   out  out sg13_lv_pmos w=0.3u l=0.3u ng=1
* local compensation
XCc   out  vss  cap_cmim w=3u l=3u
* source bypass: full input gm above about 100 mhz (a doublet there settles in about 2 ns)
XCs   s    vdd  cap_cmim w=12u l=12u
.ends booster_n
