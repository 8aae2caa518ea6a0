#!/usr/bin/env bash
# Loop bench at one corner: band search, oscillator fit, settling run, ten cycles
set -euo pipefail
root=$PWD
bench_start=$SECONDS
. benches/lib/spice_env.sh
. benches/lib/lock_judge.sh
. benches/lib/compare_params.sh

corner=${SIGNOFF_CORNER:-${LIFSYNTH_CORNER:-tt}}
work=${SIGNOFF_DIR:-${LIFSYNTH_WORK:-$root/build/loop/$corner}}
mkdir -p "$work"

# Decks with a tank step at tstep, the step of the ten cycles, and every fit is made
# there (DR-16). The band search and the fit start every trial settled (DR-17), and
# the fit reads its first plateau after fit_settle. The divider delay runs at
# divdelay_step, which agrees with tstep within 2 ps at every corner (doc/loop.md).
tstep=5e-12
divdelay_step=10e-12
fit_settle=50e-9
plateau=80e-9
dvint=0.05
dvprop=0.1
# Settling run: lock is judged every 0.5 us from 2.5 us after closure, and the run
# ends once it has held for 2 us, or at 7 us, which shows a lock up to the 5 us row.
# The step limit keeps the frequency that d_osc reads no older than 0.5 ns.
settle_length=7e-6
settle_check_from=2.5e-6
settle_check_step=0.5e-6
settle_step=0.5e-9

# Outside signoff, LIFSYNTH_SETTLE_LENGTH shortens the settling run, and
# LIFSYNTH_REUSE=1 keeps the result of every deck that an earlier run in the same
# folder made from the same text.
reuse=0
if [ -z "${SIGNOFF_DIR:-}" ]; then
  settle_length=${LIFSYNTH_SETTLE_LENGTH:-$settle_length}
  reuse=${LIFSYNTH_REUSE:-0}
fi

# channel 1842.0 MHz, fractional
int_ratio=17
frac=11937634
fref=104e6
ftarget=$(awk -v n=$int_ratio -v f=$frac -v r=$fref 'BEGIN { printf "%.6f", r * (n + f / 16777216) }')
tvco=$(awk -v f=$ftarget 'BEGIN { printf "%.6e", 1 / f }')

# models and cells
bench_models "$work" "$corner" bias pfd chargepump loopfilter preset vco coil div23_cml div23 lobuf railflag
cp ip/mmd.spice "$work/mmd.spice"
grep -v '^\.include' ip/lifsynth_analog.spice > "$work/analog.spice"

# kit cells: signoff's netlist carries those the blocks use, the bench adds its own
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
if [ -n "${SIGNOFF_HEADER:-}" ]; then
  : > "$work/kit.spice"
  for cell in sg13g2_buf_1 sg13g2_buf_2 sg13g2_buf_4 sg13g2_dfrbpq_1 sg13g2_tiehi sg13g2_tielo; do
    grep -qi "^\.subckt $cell " "$cells" || awk -v c="$cell" 'tolower($1) == ".subckt" && $2 == c { on = 1 } on { print } on && tolower($1) == ".ends" { on = 0 }' "$kit" >> "$work/kit.spice"
  done
else
  cp "$kit" "$work/kit.spice"
fi

divider=$root/build/behav/lifsynth_divider_cosim.so
[ -f "$divider" ] || { echo "missing $divider: run make behav" >&2; exit 1; }
ln -sf "$divider" "$work/lifsynth_divider_cosim.so"
measure=$root/build/bin/lifsynth_measure
[ -x "$measure" ] || { echo "missing $measure: run make measure" >&2; exit 1; }
model=$root/build/bin/lifsynth_model
[ -x "$model" ] || { echo "missing $model: run make model" >&2; exit 1; }

