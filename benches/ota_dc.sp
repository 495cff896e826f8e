* ota dc gain, integrator 1 frozen in charge transfer, loaded as in the filter
.param t_en=200n
Vsup vdd 0 {vdd}
Vsig vd 0 0
.include clock10m.spice
.include drive.spice
.include probes.spice
.include ../cells/ariboost.spice
.save v(o1p) v(o1n) v(v1p) v(v1n) v(co1) v(o2p) v(o2n) v(voutp) v(voutn) v(co2) v(vdd)

.control
set st = 2
.endc
.include opcheck.spice

.control
* differential test voltage in the main-loop probes; gain read at the ota's own pins
alter @vm1p[acmag] = 0.5
alter @vm1n[acmag] = 0.5
alter @vm1n[acphase] = 180
ac lin 1 10 10
let gain_db = db(abs((v(v1p) - v(v1n))/(v(o1p) - v(o1n))))
print gain_db

* swing: the same gain with the outputs at vcm + 0.2 v and vcm - 0.2 v a side
set least = 1000
foreach sw 0.2 -0.2
  alter @vsw1p[dc] = $sw
  let swn = -$sw
  alter @vsw1n[dc] = swn
  ac lin 1 10 10
  let vo = (v(v1p) - v(v1n))
  let g = db(abs(vo/(v(o1p) - v(o1n))))
  echo "gain at $sw v a side: $&g db"
  if g < $least
    set least = "$&g"
  end
end
let gain_swing_db = $least
print gain_swing_db
.endc
.end
