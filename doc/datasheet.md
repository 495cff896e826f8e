# ariboost datasheet

500 kHz second-order switched-capacitor low-pass channel filter for the baseband of a narrowband
IoT receiver, IHP SG13G2, 1.08 to 1.32 V, -40 to 85 C, clocked at 10 MHz.

## Design

A fully differential low-Q Fleischer-Laker biquad with unity DC gain and a maximally flat
response whose sampled output is -3.01 dB at 500 kHz. Integrator 1 samples the input in phase 1
and transfers in phase 2; integrator 2 samples v1 in phase 2 and transfers in phase 1:

    v1(n)           = v1(n-1) + K1 x(n) - K4 y(n)
    (1 + K6) y(n+1) = y(n) + K5 v1(n)

K1 = K4 (4 units each on C_A of 20), K5 = 12 and K6 = 11 units on C_B of 20; units are cap_cmim
squares of 8.12 um (about 100 fF), so the DC gain is exactly 1 and the ideal of the unit counts
gives -3.027 dB at 500 kHz and -0.250 dB at 250 kHz (`make coefficients`). Every switch is
bottom-plate sampled; switches that pass the signal have bootstrapped NMOS gates.

Each integrator's OTA is a folded cascode with an NMOS input pair (tail 200 uA) whose four
cascodes are each held by a gain booster. Each booster is a level-shifted folded common-source
amplifier whose input is a gate on the node it holds (a PMOS input on the sink's drain for the
NMOS cascodes, an NMOS input on the folding node for the PMOS cascodes), with a replica of that
input on a level-shift node of its own, as in a wide-swing current mirror with enhanced output
impedance. Each cascode's source so sits one knee plus about 40 mV from its rail, which keeps the
gain above 75 dB at 1.08 V with the outputs at vcm +- 0.2 V a side; no booster current enters
the signal path. A switched-capacitor CMFB sets each OTA's output common mode; a bias block
makes the mirrors' lines, the boosters' set points from replicas of the rail devices, and the
common-mode levels. The control logic ctrl, clocked by phi1, holds the filter in reset while en
is low and 17 periods after en rises, and raises ready 64 periods later.

The OTA with its four boosters is drawn (layout/ota.tcl, 378.6 x 55.0 um) and every figure
marked extracted below simulates Magic's extraction of it (capacitance only) in both
integrators; every other block is a schematic with junction areas and estimated wire loads, and
ctrl is its routed netlist as the kit's transistor-level cells with each net's routed wire
capacitance.

## Ports

| port | kind | level |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, 0 V |
| iref | current in | 10 uA into the pin (an NMOS diode at about 0.5 V) |
| phi1, phi2 | clock in | 10 MHz, two non-overlapping phases (at least 2 ns), 0.5 ns edges; phi1 also clocks ctrl |
| vinp, vinn | signal in | common mode vcm, full scale 0.8 Vpp differential (+-0.2 V a side) |
| voutp, voutn | signal out | common mode vcm; load 0.5 pF a side; valid at the end of phase 2 |
| vcm | reference out | output common mode for the stage ahead (about vdd/2) |
| en | logic in | enable, asynchronous: low clears ctrl and holds the filter in reset. It must be low while vdd rises and for at least four phi1 periods after vdd is valid. Counting the first rising phi1 edge that samples en high as edge 1, the reset ends on edge 18 and ready rises on edge 82 |
| ready | logic out | high from edge 82 until en falls |

## Operating conditions

| condition | range | corners run (locked) |
|---|---|---|
| supply | 1.08 to 1.32 V | tt 1.2 V 27 C; ss_hot 1.08 V 85 C; ss_cold 1.08 V -40 C; ff_cold 1.32 V -40 C |
| temperature | -40 to 85 C | resistors, capacitors and HBTs at their slow case at ss corners and fast at ff |
| clock | 10 MHz, phases non-overlapping by 2 ns or more | benches: 50 Ohm sources, 0.5 ns edges |
| input | 0.8 Vpp differential full scale, from 1 kOhm a side | |
| load | 0.5 pF a side | |

The OTA's gain rows run at 1.08 V at every corner, whatever the corner's own supply.

## Figures

@ROWS@

## Boosted against plain

`make plain` (benches/plain.py) rebuilds the OTA without boosters at unchanged branch currents
(cells/ota_plain.spice: the same core, each cascode gate from a replica bias line in place of its
booster) and runs both in the filter. The boosted OTA is its extracted core, the plain one a
schematic; runs of `make plain` at commit 5640118 (build/plain/plain.md):

OTA with boosters (cells/ota.spice, its drawn core extracted) against the same core without them (cells/ota_plain.spice, schematic), each in the filter with the other blocks as schematics; ota_dc at 1.08 V, settle at the corner's supply (tt 1.2 V 27 C, ss_hot 1.08 V 85 C).

| figure | corner | boosted (ota extracted) | plain (ota_plain schematic) | boosted - plain |
|---|---|---|---|---|
| OTA DC gain at 1.08 V (dB) | tt | 88.50 | 45.70 | +42.80 |
| OTA DC gain at 1.08 V (dB) | ss_hot | 84.87 | 44.16 | +40.71 |
| same, outputs at vcm +- 0.2 V a side (dB) | tt | 83.95 | 42.74 | +41.22 |
| same, outputs at vcm +- 0.2 V a side (dB) | ss_hot | 76.97 | 38.27 | +38.71 |
| integrator 1 to 0.1 %, worst period (ns) | tt | 26.82 | 29.04 | -2.22 |
| integrator 1 to 0.1 %, worst period (ns) | ss_hot | 35.06 | 36.30 | -1.25 |
| integrator 1 to 0.01 %, worst period (ns) | tt | 35.36 | 41.66 | -6.31 |
| integrator 1 to 0.01 %, worst period (ns) | ss_hot | 42.62 | 43.42 | -0.80 |

The boosters add about 40 dB of DC gain at 1.08 V and keep the gain over 75 dB at full swing,
where the plain core gives 38 to 43 dB; they also settle integrator 1 slightly faster, since the
plain core's cascode lines move with each transfer.

## Curves

Made by doc/plots.py (`make plots`) from simulations, never from typed data; each picture's
caption names its run.

![response against frequency, with the ideal H(z) of the unit counts](img/response.png)

![OTA DC gain against output level, boosted and plain](img/gain_swing.png)

![integrator 1 settling after the full-scale step](img/settle.png)

![OTA input-referred noise density, an estimate from .noise](img/noise.png)

![start-up from the supply ramp, with ready](img/startup.png)
