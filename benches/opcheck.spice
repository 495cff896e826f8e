* the ota benches' operating point: the filter frozen in state $st (0 reset, 1 phase 1, 2 phase 2)
* and held to the clocked transient there; needs t_en = 200n and benches/probes.spice
.control
set num_threads = 1
* operating points judged to 5 mv: 0.6 mv of reltol 1e-3 is enough (3e-3 stopped mismatch samples at
* a clock edge at ss_cold)
option reltol=1e-3
set bsw = ( xi1.xs1p xi1.xs1n xi1.xs1cp xi1.xs1cn xi1.xs4p xi1.xs4n xi1.xs4cp xi1.xs4cn xi1.xsdp xi1.xsdn xi1.xso1 xi1.xso2 xi1.xcmfb.xs1p xi1.xcmfb.xs1n xi1.xcmfb.xs3p xi1.xcmfb.xs3n xi2.xs5p xi2.xs5n xi2.xs5cp xi2.xs5cn xi2.xs6p xi2.xs6n xi2.xs6cp xi2.xs6cn xi2.xsdp xi2.xsdn xi2.xso1 xi2.xso2 xi2.xcmfb.xs1p xi2.xcmfb.xs1n xi2.xcmfb.xs3p xi2.xcmfb.xs3n )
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
  set ronerr = 0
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
set rok = ( )
foreach s $bsw
  let q = v(xdut.{$s}.g)[$ik]
  set bgk = ( $bgk $&q )
  let q = 1/(@n.xdut.{$s}.xmn.nsg13_lv_nmos[gds][$ik] + @n.xdut.{$s}.xmp.nsg13_lv_pmos[gds][$ik])
  set rok = ( $rok $&q )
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
foreach s $bsw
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
* on-resistance of every switch that conducts (under 5 kohm clocked), frozen against clocked
let k = 1
foreach s $bsw
  set kk = "$&k"
  let rc = $rok[$kk]
  if rc < 5k
    let rf = 1/(@n.xdut.{$s}.xmn.nsg13_lv_nmos[gds] + @n.xdut.{$s}.xmp.nsg13_lv_pmos[gds])
    let e = abs(rf/rc - 1)*100
    echo "state $st: $s ron clocked $&rc frozen $&rf ohm"
    if e > $ronerr
      set ronerr = "$&e"
    end
  end
  let k = k + 1
end
echo "op_diff_mv = $opdiff"
echo "ron_frozen_err_pct = $ronerr"
if $opdiff > 5
  echo "Error: the frozen operating point differs from the clocked transient by $opdiff mV (over 5 mV)"
  quit 1
end
if $ronerr > 20
  echo "Error: a switch's frozen on-resistance differs from its clocked one by $ronerr % (over 20 %)"
  quit 1
end
.endc
