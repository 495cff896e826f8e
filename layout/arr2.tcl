# arr2: integrator 2's capacitors, one common-centroid array (make -C layout)

source layout/lib.tcl
source layout/array.tcl
begin arr2

# units: B, b c_b p and n; M, m k5 p and n; N, n k6 p and n; "." a dummy (86 units in 90 places)
set kinds {
    B {g2n v2p}  b {g2p v2n}
    M {r2n l5p}  m {r2p l5n}
    N {r2n l6p}  n {r2p l6n}
}
# rows bottom to top, the top net led down first: c_b of both sides (A), c_b p with k5 n and k6 n
# (B), k5 and k6 of both sides (D), c_b n with k5 p and k6 p (C), as ABDCAACDBA. every branch of
# each side is symmetric about the centre column in its rows, so all x centroids coincide; c_b's
# rows are symmetric about the centre row too. r2n and r2p hold 23 units each and k6 11 a side,
# odd counts that ten rows cannot centre: k5 p lies 1.33 um below the centre and k6 p 2.17 um below, k5 n
# and k6 n as far above (0.08 and 0.14 of a row). each top net has as many units beside the ring
# and the dummies as its other side, and no channel holds a g track beside an r track
set rows {
    {BbBbbBbB. g2n}
    {nmnBmBnmn g2n}
    {NmMMnmmMN r2n}
    {NMNbMbNMN r2n}
    {.BbBbbBbB g2n}
    {bBbBBbBb. g2n}
    {MMNbNbNMM g2p}
    {nNmMnMmNn r2p}
    {mmnBnBnmm r2p}
    {.bBbBBbBb g2n}
}
set ports {g2p g2n r2p r2n v2p v2n l5p l5n l6p l6n d2p d2n vss}
lassign [carray $rows $kinds {v2n l6n l5n l5p l6p v2p} {g2n r2n} {g2p r2p} \
    {{XCDn d2n v2n left} {XCDp d2p v2p right}} $ports] w h n
finish $w $h ", $n units"
quit -noprompt
