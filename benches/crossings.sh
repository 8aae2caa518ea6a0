#!/usr/bin/env bash
# Block benches at the crossings of the supply, temperature and process ranges, outside CI
# usage: bash benches/crossings.sh [CORNER...]   (default: the four crossings)
set -euo pipefail
root=$PWD
. benches/lib/spice_env.sh
. benches/lib/block_deck.sh

corners=("$@")
[ ${#corners[@]} -gt 0 ] || corners=(slow_cold fast_hot_low slow_bcs fast_wcs)
# longest first, so that the two ngspice slots stay full
read -r -a benches <<< "${LIFSYNTH_BENCHES:-vco mmd lfac pfd vco_start lobuf pumpdc bias powerdown}"
top=${LIFSYNTH_WORK:-$root/build/crossings}
reuse=${LIFSYNTH_REUSE:-0}
mkdir -p "$top"

make -s measure > "$top/build.log" 2>&1 || { tail -30 "$top/build.log" >&2; exit 1; }
measure=$root/build/bin/lifsynth_measure

# the mmd deck compiles its p sequence from $ROOT
export ROOT=$root

# The mmd bench's whole sequence takes about 15 CPU minutes a corner. Its first
# 320 ns hold ratios 8 to 22 for two periods each and then make the first ten or
# so changes of the walk among 14 to 22 (22 to 14, 14 to 22, 22 to 15 and so on).
mmd_stop=320n
mmd_edge=30

declare -A source=(
  [bias]=benches/bias.sp [pfd]=benches/pfd.sp [pumpdc]=benches/pumpdc.sp [lfac]=benches/lfac.sp
  [vco]=benches/vco.sp [vco_start]=benches/crossings/vco_start.sp [mmd]=benches/mmd.sp
  [lobuf]=benches/lobuf.sp [powerdown]=benches/powerdown.sp
)
for bench in "${benches[@]}"; do
  [ -n "${source[$bench]:-}" ] || { echo "crossings: no bench '$bench'" >&2; exit 1; }
done

# models and cells of one corner
corner_folder() {
  local corner=$1 work=$top/$1
  spice_env "$work"
  corner_header "$corner" > "$work/header.spice"
  {
    for cell in bias pfd chargepump loopfilter preset vco coil div23_cml div23 mmd lobuf railflag; do cat "$(cell_file "$cell")" || return 1; done
    grep -v '^\.include' ip/lifsynth_analog.spice
  } > "$work/cells.spice"
}

# deck CORNER BENCH: the source's title, models, cells and kit cells, then its
# body without its own includes of cells; other includes are made absolute
deck() {
  local work=$top/$1 name=$2 src=${source[$2]}
  local body=$work/$name.body
  block_body "$src" "$body"
  if [ "$name" = mmd ]; then
    sed -i -e "s/^\.tran 10p 980n 0 20p$/.tran 10p $mmd_stop 0 20p/" -e "s/to=980n/to=$mmd_stop/" \
      -e "s/rise=100/rise=$mmd_edge/g" -e "s/fall=100/fall=$mmd_edge/g" "$body"
    # the cut must have taken, or the deck runs its whole sequence or measures past its end
    if grep -q '980n\|=100\b' "$body" || [ "$(grep -c "^\.tran 10p $mmd_stop " "$body")" != 1 ] \
       || [ "$(grep -oE "(rise|fall)=$mmd_edge\b" "$body" | wc -l)" != 4 ]; then
      echo "crossings: benches/mmd.sp no longer has the lines that the short run cuts" >&2; exit 1
    fi
  fi
  kit_cells "$body" "$work/cells.spice" "$work/$name.kit.spice"
  block_deck "$src" "$work/header.spice" "$work/cells.spice" "$work/$name.kit.spice" "$body" > "$work/$name.sp"
}

for corner in "${corners[@]}"; do
  corner_folder "$corner"
  for bench in "${benches[@]}"; do deck "$corner" "$bench"; done
done

# runs, two at a time
# LIFSYNTH_REUSE=1 keeps every deck that finished in an earlier run of the same
# text, while the script itself is mended.
simulate() {
  local work=$1 name=$2
  cd "$work"
  # ngspice's notes on stderr would otherwise split figure lines in the log
  /usr/bin/time -f %U -o "$name.cpu" ngspice -b "$name.sp" > "$name.log" 2> "$name.err" && echo 0 > "$name.status" || echo 1 > "$name.status"
}
for bench in "${benches[@]}"; do
  for corner in "${corners[@]}"; do
    work=$top/$corner
    if [ "$reuse" = 1 ] && [ "$(cat "$work/$bench.status" 2>/dev/null)" = 0 ] && cmp -s "$work/$bench.sp" "$work/$bench.ran.sp"; then
      echo "reusing $work/$bench.log" >&2
      continue
    fi
    rm -f "$work/$bench.status"
    cp "$work/$bench.sp" "$work/$bench.ran.sp"
    while [ "$(jobs -rp | wc -l)" -ge 2 ]; do wait -n || true; done
    echo "running $bench at $corner" >&2
    simulate "$work" "$bench" &
  done
done
wait

failed=0
for corner in "${corners[@]}"; do
  for bench in "${benches[@]}"; do
    log=$top/$corner/$bench.log
    if [ "$(cat "$top/$corner/$bench.status" 2>/dev/null)" != 0 ]; then
      echo "crossings: ngspice failed in $bench at $corner, see $log" >&2; failed=1
    elif spice_failed "$log" "${log%.log}.err"; then
      echo "crossings: ngspice reported an error in $bench at $corner, see $log" >&2; failed=1
    fi
  done
done

# divider periods against their ratio, as benches/mmd_post.sh counts them, over
# the static ratios that the short run holds
# The record is checked even when the deck failed later on, because a divider
# that stops leaves too few edges for the deck's own measurements.
if [[ " ${benches[*]} " == *" mmd "* ]]; then
  for corner in "${corners[@]}"; do
    work=$top/$corner
    rm -f "$work/mmd_ratios.log" "$work/mmd_ratios.err"
    [ -s "$work/mmd_record.txt" ] && [ "$work/mmd_record.txt" -nt "$work/mmd.ran.sp" ] || continue
    vdd=$(awk '/^\.param vdd=/ { sub(/.*=/, ""); print }' "$work/header.spice")
    # a repeated final time point is dropped, as the mmd post-check does
    awk 'NR == 1 { print; next }
         held != "" { print held; held = "" }
         NR > 2 && $1 == last { held = $0; next }
         { print; last = $1 }' "$work/mmd_record.txt" > "$work/mmd_record_clean.txt"
    if ! "$measure" ratios --record "$work/mmd_record_clean.txt" \
        --vco-p 'v(inn)' --vco-n 'v(inp)' --div 'v(div)' --p 'v(p0),v(p1),v(p2),v(p3),v(p4)' \
        --latency 0 --skip 0 --threshold "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" --vdd "$vdd" \
        --require-static 8:22 > "$work/mmd_ratios.log" 2> "$work/mmd_ratios.err"; then
      cat "$work/mmd_ratios.err" >&2
      echo "crossings: the ratio check failed at $corner" >&2; failed=1
    fi
  done
fi

# Figures and what judges them: a row of the specification or a block budget of
# the architecture. Block powers are budgeted at tt, so they are printed alone.
# bench figure rule low high source
rules() {
  cat <<'EOF'
bias startup_us max - 2 bias budget, start-up
bias vcm_zout_max_kohm_to_10mhz max - 0.5 bias budget, vcm impedance to 10 MHz
bias icpp_ua info - - -
bias icpi_ua info - - -
bias vcm_err_mv info - - -
bias power_mw info - - tt budget 0.4 mW
bias ipd_ua info - - -
pfd up_width_ps range 300 800 pfd budget, reset pulse (DR-11)
pfd dn_width_ps range 300 800 pfd budget, reset pulse (DR-11)
pfd skew_ps abs - 10 pfd budget, up/dn skew
pfd skew_b_ps abs - 10 pfd budget, up/dn skew
pfd up_peak_ratio info - - -
pfd late_up_width_ps info - - -
pumpdc cpp_mismatch_abs_pct max - 1.5 chargepump budget over vdd/2 +-0.25 V (DR-14)
pumpdc cpi_mismatch_abs_pct max - 5 chargepump budget over vdd/2 +-0.25 V
pumpdc cpp_up_ua info - - -
pumpdc cpi_up_ua info - - -
pumpdc cpp_window_low_v info - - -
pumpdc cpp_window_high_v info - - -
pumpdc cpp_trim_ratio_code0 info - - -
pumpdc cpp_trim_ratio_code63 info - - -
pumpdc pump_off_na info - - -
lfac amp_dc_gain_db min 60 - loopfilter budget, op-amp gain
lfac amp_ugf_mhz min 30 - loopfilter budget, op-amp unity gain
lfac amp_noise_nv max - 15 loopfilter budget, op-amp noise at 1 MHz
lfac loop_fc_mhz range 0.8 1.2 rows bandwidth_low, bandwidth_high (tt loop values)
lfac loop_pm_deg min 50 - row phase_margin (tt loop values)
lfac vco_band info - - -
lfac vco_vint_v info - - -
lfac vcm_zout_10mhz_ohm info - - -
lfac preset_high_vint_v info - - -
lfac preset_low_release_step_mv info - - -
lfac preset_high_release_step_mv info - - -
lfac lf_off_ua info - - -
vco fmin_mhz max - 1805 row band_low_edge
vco fmax_mhz min 1880 - row band_high_edge
vco overlap_pct min 30 - row band_overlap
vco reach_margin_mhz min 2 - vco budget, reach from v_mid
vco ki_spread max - 1.5 vco budget, local Ki spread
vco swing_v min 0.6 - vco budget, swing in band 8 at v_mid
vco swing_min_v min 0.6 - vco budget, swing at all 128 points
vco ki_mhz_per_v info - - -
vco kp_mhz_per_v info - - -
vco power_mw info - - tt budget 4 mW
vco off_current_ua info - - -
vco off_swing_v info - - -
vco_start start_b0_ns max - 3000 sequence, bias and VCO start in 3 us
vco_start start_b15_ns max - 3000 sequence, bias and VCO start in 3 us
vco_start start_swing_b0_v info - - -
vco_start start_swing_b15_v info - - -
vco_start start_f_b0_mhz info - - -
vco_start start_f_b15_mhz info - - -
mmd ratio_errors max - 0 row divider_ratios (short run)
mmd periods info - - -
mmd div_rise_ps max - 100 mmd budget, div edges
mmd div_fall_ps max - 100 mmd budget, div edges
mmd mmd_power_mw info - - tt budget 3.6 mW
mmd mmd_off_ua info - - -
lobuf lo_swing_mvpp min 1000 - row lo_swing
lobuf lo_swing_high_mvpp min 1000 - row lo_swing
lobuf lo_p_duty_pct range 47 53 lobuf budget, duty 50 +-3 %
lobuf lo_n_duty_pct range 47 53 lobuf budget, duty 50 +-3 %
lobuf lo_p_duty_high_pct range 47 53 lobuf budget, duty 50 +-3 %
lobuf lo_n_duty_high_pct range 47 53 lobuf budget, duty 50 +-3 %
lobuf lo_cross_rise_frac range 0.47 0.53 lobuf budget, crossing as duty
lobuf lo_cross_fall_frac range 0.47 0.53 lobuf budget, crossing as duty
lobuf lo_cross_rise_high_frac range 0.47 0.53 lobuf budget, crossing as duty
lobuf lo_cross_fall_high_frac range 0.47 0.53 lobuf budget, crossing as duty
lobuf lobuf_power_mw info - - tt budget 6 mW
lobuf lobuf_off_ua info - - -
powerdown current_ua max - 10 row powerdown_current
EOF
}

# judge CORNER BENCH LOG: one line a figure, the last 'name = value' of the log
judge() {
  local corner=$1 bench=$2 log=$3
  rules | awk -v corner="$corner" -v bench="$bench" -v file="$log" '
    BEGIN {
      while ((getline line < file) > 0) {
        n = split(line, field, " ")
        if (n >= 3 && field[2] == "=") value[field[1]] = field[3]
      }
    }
    $1 != bench { next }
    {
      figure = $2; rule = $3; low = $4; high = $5
      about = ""; for (i = 6; i <= NF; i++) about = about (i > 6 ? " " : "") $i
      if (!(figure in value)) {
        printf "%-12s %-9s %-30s missing\n", corner, bench, figure
        missing++; next
      }
      v = value[figure]
      if (v == "none" && rule == "max") {
        verdict = "MISS"; limit = "<= " high " (not reached)"
      } else if (v !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) {
        printf "%-12s %-9s %-30s garbled %s\n", corner, bench, figure, v
        missing++; next
      } else if (rule == "info") {
        verdict = "-"; limit = ""
      } else if (rule == "min") {
        verdict = (v + 0 >= low + 0) ? "PASS" : "MISS"; limit = ">= " low
      } else if (rule == "max") {
        verdict = (v + 0 <= high + 0) ? "PASS" : "MISS"; limit = "<= " high
      } else if (rule == "abs") {
        verdict = ((v + 0 < 0 ? -v : v + 0) <= high + 0) ? "PASS" : "MISS"; limit = "|x| <= " high
      } else if (rule == "range") {
        verdict = (v + 0 >= low + 0 && v + 0 <= high + 0) ? "PASS" : "MISS"; limit = low " to " high
      } else {
        printf "crossings: unknown rule %s\n", rule > "/dev/stderr"; missing++; next
      }
      if (v != "none") v = sprintf("%.6g", v)
      printf "%-12s %-9s %-30s %12s  %-4s  %-18s %s\n", corner, bench, figure, v, verdict, limit, (about == "-" ? "" : about)
    }
    END { exit missing > 0 }'
}

table=$top/figures.txt
: > "$table"
for corner in "${corners[@]}"; do
  for bench in "${benches[@]}"; do
    log=$top/$corner/$bench.log
    if [ "$bench" = mmd ]; then
      log=$top/$corner/mmd.figures
      cat "$top/$corner/mmd.log" "$top/$corner/mmd_ratios.log" > "$log" 2>/dev/null || true
    fi
    judge "$corner" "$bench" "$log" >> "$table" || failed=1
  done
done
cat "$table"

# CPU seconds of every deck
for corner in "${corners[@]}"; do
  for bench in "${benches[@]}"; do
    echo "cpu_s $corner $bench $(cat "$top/$corner/$bench.cpu" 2>/dev/null | tail -1)"
  done
done

misses=$(awk '$5 == "MISS"' "$table" | wc -l)
echo "crossings: $misses figures missed their row or budget (a result, listed above)"
[ $failed -eq 0 ] || { echo "crossings: a simulation failed or a figure is missing" >&2; exit 1; }
