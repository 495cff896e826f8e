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

Each integrator keeps a load on its output in the phase in which it holds (integrator 1 in phase
1, integrator 2 in phase 2): 2 pF whose bottom plate is tied to vcmo in the hold phase and left
open in the transfer, so that the OTA's crossover in hold stays under its boosters' (DR-6). The
open plate follows the output through the transfer and returns to vcmo at the next hold-phase
edge, which kicks the output back against the step it has just made, by about 0.44 of it; the
OTA pulls it back long before integrator 2 samples v1 in phase 2. In the settle run at ss_hot
(commit 69f54f2, benches/kick_fit.py of commit 9c15d6f on its record, `make behaviour
BENCHES=kick`), v1 moves by -71.2 mV at phi1's rising edge after its full-scale step of 161.6 mV
(kick over step -0.429 to -0.443 in every period with a step of 20 mV or more), is back within
1 mV 17.5 ns after the edge and within 0.16 mV (0.1 % of the step) after 23.7 ns, and ends the
hold phase 0.02 mV from where the transfer left it.

Each integrator's OTA is a folded cascode with an NMOS input pair (tail 200 uA) whose four
cascodes are each held by a gain booster. Each booster is a level-shifted folded common-source
amplifier whose input is a gate on the node it holds (a PMOS input on the sink's drain for the
NMOS cascodes, an NMOS input on the folding node for the PMOS cascodes), with a replica of that
input on a level-shift node of its own, as in a wide-swing current mirror with enhanced output
impedance. Each cascode's source so sits one knee plus about 40 mV from its rail, which keeps the
gain above 75 dB at 1.08 V at its operating point; with the outputs at vcm +- 0.2 V a side it
falls below 75 dB at 85 C (gain_swing_db; README, results). No booster current enters the
signal path. A switched-capacitor CMFB sets each OTA's output common mode; a bias block
makes the mirrors' lines, the boosters' set points from replicas of the rail devices, and the
common-mode levels. The control logic ctrl, clocked by phi1, holds the filter in reset while en
is low and 17 periods after en rises, and raises ready 32 periods later.

Every leaf is drawn (Magic scripts under layout/: the OTA core with its boosters, 399.0 x
55.7 um; the capacitor arrays, 121.0 x 182.1 and 131.3 x 229.8 um; the switches, the CMFB,
bias, the clock driver and the reset gating), and every figure marked extracted below simulates
Magic's extraction of each (capacitance only); the integrators and the top that join the leaves
are netlists with estimated wire loads between them, and ctrl is its routed netlist as the
kit's transistor-level cells with each net's routed wire capacitance.

## Ports

| port | kind | level |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, 0 V |
| iref | current in | 10 uA into the pin (an NMOS diode at about 0.5 V) |
| phi1, phi2 | clock in | 10 MHz, two non-overlapping phases (at least 2 ns), 0.5 ns edges; phi1 also clocks ctrl |
| vinp, vinn | signal in | common mode vcm, full scale 0.8 Vpp differential (+-0.2 V a side) |
| voutp, voutn | signal out | common mode vcm; load 0.5 pF a side; valid at the end of phase 2 |
| vcm | reference out | output common mode for the stage ahead (about vdd/2) |
| en | logic in | enable, asynchronous: low clears ctrl and holds the filter in reset. It must be low while vdd rises and for at least four phi1 periods after vdd is valid. Counting the first rising phi1 edge that samples en high as edge 1, the reset ends on edge 18 and ready rises on edge 50 |
| ready | logic out | high from edge 50 until en falls |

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

