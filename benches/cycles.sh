#!/usr/bin/env bash
# Ten reference cycles of the whole loop on transistors, started in lock
# usage: bash benches/cycles.sh run START_FILE WORK_DIR
#        bash benches/cycles.sh measure FIT_FILE MODEL_PARAMS WORK_DIR
# run needs only the oscillator fit's settled start (vcofit_start.txt), so it can
# start while the fit goes on; measure needs the finished fit and the model's
# parameters for the prediction.
set -euo pipefail
. benches/lib/spice_env.sh
. benches/lib/whole_loop.sh

usage="usage: bash benches/cycles.sh run START_FILE WORK_DIR | measure FIT_FILE MODEL_PARAMS WORK_DIR"
mode=${1:-}
case $mode in
  run) [ $# -eq 3 ] || { echo "$usage" >&2; exit 2; } ;;
  measure) [ $# -eq 4 ] || { echo "$usage" >&2; exit 2; } ;;
  *) echo "$usage" >&2; exit 2 ;;
esac
shift
for file in "${@:1:$#-1}"; do
  [ -s "$file" ] || { echo "missing or empty $file" >&2; exit 1; }
done
# own folder, so that the loop bench's files in WORK_DIR stay as they are
mkdir -p "${!#}/cycles"
cycles=${LIFSYNTH_CYCLES:-10}

if [ "$mode" = run ]; then
  start_file=$(realpath "$1")
  whole_loop_setup "$start_file" "$(realpath "$2/cycles")"

  # The loop starts where the fit's short runs settled the oscillator, at the
  # fit's vint0 (the v_mid tap) and with hold tying vprop to vcm, and vint starts
  # below the top's own preset by the step that the tank's start puts on it. The
  # reference is trimmed to the open tank there.
  echo "vcm_v = $(whole_loop_vcm)"
  echo "fit_vint0_v = $(field vint0_v "$start_file")"
  whole_loop_start "$start_file"
  whole_loop_vint_start
  echo "vint_preset_v = $vint_preset"
  echo "vint_kick_v = $vint_kick"
  echo "vint_start_v = $vint_start"

  span=$(awk -v t=$tref -v n=$cycles -v l=${LIFSYNTH_LEAD_NS:-20} 'BEGIN { printf "%.6e", (l + 20) * 1e-9 + (n + 1) * t }')
  { whole_loop_top
    whole_loop_close "$span" trim
    cat <<DECK
let last_edge = first + $cycles*period
let tend = last_edge + 2n
echo "end_s = \$&tend"
stop when time > \$&tend
resume

* supply power over the cycles
let ianalog = 1
meas tran ianalog avg i(vdda) from=\$&first to=\$&last_edge
if ianalog >= 0
  echo "error: no supply current"
  quit 1
end
let power = -ianalog*$vdd*1e3
echo "power_mw = \$&power"
wrdata cycles_record.txt v(xtop.xctl.ref_pfd) v(div) v(lp) v(ln) v(p0) v(p1) v(p2) v(p3) v(p4) v(xtop.vint) v(xtop.vprop) i($meter_prefix.vmeter_prop) i($meter_prefix.vmeter_int)
rusage all
.endc
.end
DECK
  } | whole_loop_run cycles
  echo "$meter_prefix" > "$work/meter_prefix.txt"
  echo "cycles_cpu_min = $(awk -v s=$(cpu_seconds cycles) 'BEGIN { printf "%.1f", s / 60 }')"
  echo "cycles_cpu_min_per_us = $(awk -v s=$(cpu_seconds cycles) -v t=$(value end_s "$work/cycles.log") 'BEGIN { printf "%.1f", s / 60 / (t * 1e6) }')"
  exit 0
fi

# measure: the model's change from the same start, then the run against it
fit=$(realpath "$1")
params=$(realpath "$2")
work=$(realpath "$3/cycles")
root=$PWD
measure=$root/build/bin/lifsynth_measure
model=$root/build/bin/lifsynth_model
for file in "$measure" "$model"; do
  [ -x "$file" ] || { echo "missing $file: run make all" >&2; exit 1; }
done
for file in cycles.log cycles_record.txt meter_prefix.txt; do
  [ -s "$work/$file" ] || { echo "missing $work/$file: the cycles have not run" >&2; exit 1; }
done
band=$(field band "$fit")
# signoff gives the corner's supply, and a run outside it has its own corner file
if [ -n "${SIGNOFF_VDD:-}" ]; then
  vdd=$SIGNOFF_VDD
else
  vdd=$(awk '/^\.param vdd=/ { sub(/.*=/, ""); print }' "$work/models.spice")
fi
[ -n "$vdd" ] || { echo "no vdd for the cycles" >&2; exit 1; }
vmid=$(awk -v v=$vdd 'BEGIN { print v / 2 }')
meter_prefix=$(cat "$work/meter_prefix.txt")

first=$(value start_s "$work/cycles.log")
start=$(awk -v s=$first -v t=$tref 'BEGIN { printf "%.6e", s - t / 2 }')
reference=$(awk -v p="$(value period_s "$work/cycles.log")" 'BEGIN { printf "%.9e", 1 / p }')
quantization=$(value quantization_ps "$work/cycles.log")
echo "open_mhz = $(value open_mhz "$work/cycles.log")"
echo "quantization_ps = $quantization"
echo "channel_mhz = $(awk -v r=$reference -v n=$int_ratio -v f=$frac 'BEGIN { printf "%.3f", r * (n + f / 16777216) / 1e6 }')"
value power_mw "$work/cycles.log" | sed 's/^/power_mw = /'

# The model starts as the run did: the same band, trim 32, vprop held at vcm, vint
# where its own oscillator is on the channel (the run's tank is on its trimmed
# reference), the modulator codes from the closing edge and the first div edge
# 250 ps plus that edge's quantization phase after the reference.
"$model" predict --params "$params" --record "$work/cycles_record.txt" --div 'v(div)' \
  --p 'v(p0),v(p1),v(p2),v(p3),v(p4)' --threshold "$vmid" --vdd "$vdd" --int $int_ratio --frac $frac \
  --band "$band" --trim 32 --start "$first" --early-ps "$(awk -v q="$quantization" 'BEGIN { printf "%.2f", 250 + q }')" \
  --cycles "$cycles" --model-trace "$work/prediction_trace.txt" > "$work/prediction.txt" \
  || { cat "$work/prediction.txt" >&2; echo "the model gave no prediction" >&2; exit 1; }
awk '$1 == "model_vint_v" || $1 == "model_first_offset_ps" || $1 == "first_modulator_cycle" { print "prediction_" $0 }' "$work/prediction.txt"
predicted=$(value predicted_change_ps "$work/prediction.txt")

"$measure" cycles --record "$work/cycles_record.txt" --fit "$fit" --predicted-change-ps "$predicted" \
  --quantization-ps "$quantization" --early-ps 250 \
  --ref 'v(xtop.xctl.ref_pfd)' --div 'v(div)' --vco-p 'v(lp)' --vco-n 'v(ln)' \
  --p 'v(p0),v(p1),v(p2),v(p3),v(p4)' --vint 'v(xtop.vint)' --vprop 'v(xtop.vprop)' \
  --iprop "i($meter_prefix.vmeter_prop)" --iint "i($meter_prefix.vmeter_int)" \
  --latency 0 --threshold "$vmid" --int $int_ratio --frac $frac --fref "$reference" \
  --start "$start" --settled-from 0 --cycles "$cycles" --table "$work/cycles_table.txt"
