#!/usr/bin/env bash
# Closed loop at one corner: band and vint presets, the locked run, its measurement
set -euo pipefail
root=$PWD
. benches/lib/spice_env.sh

corner=${SIGNOFF_CORNER:-${LIFSYNTH_CORNER:-tt}}
work=${SIGNOFF_DIR:-${LIFSYNTH_WORK:-$root/build/loop/$corner}}
mkdir -p "$work"
behavioural=" ${LIFSYNTH_BEHAV:-} "
tstep=${LIFSYNTH_TSTEP:-20p}
settle=${LIFSYNTH_SETTLE_US:-2.2}
# ngspice cuts trtol to 1 once there are XSPICE bridges, which tripled the
# loop's time points, so it is set back explicitly
xtrtol=${LIFSYNTH_XTRTOL:-15}

# channel 1842.0 MHz, fractional
int_ratio=17
frac=11937634
fref=104e6
ftarget=$(awk -v n=$int_ratio -v f=$frac -v r=$fref 'BEGIN { printf "%.6f", r * (n + f / 16777216) / 1e6 }')

# models and cells
if [ -n "${SIGNOFF_HEADER:-}" ]; then
  models=$SIGNOFF_HEADER
  cells=$SIGNOFF_NETLIST
  vdd=$SIGNOFF_VDD
else
  spice_env "$work"
  models=$work/models.spice
  cells=$work/cells.spice
  corner_header "$corner" > "$models"
  vdd=$(awk '/^\.param vdd=/ { sub(/.*=/, ""); print }' "$models")
  for cell in bias pfd chargepump loopfilter vco coil div23_cml div23 lobuf; do
    if [[ $behavioural == *" $cell "* ]]; then cat "benches/behav/$cell.spice"; else cat "ip/$cell.spice"; fi
  done > "$cells"
fi
# ngspice holds one d_cosim model a process, and the modulator takes it, so the
# divider is never replaced by a Verilog stand-in
cp ip/mmd.spice "$work/mmd.spice"
grep -v '^\.include' ip/lifsynth_analog.spice > "$work/analog.spice"

# kit cells: signoff's netlist carries those the blocks use, the bench adds its own
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
if [ -n "${SIGNOFF_HEADER:-}" ]; then
  : > "$work/kit.spice"
  for cell in sg13g2_dfrbpq_1 sg13g2_buf_4; do
    grep -qi "^\.subckt $cell " "$cells" || awk -v c="$cell" 'tolower($1) == ".subckt" && $2 == c { on = 1 } on { print } on && tolower($1) == ".ends" { on = 0 }' "$kit" >> "$work/kit.spice"
  done
else
  cp "$kit" "$work/kit.spice"
fi

# start-up kick for the tank; ngspice crashes on .ic at the behavioural oscillator's nodes
kick='.ic v(lp)={vdd_run/2+0.1} v(ln)={vdd_run/2-0.1}'
[[ $behavioural == *" vco "* ]] && kick='* no kick'

cosim=$root/build/cosim/lifsynth_mash_cosim.so
[ -f "$cosim" ] || { echo "missing $cosim: run make cosim" >&2; exit 1; }

# run DECKNAME: assembles and runs one deck from the body on stdin
run() {
  local name=$1
  {
    echo "lifsynth loop $name"
    echo ".include $models"
    echo ".include $cells"
    echo ".include $work/kit.spice"
    echo ".include $work/mmd.spice"
    echo ".include $work/analog.spice"
    echo ".include $root/benches/polyphase_load.spice"
    echo ".param ftarget=${ftarget}e6 tref={1/$fref}"
    cat
  } > "$work/$name.sp"
  (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1) || { echo "ngspice failed in $name, see $work/$name.log" >&2; exit 1; }
  if grep -Eiq '^(error|fatal)|timestep too small|simulation\(s\) aborted' "$work/$name.log"; then
    echo "ngspice reported an error in $name, see $work/$name.log" >&2; exit 1
  fi
}

# value NAME LOG: the last 'NAME = number' of a log
value() {
  awk -v n="$1" '$1 == n && $2 == "=" { v = $3 } END { if (v == "") exit 1; print v }' "$2" \
    || { echo "no $1 in $2" >&2; exit 1; }
}