Every row of the specification at each corner, from the clean-clone CI run of commit 8f5dce8
(`.ci/run`: `signoff run signoff/ariboost.toml`, build/signoff/ariboost/spec/values.csv). The
netlist column says what each figure is: "extracted leaves" is the transistor circuit with every
leaf as Magic's extraction of its drawing (capacitance only) and estimated wire loads between the
leaves; "model against extracted leaves" is the behavioural model
(model/ariboost.py), its parameters from that corner's block runs, set against a transistor run;
the logic rows are ctrl's RTL and routed netlist in Icarus and the stock flow. The noise row is
an estimate from .noise of the frozen filter (ngspice has no periodic noise analysis, and its
devices are silent in transient): the OTA's own devices, referred to its input at 1 MHz.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status | netlist | bench |
|---|---|---|---|---|---|---|---|---|
| from the supply ramp until bias, boost loops and output common mode have settled, clocks running (startup) | <= 10 us | 3.595 | 4.495 | 4.395 | 3.395 | met | extracted leaves | startup |
| the same function at every corner (function) | <= 0.25 dB | 0.027 | 0.032 | 0.025 | 0.032 | met | extracted leaves | filter_ac |
| largest error against unity DC gain and the Butterworth response (-0.263 dB at 250 kHz, -3.0 dB at 500 kHz) (function_tt) | <= 0.25 dB | 0.027 | - | - | - | met | extracted leaves | filter_ac |
| filter gain at 500 kHz relative to DC: -3.0 dB within 0.25 dB (filter_gain_500k) | >= -3.25 and <= -2.75 dB | -3.027 | -3.032 | -3.025 | -3.032 | met | extracted leaves | filter_ac |
| whole filter from its supply, clocks running, mean over a whole number of clock periods (power) | <= 2 mW | 1.617 | - | - | - | met | extracted leaves | power |
| phase margin of each integrator's main loop, charge-transfer phase, feedback factor as in the filter (main_loop_pm) | >= 60 deg | 93.8 | 95.4 | 95.0 | 92.5 | met | extracted leaves | ota_loop |
| phase margin of each gain-boost loop (every booster of the OTA) (boost_loop_pm) | >= 45 deg | 52.7 | 55.4 | 52.5 | 50.2 | met | extracted leaves | ota_loop |
| phase margin of the common-mode feedback loop (cm_loop_pm) | >= 45 deg | 94.1 | 94.8 | 92.6 | 93.4 | met | extracted leaves | ota_loop |
| each booster's unity-gain frequency over the main loop's closed-loop bandwidth (booster_above_loop) | >= 1 | 1.773 | 1.741 | 1.364 | 1.564 | met | extracted leaves | ota_loop |
| each cascode's pole over its booster's unity-gain frequency (booster_below_pole) | >= 1 | 6.908 | 7.119 | 6.328 | 6.681 | met | extracted leaves | ota_loop |
| model against the transistor filter: passband gain at 250 kHz, parameters from block runs at the same corner (model_agreement) | <= 0.1 dB | 0.032 | 0.028 | 0.029 | 0.036 | met | model against extracted leaves | model |
| SFDR at 0.8 Vpp differential, from the model's long tone runs (sfdr (stretch)) | >= 70 dB | 87.6 | 87.2 | 89.3 | 88.3 | met | model against extracted leaves | model |
| first integrator, in the whole filter, within 0.1% of its final value after the charge-transfer edge, full-scale step (settle_0p1) | <= 40 ns | 29.6 | 37.9 | 28.2 | 22.0 | met | extracted leaves | settle |
| first integrator within 0.01% after the charge-transfer edge (settle_0p01 (stretch)) | <= 40 ns | 38.3 | 43.7 | 36.5 | 29.1 | missed at ss_hot (stretch, gates nothing) | extracted leaves | settle |
| stock OpenROAD flow: routing violations in the final database (logic_route) | <= 0 | 0 | - | - | - | met | stock flow | logic_flow |
| setup slack at the slow and the fast corner, 5% derate (logic_setup) | >= 0 ns | 9.635 | - | - | - | met | stock flow | logic_flow |
| hold slack at the slow and the fast corner, 5% derate (logic_hold) | >= 0 ns | 0.103 | - | - | - | met | stock flow | logic_flow |
| self-checking bench against the logic's model: mismatched outputs (logic_bench) | <= 0 | 0 | - | - | - | met | RTL and routed netlist (Icarus) | logic_tb |
| reset test in Icarus: output bits unknown after reset (logic_reset) | <= 0 | 0 | - | - | - | met | RTL and routed netlist (Icarus) | logic_tb |
| OTA input-referred noise density at 1 MHz, an estimate from .noise, at 1.08 V and at -40 and 85 C at every corner (ota_noise) | <= 15 nV/rtHz | 8.97 / 14.24 | 8.85 / 13.99 | 8.85 / 13.99 | 9.15 / 14.57 | met | extracted leaves | ota_noise |
| OTA DC gain, differential, at 1.08 V and at -40 and 85 C at every corner, loaded as in the filter (ota_dc_gain) | >= 75 dB | 90.8 / 85.5 | 90.1 / 84.8 | 90.1 / 84.8 | 91.4 / 84.8 | met | extracted leaves | ota_dc |
| least OTA DC gain over 30 fixed-seed mismatch samples at slow, -40 C, 1.08 V (ota_gain_mismatch) | >= 70 dB | - | - | least 89.5 (sample 26) | - | met | extracted leaves | ota_dc |

