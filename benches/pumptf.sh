#!/usr/bin/env bash
# Pump transfer on the loop filter: constant offset, modulator sequence, phase sine
set -euo pipefail
root=$PWD
. benches/lib/spice_env.sh

corner=${SIGNOFF_CORNER:-${LIFSYNTH_CORNER:-tt}}
work=${SIGNOFF_DIR:-${LIFSYNTH_WORK:-$root/build/pumptf/$corner}}
mkdir -p "$work"
measure=$root/build/bin/lifsynth_measure
[ -x "$measure" ] || { echo "missing $measure: run make measure" >&2; exit 1; }

fref=104e6
period=$(awk -v f=$fref 'BEGIN { printf "%.9e", 1 / f }')
first=10e-9
mash=$root/tests/cases/mash_y_1842.txt

# models and cells
bench_models "$work" "$corner" bias pfd chargepump loopfilter preset
half=$(awk -v v=$vdd 'BEGIN { print v / 2 }')

# kit cells: signoff's netlist carries those the blocks use, the bench adds its own
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
if [ -n "${SIGNOFF_HEADER:-}" ]; then
  : > "$work/kit.spice"
  for cell in sg13g2_buf_1 sg13g2_inv_1 sg13g2_tielo; do
    grep -qi "^\.subckt $cell " "$cells" || awk -v c="$cell" 'tolower($1) == ".subckt" && $2 == c { on = 1 } on { print } on && tolower($1) == ".ends" { on = 0 }' "$kit" >> "$work/kit.spice"
  done
else
  cp "$kit" "$work/kit.spice"
fi

