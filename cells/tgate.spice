* transmission gate for the reference side (vcmi, about 0.85 v), on while ck is high
.subckt tgate a b ck ckb vdd vss
* pmos leads at vcmi: 6 um gives 0.8 kohm at 0.85 v, ss_cold (ron x 0.5 pf <= 0.5 ns)
XMP a ckb b vdd sg13_lv_pmos w=6u l=0.13u ng=2
* nmos: levels under 0.4 v only; offsets part of the pmos's feed-through
XMN a ck  b vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends tgate