Offset is untrimmed: -0.15 to -0.22 mV at the output (filter_ac, same run). Power is at tt,
1.2 V, zero input, the 10 uA reference counted and the clock sources not. The stretch row
settle_0p01 misses at ss_hot (43.7 ns against 40); it gates nothing. Against the same filter
with every leaf but the core a schematic (README, what the drawn leaves moved), the drawn leaves
slow integrator 1's settling by about 3 ns at every corner and raise the 500 kHz gain by 0.01 to
0.016 dB. The sections below (plain OTA, distortion from earlier runs, supply rejection,
overload, re-enable, slow ramp, the hold-phase kick) come from runs on the schematic leaves,
each naming its commit; they were not rerun with the leaves drawn.

## Boosted against plain

`make plain` (benches/plain.py) rebuilds the OTA without boosters at unchanged branch currents
(cells/ota_plain.spice: the same core, each cascode gate from a replica bias line in place of its
booster) and runs both in the filter. The boosted OTA is its extracted core, the plain one a
schematic; runs of `make plain` at commit 5640118, on the OTA before the margins work (build/plain/plain.md; not rerun since):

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

The boosters add about 40 dB of DC gain at 1.08 V, and 39 to 41 dB with the outputs at vcm +-
0.2 V a side, where the plain core gives 38 to 43 dB; they also settle integrator 1 slightly
faster, since the plain core's cascode lines move with each transfer. The table's rows at vcm +-
0.2 V a side are those of the OTA before the margins work (commit 5640118), not of the present
one: the present OTA's gain there falls below 75 dB at 85 C (gain_swing_db 72.5 dB at ss, 85 C,
1.08 V in the clean-clone CI run of 8f5dce8, from a clocked record in which the output common
mode has not settled; signoff/pending, swing_margin).

## Distortion

The model (model/ariboost.py) carries the OTA's gain against output level from ota_dc's three
points (the operating point and vcm +- 0.2 V a side), as the secant gain v / e(v), where e(v),
the input that holds the output at v, is the integral of the inverse small-signal gain from the
operating point: the charge a transfer leaves goes with it, and for a cubic characteristic the
small-signal gain departs three times as far. SFDR is taken from its long tone runs at 0.8 Vpp
differential with noise and capacitor mismatch (16384 samples, three tones); hd_dbc is the
largest harmonic of the same runs without noise, apart from the noise floor.

| figure | tt | ss_hot | ss_cold | ff_cold | ff, 85 C, 1.08 V |
|---|---|---|---|---|---|
| SFDR, model (sfdr_db) | 87.6 | 87.2 | 89.3 | 88.3 | 86.3 |
| largest harmonic, model without noise (hd_dbc, dBc) | -114.8 | -90.7 | -113.2 | -126.8 | -94.8 |

Runs: the four corners from the CI run of 8f5dce8 (every leaf drawn); ff, 85 C, 1.08 V from the
model bench at that point on the schematic leaves (`signoff sim ... model --corner ff_cold --at
temp=85 --at vdd=1.08`, main after c385062, the circuits of the CI run of fef8c25), not rerun. Where
SFDR sits above the harmonics' level, the largest other bin is the model's own sampled noise.

One transistor tone run checks the model's harmonics: the analog part at 0.8 Vpp differential
and 195.3 kHz, a coherent record of 256 output samples, noiseless (`make tone`,
benches/tone_hd.sp) at ss_hot, commit 41b5be7 on the circuits of 732d96f, against the model at
the same tone, level and corner with that commit's parameters:

