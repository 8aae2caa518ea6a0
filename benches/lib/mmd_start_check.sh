#!/usr/bin/env bash
# Whole analog top, loop open, started from the divider's explicit state
# usage: bash benches/lib/mmd_start_check.sh CORNER [RATIO], from the project root
set -euo pipefail
root=$PWD
. benches/lib/spice_env.sh
. benches/lib/mmd_start.sh

corner=${1:?usage: mmd_start_check.sh CORNER [RATIO]}
ratio=${2:-17}
work=${MMD_START_WORK:-$root/build/mmd_start/$corner.$ratio}
band=9
# tank kick, v(lp) - v(ln) at t = 0
kick=0.2
# three div edges at about 1.8 GHz, and at least 30 ns
stop=$(awk -v n="$ratio" 'BEGIN { t = (3 * n + 3) * 0.6; if (t < 30) t = 30; printf "%.0fn", t }')

spice_env "$work"
corner_header "$corner" > "$work/models.spice"
for cell in bias pfd chargepump loopfilter preset vco coil div23_cml div23 lobuf railflag mmd; do cat "$(cell_file "$cell")" || exit 1; done > "$work/cells.spice"
grep -v '^\.include' ip/lifsynth_analog.spice > "$work/analog.spice"

{
  cat <<DECK
lifsynth divider start, whole analog top with the loop open
.include $work/models.spice
.include $work/cells.spice
.include $work/analog.spice
.include $root/benches/polyphase_load.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param band=$band

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* controls through kit buffers: enabled, loop open, integrator held at the v_mid tap
vhigh high 0 {vdd}
xrhigh high highr 0 rppd w=1u l=4u
xben en highr vddd 0 sg13g2_buf_1
xbhold hold highr vddd 0 sg13g2_buf_1
xtlo lowtie vddd 0 sg13g2_tielo
xbclose close lowtie vddd 0 sg13g2_buf_1
xbref ref_pfd lowtie vddd 0 sg13g2_buf_1

* band and mid trims
vb0 band0 0 {vdd*(floor(band/1)-2*floor(band/2))}
vb1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vtlo tlo 0 0
vthi thi 0 {vdd}

xtop ref_pfd p0 p1 p2 p3 p4 band0 band1 band2 band3
+ tlo tlo tlo tlo tlo thi tlo tlo tlo tlo tlo thi
+ en close hold lowtie lowtie lp ln lo_p lo_n div vint_rail vdda 0 lifsynth_analog
xcoil lp ln coil
xrailload rail_sync vint_rail vddd 0 sg13g2_buf_1
xload lo_p lo_n pin_p pin_n 0 polyphase_load

* p register of kit flip-flops clocked by div, D held at the ratio
xthi dhigh vddd 0 sg13g2_tiehi
DECK
  for bit in 0 1 2 3 4; do
    if [ $(((ratio >> bit) & 1)) -eq 1 ]; then d=dhigh; else d=lowtie; fi
    echo "xp$bit p$bit div $d dhigh vddd 0 sg13g2_dfrbpq_1"
  done
  echo
  echo "* start state"
  echo ".ic v(lp)={vdd/2+$kick/2} v(ln)={vdd/2-$kick/2}"
  mmd_start xtop.xmmd "$ratio" "$kick"
  mmd_register_start "$ratio" xp0 xp1 xp2 xp3 xp4
  cat <<DECK

bvd vd 0 v = v(lp) - v(ln)
.option method=trap rshunt=1e12
.tran 2p $stop 0 5p

.control
set num_threads=1
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata record.txt v(lp) v(ln) v(div) v(p0) v(p1) v(p2) v(p3) v(p4)
let half = v(vdda)[0] / 2
let failed = 0

* Delay from the tank's rising zero crossing that ends count N - 1 of a cycle
* to div at vdd/2. From the start state that crossing is number N - 1 after
* t = 0 for the first div edge and N further on for each next one.
let tdiv1 = -1
let tdiv2 = -1
let tdiv3 = -1
let tc1 = -1
let tc3 = -1
meas tran tdiv1 when v(div)=\$&half rise=1
meas tran tdiv2 when v(div)=\$&half rise=2
meas tran tdiv3 when v(div)=\$&half rise=3
meas tran tc1 when v(vd)=0 rise=$((ratio - 1))
meas tran tc3 when v(vd)=0 rise=$((3 * ratio - 1))
if tdiv1 <= 0 or tdiv2 <= tdiv1 or tdiv3 <= tdiv2 or tc1 <= 0 or tc3 <= tc1
  let failed = failed + 1
end
let first_delay_ps = 1e12 * (tdiv1 - tc1)
let delay_ps = 1e12 * (tdiv3 - tc3)

* tank swing over the last cycle
let vpk = -1
meas tran vpk max v(vd) from=\$&tdiv2 to=\$&tdiv3
if vpk <= 0
  let failed = failed + 1
end
let tank_peak_v = vpk

if failed > 0
  echo "error: \$&failed measurement groups failed"
  quit 1
end
echo "first_delay_ps = \$&first_delay_ps"
echo "delay_ps = \$&delay_ps"
echo "tank_peak_v = \$&tank_peak_v"
.endc
.end
DECK
} > "$work/run.sp"

(cd "$work" && ngspice -b run.sp > run.log 2> run.err) || { echo "ngspice failed, see $work/run.log and run.err" >&2; exit 1; }
if spice_failed "$work/run.log" "$work/run.err"; then
  echo "ngspice reported an error, see $work/run.log and run.err" >&2; exit 1
fi

# operating point: Newton iterations and whether ngspice had to step. ngspice
# writes its stepping notes to stderr, so those are looked for in both files.
if grep -Eq 'gmin stepping|source stepping' "$work/run.log" "$work/run.err"; then stepped=1; else stepped=0; fi
awk -v stepped=$stepped '/^Total iterations/ { total = $NF } /^Transient iterations =/ { tran = $NF } /^Total analysis time/ { time = $NF }
     END { printf "op_iterations = %d\nop_stepped = %d\nanalysis_s = %s\n", total - tran, stepped, time }' "$work/run.log"
grep -E '^(first_delay_ps|delay_ps|tank_peak_v) = ' "$work/run.log"

vdd=$(awk '/^\.param vdd=/ { sub(/.*=/, ""); print }' "$work/models.spice")
"$root/build/bin/lifsynth_measure" ratios --record "$work/record.txt" \
  --vco-p 'v(ln)' --vco-n 'v(lp)' --div 'v(div)' --p 'v(p0),v(p1),v(p2),v(p3),v(p4)' \
  --latency 0 --skip 0 --threshold "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" --vdd "$vdd" > "$work/ratios.txt" \
  || { cat "$work/ratios.txt"; echo "ratio check failed" >&2; exit 1; }
cat "$work/ratios.txt"
awk '$1 == "ratio_errors" && $3 != 0 { bad = 1 } $1 == "periods" && $3 < 2 { bad = 1 } END { exit bad }' "$work/ratios.txt" \
  || { echo "divider miscounted or too few periods" >&2; exit 1; }