# deck NAME TEMPLATE PARAMETERS INCLUDES...: the template's title, the includes and the
# parameters, then the rest of the template, run in the work folder. Figures are read
# from NAME.log alone, and ngspice's notes on stderr go to NAME.err.
deck() {
  local name=$1 template=$2 parameters=$3
  shift 3
  {
    head -1 "$template"
    echo ".include $models"
    echo ".include $cells"
    echo ".include $work/kit.spice"
    for extra in "$@"; do echo ".include $extra"; done
    echo ".param vdd_run=$vdd $parameters"
    tail -n +2 "$template"
  } > "$work/$name.next"
  if [ "$reuse" = 1 ] && cmp -s "$work/$name.next" "$work/$name.sp" && [ -s "$work/$name.cpu" ] \
     && ! spice_failed -e "$failure" "$work/$name.log" "$work/$name.err" 2> /dev/null; then
    echo "reusing the run of $name.sp" >&2
    rm "$work/$name.next"
    return
  fi
  mv "$work/$name.next" "$work/$name.sp"
  local TIMEFORMAT=%U
  { time (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2> "$name.err"); } 2> "$work/$name.cpu" \
    || { rm -f "$work/$name.cpu"; echo "ngspice failed in $name, see $work/$name.log and $name.err" >&2; exit 1; }
  if spice_failed -e "$failure" "$work/$name.log" "$work/$name.err"; then
    rm -f "$work/$name.cpu"
    echo "ngspice reported an error in $name, see $work/$name.log and $name.err" >&2; exit 1
  fi
}
# the mixed-mode run's own errors, beside ngspice's (spice_failed)
failure='in the past|impossible delay'

# value NAME FILE: the last 'NAME = number' of a log
value() {
  awk -v n="$1" '$1 == n && $2 == "=" { v = $3 } END { if (v == "") exit 1; print v }' "$2" \
    || { echo "no $1 in $2" >&2; exit 1; }
}

# cpu_minutes NAME: user CPU of a deck's ngspice, in minutes
cpu_minutes() {
  awk 'NF == 1 && $1 + 0 == $1 { printf "%.2f", $1 / 60; found = 1 } END { if (!found) exit 1 }' "$work/$1.cpu" \
    || { echo "no CPU time for $1" >&2; exit 1; }
}

# Decks started in the background are stopped with the bench when it fails, so
# that none of them outlives it. stop_tree ends a job and every process under it.
stop_tree() {
  local child
  for child in $(pgrep -P "$1"); do stop_tree "$child"; done
  kill "$1" 2> /dev/null || true
}
stop_jobs() {
  local job
  for job in $(jobs -pr); do stop_tree "$job"; done
}
trap stop_jobs EXIT

# deck_wait JOB NAME: waits for a deck started in the background
deck_wait() {
  wait "$1" || { echo "the $2 run failed, see $work" >&2; exit 1; }
}