# loop body: the analog top, the p register, the reference path, supplies
loop_body() {
  local band=$1 vpre=$2 tref_delay=$3 t_close=$4
  cat <<DECK
.param vdd_run=$vdd band=$band
vdda vdda 0 {vdd_run}
vddd vddd 0 {vdd_run}

* band and trims from the calibration, mid trim on both pumps
vb0 band0 0 {vdd_run*(floor(band/1)-2*floor(band/2))}
vb1 band1 0 {vdd_run*(floor(band/2)-2*floor(band/4))}
vb2 band2 0 {vdd_run*(floor(band/4)-2*floor(band/8))}
vb3 band3 0 {vdd_run*(floor(band/8)-2*floor(band/16))}
vtlo tlo 0 0
vthi thi 0 {vdd_run}

* preset and closure from the sequencer
ven en 0 {vdd_run}
vclose close 0 pwl(0 0 $t_close 0 {$t_close+50p} {vdd_run})
vhold hold 0 pwl(0 {vdd_run} $t_close {vdd_run} {$t_close+50p} 0)
vpresrc vpresrc 0 $vpre
xrpre vpresrc vpre 0 rppd w=1u l=4u

xtop ref_pfd p0 p1 p2 p3 p4 band0 band1 band2 band3
+ tlo tlo tlo tlo tlo thi tlo tlo tlo tlo tlo thi
+ en close hold vpre lp ln lo_p lo_n div vdda 0 lifsynth_analog
xcoil lp ln coil

* LO into the receiver's polyphase network
xload lo_p lo_n pin_p pin_n 0 polyphase_load

* reference: 104 MHz through a source resistance and kit buffers
vrefsrc refsrc 0 pulse(0 {vdd_run} $tref_delay 100p 100p {tref/2-100p} {tref})
xrref refsrc refr 0 rppd w=1u l=2u
xbref1 ref_b1 refr vddd 0 sg13g2_buf_4
xbref2 ref_pfd ref_b1 vddd 0 sg13g2_buf_4

* modulator through d_cosim, clocked by div
.model mash_in adc_bridge(in_low={vdd_run/2-0.05} in_high={vdd_run/2+0.05} rise_delay=1p fall_delay=1p)
.model mash_out dac_bridge(out_low=0 out_high={vdd_run} t_rise=60p t_fall=60p)
.model mash d_cosim simulation="$cosim" delay=100p
* the Verilated model takes reset on a falling edge only
vrstn rstn 0 pwl(0 {vdd_run} 0.5n {vdd_run} 0.6n 0 5n 0 5.1n {vdd_run})
amash_in [div rstn] [ddiv drstn] mash_in
amash [ddiv drstn] [dq4 dq3 dq2 dq1 dq0] mash
amash_out [dq0 dq1 dq2 dq3 dq4] [d0 d1 d2 d3 d4] mash_out

* p register of kit flip-flops clocked by div; with kit buffers in its place
* the operating point failed
xp0 p0 div d0 vddd vddd 0 sg13g2_dfrbpq_1
xp1 p1 div d1 vddd vddd 0 sg13g2_dfrbpq_1
xp2 p2 div d2 vddd vddd 0 sg13g2_dfrbpq_1
xp3 p3 div d3 vddd vddd 0 sg13g2_dfrbpq_1
xp4 p4 div d4 vddd vddd 0 sg13g2_dfrbpq_1

bvd vd 0 v = v(lp) - v(ln)
.option method=trap rshunt=1e12
* The p register and the divider latches have many operating points; without
* a hint at ratio 17 the operating point fails and ngspice falls back to a slow
* transient start.
.nodeset v(p0)={vdd_run} v(p1)=0 v(p2)=0 v(p3)=0 v(p4)={vdd_run}
+ v(d0)={vdd_run} v(d1)=0 v(d2)=0 v(d3)=0 v(d4)={vdd_run}
$kick
DECK
}

# 1. band search: four trials at v_mid, successive approximation, then the
# nearer of the two counted bands that bracket the target
vmid=$(awk -v v=$vdd 'BEGIN { print v / 2 }')
trial_band() {
  local band=$1
  {
    cat <<DECK
.param vdd_run=$vdd band=$band
vdda vdda 0 {vdd_run}
vbias_en en 0 {vdd_run}
xbias en vcm v_lo v_mid v_hi icpp icpi ilf ivco idiv ilo vdda 0 bias
vvint vint 0 $vmid
vvprop vprop 0 $vmid
vb0 band0 0 {vdd_run*(floor(band/1)-2*floor(band/2))}
vb1 band1 0 {vdd_run*(floor(band/2)-2*floor(band/4))}
vb2 band2 0 {vdd_run*(floor(band/4)-2*floor(band/8))}
vb3 band3 0 {vdd_run*(floor(band/8)-2*floor(band/16))}
xvco vint vprop band0 band1 band2 band3 en ivco outp outn lp ln vdda 0 vco
xcoil lp ln coil
* divider and buffer inputs, estimated
cload_p outp 0 40f
cload_n outn 0 40f
bvd vd 0 v = v(lp) - v(ln)
.option method=trap rshunt=1e12
$kick
.tran 5p 22n 0 5p
.control
set num_threads=1
run
meas tran ta when v(vd)=0 rise=1 td=12n
meas tran tb when v(vd)=0 rise=11 td=12n
let f = 10 / (tb - ta) / 1e6
echo "band_mhz = \$&f"
.endc
.end
DECK
  } | run "band_$band"
  value band_mhz "$work/band_$band.log"
}

