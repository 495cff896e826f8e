#!/usr/bin/env bash
# benches/loop_post.sh - the post of ota_loop: every loop file it wrote, through loop_fit.py.
# States 0 (reset), 1 (phase 1), 2 (phase 2); OTA k = 1, 2. Loop names: main<k>_s<st>,
# boost_<id>_s<st> (id n1p ... p2n: NMOS or PMOS booster, OTA, side), cm<k>_s<st>.
# Figures: pm_main_deg, pm_boost_deg, pm_cm_deg (least margins), boost_ugf_ratio (each booster's
# unity-gain frequency over its OTA's main-loop crossover, the closed-loop bandwidth, in the same
# state) and pole_ugf_ratio (each cascode's pole over its booster's unity-gain frequency).
# In reset the switches break each main loop (the outputs shorted, the virtual grounds on vcmi):
# it never reaches |T| = 1, so it has no margin and no bandwidth; loop_fit prints its largest |T|
# (tpeak_*) and fails should it reach 1. The CM loop in reset may stay under |T| = 1 at low
# frequency: its margin is the least over its crossings (--band), and joins pm_cm_deg.
set -euo pipefail
here=$(dirname "$0")
args=()
for st in 0 1 2; do
  for k in 1 2; do
    if [ "$st" = 0 ]; then
      args+=(--below-one "main${k}_s$st" "loop_s$st-m$k.txt" --band "cm${k}_s$st" "loop_s$st-c$k.txt")
    else
      args+=(--pair "main${k}_s$st" "loop_s$st-m$k.txt" --pair "cm${k}_s$st" "loop_s$st-c$k.txt")
    fi
    for t in n p; do
      for side in p n; do
        id="$t$k$side"
        args+=(--pair "boost_${id}_s$st" "loop_s$st-$id.txt")
        [ "$st" = 0 ] || args+=(--ratio boost_ugf_ratio "boost_${id}_s$st" "main${k}_s$st")
        args+=(--ratio pole_ugf_ratio "pole_s$st-$id" "boost_${id}_s$st")
      done
    done
  done
done
exec python3 "$here/loop_fit.py" "${args[@]}" --fixed-file poles.txt \
  --group main=pm_main_deg --group boost=pm_boost_deg --group cm=pm_cm_deg
