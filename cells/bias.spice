* bias from iref (10 ua into an nmos diode): mirrors, the boosters' set points, vcmo, vcmi, vcmc;
* no self-biased loop, so no start-up circuit
.subckt bias vdd vss iref vbn vbp vbcn vbcp vcmo vcmi vcmc
* mirrors: vbn for the tail (x20, 200 ua), vbp for the pmos sources (x25, 237 ua)
XMN0  iref iref vss vss sg13_lv_nmos w=2u   l=1u ng=1
XR0   iref vbn  vss rppd w=0.5u l=2u                     ; rc filter with XC1b, no dc
XMN1  vbp  iref vss vss sg13_lv_nmos w=1.9u l=1u ng=1
XMP1  vbp  vbp  vdd vdd sg13_lv_pmos w=10u  l=1u ng=1
* booster_n set point and vcmc: a sink finger in triode under an 88x wider device on the same
* gate; its vds (vbcn) tracks the sink's knee over temperature, about 10 mv further out than
* the knee plus 40 mv of 280u, which left the boosters' noise over the row at ss_hot (20 mv
* further cost the gain at ff 85 c 1.08 v); its gate (vcmc) is what a sink finger needs at the
* drain voltage the boosters hold
XMP2  vcmc vbp  vdd vdd sg13_lv_pmos w=6.53u l=1u ng=1   ; 6.2 ua: what the pmos side leaves a sink finger
XMK2  vcmc vcmc vbcn vss sg13_lv_nmos w=350u l=1u ng=35
XMK1  vbcn vcmc vss vss sg13_lv_nmos w=4u  l=1u ng=1
* booster_p set point, vdd - (pmos source knee + 40 mv) - about 10 mv, gate-only: a replica source whose drain
* a cascode holds one low-density diode below vdd
XMP3  vbcp vbp  vdd vdd sg13_lv_pmos w=5u   l=1u ng=1    ; pmos source density, 4.75 ua
XMP3c vss  vbcpc vbcp vdd sg13_lv_pmos w=5u  l=1u ng=1
XMP3d vbcpc vbcpc vdd vdd sg13_lv_pmos w=0.58u l=1u ng=2 ; width sets vdd - vbcp; l = 1 um as the source, so that it tracks over process
XMN3  vbcpc iref vss vss sg13_lv_nmos w=1u   l=1u ng=1   ; 5 ua
* vcmi: input-pair replica plus a drop, about 0.85 v; 28.5 ua so that it recovers from the
* switched capacitors' charge within the start-up row (9.5 ua took 8.9 us at ss_hot)
XMP5  vcmi vbp  vdd vdd sg13_lv_pmos w=30u  l=1u ng=3
XR1   vcmi xi   vss rhigh w=1.5u l=16u
XMN5  xi   xi   vss vss sg13_lv_nmos w=17.1u l=0.5u ng=3  ; the pair's density
* vcmo: vdd/2, 6.75 kohm against the switches' charge
XR2   vdd  vcmo vss rhigh w=1u l=9u
XR3   vcmo vss  vss rhigh w=1u l=9u
* decoupling
XC1   iref vss cap_cmim w=20u l=20u
XC1b  vbn  vss cap_cmim w=20u l=20u
XC2   vbp  vdd cap_cmim w=20u l=20u
XC3   vbcn vss cap_cmim w=20u l=20u
XC4   vbcp vdd cap_cmim w=20u l=20u
XC5   vcmc vss cap_cmim w=20u l=20u
* 80 x 80 um each, as nine of the generator's largest (30 um); 26.63 um keeps the capacitance
XC6   vcmi vss cap_cmim w=26.63u l=26.63u m=9
XC7   vcmo vss cap_cmim w=26.63u l=26.63u m=9
.ends bias
