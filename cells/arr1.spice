* integrator 1's capacitors: c_a, k1 and k4 as units of 100 fF (8.12 um square), both sides
* interleaved in one common-centroid array; the hold-phase loads as single capacitors
* the ring of dummy units around the array has both plates on vss, which lvs drops: none is listed
.subckt arr1 g1p g1n r1p r1n v1p v1n l1p l1n l4p l4n d1p d1n vss
* c_a: 20 units a side (na)
XCAp1 g1n v1p cap_cmim w=8.12u l=8.12u
XCAp2 g1n v1p cap_cmim w=8.12u l=8.12u
XCAp3 g1n v1p cap_cmim w=8.12u l=8.12u
XCAp4 g1n v1p cap_cmim w=8.12u l=8.12u
XCAp5 g1n v1p cap_cmim w=8.12u l=8.12u
XCAp6 g1n v1p cap_cmim w=8.12u l=8.12u
XCAp7 g1n v1p cap_cmim w=8.12u l=8.12u
XCAp8 g1n v1p cap_cmim w=8.12u l=8.12u
XCAp9 g1n v1p cap_cmim w=8.12u l=8.12u
XCAp10 g1n v1p cap_cmim w=8.12u l=8.12u
XCAp11 g1n v1p cap_cmim w=8.12u l=8.12u
XCAp12 g1n v1p cap_cmim w=8.12u l=8.12u
XCAp13 g1n v1p cap_cmim w=8.12u l=8.12u
XCAp14 g1n v1p cap_cmim w=8.12u l=8.12u
XCAp15 g1n v1p cap_cmim w=8.12u l=8.12u
XCAp16 g1n v1p cap_cmim w=8.12u l=8.12u
XCAp17 g1n v1p cap_cmim w=8.12u l=8.12u
XCAp18 g1n v1p cap_cmim w=8.12u l=8.12u
XCAp19 g1n v1p cap_cmim w=8.12u l=8.12u
XCAp20 g1n v1p cap_cmim w=8.12u l=8.12u
XCAn1 g1p v1n cap_cmim w=8.12u l=8.12u
XCAn2 g1p v1n cap_cmim w=8.12u l=8.12u
XCAn3 g1p v1n cap_cmim w=8.12u l=8.12u
XCAn4 g1p v1n cap_cmim w=8.12u l=8.12u
XCAn5 g1p v1n cap_cmim w=8.12u l=8.12u
XCAn6 g1p v1n cap_cmim w=8.12u l=8.12u
XCAn7 g1p v1n cap_cmim w=8.12u l=8.12u
XCAn8 g1p v1n cap_cmim w=8.12u l=8.12u
XCAn9 g1p v1n cap_cmim w=8.12u l=8.12u
XCAn10 g1p v1n cap_cmim w=8.12u l=8.12u
XCAn11 g1p v1n cap_cmim w=8.12u l=8.12u
XCAn12 g1p v1n cap_cmim w=8.12u l=8.12u
XCAn13 g1p v1n cap_cmim w=8.12u l=8.12u
XCAn14 g1p v1n cap_cmim w=8.12u l=8.12u
XCAn15 g1p v1n cap_cmim w=8.12u l=8.12u
XCAn16 g1p v1n cap_cmim w=8.12u l=8.12u
XCAn17 g1p v1n cap_cmim w=8.12u l=8.12u
XCAn18 g1p v1n cap_cmim w=8.12u l=8.12u
XCAn19 g1p v1n cap_cmim w=8.12u l=8.12u
XCAn20 g1p v1n cap_cmim w=8.12u l=8.12u
* k1: 4 units a side (n1)
XK1p1 r1n l1p cap_cmim w=8.12u l=8.12u
XK1p2 r1n l1p cap_cmim w=8.12u l=8.12u
XK1p3 r1n l1p cap_cmim w=8.12u l=8.12u
XK1p4 r1n l1p cap_cmim w=8.12u l=8.12u
XK1n1 r1p l1n cap_cmim w=8.12u l=8.12u
XK1n2 r1p l1n cap_cmim w=8.12u l=8.12u
XK1n3 r1p l1n cap_cmim w=8.12u l=8.12u
XK1n4 r1p l1n cap_cmim w=8.12u l=8.12u
* k4: 4 units a side (n4)
XK4p1 r1p l4p cap_cmim w=8.12u l=8.12u
XK4p2 r1p l4p cap_cmim w=8.12u l=8.12u
XK4p3 r1p l4p cap_cmim w=8.12u l=8.12u
XK4p4 r1p l4p cap_cmim w=8.12u l=8.12u
XK4n1 r1n l4n cap_cmim w=8.12u l=8.12u
XK4n2 r1n l4n cap_cmim w=8.12u l=8.12u
XK4n3 r1n l4n cap_cmim w=8.12u l=8.12u
XK4n4 r1n l4n cap_cmim w=8.12u l=8.12u
* hold-phase load: 2 pf a side, so that the crossover in hold stays under the boosters' (0.8 pf
* left it 1.25 times above them); one 36.5 um square holds the 20 units' 2.00 pf and sets no ratio
XCDp d1p v1p cap_cmim w=36.5u l=36.5u
XCDn d1n v1n cap_cmim w=36.5u l=36.5u
.ends arr1