# run NAME: assembles and runs one deck from the body on stdin, its figures in
# NAME.log and ngspice's notes on stderr in NAME.err
run() {
  local name=$1
  {
    echo "lifsynth pump transfer $name"
    echo ".include $models"
    echo ".include $cells"
    echo ".include $work/kit.spice"
    cat
  } > "$work/$name.sp"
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

# edges NAME NODE CYCLES [OFFSETS]: PWL edge train, 100 ps edges, one rising edge a cycle
edges() {
  awk -v name="$1" -v node="$2" -v cycles="$3" -v offsets="${4:-}" -v vdd=$vdd -v start=$first -v period=$period '
    BEGIN {
      n = 0
      if (offsets != "") while ((getline line < offsets) > 0) shift[n++] = line
      if (offsets != "" && n < cycles) { print "too few offsets in " offsets > "/dev/stderr"; exit 1 }
      printf "%s %s 0 pwl(0 0", name, node
      for (k = 0; k < cycles; k++) {
        t = start + k * period + (offsets != "" ? shift[k] : 0)
        printf "\n+ %.6e 0 %.6e %s %.6e %s %.6e 0", t, t + 100e-12, vdd, t + period / 2, vdd, t + period / 2 + 100e-12
      }
      printf ")\n"
    }'
}

# 1. pump currents at code 32 with out at vdd/2, static inputs through kit cells
run icp <<DECK
.param vdd=$vdd sup=1 sdn=0
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
xbias en vcm v_lo v_mid v_hi icpp icpi ilf ivco idiv ilo vdd vss bias
vsup supsrc 0 {vdd*sup}
xrsup supsrc supin vss rppd w=1u l=4u
xbup up supin vdd vss sg13g2_buf_1
xiup up_b supin vdd vss sg13g2_inv_1
vsdn sdnsrc 0 {vdd*sdn}
xrsdn sdnsrc sdnin vss rppd w=1u l=4u
xbdn dn sdnin vdd vss sg13g2_buf_1
xidn dn_b sdnin vdd vss sg13g2_inv_1
xcp up up_b dn dn_b icpp icpi vss vss vss vss vss en vss vss vss vss vss en
+ en pout iout vdd vss chargepump
vpo pout 0 {vdd/2}
vio iout 0 {vdd/2}
.control
set num_threads=1
op
let upp = i(vpo)*1e6
let dni = i(vio)*1e6
set upp = "\$&upp"
set dni = "\$&dni"
alterparam sup = 0
alterparam sdn = 1
reset
op
let icpp = (\$upp - i(vpo)*1e6)/2
let icpi = (i(vio)*1e6 - \$dni)/2
echo "icp_prop_ua = \$&icpp"
echo "icp_int_ua = \$&icpi"
.endc
.end
DECK
icpp=$(value icp_prop_ua "$work/icp.log")
icpi=$(value icp_int_ua "$work/icp.log")
awk -v a=$icpp -v b=$icpi 'BEGIN { exit !(a > 100 && a < 1000 && b > 10 && b < 100) }' \
  || { echo "pump currents $icpp and $icpi uA are not a working pump" >&2; exit 1; }
echo "icp_prop_ua = $icpp"
echo "icp_int_ua = $icpi"

# transfer CASE CYCLES OFFSETS: the detector and pumps on the filter, one record
transfer() {
  local name=$1 cycles=$2 offsets=$3
  local stop
  stop=$(awk -v s=$first -v p=$period -v n=$cycles 'BEGIN { printf "%.6e", s + (n + 0.5) * p }')
  { echo ".param vdd=$vdd"
    echo ".include $root/benches/pfd_pump_fixture.spice"
    edges vref refsrc "$cycles"
    edges vdiv divsrc "$cycles" "$offsets"
    cat <<DECK
.option method=trap
.tran 5p $stop 0 20p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata ${name}_record.txt v(ref) v(div) i(vmprop) i(vmint) v(iprop) v(vint)
.endc
.end
DECK
  } | run "$name"
}

# pump NAME CURRENT ICP_UA CASE START [OPTIONS]: per-cycle charge of one pump
pump() {
  local name=$1 current=$2 icp=$3 test=$4 start=$5
  shift 5
  "$measure" pump --record "$work/${name}_record.txt" --ref 'v(ref)' --div 'v(div)' --current "$current" \
    --threshold "$half" --vdd "$vdd" --fref $fref --icp "${icp}e-6" --case "$test" --start "$start" "$@"
}

status=0
edge_time() { awk -v s=$first -v p=$period -v k=$1 'BEGIN { printf "%.6e", s + (k - 0.5) * p }'; }

# 2. constant offset, div 100 ps late for 1 us, no tone above 5% in the last 64 cycles
awk 'BEGIN { for (k = 0; k < 104; k++) print 100e-12 }' > "$work/constant_offsets.txt"
transfer constant 104 "$work/constant_offsets.txt"
pump constant 'i(vmprop)' "$icpp" constant "$(edge_time 40)" --tone-limit-pct 5 || status=1
pump constant 'i(vmint)' "$icpi" constant "$(edge_time 40)" --inverted --prefix int_ || status=1

# 3. recorded modulator sequence, open loop: T_vco times the running sum of y - FRAC/2^24,
# less its mean, so that the offsets centre on the zero-charge point
awk -v f=$fref -v skip=100 -v n=88 '
  /^#/ { if ($2 == "int_ratio") ratio = $3; if ($2 == "frac") frac = $3; next }
  NF { y[count++] = $1 }
  END {
    if (ratio == "" || frac == "" || count < skip + n) { print "bad modulator record" > "/dev/stderr"; exit 1 }
    fraction = frac / 16777216
    tvco = 1 / (f * (ratio + fraction))
    for (k = 0; k < n; k++) { sum += y[skip + k] - fraction; offset[k] = tvco * sum; mean += offset[k] / n }
    for (k = 0; k < n; k++) printf "%.6e\n", offset[k] - mean
  }' "$mash" > "$work/sequence_offsets.txt"
transfer sequence 88 "$work/sequence_offsets.txt"
pump sequence 'i(vmprop)' "$icpp" sequence "$(edge_time 8)" --limit-pct 10 || status=1
pump sequence 'i(vmint)' "$icpi" sequence "$(edge_time 8)" --inverted --prefix int_ || status=1

# 4. 3.1 MHz phase sine of 200 ps, gain within 10% and phase within 10 degrees
awk -v s=$first -v p=$period 'BEGIN { for (k = 0; k < 88; k++) printf "%.6e\n", 200e-12 * sin(2 * 3.14159265358979 * 3.1e6 * (s + k * p)) }' \
  > "$work/sine_offsets.txt"
transfer sine 88 "$work/sine_offsets.txt"
pump sine 'i(vmprop)' "$icpp" sine "$(edge_time 8)" --frequency 3.1e6 --limit-pct 10 --limit-deg 10 || status=1
pump sine 'i(vmint)' "$icpi" sine "$(edge_time 8)" --frequency 3.1e6 --inverted --prefix int_ || status=1

for name in constant sequence sine; do
  awk -v n=$name '/^Total analysis time/ { gsub(/ /, "", $0); sub(/.*=/, ""); print n "_analysis_s = " $0 }' "$work/$name.log"
done
exit $status
