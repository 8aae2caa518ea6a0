#!/usr/bin/env bash
# Ten reference cycles of the whole loop on transistors, started in lock
# usage: bash benches/cycles.sh FIT_FILE SETTLED_FILE WORK_DIR
set -euo pipefail
. benches/lib/spice_env.sh
. benches/lib/whole_loop.sh

[ $# -eq 3 ] || { echo "usage: bash benches/cycles.sh FIT_FILE SETTLED_FILE WORK_DIR" >&2; exit 2; }
for file in "$1" "$2"; do
  [ -s "$file" ] || { echo "missing or empty $file" >&2; exit 1; }
done
# own folder, so that the loop bench's files in WORK_DIR stay as they are
mkdir -p "$3/cycles"
whole_loop_setup "$(realpath "$1")" "$(realpath "$3/cycles")"
settled=$(realpath "$2")
cycles=${LIFSYNTH_CYCLES:-10}

vint_settled=$(field vint_v "$settled")
vprop_settled=$(field vprop_v "$settled")
trace=$(awk '$1 == "trace" && $2 == "=" { print $3 }' "$settled")
case $trace in
  "") echo "no 'trace = PATH' line in $settled" >&2; exit 1 ;;
  /*) ;;
  *) trace=$(dirname "$settled")/$trace ;;
esac
[ -s "$trace" ] || { echo "missing settling trace $trace" >&2; exit 1; }

# Hold ties vprop to vcm until the loop closes, so vint is preset where the fit
# gives the channel less what vprop's move to the settled vprop_v will add.
vcm=$(whole_loop_vcm)
ftarget=$(awk -v n=$int_ratio -v f=$frac -v r=$fref 'BEGIN { printf "%.1f", r * (n + f / 16777216) }')
vguess=$(fit_vint "$ftarget" "$vprop_settled")
shift=$(awk -v a="$(fit_frequency "$vguess" "$vprop_settled")" -v b="$(fit_frequency "$vguess" "$vcm")" \
  'BEGIN { printf "%.1f", a - b }')
vpre=$(fit_vint "$(awk -v t=$ftarget -v s=$shift 'BEGIN { printf "%.1f", t - s }')" "$vcm")
echo "vcm_v = $vcm"
echo "vint_settled_v = $vint_settled"
echo "vint_preset_v = $vpre"

# 1. slow nodes started settled
whole_loop_settle "$vpre"

# 2. the cycles
span=$(awk -v t=$tref -v n=$cycles -v l=${LIFSYNTH_LEAD_NS:-90} 'BEGIN { printf "%.6e", (l + 20) * 1e-9 + (n + 1) * t }')
{ whole_loop_top "$vpre" "$work/settle3.ic"
  whole_loop_close "$span" "$shift"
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

start=$(value start_s "$work/cycles.log")
start=$(awk -v s=$start -v t=$tref 'BEGIN { printf "%.6e", s - t / 2 }')
reference=$(awk -v p="$(value period_s "$work/cycles.log")" 'BEGIN { printf "%.9e", 1 / p }')
echo "open_mhz = $(value open_mhz "$work/cycles.log")"
echo "quantization_ps = $(value quantization_ps "$work/cycles.log")"
echo "channel_mhz = $(awk -v r=$reference -v n=$int_ratio -v f=$frac 'BEGIN { printf "%.3f", r * (n + f / 16777216) / 1e6 }')"
value power_mw "$work/cycles.log" | sed 's/^/power_mw = /'
seconds=$(cpu_seconds settle0 settle1 settle2 cycles)
echo "cycles_cpu_min = $(awk -v s=$seconds 'BEGIN { printf "%.1f", s / 60 }')"
echo "cycles_cpu_min_per_us = $(awk -v s=$(cpu_seconds cycles) -v t=$(value end_s "$work/cycles.log") 'BEGIN { printf "%.1f", s / 60 / (t * 1e6) }')"
"$measure" cycles --record "$work/cycles_record.txt" --fit "$fit" --prediction-trace "$trace" \
  --ref 'v(xtop.xctl.ref_pfd)' --div 'v(div)' --vco-p 'v(lp)' --vco-n 'v(ln)' \
  --p 'v(p0),v(p1),v(p2),v(p3),v(p4)' --vint 'v(xtop.vint)' --vprop 'v(xtop.vprop)' \
  --iprop "i($meter_prefix.vmeter_prop)" --iint "i($meter_prefix.vmeter_int)" \
  --latency 0 --threshold "$vmid" --int $int_ratio --frac $frac --fref "$reference" \
  --start "$start" --settled-from 12e-9 --cycles "$cycles" --table "$work/cycles_table.txt"
