* the ota benches' operating point: the filter frozen in state $st (0 reset, 1 phase 1, 2 phase 2)
* and held to the clocked transient there; needs t_en = 200n and benches/probes.spice
.control
set num_threads = 1
* operating points judged to 5 mv: 0.6 mv of reltol 1e-3 is enough (3e-3 stopped mismatch samples at
* a clock edge at ss_cold)
option reltol=1e-3
* held bootstrapped gates (benches/probes.spice) and each switch's a side, a pin of the top
set bsg = ( xi1.xs1p.g xi1.xs1n.g xi1.xs1cp.g xi1.xs1cn.g xi1.xs4p.g xi1.xs4n.g xi1.xs4cp.g xi1.xs4cn.g xi1.xsdp.g xi1.xsdn.g xi1.xso1.g xi1.xso2.g xi1.xcmfb.gs1p xi1.xcmfb.gs1n xi1.xcmfb.gs3p xi1.xcmfb.gs3n xi2.xs5p.g xi2.xs5n.g xi2.xs5cp.g xi2.xs5cn.g xi2.xs6p.g xi2.xs6n.g xi2.xs6cp.g xi2.xs6cn.g xi2.xsdp.g xi2.xsdn.g xi2.xso1.g xi2.xso2.g xi2.xcmfb.gs1p xi2.xcmfb.gs1n xi2.xcmfb.gs3p xi2.xcmfb.gs3n )
set bsa = ( vinp vinn vcm vcm voutp voutn vcm vcm vcm vcm v1p v1p vcm vcm v1p v1n v1p v1n vcm vcm voutp voutn vcm vcm vcm vcm voutp voutp vcm vcm voutp voutn )
set pins = ( o1p o1n v1p v1n co1 o2p o2n voutp voutn co2 )
if $?trplot
else
* the solver's step held to 0.5 ns, the record at 0.2 ns: against a 0.2 ns step ota_dc at tt gave
* the same gain (88.501 db) and op_diff (0.152 mv) in two thirds of the time
  tran 0.2n 0.6u 0 0.5n
  let tend = time[length(time) - 1]
  if tend < 0.599u
    echo "Error: the clocked transient stopped at $&tend s, short of 0.6 us"
    quit 1
  end
  linearize
  set trplot = $curplot
  set opdiff = 0
  set drverr = 0
* a held node that no device touches sits at 0 v in the clocked record (an unlabelled gate of a
* drawn switch): each must rise 0.2 v over the supply (boosted) and fall under 0.2 v (off)
  let vsup = vecmax(v(vdd))
  set lift = 1e9
  foreach s $bsg
    let hi = (vecmax(v(xdut.{$s})) - vsup)*1000
    let lo = vecmin(v(xdut.{$s}))
    if hi < 200 | lo > 0.2
      echo "Error: held node xdut.$s is no bootstrapped gate in the clocked record (over the supply by $&hi mV, least $&lo V)"
      quit 1
    end
    if hi < $lift
      set lift = "$&hi"
    end
  end
  echo "gate_lift_mv = $lift"
end

* clocked levels (time index of the linearized 0.2 ns record): reset at the end of phase 1
* (146 ns), then 3 periods out of reset at the end of phase 1 (546 ns) and of phase 2 (596 ns).
* two periods of reset in place of three: ota_dc at tt within 0.05 db, noise 0.002 nv, 15 % faster
if $st = 0
  set ik = 730
  alter @vu1[dc] = 1
  alter @vu2[dc] = 0
  alter @vue[dc] = 0
* in reset the switches short the outputs and pin the virtual grounds: the dc loops stay open
  set rdc = 1e15
end
if $st = 1
  set ik = 2730
  alter @vu1[dc] = 1
  alter @vu2[dc] = 0
  alter @vue[dc] = 1
  set rdc = 1
end
if $st = 2
  set ik = 2980
  alter @vu1[dc] = 0
  alter @vu2[dc] = 1
  alter @vue[dc] = 1
  set rdc = 1
end
setplot $trplot
set trk = ( )
foreach n $pins
  let q = v($n)[$ik]
  set trk = ( $trk $&q )
end
set rfk = ( )
foreach n vcmi vcm xdut.vcmc
  let q = v($n)[$ik]
  set rfk = ( $rfk $&q )
end
set bgk = ( )
set dvk = ( )
let k = 1
foreach s $bsg
  set kk = "$&k"
  let q = v(xdut.{$s})[$ik]
  set bgk = ( $bgk $&q )
  let q = v(xdut.{$s})[$ik] - v($bsa[$kk])[$ik]
  set dvk = ( $dvk $&q )
  let k = k + 1
end

foreach x xd1p xd1n xd2p xd2n
  alter r.{$x}.r = $rdc
end
foreach x xc1 xc2
  alter r.{$x}.r = 1
end
let d1p = $trk[3] - $trk[2]
let d1n = $trk[4] - $trk[1]
let d2p = $trk[8] - $trk[7]
let d2n = $trk[9] - $trk[6]
let c1 = ($trk[3] + $trk[4])/2
let c2 = ($trk[8] + $trk[9])/2
alter @vdl1p[dc] = d1p
alter @vdl1n[dc] = d1n
alter @vdl2p[dc] = d2p
alter @vdl2n[dc] = d2n
alter @vco1[dc] = $trk[5]
alter @vco2[dc] = $trk[10]
alter @vcmt1[dc] = c1
alter @vcmt2[dc] = c2
foreach kk 1 2 3
  alter @v.xrf{$kk}.v[dc] = $rfk[$kk]
  alter r.xrf{$kk}.r = 1
end
let k = 1
foreach s $bsg
  set kk = "$&k"
  alter @v.xbg{$kk}.v[dc] = $bgk[$kk]
  alter r.xbg{$kk}.r = 1
  let k = k + 1
end
op

set dlist = ( )
set dst = 0
let k = 1
foreach n $pins
  set kk = "$&k"
  let d = abs(v($n) - $trk[$kk])*1000
  set dlist = ( $dlist $&d )
  if d > $dst
    set dst = "$&d"
  end
  let k = k + 1
end
echo "state $st: pin differences in mv, $pins: $dlist"
* a failed solve leaves no frozen values: the bench fails, never reads a difference of zero
if $#dlist <> $#pins
  echo "Error: the frozen operating point of state $st did not solve"
  quit 1
end
if $dst > $opdiff
  set opdiff = $dst
end
* on-resistance from node voltages: the gate drive v(g) - v(a) of every switch that conducts
* (over half the supply clocked), frozen against clocked
let k = 1
foreach s $bsg
  set kk = "$&k"
  let dc = $dvk[$kk]
  if dc > 0.5*v(vdd)
    let df = v(xdut.{$s}) - v($bsa[$kk])
    let e = abs(df - dc)*1000
    if e > $drverr
      set drverr = "$&e"
    end
  end
  let k = k + 1
end
echo "op_diff_mv = $opdiff"
echo "gate_drive_diff_mv = $drverr"
if $opdiff > 5
  echo "Error: the frozen operating point differs from the clocked transient by $opdiff mV (over 5 mV)"
  quit 1
end
if $drverr > 20
  echo "Error: a switch's frozen gate drive differs from its clocked one by $drverr mV (over 20 mV)"
  quit 1
end
.endc