| ss_hot, 195.3 kHz, 0.8 Vpp | HD2 (dBc) | HD3 (dBc) |
|---|---|---|
| transistors (tone_hd) | -122.0 | -92.6 |
| model, small-signal gain at the level (before) | -119.0 | -81.8 |
| model, secant gain (now) | -131.7 | -95.0 |

The model's third harmonic now lies 2.3 dB under the transistors' (11 dB over them before); the
rest is the parabola through three measured gains, which the transistors' characteristic
departs from near the swing's ends.

## Supply rejection

A 10 mV sine on the filter's supply at a frequency coherent with the clock, zero input, the
analog part alone (benches/supply_rej.sp, `make behaviour BENCHES=supply_rej`); the clocks,
reference and enable come from a clean supply, and the input common mode follows vcm as its
source does. The outputs are sampled at the end of phase 2, once a period, and fitted with a sine
at the ripple's frequency over a whole number of its periods (benches/supply_fit.py). The
rejection is the supply's amplitude over the output's, in dB.

| figure | 100 kHz, tt | 250 kHz, tt | 250 kHz, tt, mismatch |
|---|---|---|---|
| differential (psrr_diff_db) | 80.1 | 66.0 | 52.9 to 69.7 (61.3, 56.4, 52.9, 69.7, 54.9) |
| output common mode (psrr_cm_db) | 6.43 | 7.22 | 6.98 to 7.49 |
| output common mode's phase against the supply (cm_phase_deg) | -12.1 | -30.4 | - |
| vcm pin over the supply (vcm_ratio) | 0.476 | 0.461 | - |

