* reset gating: rst = not run (from ctrl); r1 = p1 and rst, r2 = p2 and rst, so that each output
* reset switch's bootstrap recharges every other phase through a long reset
.subckt rstgate vdd vss run p1 p2 rst rstb r1 r1b r2 r2b
XMen_n rst  run vss vss sg13_lv_nmos w=1u l=0.13u
XMen_p rst  run vdd vdd sg13_lv_pmos w=2u l=0.13u
XMrb_n rstb rst vss vss sg13_lv_nmos w=1u l=0.13u
XMrb_p rstb rst vdd vdd sg13_lv_pmos w=2u l=0.13u
* r1b = nand(p1, rst): series nmos at twice the width
XM1a_n r1b p1  n1  vss sg13_lv_nmos w=2u l=0.13u
XM1b_n n1  rst vss vss sg13_lv_nmos w=2u l=0.13u
XM1a_p r1b p1  vdd vdd sg13_lv_pmos w=2u l=0.13u
XM1b_p r1b rst vdd vdd sg13_lv_pmos w=2u l=0.13u
* r1: four tgate_bs, about 60 fF
XM1i_n r1  r1b vss vss sg13_lv_nmos w=2u l=0.13u
XM1i_p r1  r1b vdd vdd sg13_lv_pmos w=4u l=0.13u
* r2b = nand(p2, rst), r2
XM2a_n r2b p2  n2  vss sg13_lv_nmos w=2u l=0.13u
XM2b_n n2  rst vss vss sg13_lv_nmos w=2u l=0.13u
XM2a_p r2b p2  vdd vdd sg13_lv_pmos w=2u l=0.13u
XM2b_p r2b rst vdd vdd sg13_lv_pmos w=2u l=0.13u
XM2i_n r2  r2b vss vss sg13_lv_nmos w=2u l=0.13u
XM2i_p r2  r2b vdd vdd sg13_lv_pmos w=4u l=0.13u
.ends rstgate
