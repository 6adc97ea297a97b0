#!/usr/bin/env bash
# Writes model_comparator_tt.log and model_pass_stage_tt.log from tt runs of the
# two block decks on the drawn core. Run from the project root after make layout.
set -euo pipefail
cases=tests/cases
runs=build/signoff/abarect.sim

for bench in comparator pass_stage; do
  signoff sim signoff/abarect.toml "$bench" --corner tt > /dev/null
  {
    echo "* Lines printed by benches/$bench.sp at tt, taken from the run.log of"
    echo "* 'signoff sim signoff/abarect.toml $bench --corner tt' by $cases/make_model_cases.sh"
    grep -E '^[a-z_]+ = ' "$runs.$bench/spec/$bench/tt/run.log"
  } > "$cases/model_${bench}_tt.log"
done