Runs: supply_rej at tt, 100 kHz at commit d253fe9 (12.4 us, fitted from 2.3 to 12.3 us) and
250 kHz at commit fe7899c (6.4 us, fitted from 2.3 to 6.3 us); the mismatch column is the least
and largest over 5 fixed-seed mismatch samples (seeds 1 to 5, the kit's mismatch libraries, the
same extracted OTA; `make behaviour`'s stretch row supply_rej_mismatch, no bound) at commit
0f1fc63 (the same benches), each sample's figure in brackets. The symmetric circuit rejects a supply sine at its
differential output only as far as its two halves differ: the nominal runs' 80 and 66 dB are what the
nominal circuit leaves (its drawn core's extraction is not exactly symmetric), and the mismatch
samples give the spread that a part shows, 53 dB at the least of five. vcm, the output common mode, is half the supply by design (a
resistive divider, to which the stage ahead refers its input), so the outputs' common mode
carries about half of any supply ripple: the common-mode figure near 6 dB is that design choice,
not a fault, and a stage ahead that takes its common mode from vcm sees the same half. The
divider's filtering puts the output common mode's ripple 12 degrees behind the supply's at 100
kHz and 30 at 250 kHz, at a little under half its amplitude.

## Overload recovery

The input at full scale (0.4 V differential, DC), then twice full scale (0.8 V, the peak of a
1.6 Vpp sine) for 2 us, then back to full scale; the analog part alone (benches/overload.sp,
`make behaviour BENCHES=overload`). benches/overload_fit.py runs the ideal biquad of the unit
counts on the sampled input from the circuit's own state before the overload and reports the
time after the input's return until the output stays within 4 mV (1 % of full scale) of that
normal response, and the time until the circuit follows its own difference equations again
from period to period within 1 mV. Every folding node, booster output and both output common
modes must come back within 2 mV of their levels before the overload.

| figure | tt | ss_hot |
|---|---|---|
| output peak in the overload, against the ideal's (V differential) | 0.810 / 0.818 | 0.775 / 0.818 |
| back within 4 mV of the normal response (t_rec_us, us) | 0.7 | 1.4 |
| period-to-period prediction within 1 mV again (t_step_us, us) | 0.3 | 0.6 |
| latest watched node back within 2 mV (us) | 0.9 (nb2n, pb2p) | 1.1 (nb2n, pb2p) |
| largest distance of a watched node from its level at the end (drift_max_mv, mV) | 0.047 | 0.114 |

Runs: overload at tt at commit 69f54f2 and at ss_hot at commit 557b785 (the same circuit). At
1.2 V the outputs all but reach the doubled level; at ss_hot, 1.08 V, they clip 43 mV short of
the ideal's peak, and the output is back within 4 mV of the normal response 1.4 us after the
input returns, the time the filter's own poles take to forget the clipped state. No node
latches: each is back at its level within 1.1 us, and none ends more than 0.12 mV from it.

## Re-enable

en rises, falls in the middle of ctrl's count (run high, ready not yet), rises again 0.6 us
later and falls once more after ready has risen; the whole top with its logic at tt, an input of
0.1 V held (benches/reenable.sp, `make behaviour BENCHES=reenable`; benches/reenable_fit.py
counts the edges as the ports table does and reads the stated edges from it).

| figure | tt |
|---|---|
| run's edge after the first rise of en (run1_edge) | 18 |
| run's and ready's edges after the second rise (run2_edge, ready2_edge) | 18, 50 |
| run falling after en falls in the count (fall1_run_ns, ns) | 0.93 |
| run and ready falling after en falls with ready high (fall2_run_ns, fall2_ready_ns, ns) | 0.93, 0.92 |
| vod and v1d at the end of phase 2 while en is low (reset_mv, mV) | 0.0003 |

Run: reenable at tt, commit c385062 (ready 32 periods after run; the OTA of 55062be).
When en falls, run and ready fall within about a nanosecond, before the next phi1 edge, and the
filter is held in reset (its outputs shorted, 0.3 uV at the end of
phase 2 in reset); ready does not rise from the interrupted count, and after the second rise the
count starts again from zero: run on edge 18 and ready on edge 50, as after the first.

## Start-up from a slow supply ramp

The supply ramps from 0 to 1.08 V in 100 us at ss_hot, clocks and reference running and 0.1 V
held at the input; the analog part alone, its reset held low by the bench through the ramp and
released where ctrl would release it: en 0.4 us after the ramp (100.4 us), run on edge 18 (102.1
us), ready on edge 50 (105.3 us) (benches/slowramp.sp, `make slowramp`; the whole top with its
logic holds about 150 CPU-minutes here and was not run). benches/startup_fit.py gives each
signal's settling time (within 1 mV for bias lines and vcm levels, 2 mV for the rest, sampled at
the end of phase 2) and the least distance to a rail of the boosters' outputs, folding nodes and
the NMOS cascodes' sources from 100.4 us on.

| signals | settled (us, from t = 0; the ramp ends at 100 us) |
|---|---|
| bias lines vbn, vbp, vbcn, vbcp | 99.2, 99.9, 98.0, 100.0 |
| vcm, vcmi, vcmc | 100.0, 100.2, 99.2 |
| booster outputs nb1, nb2 (NMOS cascodes), pb1, pb2 (PMOS cascodes) | 102.3 to 102.6; 99.6 to 100.0 |
| output common modes cm1, cm2 | 99.9 |
| folding nodes, NMOS cascodes' sources | 99.9; 98.3 |
| latest (t_ready_us) | 102.6 (nb2p, nb2n) |
| least distance to a rail from 100.4 us (rail_margin_mv) | 195.7 mV |
| DC gain error on the held 0.1 V, last microsecond (dc_err_pct) | -1.44 % |

Run: slowramp at ss_hot at commit a53c3b3 (52 minutes). Every bias line, reference level and
common mode tracks the ramp and is settled when it ends; the NMOS cascodes' boosters move once
more when the reset is released and settle 0.5 us after it, 2.6 us after the ramp, about 6 us
before ready would rise. No watched node comes within 195 mV of a rail once the supply is valid.
The DC gain error is the measurement's, as in startup (-0.7 to -1.5 %, the input's mean
including the sampling switches' charge).

## Curves

Made by doc/plots.py (`make plots`) from simulations, never from typed data; each picture's
caption names its run.

![response against frequency, with the ideal H(z) of the unit counts](img/response.png)

![OTA DC gain against output level, boosted and plain](img/gain_swing.png)

![integrator 1 settling after the full-scale step](img/settle.png)

![OTA input-referred noise density, an estimate from .noise](img/noise.png)

![start-up from the supply ramp, with ready](img/startup.png)
