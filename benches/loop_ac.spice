* ota_loop's measurements in the state opcheck.spice has frozen ($st): every loop of both otas
.control
* main loops, differential: +1 on the p side, -1 on the n side
foreach k 1 2
  alter @vm{$k}p[acmag] = 1
  alter @vm{$k}n[acmag] = 1
  alter @vm{$k}n[acphase] = 180
  ac dec 20 1k 20g
  set pa = $curplot
  let tv = -(v(g{$k}p) - v(g{$k}n))/(v(o{$k}p) - v(o{$k}n))
  alter @vm{$k}p[acmag] = 0
  alter @vm{$k}n[acmag] = 0
  alter @im{$k}p[acmag] = 1
  alter @im{$k}n[acmag] = 1
  alter @im{$k}n[acphase] = 180
  ac dec 20 1k 20g
  alter @im{$k}p[acmag] = 0
  alter @im{$k}n[acmag] = 0
* injected 1 and -1: i_y goes on into the return side, i_x = 2 - i_y
  let iy = i(vm{$k}p) - i(vm{$k}n)
  let ti = iy/(2 - iy)
  let t = ({$pa}.tv*ti - 1)/({$pa}.tv + ti + 2)
  wrdata loop_s{$st}-m{$k}.txt re(t) im(t)
end

* boost loops: x the cascode gate, y the booster output; and each cascode's pole, where its
* source (s) stops following its gate
set ids = ( n1p n1n p1p p1n n2p n2n p2p p2n )
set xs = ( ncg1p ncg1n pcg1p pcg1n ncg2p ncg2n pcg2p pcg2n )
set ys = ( nbo1p nbo1n pbo1p pbo1n nbo2p nbo2n pbo2p pbo2n )
set ss = ( xdut.xi1.xota.ncsp xdut.xi1.xota.ncsn xdut.xi1.xota.foldp xdut.xi1.xota.foldn xdut.xi2.xota.ncsp xdut.xi2.xota.ncsn xdut.xi2.xota.foldp xdut.xi2.xota.foldn )
set kk = 1
foreach id $ids
  set x = $xs[$kk]
  set y = $ys[$kk]
  set s = $ss[$kk]
  alter @v{$id}[acmag] = 1
  ac dec 20 1k 20g
  set pa = $curplot
  let tv = -v($y)/v($x)
  let hs = mag(v($s)/v($x))
  let hn = hs/hs[0]
  meas ac fp when hn=0.7071 fall=1
  echo "pole_s{$st}-{$id} = $&fp" >> poles.txt
  alter @v{$id}[acmag] = 0
  alter @i{$id}[acmag] = 1
  ac dec 20 1k 20g
  alter @i{$id}[acmag] = 0
* injected 1 into x: i_y goes on into the return side, i_x = 1 - i_y
  let ti = i(v$id)/(1 - i(v$id))
  let t = ({$pa}.tv*ti - 1)/({$pa}.tv + ti + 2)
  wrdata loop_s{$st}-{$id}.txt re(t) im(t)
  let kn = $kk + 1
  set kk = "$&kn"
end

* common-mode loops, single-ended at cmc
foreach k 1 2
  alter @vc{$k}[acmag] = 1
  ac dec 20 1k 20g
  set pa = $curplot
  let tv = -v(cf$k)/v(co$k)
  alter @vc{$k}[acmag] = 0
  alter @ic{$k}[acmag] = 1
  ac dec 20 1k 20g
  alter @ic{$k}[acmag] = 0
  let ti = i(vc$k)/(1 - i(vc$k))
  let t = ({$pa}.tv*ti - 1)/({$pa}.tv + ti + 2)
  wrdata loop_s{$st}-c{$k}.txt re(t) im(t)
end
.endc
