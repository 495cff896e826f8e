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

Every row of the specification at each corner, from the clean-clone CI run of commit 2aacd71
(`.ci/run`: `signoff run signoff/ariboost.toml`, build/signoff/ariboost/spec/values.csv). The
netlist column says what each figure is: "extracted OTA" is the transistor circuit with the OTA
as Magic's extraction of its drawn core (capacitance only) and every other block a schematic
with estimated wire loads; "model against extracted" is the behavioural model
(model/ariboost.py), its parameters from that corner's block runs, set against a transistor run;
the logic rows are ctrl's RTL and routed netlist in Icarus and the stock flow. The noise row is
an estimate from .noise of the frozen filter (ngspice has no periodic noise analysis, and its
devices are silent in transient): the OTA's own devices, referred to its input at 1 MHz.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status | netlist | bench |
|---|---|---|---|---|---|---|---|---|
| OTA DC gain, differential, at 1.08 V at every corner, loaded as in the filter (extracted once drawn) (ota_dc_gain) | >= 75 dB | 88.5 | 84.9 | 91.5 | 92.3 | met | extracted OTA | ota_dc |
| least OTA DC gain over 30 fixed-seed mismatch samples at slow, -40 C, 1.08 V (ota_gain_mismatch) | >= 70 dB | - | - | least 90.6 (30 samples) | - | met | extracted OTA | ota_dc |
| first integrator, in the whole filter, within 0.1% of its final value after the charge-transfer edge, full-scale step (settle_0p1) | <= 40 ns | 26.7 | 35.0 | 25.2 | 19.7 | met | extracted OTA | settle |
| filter gain at 500 kHz relative to DC: -3.0 dB within 0.25 dB (filter_gain_500k) | >= -3.25 and <= -2.75 dB | -3.042 | -3.041 | -3.037 | -3.043 | met | extracted OTA | filter_ac |
| OTA input-referred noise density at 1 MHz, an estimate from .noise (ota_noise) | <= 15 nV/rtHz | 12.2 | 14.8 | 9.278 | 9.540 | met | extracted OTA | ota_noise |
| whole filter from its supply, clocks running, mean over a whole number of clock periods (power) | <= 2 mW | 1.522 | - | - | - | met | extracted OTA | power |
| largest error against unity DC gain and the Butterworth response (-0.263 dB at 250 kHz, -3.0 dB at 500 kHz) (function_tt) | <= 0.25 dB | 0.042 | - | - | - | met | extracted OTA | filter_ac |
| the same function at every corner (function) | <= 0.25 dB | 0.042 | 0.041 | 0.037 | 0.043 | met | extracted OTA | filter_ac |
| phase margin of each integrator's main loop, charge-transfer phase, feedback factor as in the filter (main_loop_pm) | >= 60 deg | 92.6 | 94.5 | 93.9 | 90.9 | met | extracted OTA | ota_loop |
| phase margin of each gain-boost loop (every booster of the OTA) (boost_loop_pm) | >= 45 deg | 49.4 | 52.4 | 47.0 | 46.1 | met | extracted OTA | ota_loop |
| phase margin of the common-mode feedback loop (cm_loop_pm) | >= 45 deg | 94.3 | 95.0 | 92.5 | 93.7 | met | extracted OTA | ota_loop |
| each booster's unity-gain frequency over the main loop's closed-loop bandwidth (booster_above_loop) | >= 1  | 1.368 | 1.336 | 1.123 | 1.337 | met | extracted OTA | ota_loop |
| each cascode's pole over its booster's unity-gain frequency (booster_below_pole) | >= 1  | 8.719 | 8.938 | 7.254 | 8.313 | met | extracted OTA | ota_loop |
| from the supply ramp until bias, boost loops and output common mode have settled, clocks running (startup) | <= 10 us | 3.495 | 4.395 | 4.195 | 3.395 | met | extracted OTA | startup |
| model against the transistor filter: passband gain at 250 kHz, parameters from block runs at the same corner (model_agreement) | <= 0.1 dB | 0.001 | 0.003 | 0.001 | 0.001 | met | model against extracted | model |
| self-checking bench against the logic's model: mismatched outputs (logic_bench) | <= 0  | 0.000 | - | - | - | met | RTL and routed netlist (Icarus) | logic_tb |
| reset test in Icarus: output bits unknown after reset (logic_reset) | <= 0  | 0.000 | - | - | - | met | RTL and routed netlist (Icarus) | logic_tb |
| stock OpenROAD flow: routing violations in the final database (logic_route) | <= 0  | 0.000 | - | - | - | met | stock flow | logic_flow |
| setup slack at the slow and the fast corner, 5% derate (logic_setup) | >= 0 ns | 9.632 | - | - | - | met | stock flow | logic_flow |
| hold slack at the slow and the fast corner, 5% derate (logic_hold) | >= 0 ns | 0.096 | - | - | - | met | stock flow | logic_flow |
| SFDR at 0.8 Vpp differential, from the model's long tone runs (sfdr (stretch)) | >= 70 dB | 87.3 | 81.6 | 89.0 | 88.0 | met | model against extracted | model |
| first integrator within 0.01% after the charge-transfer edge (settle_0p01 (stretch)) | <= 40 ns | 35.2 | 42.6 | 33.4 | 26.0 | missed (stretch, gates nothing) | extracted OTA | settle |

Offset is untrimmed: -0.10 to -0.15 mV at the output (filter_ac, same run). Power is at tt,
1.2 V, zero input, the 10 uA reference counted and the clock sources not. The stretch row
settle_0p01 misses at ss_hot (42.6 ns against 40); it gates nothing.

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
