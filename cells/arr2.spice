* integrator 2's capacitors: c_b, k5 and k6 as units of 100 fF (8.12 um square), both sides
* interleaved in one common-centroid array; the hold-phase loads as single capacitors
* dummy units (a ring around the array, and 4 of its 90 places) have both plates on vss, which lvs
* drops: none is listed
.subckt arr2 g2p g2n r2p r2n v2p v2n l5p l5n l6p l6n d2p d2n vss
* c_b: 20 units a side (nb)
XCBp1 g2n v2p cap_cmim w=8.12u l=8.12u
XCBp2 g2n v2p cap_cmim w=8.12u l=8.12u
XCBp3 g2n v2p cap_cmim w=8.12u l=8.12u
XCBp4 g2n v2p cap_cmim w=8.12u l=8.12u
XCBp5 g2n v2p cap_cmim w=8.12u l=8.12u
XCBp6 g2n v2p cap_cmim w=8.12u l=8.12u
XCBp7 g2n v2p cap_cmim w=8.12u l=8.12u
XCBp8 g2n v2p cap_cmim w=8.12u l=8.12u
XCBp9 g2n v2p cap_cmim w=8.12u l=8.12u
XCBp10 g2n v2p cap_cmim w=8.12u l=8.12u
XCBp11 g2n v2p cap_cmim w=8.12u l=8.12u
XCBp12 g2n v2p cap_cmim w=8.12u l=8.12u
XCBp13 g2n v2p cap_cmim w=8.12u l=8.12u
XCBp14 g2n v2p cap_cmim w=8.12u l=8.12u
XCBp15 g2n v2p cap_cmim w=8.12u l=8.12u
XCBp16 g2n v2p cap_cmim w=8.12u l=8.12u
XCBp17 g2n v2p cap_cmim w=8.12u l=8.12u
XCBp18 g2n v2p cap_cmim w=8.12u l=8.12u
XCBp19 g2n v2p cap_cmim w=8.12u l=8.12u
XCBp20 g2n v2p cap_cmim w=8.12u l=8.12u
XCBn1 g2p v2n cap_cmim w=8.12u l=8.12u
XCBn2 g2p v2n cap_cmim w=8.12u l=8.12u
XCBn3 g2p v2n cap_cmim w=8.12u l=8.12u
XCBn4 g2p v2n cap_cmim w=8.12u l=8.12u
XCBn5 g2p v2n cap_cmim w=8.12u l=8.12u
XCBn6 g2p v2n cap_cmim w=8.12u l=8.12u
XCBn7 g2p v2n cap_cmim w=8.12u l=8.12u
XCBn8 g2p v2n cap_cmim w=8.12u l=8.12u
XCBn9 g2p v2n cap_cmim w=8.12u l=8.12u
XCBn10 g2p v2n cap_cmim w=8.12u l=8.12u
XCBn11 g2p v2n cap_cmim w=8.12u l=8.12u
XCBn12 g2p v2n cap_cmim w=8.12u l=8.12u
XCBn13 g2p v2n cap_cmim w=8.12u l=8.12u
XCBn14 g2p v2n cap_cmim w=8.12u l=8.12u
XCBn15 g2p v2n cap_cmim w=8.12u l=8.12u
XCBn16 g2p v2n cap_cmim w=8.12u l=8.12u
XCBn17 g2p v2n cap_cmim w=8.12u l=8.12u
XCBn18 g2p v2n cap_cmim w=8.12u l=8.12u
XCBn19 g2p v2n cap_cmim w=8.12u l=8.12u
XCBn20 g2p v2n cap_cmim w=8.12u l=8.12u
* k5: 12 units a side (n5)
XK5p1 r2n l5p cap_cmim w=8.12u l=8.12u
XK5p2 r2n l5p cap_cmim w=8.12u l=8.12u
XK5p3 r2n l5p cap_cmim w=8.12u l=8.12u
XK5p4 r2n l5p cap_cmim w=8.12u l=8.12u
XK5p5 r2n l5p cap_cmim w=8.12u l=8.12u
XK5p6 r2n l5p cap_cmim w=8.12u l=8.12u
XK5p7 r2n l5p cap_cmim w=8.12u l=8.12u
XK5p8 r2n l5p cap_cmim w=8.12u l=8.12u
XK5p9 r2n l5p cap_cmim w=8.12u l=8.12u
XK5p10 r2n l5p cap_cmim w=8.12u l=8.12u
XK5p11 r2n l5p cap_cmim w=8.12u l=8.12u
XK5p12 r2n l5p cap_cmim w=8.12u l=8.12u
XK5n1 r2p l5n cap_cmim w=8.12u l=8.12u
XK5n2 r2p l5n cap_cmim w=8.12u l=8.12u
XK5n3 r2p l5n cap_cmim w=8.12u l=8.12u
XK5n4 r2p l5n cap_cmim w=8.12u l=8.12u
XK5n5 r2p l5n cap_cmim w=8.12u l=8.12u
XK5n6 r2p l5n cap_cmim w=8.12u l=8.12u
XK5n7 r2p l5n cap_cmim w=8.12u l=8.12u
XK5n8 r2p l5n cap_cmim w=8.12u l=8.12u
XK5n9 r2p l5n cap_cmim w=8.12u l=8.12u
XK5n10 r2p l5n cap_cmim w=8.12u l=8.12u
XK5n11 r2p l5n cap_cmim w=8.12u l=8.12u
XK5n12 r2p l5n cap_cmim w=8.12u l=8.12u
* k6: 11 units a side (n6)
XK6p1 r2n l6p cap_cmim w=8.12u l=8.12u
XK6p2 r2n l6p cap_cmim w=8.12u l=8.12u
XK6p3 r2n l6p cap_cmim w=8.12u l=8.12u
XK6p4 r2n l6p cap_cmim w=8.12u l=8.12u
XK6p5 r2n l6p cap_cmim w=8.12u l=8.12u
XK6p6 r2n l6p cap_cmim w=8.12u l=8.12u
XK6p7 r2n l6p cap_cmim w=8.12u l=8.12u
XK6p8 r2n l6p cap_cmim w=8.12u l=8.12u
XK6p9 r2n l6p cap_cmim w=8.12u l=8.12u
XK6p10 r2n l6p cap_cmim w=8.12u l=8.12u
XK6p11 r2n l6p cap_cmim w=8.12u l=8.12u
XK6n1 r2p l6n cap_cmim w=8.12u l=8.12u
XK6n2 r2p l6n cap_cmim w=8.12u l=8.12u
XK6n3 r2p l6n cap_cmim w=8.12u l=8.12u
XK6n4 r2p l6n cap_cmim w=8.12u l=8.12u
XK6n5 r2p l6n cap_cmim w=8.12u l=8.12u
XK6n6 r2p l6n cap_cmim w=8.12u l=8.12u
XK6n7 r2p l6n cap_cmim w=8.12u l=8.12u
XK6n8 r2p l6n cap_cmim w=8.12u l=8.12u
XK6n9 r2p l6n cap_cmim w=8.12u l=8.12u
XK6n10 r2p l6n cap_cmim w=8.12u l=8.12u
XK6n11 r2p l6n cap_cmim w=8.12u l=8.12u
* hold-phase load: 2 pf a side, so that the crossover in hold stays under the boosters' (0.8 pf
* left it 1.25 times above them); one 36.5 um square holds the 20 units' 2.00 pf and sets no ratio
XCDp d2p v2p cap_cmim w=36.5u l=36.5u
XCDn d2n v2n cap_cmim w=36.5u l=36.5u
.ends arr2
