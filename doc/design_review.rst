Design review
=============

Every finding of the plan's review (DR-1 to DR-16), the second review's cases and the findings
on the first cut (R-1 to R-13), with the test or run that answers each and its result. Figures
are schematic unless marked extracted; "CI" is the sign-off run that ``.ci/run`` makes
(``signoff run signoff/ariboost.toml`` and ``signoff/ota.toml``), whose tables land in
``build/signoff/*/spec/table.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 26 18 20

   * - ID
     - failing case
     - severity
     - fix, or why none
     - test or run
     - result
   * - DR-1
     - transmission gates off near mid-supply at ss_cold 1.08 V
     - high
     - tgate_bs (bootstrapped NMOS gate) for signal and vcmo; vcmi at about 0.85 V
     - switch_ron (``make sweeps``)
     - tgate_bs at most 635 Ohm from 0.3 to 0.85 V at ss_cold; plain tgate 19.7 kOhm at 0.6 V. Met
   * - DR-2
     - the output stack does not fit 1.08 V at full swing
     - medium
     - level shifts at the rail device's knee; judged by gain at the swing's ends (DR-14)
     - ota_dc gain_swing_db
     - @DR2@
   * - DR-3
     - integrator 1 swings 1.6 times the output
     - medium
     - coefficients scaled for dynamic range
     - tests/test_coefficients.py
     - peaks |V1/X| 0.945, |Y/X| 1.000. Met
   * - DR-4
     - folding nodes collapse on full-scale transfers
     - high
     - each PMOS source carries the whole tail plus a margin; range-limited boosters
     - settle fold_min_v, fold_drop_mv, exc_*_mv
     - @DR4@
   * - DR-5
     - AC and noise operating points set open-loop
     - high
     - DC-only loops in the bench; cmc servoed to the clocked output common mode; the deck fails above 5 mV
     - opcheck.spice (op_diff_mv in ota_dc, ota_noise, ota_loop)
     - @DR5@
   * - DR-6
     - stability checked in charge transfer only
     - high
     - hold-phase load; every loop judged in reset, phase 1 and phase 2
     - ota_loop
     - @DR6@
   * - DR-7
     - boost loops cannot be broken in an extracted cell
     - medium
     - each boost loop a pin pair, labelled in the layout
     - ota_loop probes between the pairs
     - @DR7@
   * - DR-8
     - CM margin from a differential injection
     - medium
     - single-ended probe at cmc between cmfb and ota
     - ota_loop pm_cm_deg
     - @DR8@
   * - DR-9
     - no DC-gain margin at ss_hot 1.08 V
     - high
     - 82 dB budgeted at ss_hot on the schematic; boosted cascodes
     - ota_dc at every corner at 1.08 V; ff, 85 C, 1.08 V in ``make crossings``
     - @DR9@
   * - DR-10
     - noise budget ignored the PMOS sources' gm
     - medium
     - budget with the real load factor
     - ``make noise-shares`` (ota_noise's share table, schematic, tt and ss_hot)
     - @DR10@
   * - DR-11
     - 500 kHz closes only with searched unit counts
     - medium
     - the coefficient script searches integer counts
     - tests/test_coefficients.py
     - -3.0267 dB at 500 kHz (ideal of the counts). Met
   * - DR-12
     - a reset that shorts C_A turns the input pair off
     - high
     - outputs to vcmo, virtual grounds to vcmi in reset
     - startup lv_cm1_mv, lv_diff1_mv, dc_err_pct
     - @DR12@
   * - DR-13
     - CI time has no margin
     - high
     - shorter clocked transients, fewer simulated periods, fault on one corner
     - CI prints cores, CPU and wall time and each bench's CPU minutes
     - @DR13@
   * - DR-14
     - the output stack does not fit at ss_hot with the model's Vdsat
     - medium
     - swing judged by the OTA's gain at vcm +- 0.2 V a side
     - ota_dc gain_swing_db at every corner
     - @DR14@
   * - DR-15
     - core noise near its budget without the boosters
     - high
     - core currents 25 % up within 0.55 mA; boosters with gate inputs
     - ota_noise at every corner; share table at tt and ss_hot
     - @DR15@
   * - DR-16
     - a shared level-shift line multiplies its error and cannot be driven
     - medium
     - each booster has its own level-shift node; only gate-only set-point lines are shared
     - settle prints each booster's set-point error
     - @DR16@
   * - case 1
     - the folding-node clamp cannot turn on at 1.08 V
     - high
     - no clamp: each PMOS source carries the tail plus a margin
     - settle fails when a folding node falls more than 150 mV (the signoff goal cannot reach the figure)
     - @C1@
   * - case 2
     - bootstrapped output reset switches held on are never recharged
     - high
     - each output reset switch is two tgate_bs on p1 AND rst and p2 AND rst
     - startup: input offset held through a 3 us reset at every corner, dc_err_pct after release
     - @C2@
   * - case 3
     - ready can rise with no reset and before the filter has settled
     - high
     - the control logic's rule
     - not built: the logic is the next part (signoff/pending, ready_rule)
     - not built
   * - R-1
     - boosters not in the specified form; their level-shift current noise in the signal path
     - high
     - booster_n: PMOS input on the sink drain; booster_p: NMOS input on the folding node; each with its replica on its own level-shift node
     - ota_noise, ota_loop, settle
     - @R1@
   * - R-2
     - OTA benches judged a circuit whose switches are off
     - high
     - every bootstrapped gate and the references held at their clocked level in the frozen states
     - opcheck.spice: ron_frozen_err_pct (limit 20 %)
     - @R2@
   * - R-3
     - half the mismatch samples gave no figure
     - high
     - frozen state reproduces the clocked output common mode, offset included
     - ota_dc, 30 samples at ss_cold
     - @R3@
   * - R-4
     - CI over its time aim
     - high
     - shorter transients (1 us in the OTA benches, 4.76 us in filter_ac), one frozen solve a state
     - CI time table in the README
     - @R4@
   * - R-5
     - swing judged by the model's Vdsat
     - medium
     - gain at vcm +- 0.2 V a side (gain_swing_db)
     - ota_dc
     - @R5@
   * - R-6
     - CM loop in reset not judged; cases 1 and 2 without a run or row
     - medium
     - margin at each unity crossing, or peak below 1; case 1 and case 2 as above
     - ota_loop (cm*_s0), settle, startup
     - @R6@
   * - R-7
     - review table in the wrong place and form
     - low
     - this file
     - \-
     - done
   * - R-8
     - cells and benches not in the house style
     - low
     - short labels, reasons beside the devices
     - reading
     - done for the cells and benches
   * - R-9
     - booster_n could hold itself dead at power-up
     - high
     - no internal bias taken from a booster's own input
     - startup rail_margin_mv: every booster output and held node off the rails from 1.4 us
     - @R9@
   * - R-10
     - settle did not test the worst period
     - high
     - every period of a full-scale sequence judged, the worst printed
     - settle t_0p1_ns, worst_edge_us
     - @R10@
   * - R-11
     - start-up margin thinner than printed (vcmi creeping)
     - medium
     - @R11FIX@
     - startup t_vcmi_us, t_vcm_us
     - @R11@
   * - R-12
     - the main job stopped at the first missed row
     - medium
     - ``make`` runs every bench at tt side by side and fails only when one cannot run
     - ``make``
     - done
   * - R-13
     - filter_ac read part of itself
     - medium
     - offset window with no input; DC and tones together from phases that start the ideal filter at rest
     - tests/test_filter_settle.py: the ideal of the counts reads back within 3e-6 dB and 0 mV
     - met
