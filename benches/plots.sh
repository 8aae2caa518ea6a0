#!/usr/bin/env bash
# PNG plots for doc/ from finished runs: tuning curves, the lock transients, the
# model against the settling run and the whole transistor loop, and the model's
# output phase noise by source
# usage: benches/plots.sh VCO_RUN_LOG LOCK_TRACE OUTDIR CORNER [COMPARE_TRACE [WHOLE_TRACE [WHOLE_COMPARE_TRACE]]]
#        benches/plots.sh phase-noise TABLE OUTDIR CORNER RUN
set -euo pipefail

# phase noise by source: the table of lifsynth_model figures --noise-table
if [ "${1:-}" = phase-noise ]; then
  [ $# -eq 5 ] || { echo "usage: benches/plots.sh phase-noise TABLE OUTDIR CORNER RUN" >&2; exit 2; }
  table=$2 out=$3 corner=$4 run=$5
  head -1 "$table" | grep -q '^offset_hz total vco pump_prop pump_int resistors opamp_buffer edges modulator$' \
    || { echo "$table is not a phase noise table of lifsynth_model" >&2; exit 1; }
  mkdir -p "$out"
  gnuplot <<GP
set terminal pngcairo size 640,420 font ",9" noenhanced
set output "$out/phase_noise.png"
set logscale x
set format x "%.0s%c"
set xrange [1e4:4e7]
set yrange [-160:-90]
set xlabel "offset (Hz)"
set ylabel "L (dBc/Hz)"
set grid
set key bottom left font ",8"
set title "Phase noise by source at $corner: model estimate from the schematic decks, $run" font ",9"
set label 1 "" at 6e5, -118 point pt 2 ps 1.5 lc rgb "#000000"
set label 2 "" at 3e6, -135 point pt 2 ps 1.5 lc rgb "#000000"
set label 3 "x: the blocking tests' asks" at graph 0.62, graph 0.93 font ",8"
plot "$table" using 1:2 every ::1 with lines lw 2.5 lc rgb "#000000" title "total", \
     "" using 1:9 every ::1 with lines lw 1.5 lc rgb "#c0392b" title "modulator", \
     "" using 1:4 every ::1 with lines lw 1.5 lc rgb "#1f4e9e" title "proportional pump", \
     "" using 1:5 every ::1 with lines lw 1.5 lc rgb "#5dade2" title "integral pump", \
     "" using 1:3 every ::1 with lines lw 1.5 lc rgb "#27ae60" title "VCO", \
     "" using 1:6 every ::1 with lines lw 1.5 lc rgb "#8e44ad" title "filter resistors", \
     "" using 1:7 every ::1 with lines lw 1.5 lc rgb "#d68910" title "op-amp and vcm buffer", \
     "" using 1:8 every ::1 with lines lw 1.5 lc rgb "#7f8c8d" title "detector and divider edges"
GP
  exit 0
fi

vco_log=$1 trace=$2 out=$3 corner=$4 compare=${5:-} whole=${6:-} whole_compare=${7:-}
mkdir -p "$out"
data=$(mktemp -d)
trap 'rm -rf "$data"' EXIT

# tuning table: one column of vint, then one column a band
awk '
  $2 == "=" && $1 ~ /^tune_v[0-9]+$/ { k = substr($1, 7); v[k] = $3; if (k > kmax) kmax = k }
  $2 == "=" && $1 ~ /^tune_b[0-9]+_v[0-9]+$/ {
    split(substr($1, 7), part, "_v"); f[part[1], part[2]] = $3; if (part[1] > bmax) bmax = part[1]
  }
  END {
    if (kmax == "" || bmax == "") exit 1
    for (k = 0; k <= kmax; k++) {
      line = v[k]
      for (b = 0; b <= bmax; b++) line = line " " f[b, k]
      print line
    }
  }' "$vco_log" > "$data/tuning.txt" || { echo "no tuning table in $vco_log" >&2; exit 1; }
bands=$(awk 'NR == 1 { print NF - 1 }' "$data/tuning.txt")

gnuplot <<GP
set terminal pngcairo size 640,420 font ",10" noenhanced
set output "$out/tuning_curves.png"
set xlabel "vint (V)"
set ylabel "f (MHz)"
set key off
set grid
set object 1 rect from graph 0, first 1805 to graph 1, first 1880 fc rgb "#e8f0ff" behind
set title "VCO tuning curves, 16 bands (schematic, vco bench, $corner)"
plot for [b=2:$bands+1] "$data/tuning.txt" using 1:b with linespoints pt 7 ps 0.4 lw 1
GP

# transient FILE TRACE TITLE KEY: raw and corrected per-cycle errors of a trace
transient() {
  gnuplot <<GP
set terminal pngcairo size 640,420 font ",10" noenhanced
set output "$out/$1"
set xlabel "time (us)"
set ylabel "phase error (ps)"
set grid
set key $4
set title "$3"
plot "$2" using 1:2 every ::1 with points pt 7 ps 0.2 lc rgb "#b0b0b0" title "ref to div, raw", \
     "$2" using 1:3 every ::1 with lines lw 1.5 lc rgb "#1f4e9e" title "less the modulator's phase"
GP
}

transient lock_transient.png "$trace" "Settling run, 1842.0 MHz, $corner (schematic, loop bench, lifsynth_measure settle --trace)" "top right"

[ -n "$compare" ] || exit 0
[ -s "$compare" ] || { echo "no comparison trace $compare" >&2; exit 1; }

# comparison FILE TRACE TITLE RUN: model against a run, from lifsynth_model compare --model-trace
comparison() {
  gnuplot <<GP
set terminal pngcairo size 640,420 font ",10" noenhanced
set output "$out/$1"
set xlabel "time after closure (us)"
set ylabel "corrected phase error (ps)"
set grid
set key top right
set title "$3"
set label 1 "lifsynth_model compare --model-trace (schematic run, model)" at graph 0.3, graph 0.7
plot "$2" using 1:2 every ::1 with lines lw 1.5 lc rgb "#1f4e9e" title "$4", \\
     "$2" using 1:3 every ::1 with lines lw 1.5 lc rgb "#c0392b" title "model"
GP
}

comparison model_comparison.png "$compare" "Model against the settling run, 1842.0 MHz, $corner" "settling run"

[ -n "$whole" ] || exit 0
[ -s "$whole" ] || { echo "no whole-loop trace $whole" >&2; exit 1; }
transient whole_loop_transient.png "$whole" "Whole loop on transistors, 1842.0 MHz, $corner (schematic, make loop-transistor)" "bottom left"

[ -n "$whole_compare" ] || exit 0
[ -s "$whole_compare" ] || { echo "no comparison trace $whole_compare" >&2; exit 1; }
comparison whole_loop_model.png "$whole_compare" "Model against the whole transistor loop, 1842.0 MHz, $corner" "whole transistor loop"
