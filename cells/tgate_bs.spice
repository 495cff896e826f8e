* transmission gate with a bootstrapped nmos gate (vgs = vdd at every level), on while ck is high;
* a on the low-impedance side: the bootstrap's bottom plate tracks it; g labelled for the ota
* benches' frozen states
.subckt tgate_bs a b ck ckb vdd vss
* main switch: 1 um gives 0.96 to 1.16 kohm at ss_cold; 2 um leaves margin for charge sharing
XMN  a g   b vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP  a ckb b vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; helps above 0.65 v only
* bootstrap: about 8 x the gate node with its drawn wiring (25 fF), so g reaches v(a) + 0.9 vdd;
* 9 um, 8 x the schematic's 15 fF, left the drawn gate 0.1 v lower
XCB  top bot cap_cmim w=11.5u l=11.5u
* charge while off
XMCHT vdd g top top sg13_lv_pmos w=1u l=0.13u ng=1
XMCHB bot ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* lift while on
XMIN  a g bot vss sg13_lv_nmos w=1u l=0.13u ng=1        ; plate charged in 0.2 ns
XMTG  g px top top sg13_lv_pmos w=1u l=0.13u ng=1
XMPX  px ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMXK  px ck  bot vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMXG  px g   bot vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* gate to vss while off; xmgp keeps xmgd's vds under vdd, long l for less droop
XMGP  g  vdd gx vss sg13_lv_nmos w=0.5u l=0.25u ng=1
XMGD  gx ckb vss vss sg13_lv_nmos w=0.5u l=0.25u ng=1
.ends tgate_bs
