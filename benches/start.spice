* start in a settled reset: with the outputs shorted their common mode has no dc path, so for the
* transient's first solve and its first 100 ns a current into cmc holds it at vcm
Vst st 0 dc 0 pwl(0 1 100n 1 110n 0)
Bst1 0 xdut.cm1 I = v(st)*1m*((v(xdut.v1p) + v(xdut.v1n))/2 - v(vcm))
Bst2 0 xdut.cm2 I = v(st)*1m*((v(voutp) + v(voutn))/2 - v(vcm))
