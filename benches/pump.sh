#!/usr/bin/env bash
# Reference spur from the pumps' ripple on vprop and vint in lock and the VCO's measured gains
set -euo pipefail
root=$PWD
. benches/lib/spice_env.sh
. benches/lib/block_deck.sh

corner=${SIGNOFF_CORNER:-${LIFSYNTH_CORNER:-tt}}
work=${SIGNOFF_DIR:-${LIFSYNTH_WORK:-$root/build/pump/$corner}}
mkdir -p "$work"
measure=$root/build/bin/lifsynth_measure
[ -x "$measure" ] || { echo "missing $measure: run make measure" >&2; exit 1; }
# the lock deck runs lifsynth_measure and reads the modulator record from the project
export ROOT=$root

channel_mhz=1842
gain_band=8

# models and cells
bench_models "$work" "$corner" bias pfd chargepump loopfilter preset vco coil
half=$(awk -v v=$vdd 'BEGIN { print v / 2 }')

# deck NAME SOURCE: the source's title, the models, cells and kit cells, then its body
deck() {
  local name=$1 source=$2
  block_body "$source" "$work/$name.body"
  kit_cells "$work/$name.body" "$cells" "$work/$name.kit.spice"
  block_deck "$source" "$models" "$cells" "$work/$name.kit.spice" "$work/$name.body" > "$work/$name.sp"
}

# run NAME: one deck, its figures in NAME.log and ngspice's notes in NAME.err
run() {
  local name=$1
  (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2> "$name.err") \
    || { echo "ngspice failed in $name, see $work/$name.log and $name.err" >&2; exit 1; }
  if spice_failed "$work/$name.log" "$work/$name.err"; then
    echo "ngspice reported an error in $name, see $work/$name.log and $name.err" >&2; exit 1
  fi
}

# value NAME LOG: the last 'NAME = number' of a log
value() {
  awk -v n="$1" '$1 == n && $2 == "=" { v = $3 } END { if (v == "") exit 1; print v }' "$2" \
    || { echo "no $1 in $2" >&2; exit 1; }
}

# 1. lock: the pfdcp deck finds the offset at which the integral pump's net charge is
# zero under the modulator; its run nearest that point holds the ripple
deck lock benches/pfdcp.sp
sed -i "s|^\.include $work/lock.kit.spice\$|&\n.include $root/ip/mmd.spice|" "$work/lock.sp"
grep -q "^\.include $root/ip/mmd.spice\$" "$work/lock.sp" \
  || { echo "no kit include in the lock deck to put the divider's output stage after" >&2; exit 1; }
run lock
window=$(awk '$1 == ".param" && $2 ~ /^fref=/ {
    for (i = 2; i <= NF; i++) { split($i, pair, "="); p[pair[1]] = pair[2] }
    if (p["lead"] == "" || p["cycles"] == "") exit 1
    print p["lead"], p["cycles"] }' benches/pfdcp.sp) \
  || { echo "no .param fref=... lead=... cycles=... in benches/pfdcp.sp" >&2; exit 1; }
read -r lead cycles <<< "$window"
nearest=$(value nearest_run "$work/lock.log")
lock_offset=$(value static_phase_offset_ps "$work/lock.log")

# 2. VCO gains at v_mid in one band, settled as the vco bench reads them, and that
# band's frequency at v_mid
deck vco_gain benches/vco.sp
sed -i "s/^\.param first_point=0 last_point=132 ki_band_given=-1\$/.param first_point=128 last_point=132 ki_band_given=$gain_band/" "$work/vco_gain.sp"
grep -q "^\.param first_point=128 last_point=132 ki_band_given=$gain_band\$" "$work/vco_gain.sp" \
  || { echo "no .param first_point=0 last_point=132 ki_band_given=-1 in benches/vco.sp to set" >&2; exit 1; }
run vco_gain
kp=$(value kp_mhz_per_v "$work/vco_gain.log")
ki=$(value ki_mhz_per_v "$work/vco_gain.log")
band_mhz=$(awk -v b=$gain_band '$1 == "point" && $2 == "132:" && $4 == b "," && $NF == "MHz" { f = $(NF - 1) }
    END { if (f == "") exit 1; print f }' "$work/vco_gain.log") \
  || { echo "no frequency of band $gain_band at v_mid in $work/vco_gain.log" >&2; exit 1; }

# 3. ripple at 104 MHz over the judged cycles, the gains moved to the channel, the spur
echo "lock_offset_ps = $lock_offset"
echo "lock_run = $nearest"
"$measure" spur --record "$work/run$nearest.txt" --ref 'v(ref_pfd)' --vprop 'v(vprop)' --vint 'v(vint)' \
  --threshold "$half" --vdd "$vdd" --fref 104e6 --lead "$lead" --cycles "$cycles" \
  --kp-mhz-per-v "$kp" --ki-mhz-per-v "$ki" --gain-band-mhz "$band_mhz" --channel-mhz $channel_mhz
