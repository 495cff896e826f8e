# ariboost

ariboost is analog IP for IHP SG13G2: a 500 kHz second-order switched-capacitor low-pass channel
filter for the baseband of a narrowband IoT receiver, clocked at 10 MHz, from 1.08 to 1.32 V and
-40 to 85 C. It is a fully differential low-Q Fleischer-Laker biquad with unity DC gain and a
Butterworth response. Its two OTAs are folded cascodes whose four cascodes are each held by a
gain booster. Each booster is a level-shifted folded common-source amplifier whose input is a
gate on the node it holds (a PMOS input on the sink's drain for the NMOS cascodes, an NMOS input
on the folding node for the PMOS cascodes), with a replica of that input on a level-shift node
of its own, so that the cascode's source sits one knee plus about 40 mV from its rail, as in a
wide-swing current mirror with enhanced output impedance. That keeps the OTA's gain above 75 dB
at 1.08 V with the outputs at vcm +- 0.2 V a side, and no booster current enters the signal
path.

Every block is on transistors (sg13_lv MOS, cap_cmim, the kit's resistors). The OTA core with
its four boosters is drawn in Magic (layout/ota.tcl) and extracted; @LAYOUTSTATE@ The model,
the control logic and the datasheet are the next part; signoff/pending lists everything that is
not met or not built yet.

## Block diagram

```
 phi1 phi2 ──► clkdrv ──► p1 p1b p1e p1eb p2 p2b p2e p2eb ──► tgate, tgate_bs (every switch)
 en ─────────► rstgate ─► rst rstb, r1 = p1 AND rst, r2 = p2 AND rst (reset switches)
 iref ───────► bias ───► vbn vbp (mirrors)  vbcn vbcp (booster set points)  vcmo vcmi vcmc
                                                                               │
 vinp ─┐   ┌────────── integrator 1 ──────────┐   ┌────────── integrator 2 ──────────┐
 vinn ─┴─► K1 ─► ota + cmfb, C_A ───► v1 ─────┼─► K5 ─► ota + cmfb, C_B, K6 ──► v2 ──┼─► voutp voutn
           ▲                                  │                                 │    │
           └──────────── K4 (from v2) ◄───────┴─────────────────────────────────┘    └─► vcm (out)
 ota = folded-cascode core + booster_n x2 (NMOS cascodes) + booster_p x2 (PMOS cascodes)
```

| block | file | ports | what it is |
|---|---|---|---|
| ariboost | cells/ariboost.spice | vdd vss iref phi1 phi2 vinp vinn voutp voutn vcm en ready | the filter top: two integrators, unit-capacitor arrays of cap_cmim (counts from model/coefficients.py), bottom-plate-sampled switches, hold-phase loads, reset, estimated wire loads |
| ota | cells/ota.spice | vdd vss inp inn outp outn cmc vbn vbp vbcn vbcp nbo_p nbo_n ncg_p ncg_n pbo_p pbo_n pcg_p pcg_n | fully differential folded cascode, NMOS input, tail 200 uA; each PMOS source carries the whole tail plus 37 uA, so no folding node runs dry; each boost loop is a pin pair that the top joins |
| booster_n | cells/booster_n.spice | vdd vss in out vbcn vbp vbn | NMOS-cascode booster: PMOS input on the sink drain, replica on the set point vbcn, folded through an NMOS common gate, local Cc, range-limited output |
| booster_p | cells/booster_p.spice | vdd vss in out vbcp vbn vbp | PMOS-cascode booster: NMOS input on the folding node, replica on vbcp, folded through a PMOS common gate, local Cc, followers limiting the output each way |
| cmfb | cells/cmfb.spice | vdd vss outp outn cmc vcmo vcmc p1 p1b p2 p2b | switched-capacitor common-mode feedback, no static current |
| bias | cells/bias.spice | vdd vss iref vbn vbp vbcn vbcp vcmo vcmi vcmc | mirrors from iref; the boosters' set points from replicas of the rail devices at their knee; vcmo, vcmi, vcmc; MIM decoupling |
| tgate, tgate_bs | cells/tgate.spice, cells/tgate_bs.spice | a b ck ckb vdd vss | CMOS transmission gate; the same with a bootstrapped NMOS gate |
| clkdrv | cells/clkdrv.spice | vdd vss phi1 phi2 p1 p1b p1e p1eb p2 p2b p2e p2eb | complements and early phases for bottom-plate sampling |
| rstgate | cells/rstgate.spice | vdd vss en p1 p2 rst rstb r1 r1b r2 r2b | reset gating from en (until the control logic exists, en low is the reset) |

Reset shorts each OTA's outputs together (on alternate phases, so that each bootstrap
recharges) and ties its virtual grounds to vcmi; the CMFB holds the outputs' common mode at
vcmo through it.

## Results

@RESULTS@

## CI time

@CITIME@

## Layout

@LAYOUT@

## Use

Two commands set up and run everything on a fresh machine of this project's kind (the kit under
$PDK_ROOT, ngspice, Magic, netgen, KLayout, Python 3 and the sign-off tool):

    make          # the main job: every bench at tt side by side, each figure met or missed
    make test     # what CI runs (.ci/run installs what it uses, then calls this)

`make` fails only when a bench cannot run. `make test` runs the project's own tests, draws the
OTA core and measures two of the kit's rules on it (layout/rules.py), runs
`signoff run signoff/ota.toml` and `signoff run signoff/ariboost.toml`, prints each bench's CPU
minutes and signoff/pending. Outside CI: `make sweeps` (switch on-resistance), `make crossings`
(each block's shortest bench at ss -40 C 1.32 V, ff 85 C 1.08 V and tt with slow and fast
passives, scratch corners), `make slowramp` (start-up from a 100 us supply ramp at ss_hot),
`make noise-shares` (ota_noise's device-group shares, schematic, tt and ss_hot).

The project needs `signoff`, the sign-off tool installed on these machines (`signoff help`). It
simulates every bench at every corner of the locked limits and holds each figure to the
specification; it also checks the drawn core (DRC, LVS, extraction). The last line of its run is
the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
failed is on signoff/pending.

## Layout of the repository

```
cells/      one block a file; cells/ariboost.spice is the filter top
benches/    plain ngspice decks, one per figure family, their include files and post scripts
layout/     the core's Magic script, the project's rule script, the layout picture
model/      the coefficient design and unit-count search; the measurement primitives
signoff/    the locked limits, the two configurations, the pending list
tests/      tests of the project's own code; cases/ (written here), faults/ (planted bugs)
doc/        design_review.rst (the review table), failures.md
```