# 1. band search: four settled trials at v_mid by successive approximation, then
# the nearer of the two counted bands that bracket the target
deck bands benches/bands.sp "tstep=10e-12 ftarget=$ftarget"
awk '$1 ~ /^band_[0-9]+$/ && $2 == "=" { sub(/band_/, "", $1); print $1, $3 }' "$work/bands.log" > "$work/bands.txt"
[ "$(wc -l < "$work/bands.txt")" -eq 4 ] || { echo "band search gave $(wc -l < "$work/bands.txt") trials, not 4" >&2; exit 1; }
read -r band fband < <(awk -v t=$ftarget '
  $2 <= t && ($1 > low || low == "") { low = $1; flow = $2 }
  $2 > t && ($1 < high || high == "") { high = $1; fhigh = $2 }
  END {
    if (low == "" && high == "") exit 1
    if (low == "") { print high, fhigh; exit }
    if (high == "") { print low, flow; exit }
    if (t - flow <= fhigh - t) print low, flow; else print high, fhigh
  }' "$work/bands.txt") || { echo "band search measured nothing" >&2; exit 1; }
echo "band = $band"

# 2. oscillator fit about v_mid, the tap that the sequencer presets before it closes
# the loop, so that the settling run and the ten cycles start inside it. The
# channel's vint, from the band's frequency at v_mid and the plan's Ki of
# 65 MHz/V, lies within half a band step of it. The fit's first short runs leave
# the settled start in vcofit_start.txt, from which the ten cycles and the divider
# delay start while the fit goes on. A reused fit has its start already.
vprop0=$(awk -v v=$vdd 'BEGIN { print v / 2 }')
vint0=$vprop0
vint_channel=$(awk -v v=$vdd -v f=$fband -v t=$ftarget 'BEGIN {
  x = v / 2 + (t - f) / 65e6
  if (x < 0.3) x = 0.3
  if (x > v - 0.3) x = v - 0.3
  printf "%.4f", x }')
echo "vint_channel_estimate_v = $vint_channel"

# The top's loads on the control pins: the loop filter's C4 caps and the wire.
# The varactors' ripple on them moves the tank (doc/loop.md), so the fit carries them.
pin_loads=$(awk '
  FNR == 1 { file++ }
  file == 1 && tolower($1) == ".subckt" { cell = $2 }
  file == 1 && cell == "loopfilter" && $3 == "vss" && $4 == "cap_cmim" && ($2 == "vint" || $2 == "vprop") {
    w = $5; l = $6; sub(/^w=/, "", w); sub(/^l=/, "", l)
    name = $2 == "vint" ? "c4i" : "c4p"; found[name]++
    text = text " " name "_w=" w " " name "_l=" l
  }
  file == 2 && tolower($1) == ".subckt" { cell = $2 }
  file == 2 && cell == "lifsynth_analog" && $1 ~ /^[cC]/ && $3 == "vss" && ($2 == "vint" || $2 == "vprop") {
    found["cw_" $2]++; text = text " cw_" $2 "=" $4
  }
  END {
    if (found["c4i"] != 1 || found["c4p"] != 1 || found["cw_vint"] != 1 || found["cw_vprop"] != 1) exit 1
    print substr(text, 2)
  }' ip/loopfilter.spice ip/lifsynth_analog.spice) \
  || { echo "no single C4 cap and wire load on each of vint and vprop in the loop filter and the top" >&2; exit 1; }

# the model's decks of the other blocks, for the comparison and the prediction, one
# at a time beside the fit, the ten cycles and the settling run; the loop filter's
# deck reads its op-amp at this band and the channel's vint
model_work=$work/model
mkdir -p "$model_work"
( LIFSYNTH_CORNER=$corner LIFSYNTH_MODEL_WORK=$model_work LIFSYNTH_CHANNEL="$band $vint_channel" \
  bash benches/model.sh blocks > "$model_work/blocks.log" 2>&1 ) &
model_blocks=$!

start_file=$work/vcofit_start.txt
[ "$reuse" = 1 ] || rm -f "$start_file"
deck vcofit benches/vcofit.sp \
  "tstep=$tstep band=$band vint0=$vint0 vprop0=$vprop0 dvint=$dvint dvprop=$dvprop tsettle=$fit_settle tplateau=$plateau $pin_loads" \
  "$root/benches/polyphase_load.spice" &
fit_job=$!
if [ "$reuse" = 1 ]; then
  deck_wait $fit_job "oscillator fit"
else
  while [ ! -s "$start_file" ] && kill -0 $fit_job 2> /dev/null; do sleep 2; done
fi
[ -s "$start_file" ] || { wait $fit_job || true; echo "the oscillator fit left no settled start, see $work/vcofit.log" >&2; exit 1; }

# 3. the ten cycles beside the fit, and the divider delay at the tank's settled
# swing, taken at least 0.2 ns, a bound below any path through the CML cell, the
# retimer and the output stage
( bash benches/cycles.sh run "$start_file" "$work" > "$work/cycles_run.log" 2>&1 ) &
cycles_job=$!
tank_peak=$(value tank_peak_v "$start_file")
tank_cm=$(value tank_cm_v "$start_file")
deck divdelay benches/divdelay.sp "tstep=$divdelay_step ftank=$ftarget tank_peak=$tank_peak tank_cm=$tank_cm" \
  "$work/mmd.spice"
delay_a=$(value div_delay_0 "$work/divdelay.log")
delay_b=$(value div_delay_1 "$work/divdelay.log")
div_delay=$(awk -v a=$delay_a -v b=$delay_b -v t=$tvco 'BEGIN {
  if (a - b > 5e-12 || b - a > 5e-12) exit 1
  d = (a + b) / 2
  while (d < 0.2e-9) d += t
  printf "%.4e", d }') || { echo "divider delay differs between edges: $delay_a, $delay_b s" >&2; exit 1; }

[ "$reuse" = 1 ] || deck_wait $fit_job "oscillator fit"
fit=$work/fit.txt
"$measure" vcofit --record "$work/vcofit_record.txt" --tank 'v(vd)' --vint 'v(vint)' --vprop 'v(vprop)' \
  --iint 'i(vmint)' --iprop 'i(vmprop)' \
  --vint-pin 'v(vint_pin)' --vprop-pin 'v(vprop_pin)' --from "$(awk -v t=$fit_settle 'BEGIN { print t - 30e-9 }')" \
  --vint0 "$vint0" --vprop0 "$vprop0" --band "$band" --tstep "$tstep" --div-delay "$div_delay" \
  --target "$ftarget" --out "$fit" | tee "$work/vcofit_figures.txt"
echo "div_delay_ns = $(awk -v d=$div_delay 'BEGIN { print d * 1e9 }')"
echo "tank_peak_v = $tank_peak"
awk -F' = ' 'NF == 2 { printf ".param %s=%s\n", $1, $2 }' "$fit" > "$work/fit.param"

# 4. settling run, first open for 60 ns to find the div and reference edges. Everything
# before the loop closes is the same in both runs, so the closed run reproduces them
# with div moved by the change of the divider's delay.
tref=$(awk -v r=$fref 'BEGIN { printf "%.9e", 1 / r }')
probe_delay=0.2e-9
deck settle_open benches/settle.sp \
  "tref_delay=0 tclose=1 tstop=60e-9 tmax=$settle_step divider_delay=$probe_delay probe_from=40e-9 check_from=1 check_step=1 checks=0" \
  "$work/mmd.spice" "$work/analog.spice" "$root/benches/behav/vco.spice" "$work/fit.param"
div_edge=$(value div_edge_s "$work/settle_open.log")
vpre=$(value vint_preset_v "$work/settle_open.log")
echo "vint_preset_v = $vpre"
ref_edge=$(value ref_edge_s "$work/settle_open.log")
buffer_delay=$(value buffer_delay_s "$work/settle_open.log")

# The phase error that the loop removes is the mean of the ref-to-div error, and the
# modulator's accumulated quantization phase moves each div edge by up to about a
# nanosecond from that mean. The divider alone, run from the same reset, gives the
# ratios of the whole run, so the reference is placed 250 ps ahead of the mean div
# phase rather than of one div edge.
deck sequence benches/behav/sequence.sp "fvco=$ftarget tstop=$(awk -v l=$settle_length 'BEGIN { print l + 0.2e-6 }')"
level=$(awk -v v=$vdd 'BEGIN { print v / 2 }')
anchor=$(value div_index "$work/settle_open.log")
quantization=$(awk -v level=$level -v anchor=$anchor -v cycles="$(awk -v l=$settle_length -v r=$fref 'BEGIN { print int(l * r) }')" \
  -v n=$int_ratio -v f=$frac -v t=$tvco 'NR > 1 {
    if (previous < level && $2 >= level) { edges++; sample = $1 + 4e-9; code = -1 }
    if (code < 0 && edges > 0 && $1 >= sample) {
      code = ($3 >= level) + 2 * ($4 >= level) + 4 * ($5 >= level) + 8 * ($6 >= level) + 16 * ($7 >= level)
      ratio[edges] = code }
    previous = $2 }
  END {
    if (edges < anchor + cycles) exit 1
    s = 0; sum = 0
    for (j = anchor; j < anchor + cycles; j++) { sum += s; s += ratio[j] - n - f / 16777216 }
    printf "%.4e", t * sum / cycles }' "$work/sequence_record.txt") \
  || { echo "the divider sequence is shorter than the settling run" >&2; exit 1; }
echo "start_quantization_ps = $(awk -v q=$quantization 'BEGIN { printf "%.1f", q * 1e12 }')"

# the behavioural divider's delay is the fitted one less half the bridge ramp and the
# buffer, and at least 50 ps, so that d_cosim rarely has to cut a time step
divider_delay=$(awk -v d=$div_delay -v b=$buffer_delay -v t=$tvco 'BEGIN {
  x = d - 25e-12 - b
  while (x < 50e-12) x += t
  printf "%.6e", x }')
read -r tref_delay tclose tstop < <(awk -v d=$div_edge -v e=$ref_edge -v t=$tref -v x=$divider_delay \
  -v p=$probe_delay -v q=$quantization -v l=$settle_length 'BEGIN {
  div = d + x - p
  reference = div - 250e-12 + q
  lag = e - 50e-12 - int(e / t) * t
  first = reference - 50e-12 - lag
  first -= int(first / t) * t
  closing = (reference < div ? reference : div) - 1e-9
  printf "%.6e %.6e %.6e\n", first, closing, closing + l }')
# the lock measurement, on the record so far at each check and on the whole at the end
settle_measure=("$measure" settle --record "$work/settle_record.txt" --vco-toggles "$work/settle_osc.txt"
  --ref 'v(xctl.ref_pfd)' --div 'v(div_pfd)' --p 'v(p0),v(p1),v(p2),v(p3),v(p4)'
  --vint 'v(vint)' --vprop 'v(vprop)' --threshold "$(awk -v v=$vdd 'BEGIN { print v / 2 }')" --vdd "$vdd"
  --int $int_ratio --frac $frac --fref $fref --start "$tclose")
lock_judge_script "$work/judge.sh" "$work/judge.txt" "${settle_measure[@]}" \
  --trace "$work/judge_trace.txt" --settled "$work/judge_settled.txt"
checks=$(awk -v l=$settle_length -v f=$settle_check_from -v s=$settle_check_step 'BEGIN { n = int((l - f) / s + 1e-6); print n + 1 }')
check_from=$(awk -v c=$tclose -v f=$settle_check_from 'BEGIN { printf "%.6e", c + f }')
rm -f "$work/judge.ng"
deck settle benches/settle.sp \
  "tref_delay=$tref_delay tclose=$tclose tstop=$tstop tmax=$settle_step divider_delay=$divider_delay probe_from=$tclose check_from=$check_from check_step=$settle_check_step checks=$checks" \
  "$work/mmd.spice" "$work/analog.spice" "$root/benches/behav/vco.spice" "$work/fit.param"
settle_end=$(awk 'NR > 1 { t = $1 } END { printf "%.6e", t }' "$work/settle_record.txt")
settle_us=$(awk -v e=$settle_end -v c=$tclose 'BEGIN { printf "%.3f", (e - c) * 1e6 }')
echo "settle_closed_us = $settle_us"
for run in bands vcofit divdelay settle_open settle; do
  [ -f "$work/$run.cpu" ] && echo "${run}_cpu_min = $(cpu_minutes $run)"
done
echo "settle_cpu_min_per_us = $(awk -v m="$(cpu_minutes settle)" -v l=$settle_us 'BEGIN { printf "%.2f", m / l }')"
echo "settle_points_per_ref_cycle = $(awk -v c=$tclose -v l=$settle_us -v t=$tref 'NR > 1 && $1 >= c { n++ } END { printf "%.1f", n / (l * 1e-6 / t) }' "$work/settle_record.txt")"

"${settle_measure[@]}" --trace "$work/lock_trace.txt" --settled "$work/settled.txt"

# 5. the ten cycles against the model's prediction from their own start, once the
# runs beside the settling run are done
wait $model_blocks || { tail -20 "$model_work/blocks.log" >&2; echo "the model's block decks failed, see $model_work" >&2; exit 1; }
compare_params "$fit" "$model_work/blocks.params" "$vdd" > "$work/compare.params"
wait $cycles_job || { tail -20 "$work/cycles_run.log" >&2; echo "the ten cycles failed, see $work/cycles" >&2; exit 1; }
cat "$work/cycles_run.log"
bash benches/cycles.sh measure "$fit" "$work/compare.params" "$work"

# 6. the model against the settling run, with the other blocks' decks and this bench's
# oscillator fit: the band's tuning about the fit's vint, its Kp, lags, varactor loads
# and divider delay. The model's first div edge comes as late as the run's, 250 ps
# plus the mean quantization phase after the reference.
"$model" compare --params "$work/compare.params" --trace "$work/lock_trace.txt" \
  --record "$work/settle_record.txt" --div 'v(div_pfd)' --p 'v(p0),v(p1),v(p2),v(p3),v(p4)' \
  --threshold "$(awk -v v=$vdd 'BEGIN { print v / 2 }')" --vdd "$vdd" --int $int_ratio --frac $frac \
  --band "$band" --trim 32 --vint "$vpre" --early-ps "$(awk -v q=$quantization 'BEGIN { printf "%.1f", 250 - q * 1e12 }')" \
  --span-us 2 --model-trace "$work/compare_trace.txt" | tee "$work/compare.txt"
grep -q '^model_error_pct = ' "$work/compare.txt" || { echo "the comparison gave no model_error_pct" >&2; exit 1; }
echo "loop_wall_min = $(awk -v s=$((SECONDS - bench_start)) 'BEGIN { printf "%.1f", s / 60 }')"
