#!/usr/bin/env bash
# Control logic closed around the loop model, signoff bench logic
set -euo pipefail
cd "$(dirname "$0")/.."

work=${SIGNOFF_DIR:-build/model/logic}
mkdir -p "$work"

# the model carries the Verilated logic, so a change of the RTL rebuilds it here
make -s model > "$work/build.log" 2>&1 || { tail -30 "$work/build.log" >&2; exit 1; }

build/bin/lifsynth_model logic --params tests/cases/model_nominal.params > "$work/logic.log"
cat "$work/logic.log"

# a bench that did not reach its end has no figures
for figure in failures cases; do
  grep -Eq "^$figure = [0-9]+\$" "$work/logic.log" || {
    echo "logic bench: no $figure figure in $work/logic.log" >&2
    exit 1
  }
done
