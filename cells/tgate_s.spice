* the cmfb's transmission gate on vcmc (0.33 to 0.40 v), on while ck is high
.subckt tgate_s a b ck ckb vdd vss
* nmos leads at vcmc; small for little charge on the refresh capacitor
XMP a ckb b vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMN a ck  b vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends tgate_s
