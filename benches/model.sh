#!/usr/bin/env bash
# Loop model at one corner: block decks, the parameter file they give, model figures
# With the argument blocks it runs only the decks of the blocks other than the VCO and
# the divider, and leaves their part of the parameter file in blocks.params; the loop
# bench gives its band and vint in LIFSYNTH_CHANNEL and adds its own oscillator fit.
set -euo pipefail
root=$PWD
. benches/lib/spice_env.sh
. benches/lib/block_deck.sh

parts=${1:-all}
case $parts in all|blocks) ;; *) echo "usage: bash benches/model.sh [blocks]" >&2; exit 2 ;; esac
corner=${SIGNOFF_CORNER:-${LIFSYNTH_CORNER:-tt}}
work=${SIGNOFF_DIR:-${LIFSYNTH_WORK:-$root/build/model/bench/$corner}}
[ "$parts" = all ] || work=${LIFSYNTH_MODEL_WORK:?the blocks part needs LIFSYNTH_MODEL_WORK}
mkdir -p "$work"
start_seconds=$SECONDS

# The VCO noise deck's copy steps its kicks at 10 ps and holds the tank at 8 bias
# points, against the deck's own 2.5 ps and 16, which moved its estimate by 0.01 dB
# (doc/model.md). The pump mismatch takes fixed seeds 1 to 10.
noise_kicks=24
noise_step=10p
noise_points=8
mismatch_samples=10
mismatch_deck=benches/pumpmm.sp

# The blocks part runs no make. The loop bench starts it alongside its own decks, and
# under signoff several such makes in one build tree would race with each other.
model=$root/build/bin/lifsynth_model
if [ "$parts" = all ]; then
  make -s model measure > "$work/build.log" 2>&1 || { tail -30 "$work/build.log" >&2; exit 1; }
fi

# models and cells
if [ -n "${SIGNOFF_HEADER:-}" ]; then
  header=$SIGNOFF_HEADER
  cells=$SIGNOFF_NETLIST
  vdd=$SIGNOFF_VDD
  temp=$SIGNOFF_TEMP
else
  spice_env "$work"
  header=$work/header.spice
  cells=$work/cells.spice
  corner_header "$corner" > "$header"
  vdd=$(awk '/^\.param vdd=/ { sub(/.*=/, ""); print }' "$header")
  temp=$(awk '/^\.temp / { print $2 }' "$header")
  for cell in bias pfd chargepump loopfilter preset vco coil div23_cml div23 lobuf railflag; do cat "$(cell_file "$cell")" || exit 1; done > "$cells"
fi
cp ip/mmd.spice "$work/mmd.spice"
grep -v '^\.include' ip/lifsynth_analog.spice > "$work/analog.spice"

# deck NAME SOURCE [PARAMETERS]: the source's title, the models, cells and kit cells,
# then its body without its own includes of cells; other includes are made absolute
deck() {
  local name=$1 source=$2 parameters=${3:-}
  block_body "$source" "$work/$name.body"
  kit_cells "$work/$name.body" "$cells" "$work/$name.kit.spice"
  block_deck "$source" "$header" "$cells" "$work/$name.kit.spice" "$work/$name.body" "$parameters" > "$work/$name.sp"
}

# top_deck NAME SOURCE: a deck of the analog top or its control part, with the
# divider's and the top's own netlists included after the kit cells, which are
# looked up in them as well
top_deck() {
  local name=$1 source=$2
  block_body "$source" "$work/$name.own"
  { echo ".include $work/mmd.spice"; echo ".include $work/analog.spice"; cat "$work/$name.own"; } > "$work/$name.body"
  kit_cells "$work/$name.body" "$cells" "$work/$name.kit.spice"
  block_deck "$source" "$header" "$cells" "$work/$name.kit.spice" "$work/$name.body" > "$work/$name.sp"
}

