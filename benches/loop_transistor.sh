#!/usr/bin/env bash
# Whole loop on transistors from the settling run's start, until it has locked and held
# usage: bash benches/loop_transistor.sh [--compare] FIT_FILE WORK_DIR
# With --compare it only compares the model with the finished run in WORK_DIR.
set -euo pipefail
. benches/lib/spice_env.sh
. benches/lib/whole_loop.sh
. benches/lib/lock_judge.sh
. benches/lib/compare_params.sh

usage="usage: bash benches/loop_transistor.sh [--compare] FIT_FILE WORK_DIR"
compare_only=0
if [ "${1:-}" = --compare ]; then
  compare_only=1
  shift
fi
[ $# -eq 2 ] || { echo "$usage" >&2; exit 2; }
[ -s "$1" ] || { echo "missing or empty fit $1: run the loop bench at this corner first" >&2; exit 1; }

# recorded_compare: the model against the whole-loop record, with the other blocks'
# decks that the loop bench left beside the fit and the preset of the run's deck. The
# modulator leaves reset about 130 ns before closure and this channel's codes repeat
# every 104 cycles, so the run's codes are looked for in the model's first 64 cycles,
# where they occur once.
#
# The deck places the reference 250 ps plus the closing edge's quantization phase
# ahead of that edge (whole_loop_close), so the model starts 250 + quantization_ps
# early. The loop bench subtracts its phase instead, because the settling run counts
# it the other way, as the mean div phase less the first edge.
recorded_compare() {
  local model=$root/build/bin/lifsynth_model closed_us cycles vpre quantization
  [ -x "$model" ] || { echo "missing $model: run make model" >&2; return 1; }
  closed_us=$(value closed_us "$work/loop.log")
  cycles=$(awk -v u="$closed_us" -v f=$fref 'BEGIN { printf "%d", u * 1e-6 * f + 1e-6 }')
  if [ "$cycles" -lt 32 ]; then
    echo "recorded comparison left out: the record holds $cycles reference cycles after closure, under 32" >&2
    return 0
  fi
  vpre=$(value vint_preset_v "$work/vint_start.log") || return 1
  quantization=$(value quantization_ps "$work/loop.log")
  compare_params "$fit" "$(dirname "$fit")/model/blocks.params" "$vdd" > "$work/recorded_compare.params"
  "$model" compare --params "$work/recorded_compare.params" --trace "$work/lock_trace.txt" \
    --record "$work/loop_record.txt" --div 'v(div)' --p 'v(p0),v(p1),v(p2),v(p3),v(p4)' \
    --threshold "$vmid" --vdd "$vdd" --int $int_ratio --frac $frac --band "$band" --trim 32 --vint "$vpre" \
    --early-ps "$(awk -v q="$quantization" 'BEGIN { printf "%.1f", 250 + q }')" --span-us 2 --search-cycles 64 \
    --model-trace "$work/recorded_compare_trace.txt" > "$work/recorded_compare.txt"
  grep -q '^model_error_pct = ' "$work/recorded_compare.txt" \
    || { echo "the recorded comparison gave no model_error_pct" >&2; return 1; }
  sed 's/^/recorded_/' "$work/recorded_compare.txt"
}

if [ $compare_only = 1 ]; then
  [ -d "$2" ] || { echo "missing run folder $2" >&2; exit 1; }
  fit=$(realpath "$1")
  work=$(realpath "$2")
  root=$PWD
  band=$(field band "$fit")
  vdd=$(awk '/^\.param vdd=/ { sub(/.*=/, ""); print }' "$work/models.spice")
  [ -n "$vdd" ] || { echo "no vdd in $work/models.spice" >&2; exit 1; }
  vmid=$(awk -v v=$vdd 'BEGIN { print v / 2 }')
  recorded_compare
  exit 0
fi

mkdir -p "$2"
whole_loop_setup "$(realpath "$1")" "$(realpath "$2")"

# simulated time after closure, and the interval at which lock is judged
run_us=${LIFSYNTH_RUN_US:-8}
check_us=${LIFSYNTH_CHECK_US:-1}
checks=$(awk -v r=$run_us -v c=$check_us 'BEGIN { n = int(r / c); if (n * c < r) n++; print n }')

# the settling run's start: vint preset to the v_mid tap through the top's
# selector, the reference 250 ps early, the oscillator started where the fit's
# short runs settled it (at the fit's vint0, the same tap), and vint started below
# the preset by the step that the tank's start puts on it, as in the ten cycles
whole_loop_start "$(dirname "$fit")/vcofit_start.txt"
whole_loop_vint_start
echo "vint_preset_v = $vint_preset"
echo "vint_kick_v = $vint_kick"

# Lock is judged on the record so far at every check; judge.sh takes the closing
# time and leaves the verdict in an ngspice script that the control section sources.
lock_measure=("$measure" lock --record "$work/loop_record.txt" --ref 'v(xtop.xctl.ref_pfd)' --div 'v(div)'
  --vco-p 'v(lp)' --vco-n 'v(ln)' --p 'v(p0),v(p1),v(p2),v(p3),v(p4)' --latency 0 --threshold "$vmid"
  --int $int_ratio --frac $frac --fref $fref)
lock_judge_script "$work/judge.sh" "$work/lock.txt" "${lock_measure[@]}" --trace "$work/lock_trace.txt" --start

span=$(awk -v r=$run_us -v l=${LIFSYNTH_LEAD_NS:-20} 'BEGIN { printf "%.6e", (l + 40) * 1e-9 + r * 1e-6 }')
{ whole_loop_top
  whole_loop_close "$span"
  cat <<DECK
echo "closing_s = \$&closing"
let locked = 0
let checked = 0
let check = closing + ${check_us}u
stop when time > \$&check
resume
repeat $checks
  if locked = 0
    wrdata loop_record.txt v(xtop.xctl.ref_pfd) v(div) v(lp) v(ln) v(p0) v(p1) v(p2) v(p3) v(p4) v(xtop.vint) v(xtop.vprop)
    shell bash judge.sh \$&closing
    let locked = -1
    source judge.ng
    if locked < 0
      echo "error: lock not judged"
      quit 1
    end
    let now = time[length(time) - 1]
    let checked = checked + 1
    echo "judged_s = \$&now"
    if locked = 0 and checked < $checks
      delete all
      let check = check + ${check_us}u
      stop when time > \$&check
      resume
    end
  end
end

* supply power over the last 2 us, or the whole closed run when shorter
let now = time[length(time) - 1]
let from = now - 2u
if from < closing
  let from = closing
end
let ianalog = 1
meas tran ianalog avg i(vdda) from=\$&from to=\$&now
if ianalog >= 0
  echo "error: no supply current"
  quit 1
end
let power = -ianalog*$vdd*1e3
echo "power_mw = \$&power"
let closed = (now - closing)*1e6
echo "closed_us = \$&closed"
rusage all
.endc
.end
DECK
} | whole_loop_run loop

closing=$(value closing_s "$work/loop.log")
value power_mw "$work/loop.log" | sed 's/^/power_mw = /'
value closed_us "$work/loop.log" | sed 's/^/closed_us = /'
echo "loop_cpu_min = $(awk -v s=$(cpu_seconds loop) 'BEGIN { printf "%.1f", s / 60 }')"
"${lock_measure[@]}" --start "$closing" --trace "$work/lock_trace.txt"

recorded_compare
