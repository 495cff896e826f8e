* model: the ota's gain at rest and at vcm +- 0.2 v a side, and its input noise at 1 mhz
.param t_en=200n
Vsup vdd 0 {vdd}
Vsig vd 0 0
.include clock10m.spice
.include drive.spice
.include probes.spice
.include ../cells/ariboost.spice
.save all

.control
set st = 2
.endc
.include opcheck.spice

.control
* gain read at the ota's own pins, differential test voltage in the main-loop probes
alter @vm1p[acmag] = 0.5
alter @vm1n[acmag] = 0.5
alter @vm1n[acphase] = 180
ac lin 1 10 10
let gain_db = db(abs((v(v1p) - v(v1n))/(v(o1p) - v(o1n))))
print gain_db
* the outputs at vcm + 0.2 v and vcm - 0.2 v a side
foreach sw 0.2 -0.2
  alter @vsw1p[dc] = $sw
  let swn = -$sw
  alter @vsw1n[dc] = swn
  ac lin 1 10 10
  let g = db(abs((v(v1p) - v(v1n))/(v(o1p) - v(o1n))))
  echo "gain at $sw v a side: $&g db"
end
* noise: back at the operating point, one source in series with the ota's input pin; sparse
* solver (klu breaks .noise), ngspice's default here
alter @vsw1p[dc] = 0
alter @vsw1n[dc] = 0
alter @vm1n[acmag] = 0
alter @vm1n[acphase] = 0
alter @vm1p[acmag] = 1
noise v(v1p,v1n) vm1p lin 1 1meg 1meg 1
set filetype = ascii
write noise.raw
.endc
.end
