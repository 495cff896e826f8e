* ota input-referred noise at 1 mhz, an estimate from .noise, integrator 1 frozen in charge transfer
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
* output noise of v1 over its gain from a source in series with the ota's input pin; sparse
* solver (klu breaks .noise), ngspice's default here
alter @vm1p[acmag] = 1
noise v(v1p,v1n) vm1p lin 1 1meg 1meg 1
set filetype = ascii
write noise.raw
.endc
.end
