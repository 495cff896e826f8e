# arr1: integrator 1's capacitors, one common-centroid array (make -C layout)

source layout/lib.tcl
source layout/array.tcl
begin arr1

# units: A, a c_a p and n; K, k k1 p and n; L, l k4 p and n
set kinds {
    A {g1n v1p}  a {g1p v1n}
    K {r1n l1p}  k {r1p l1n}
    L {r1p l4p}  l {r1n l4n}
}
# rows bottom to top, the top net led down first: c_a of both sides (A), c_a p with k1 n and k4 p
# (B), c_a n with k1 p and k4 n (C), as ABCACBA. every branch of each side is symmetric about the
# centre column in its rows and about the centre row over them: all six centroids coincide at
# the array's centre. each top net has as many units beside the ring as its other side, and no
# channel holds a g track beside an r track
set rows {
    {AaaAaAAa g1n}
    {kAALLAAk g1n}
    {KaallaaK r1n}
    {aAAaAaaA g1n}
    {laaKKaal g1p}
    {LAAkkAAL r1p}
    {AaaAaAAa g1n}
}
set ports {g1p g1n r1p r1n v1p v1n l1p l1n l4p l4n d1p d1n vss}
lassign [carray $rows $kinds {v1n l4n l1n l1p l4p v1p} {g1n r1n} {g1p r1p} \
    {{XCDn d1n v1n left} {XCDp d1p v1p right}} $ports] w h n
finish $w $h ", $n units"
quit -noprompt