# run AT_ONCE NAME...: runs the decks, at most AT_ONCE ngspice processes at a time
# with any that run in the background, and fails on any ngspice error. Notes on
# stderr go to NAME.err, where they cannot split a figure line of the log.
run() {
  local at_once=$1 name status=0 pids=()
  shift
  for name in "$@"; do
    # outside signoff a folder's finished decks may be kept while the rest is mended
    if [ "${LIFSYNTH_REUSE:-0}" = 1 ] && [ -z "${SIGNOFF_DIR:-}" ] && [ "$(cat "$work/$name.status" 2>/dev/null)" = 0 ]; then
      echo "reusing $work/$name.log" >&2
      continue
    fi
    rm -f "$work/$name.status"
    while [ "$(jobs -rp | wc -l)" -ge "$at_once" ]; do wait -n || true; done
    ( cd "$work" && { ngspice -b "$name.sp" > "$name.log" 2> "$name.err" && echo 0 || echo 1; } > "$name.status" ) &
    pids+=($!)
  done
  [ ${#pids[@]} -eq 0 ] || wait "${pids[@]}" || true
  for name in "$@"; do
    if [ "$(cat "$work/$name.status" 2>/dev/null)" != 0 ]; then
      echo "ngspice failed in $name, see $work/$name.log and $name.err" >&2; status=1
    elif spice_failed "$work/$name.log" "$work/$name.err"; then
      echo "ngspice reported an error in $name, see $work/$name.log and $name.err" >&2; status=1
    fi
  done
  [ $status -eq 0 ] || exit 1
}

# value NAME LOG: the last 'NAME = number' of a log
value() {
  awk -v n="$1" '$1 == n && $2 == "=" { v = $3 } END { if (v == "") exit 1; print v }' "$2" \
    || { echo "no $1 in $2" >&2; exit 1; }
}

# the loop filter's passives as drawn, each on its own source
netlist_text "$cells" | awk '
  tolower($1) == ".subckt" { inside = ($2 == "loopfilter") }
  tolower($1) == ".ends" { inside = 0 }
  inside && $1 ~ /^x(rp|r4p|rv|r4i|rref)$/ {
    name = substr($1, 2); line = "x" name " a" name " 0 0"
    for (i = 5; i <= NF; i++) line = line " " $i
    print line; print "v" name " a" name " 0 dc 0.1"; found[name] = 1 }
  inside && $1 ~ /^x(cp|c4p|cv|cvcm|ci|c4i|cref)$/ {
    name = substr($1, 2); line = "x" name " a" name " 0"
    for (i = 4; i <= NF; i++) line = line " " $i
    print line; print "v" name " a" name " 0 dc 0 ac 1"; found[name] = 1 }
  END {
    n = split("rp r4p rv r4i rref cp c4p cv cvcm ci c4i cref", names, " ")
    for (i = 1; i <= n; i++) if (!(names[i] in found)) { print "loop filter has no x" names[i] > "/dev/stderr"; exit 1 }
  }' > "$work/passives.spice"
{
  head -1 benches/model/passives.sp
  echo ".include $header"
  echo ".include $work/passives.spice"
  tail -n +2 benches/model/passives.sp
} > "$work/passives.sp"

# block decks of the other benches, and this bench's own
deck pumpdc benches/pumpdc.sp
deck pfd benches/pfd.sp
# The reset is read at an 8 ps step, a quarter of the deck's CPU at 2 ps, and comes
# out 0.3 to 0.6 ps longer (doc/model.md). The deck keeps 2 ps for its own bench.
sed -i 's/^\.tran 2p 42n$/.tran 8p 42n/' "$work/pfd.sp"
grep -q '^\.tran 8p 42n$' "$work/pfd.sp" || { echo "no .tran 2p 42n in benches/pfd.sp to run at 8 ps" >&2; exit 1; }
# the detector's input skew with ref and div driven as in the loop, on the top's own
# detector level and the divider's output stage
top_deck pfdskew benches/pfd_skew.sp
# the preset taps and the op-amp output's approach to a new tap, through the top
top_deck preset benches/preset.sp
deck bias benches/bias.sp
deck pumpnoise benches/model/pumpnoise.sp
# The model reads only the op-amp's and the vcm buffer's figures from the loop
# filter's deck, at the channel's band and vint. Its copy is given them rather than
# searching for them with seven tank transients, and leaves out the two preset runs.
lfac_deck() {
  deck lfac benches/lfac.sp
  sed -i "s/^\.param channel_band=-1 channel_vint=0.6 presets=1\$/.param channel_band=$1 channel_vint=$2 presets=0/" "$work/lfac.sp"
  grep -q "^\.param channel_band=$1 channel_vint=$2 presets=0\$" "$work/lfac.sp" \
    || { echo "no .param channel_band=-1 channel_vint=0.6 presets=1 in benches/lfac.sp to set" >&2; exit 1; }
}
# vco_part NAME FIRST LAST KI_BAND: a copy of the vco deck that runs points FIRST to
# LAST of it, with the gain band given for the last five points
vco_part() {
  deck "$1" benches/vco.sp
  sed -i "s/^\.param first_point=0 last_point=132 ki_band_given=-1\$/.param first_point=$2 last_point=$3 ki_band_given=$4/" "$work/$1.sp"
  grep -q "^\.param first_point=$2 last_point=$3 ki_band_given=$4\$" "$work/$1.sp" \
    || { echo "no .param first_point=0 last_point=132 ki_band_given=-1 in benches/vco.sp to set" >&2; exit 1; }
}
# sample_deck NAME SOURCE SEED: a block deck on the kit's mismatch libraries at this
# corner with the sample's own seed, as signoff draws its samples
sample_deck() {
  local name=$1 source=$2 seed=$3
  sed -E 's/^(\.lib [^ ]*corner(MOSlv|MOShv)\.lib mos_[a-z]+)[[:space:]]*$/\1_mismatch/
    s/^(\.lib [^ ]*corner(RES|CAP|HBT)\.lib [a-z]+_[a-z]+)[[:space:]]*$/\1_mismatch/
    /^\.option seed/d' "$header" > "$work/$name.header.spice"
  echo ".option seed=$seed" >> "$work/$name.header.spice"
  [ "$(grep -c '_mismatch$' "$work/$name.header.spice")" = 5 ] \
    || { echo "no MOS, resistor, capacitor and HBT libraries to switch to mismatch in $header" >&2; exit 1; }
  block_body "$source" "$work/$name.body"
  kit_cells "$work/$name.body" "$cells" "$work/$name.kit.spice"
  block_deck "$source" "$work/$name.header.spice" "$cells" "$work/$name.kit.spice" "$work/$name.body" > "$work/$name.sp"
}

if [ "$parts" = all ]; then
  # The vco deck, the longest, runs in three parts: bands 0 to 7 and 8 to 15 side by
  # side, with the other decks one at a time beside them, then the gain and swing
  # points in the band nearest 1842 MHz at v_mid, which the table gives.
  vco_part vco_low 0 63 -1
  vco_part vco_high 64 127 -1
  deck vco_cap benches/vco_cap.sp
  deck varlag benches/model/varlag.sp

  # the slopes of the detector's inputs, with the top's wire loads on them
  wires=$(awk '
    tolower($1) == ".subckt" { cell = $2 }
    cell == "lifsynth_control" && ($1 == "cw_ref" || $1 == "cw_div") { print $1 "=" $4; n++ }
    END { if (n != 2) exit 1 }' ip/lifsynth_analog.spice | tr '\n' ' ') \
    || { echo "no wire loads cw_ref and cw_div in lifsynth_control of ip/lifsynth_analog.spice" >&2; exit 1; }
  deck edgeslope benches/model/edgeslope.sp "$wires"
  sed -i "s|^\.include $work/edgeslope.kit.spice|&\n.include $work/mmd.spice|" "$work/edgeslope.sp"

  # each pump's up/dn mismatch in kit-mismatch samples with fixed seeds
  samples=()
  for seed in $(seq 1 $mismatch_samples); do
    sample_deck "mismatch_$seed" "$mismatch_deck" "$seed"
    samples+=("mismatch_$seed")
  done
  run 3 vco_low vco_high pfdskew preset pfd pumpdc vco_cap bias varlag pumpnoise passives edgeslope "${samples[@]}"

  # the channel from the two halves of the table: the band nearest 1842 MHz at v_mid,
  # between vint steps 3 and 4 as the whole deck chooses its gain band, and the vint
  # of 1842 MHz in it, between the two table points around it
  channel=$(cat "$work/vco_low.log" "$work/vco_high.log" | awk -v vdd=$vdd '
    $1 ~ /^tune_v[0-9]+$/ && $2 == "=" { v[substr($1, 7) + 0] = $3 }
    $1 ~ /^tune_b[0-9]+_v[0-9]+$/ && $2 == "=" { split(substr($1, 7), part, "_v"); f[part[1] + 0, part[2] + 0] = $3; n++ }
    END {
      if (n != 128 || v[3] == "" || v[4] == "") exit 1
      mid = (vdd / 2 - v[3]) / (v[4] - v[3])
      for (b = 0; b < 16; b++) {
        d = f[b, 3] + mid * (f[b, 4] - f[b, 3]) - 1842; if (d < 0) d = -d
        if (b == 0 || d < best) { best = d; band = b }
      }
      x = f[band, 0] > 1842 ? v[0] : v[7]
      for (k = 0; k < 7; k++) if (f[band, k] <= 1842 && f[band, k + 1] > 1842) x = v[k] + (1842 - f[band, k]) * (v[k + 1] - v[k]) / (f[band, k + 1] - f[band, k])
      if (x < 0.25) x = 0.25
      if (x > vdd - 0.25) x = vdd - 0.25
      printf "%d %.4f\n", band, x }') || { echo "the two halves of the vco table do not give 128 points" >&2; exit 1; }
  read -r channel_band channel_vint <<< "$channel"

  # The VCO's phase noise at the channel's band and vint, from a copy of its noise
  # deck at a longer step with fewer bias points. It is the longest deck left and
  # runs in the background while the rest run beside it.
  deck vco_noise benches/vco_noise.sp
  noise_line="channel_band=$channel_band channel_vint=$channel_vint kick_count=$noise_kicks kick_step=$noise_step bias_count=$noise_points"
  sed -i "s/^\.param channel_band=-1 channel_vint=0.6 kick_count=24 kick_step=2.5p bias_count=16\$/.param $noise_line/" "$work/vco_noise.sp"
  grep -q "^\.param $noise_line\$" "$work/vco_noise.sp" \
    || { echo "no .param channel_band=-1 channel_vint=0.6 kick_count=24 kick_step=2.5p bias_count=16 in benches/vco_noise.sp to set" >&2; exit 1; }
  # a job reaped by the waits below keeps no status, so the job leaves a file
  rm -f "$work/vco_noise.passed"
  ( run 1 vco_noise && touch "$work/vco_noise.passed" ) &
  noise_job=$!

  vco_part vco_gain 128 132 "$channel_band"
  lfac_deck "$channel_band" "$channel_vint"
  run 3 vco_gain lfac
  # the three parts make the log that the rest of the bench reads
  cat "$work/vco_low.log" "$work/vco_high.log" "$work/vco_gain.log" > "$work/vco.log"

  # divider delay at the tank's swing and common mode, from the divider's own deck
  swing=$(value swing_v "$work/vco.log")
  deck divdelay benches/divdelay.sp "vdd_run=$vdd tstep=10e-12 ftank=1842e6 tank_peak=$swing tank_cm=$(awk -v v=$vdd 'BEGIN { print v / 2 }')"
  sed -i "s|^\.include $work/divdelay.kit.spice|&\n.include $work/mmd.spice|" "$work/divdelay.sp"

  # edge jitter from .noise of the stages that drive the detector's inputs, over
  # their slopes
  slopes=$(awk '$1 ~ /^slope_[a-z]+_[a-z]+_v_per_ns$/ && $2 == "=" { n = $1; sub(/_v_per_ns$/, "", n); printf "%s=%s ", n, $3; k++ }
    END { if (k != 8) exit 1 }' "$work/edgeslope.log") || { echo "no eight slopes in $work/edgeslope.log" >&2; exit 1; }
  deck edgenoise benches/model/edgenoise.sp "$wires $slopes"
  sed -i "s|^\.include $work/edgenoise.kit.spice|&\n.include $work/mmd.spice|" "$work/edgenoise.sp"
  run 3 divdelay edgenoise
  wait $noise_job || true
  [ -f "$work/vco_noise.passed" ] || { echo "the VCO noise deck failed, see $work/vco_noise.log" >&2; exit 1; }

  # the noise deck's own arithmetic, with the flicker devices of its bench
  flicker_devices=$(awk '
    $1 == "name" { bench = $3 }
    bench == "\"vco_noise\"" && $1 == "post" { for (i = 1; i <= NF; i++) if ($i == "--flicker-devices") print $(i + 1) }' \
    benches/lifsynth_benches.toml | tr -d '"')
  [ -n "$flicker_devices" ] || { echo "no --flicker-devices in the vco_noise bench of benches/lifsynth_benches.toml" >&2; exit 1; }
  "$root/build/bin/lifsynth_measure" vco-noise --folder "$work" --flicker-devices "$flicker_devices" \
    --params "$work/vco_noise.params" > "$work/vco_noise_post.log" \
    || { cat "$work/vco_noise_post.log" >&2; echo "the VCO noise arithmetic failed" >&2; exit 1; }
else
  # the loop bench gives its own band and the fit's starting vint, and runs these
  # decks one at a time beside its own
  read -r channel_band channel_vint <<< "${LIFSYNTH_CHANNEL:?the blocks part needs LIFSYNTH_CHANNEL, the band and vint}"
  lfac_deck "$channel_band" "$channel_vint"
  run 1 pfdskew preset pfd lfac pumpdc bias pumpnoise passives
fi
spice_seconds=$((SECONDS - start_seconds))

# parameter file, the blocks' part first
params=$work/model.params
blocks=$work/blocks.params
{
  echo "# lifsynth loop model parameters at corner $corner, written by benches/model.sh"
  echo "# from the block decks in this folder (schematic)"
  echo "fref_hz = 104e6"
  awk -v v=$vdd -v t=$temp -v cm="$(value vcm_mv "$work/bias.log")" 'BEGIN {
    printf "vdd_v = %s\nvcm_v = %.6g\n", v, cm / 1000
    printf "vint_min_v = 0.25\nvint_max_v = %.6g\ntemperature_k = %.6g\n", v - 0.25, t + 273.15 }'
  # the taps as the preset deck settles them, and its op-amp output's time constant
  # towards v_hi after the step from v_lo
  echo "v_lo_v = $(value tap_lo_v "$work/preset.log")"
  echo "v_mid_v = $(value tap_mid_v "$work/preset.log")"
  echo "v_hi_v = $(value tap_hi_v "$work/preset.log")"
  echo "preset_tau_s = $(awk -v t="$(value tau_ns "$work/preset.log")" 'BEGIN { print t * 1e-9 }')"

  # filter passives as drawn at this corner, the varactor loads, the pump's own
  # output capacitance and the top's wire estimate
  wire_iprop=$(awk '$1 == "cw_iprop" { v = $4; sub(/f$/, "e-15", v); print v }' ip/lifsynth_analog.spice)
  wire_iint=$(awk '$1 == "cw_iint" { v = $4; sub(/f$/, "e-15", v); print v }' ip/lifsynth_analog.spice)
  [ -n "$wire_iprop" ] && [ -n "$wire_iint" ] || { echo "no wire loads of iprop and iint in ip/lifsynth_analog.spice" >&2; exit 1; }
  echo "rp_ohm = $(value r_rp "$work/passives.log")"
  echo "cp_f = $(value c_cp "$work/passives.log")"
  echo "c_iprop_f = $(awk -v a="$(value pump_prop_c_f "$work/pumpnoise.log")" -v b=$wire_iprop 'BEGIN { print a + b }')"
  echo "r4p_ohm = $(value r_r4p "$work/passives.log")"
  echo "c4p_f = $(value c_c4p "$work/passives.log")"
  echo "rv_ohm = $(value r_rv "$work/passives.log")"
  echo "c_vcmp_f = $(value c_cv "$work/passives.log")"
  echo "c_vcm_f = $(value c_cvcm "$work/passives.log")"
  echo "r_buffer_ohm = $(value vcm_zout_1mhz_ohm "$work/lfac.log")"
  echo "ci_f = $(value c_ci "$work/passives.log")"
  echo "c_iint_f = $(awk -v a="$(value pump_int_c_f "$work/pumpnoise.log")" -v b=$wire_iint 'BEGIN { print a + b }')"
  echo "opamp_gain = $(awk -v g="$(value amp_dc_gain_db "$work/lfac.log")" 'BEGIN { print 10 ^ (g / 20) }')"
  echo "opamp_ugf_hz = $(awk -v f="$(value amp_ugf_mhz "$work/lfac.log")" 'BEGIN { print f * 1e6 }')"
  echo "r_ref_ohm = $(value r_rref "$work/passives.log")"
  echo "c_ref_f = $(value c_cref "$work/passives.log")"
  echo "r4i_ohm = $(value r_r4i "$work/passives.log")"
  echo "c4i_f = $(value c_c4i "$work/passives.log")"

  # detector reset: the aligned pulse, while both pumps conduct
  echo "pfd_reset_s = $(awk -v u="$(value up_width_ps "$work/pfd.log")" -v d="$(value dn_width_ps "$work/pfd.log")" 'BEGIN { print (u + d) / 2 * 1e-12 }')"
  echo "pfd_skew_s = $(awk -v s="$(value pfd_skew_ps "$work/pfdskew.log")" 'BEGIN { print s * 1e-12 }')"
  # The sequencer waits 3 us for bias and VCO start, and no figure depends on the
  # start within it, so the bias cell's start-up time stands in for the VCO's.
  echo "vco_start_s = $(awk -v s="$(value startup_us "$work/bias.log")" 'BEGIN { print s * 1e-6 }')"

  # op-amp and vcm noise at 1 MHz, where the loop no longer suppresses them; each
  # pump's output noise over frequency with both pumps conducting
  echo "opamp_noise_v2_hz = $(awk -v n="$(value amp_noise_nv "$work/lfac.log")" 'BEGIN { print (n * 1e-9) ^ 2 }')"
  echo "vcm_noise_v2_hz = $(awk -v n="$(value vcm_noise_nv_1mhz "$work/bias.log")" 'BEGIN { print (n * 1e-9) ^ 2 }')"
  awk '
    $1 == "pump_noise_row" { print $2, $3, $4; n++ }
    END { if (n < 2) { print "no pump_noise_row lines" > "/dev/stderr"; exit 1 } }' "$work/pumpnoise.log" > "$work/pump_noise.txt" \
    || { echo "no pump noise table in $work/pumpnoise.log" >&2; exit 1; }
  echo
  echo "table pump_noise freq_hz prop_a2_per_hz int_a2_per_hz"
  cat "$work/pump_noise.txt"
  echo "end"

  # up currents by code; down in the ratio that the pump shows at code 32
  awk -v pu="$(value cpp_up_ua "$work/pumpdc.log")" -v pd="$(value cpp_dn_ua "$work/pumpdc.log")" \
      -v iu="$(value cpi_up_ua "$work/pumpdc.log")" -v id="$(value cpi_dn_ua "$work/pumpdc.log")" '
    $1 ~ /^cpp_ua_code[0-9]+$/ && $2 == "=" { p[substr($1, 12) + 0] = $3 }
    $1 ~ /^cpi_ua_code[0-9]+$/ && $2 == "=" { i[substr($1, 12) + 0] = $3 }
    END {
      print "\ntable pump code prop_up_a prop_dn_a int_up_a int_dn_a"
      for (c = 0; c < 64; c++) if (c in p && c in i)
        printf "%d %.6g %.6g %.6g %.6g\n", c, p[c] * 1e-6, p[c] * pd / pu * 1e-6, i[c] * 1e-6, i[c] * id / iu * 1e-6
      print "end"
    }' "$work/pumpdc.log"
} > "$blocks"
if [ "$parts" = blocks ]; then
  echo "blocks_params = $blocks"
  exit 0
fi

# the oscillator's and divider's part, and the figures' group
{
  cat "$blocks"
  echo
  echo "# pump mismatch in kit-mismatch samples ($mismatch_deck), signed, at out = vdd/2"
  echo "table pump_mismatch seed prop_pct int_pct"
  for seed in $(seq 1 $mismatch_samples); do
    echo "$seed $(value mid_mismatch_pct "$work/mismatch_$seed.log") $(value int_mid_mismatch_pct "$work/mismatch_$seed.log")"
  done
  echo "end"
  echo
  echo "# VCO phase noise from benches/vco_noise.sp at band $channel_band and vint $channel_vint V"
  cat "$work/vco_noise.params"
  echo
  echo "# edge jitter of the detector's inputs from .noise of their stages (benches/model/edgenoise.sp)"
  echo "edge_ref_jitter_s = $(awk -v f="$(value edge_ref_jitter_fs "$work/edgenoise.log")" 'BEGIN { print f * 1e-15 }')"
  echo "edge_div_jitter_s = $(awk -v f="$(value edge_div_jitter_fs "$work/edgenoise.log")" 'BEGIN { print f * 1e-15 }')"
  echo
  echo "# oscillator and divider"
  echo "cvar_prop_f = $(awk -v a="$(value cvprop_mid_ff "$work/vco_cap.log")" 'BEGIN { print a * 1e-15 }')"
  echo "cvar_int_f = $(awk -v a="$(value cvint_mid_ff "$work/vco_cap.log")" 'BEGIN { print a * 1e-15 }')"
  for lag in ki_hf_ratio ki_tau_s kp_hf_ratio kp_tau_s; do
    echo "$lag = $(value $lag "$work/varlag.log")"
  done
  echo "div_delay_s = $(awk -v a="$(value div_delay_0 "$work/divdelay.log")" -v b="$(value div_delay_1 "$work/divdelay.log")" 'BEGIN { print (a + b) / 2 }')"

  # f(vint) of every band with the local slope from neighbouring points
  awk '
    $1 ~ /^tune_v[0-9]+$/ && $2 == "=" { k = substr($1, 7); v[k] = $3; if (k + 0 > kmax) kmax = k + 0 }
    $1 ~ /^tune_b[0-9]+_v[0-9]+$/ && $2 == "=" { split(substr($1, 7), part, "_v"); f[part[1] + 0, part[2] + 0] = $3 * 1e6; bands[part[1] + 0] = 1 }
    END {
      print "\ntable tuning band vint_v freq_hz ki_hz_per_v"
      for (b = 0; b < 16; b++) {
        if (!(b in bands)) { print "no tuning of band " b > "/dev/stderr"; exit 1 }
        for (k = 0; k <= kmax; k++) {
          lo = k > 0 ? k - 1 : k; hi = k < kmax ? k + 1 : k
          printf "%d %.6g %.9g %.6g\n", b, v[k], f[b, k], (f[b, hi] - f[b, lo]) / (v[hi] - v[lo])
        }
      }
      print "end"
    }' "$work/vco.log"

  # Kp of the band that the vco bench reads, scaled to the others as f^3, as the
  # gain of a varactor on an LC tank goes
  awk -v kp="$(value kp_mhz_per_v "$work/vco.log")" -v kb="$(value ki_band "$work/vco.log")" -v vm=$(awk -v v=$vdd 'BEGIN { print v / 2 }') '
    $1 ~ /^tune_v[0-9]+$/ && $2 == "=" { v[substr($1, 7) + 0] = $3 }
    $1 ~ /^tune_b[0-9]+_v[0-9]+$/ && $2 == "=" { split(substr($1, 7), part, "_v"); f[part[1] + 0, part[2] + 0] = $3 }
    END {
      # each band at v_mid, interpolated between the two points around it
      for (b = 0; b < 16; b++) {
        for (k = 0; v[k + 1] != "" && v[k + 1] < vm; k++) ;
        mid[b] = f[b, k] + (f[b, k + 1] - f[b, k]) * (vm - v[k]) / (v[k + 1] - v[k])
      }
      print "\ntable kp band kp_hz_per_v"
      for (b = 0; b < 16; b++) printf "%d %.6g\n", b, kp * 1e6 * (mid[b] / mid[kb]) ^ 3
      print "end"
    }' "$work/vco.log"

} > "$params"

# the model, which refuses a file with a missing, garbled or unknown value
"$model" figures --params "$params" --noise-table "$work/phase_noise.txt" > "$work/figures.log" \
  || { echo "the model failed on $params" >&2; exit 1; }
cat "$work/figures.log"

# the sources' own figures
grep -E '^phase_noise(_white|_flicker|_fm)?_dbc = ' "$work/vco_noise_post.log" | sed 's/^/vco_/'
grep -E '^edge_[a-z]+_jitter_fs = ' "$work/edgenoise.log"
grep -E '^pump_(prop|int)_flicker_10khz_over_1mhz = ' "$work/pumpnoise.log"

# CPU of this corner: ngspice and the model, as children of this shell (times is
# written to a file because in a pipe it would run in a subshell with no children)
times > "$work/times.txt"
awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/); printf "cpu_minutes = %.2f\n", u[1] + u[2] / 60 + s[1] + s[2] / 60 }' "$work/times.txt"
echo "wall_minutes = $(awk -v s=$((SECONDS - start_seconds)) 'BEGIN { printf "%.2f", s / 60 }')"
echo "spice_wall_minutes = $(awk -v s=$spice_seconds 'BEGIN { printf "%.2f", s / 60 }')"