code=0
: > "$work/bands.txt"
for bit in 8 4 2 1; do
  trial=$((code + bit))
  f=$(trial_band $trial)
  echo "$trial $f" >> "$work/bands.txt"
  if awk -v f=$f -v t=$ftarget 'BEGIN { exit !(f <= t) }'; then code=$trial; fi
done
band=$(awk -v t=$ftarget '
  $2 <= t && ($1 > low || low == "") { low = $1; flow = $2 }
  $2 > t && ($1 < high || high == "") { high = $1; fhigh = $2 }
  END {
    if (low == "" && high == "") exit 1
    if (low == "") { print high; exit }
    if (high == "") { print low; exit }
    print (t - flow <= fhigh - t) ? low : high
  }' "$work/bands.txt") || { echo "band search measured nothing" >&2; exit 1; }
echo "band = $band"

# 2. vint preset: the closed-off loop at two vint values, then the interpolated one
prerun() {
  local name=$1 vpre=$2
  { loop_body "$band" "$vpre" 0 1 | sed 's/^vclose .*/vclose close 0 0/; s/^vhold .*/vhold hold 0 {vdd_run}/'
    cat <<DECK
.tran 5p 46n 0 $tstep
.control
set num_threads=1
set xtrtol=$xtrtol
run
meas tran ta when v(vd)=0 rise=1 td=20n
meas tran tb when v(vd)=0 rise=41 td=20n
let f = 40 / (tb - ta) / 1e6
echo "f_mhz = \$&f"
meas tran tdiv when v(div)=$vmid rise=1 td=34n
meas tran tref when v(ref_pfd)=$vmid rise=1 td=10n
echo "tdiv = \$&tdiv"
echo "tref_edge = \$&tref"
.endc
.end
DECK
  } | run "$name"
}

va=$(awk -v v=$vdd 'BEGIN { print 0.42 * v }')
vb=$(awk -v v=$vdd 'BEGIN { print 0.58 * v }')
prerun pre_a "$va"
prerun pre_b "$vb"
fa=$(value f_mhz "$work/pre_a.log")
fb=$(value f_mhz "$work/pre_b.log")
vstar=$(awk -v a=$va -v b=$vb -v fa=$fa -v fb=$fb -v t=$ftarget 'BEGIN {
  if (fb == fa) exit 1
  v = a + (t - fa) * (b - a) / (fb - fa); print v }') || { echo "flat tuning between $va and $vb V" >&2; exit 1; }
awk -v v=$vstar -v d=$vdd 'BEGIN { exit !(v > 0.2 && v < d - 0.2) }' \
  || { echo "vint preset $vstar V is outside the usable range; band $band does not reach $ftarget MHz" >&2; exit 1; }
prerun pre_c "$vstar"
fc=$(value f_mhz "$work/pre_c.log")
tdiv=$(value tdiv "$work/pre_c.log")
tref_edge=$(value tref_edge "$work/pre_c.log")
echo "vint_preset_v = $vstar"
echo "preset_mhz = $fc"

# 3. closed loop: reference 250 ps ahead of the divider edge, loop closed 1 ns before it
tref=$(awk -v r=$fref 'BEGIN { printf "%.9e", 1 / r }')
# the pre-run source starts at 0 with its 50% point at 50 ps; lag is the buffer delay
delay=$(awk -v d=$tdiv -v e=$tref_edge -v t=$tref 'BEGIN {
  lag = e - 50e-12 - int(e / t) * t
  first = d - 250e-12 - 50e-12 - lag
  first -= int(first / t) * t
  printf "%.6e", first }')
tclose=$(awk -v d=$tdiv 'BEGIN { printf "%.6e", d - 1.25e-9 }')
tstop=$(awk -v c=$tclose -v s=$settle 'BEGIN { printf "%.6e", c + s * 1e-6 }')
{ loop_body "$band" "$vstar" "$delay" "$tclose"
  cat <<DECK
.tran 5p $tstop 0 $tstep
.control
set num_threads=1
set xtrtol=$xtrtol
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata loop_record.txt v(ref_pfd) v(div) v(lp) v(ln) v(p0) v(p1) v(p2) v(p3) v(p4) v(xtop.vint) v(xtop.vprop)
meas tran ianalog avg i(vdda) from={$tstop-2u} to=$tstop
let power = -ianalog * $vdd * 1e3
echo "power_mw = \$&power"
.endc
.end
DECK
} | run closed

value power_mw "$work/closed.log" | sed 's/^/power_mw = /'
awk -F= '/^Total analysis time/ { gsub(/ /, "", $2); print "closed_loop_analysis_s = " $2 }' "$work/closed.log"
"$root/build/bin/lifsynth_measure" lock --record "$work/loop_record.txt" \
  --ref 'v(ref_pfd)' --div 'v(div)' --vco-p 'v(lp)' --vco-n 'v(ln)' \
  --p 'v(p0),v(p1),v(p2),v(p3),v(p4)' --latency 0 --threshold "$vmid" \
  --int $int_ratio --frac $frac --fref $fref --start "$tclose" --trace "$work/lock_trace.txt"
