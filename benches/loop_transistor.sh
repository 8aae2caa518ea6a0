#!/usr/bin/env bash
# Whole loop on transistors from the settling run's start, until it has locked and held
# usage: bash benches/loop_transistor.sh FIT_FILE WORK_DIR
set -euo pipefail
. benches/lib/spice_env.sh
. benches/lib/whole_loop.sh

[ $# -eq 2 ] || { echo "usage: bash benches/loop_transistor.sh FIT_FILE WORK_DIR" >&2; exit 2; }
[ -s "$1" ] || { echo "missing or empty fit $1: run the loop bench at this corner first" >&2; exit 1; }
mkdir -p "$2"
whole_loop_setup "$(realpath "$1")" "$(realpath "$2")"

# simulated time after closure, and the interval at which lock is judged
run_us=${LIFSYNTH_RUN_US:-8}
check_us=${LIFSYNTH_CHECK_US:-1}
checks=$(awk -v r=$run_us -v c=$check_us 'BEGIN { n = int(r / c); if (n * c < r) n++; print n }')

# the settling run's start: vint where the fit gives the channel at vprop0, the
# reference 250 ps early
ftarget=$(awk -v n=$int_ratio -v f=$frac -v r=$fref 'BEGIN { printf "%.1f", r * (n + f / 16777216) }')
vpre=$(fit_vint "$ftarget" "$(field vprop0_v "$fit")")
echo "vint_preset_v = $vpre"
whole_loop_settle "$vpre"

# Lock is judged on the record so far at every check; judge.sh leaves the verdict
# in an ngspice script that the control section sources.
cat > "$work/judge.sh" <<SCRIPT
"$measure" lock --record "$work/loop_record.txt" --ref 'v(ref_pfd)' --div 'v(div)' \\
  --vco-p 'v(lp)' --vco-n 'v(ln)' --p 'v(p0),v(p1),v(p2),v(p3),v(p4)' --latency 0 --threshold $vmid \\
  --int $int_ratio --frac $frac --fref $fref --start "\$1" --trace "$work/lock_trace.txt" > "$work/lock.txt" || exit 1
printf '%s\n' '*ng_script' > "$work/judge.ng"
awk '\$1 == "lock_us" { print "let locked = " (\$3 < 1000) }' "$work/lock.txt" >> "$work/judge.ng"
SCRIPT

span=$(awk -v r=$run_us -v l=${LIFSYNTH_LEAD_NS:-90} 'BEGIN { printf "%.6e", (l + 40) * 1e-9 + r * 1e-6 }')
{ whole_loop_top "$vpre" "$work/settle3.ic"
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
    wrdata loop_record.txt v(ref_pfd) v(div) v(lp) v(ln) v(p0) v(p1) v(p2) v(p3) v(p4) v(xtop.vint) v(xtop.vprop)
    shell sh judge.sh \$&closing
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
echo "loop_cpu_min = $(awk -v s=$(cpu_seconds settle0 settle1 settle2 loop) 'BEGIN { printf "%.1f", s / 60 }')"
"$measure" lock --record "$work/loop_record.txt" --ref 'v(ref_pfd)' --div 'v(div)' \
  --vco-p 'v(lp)' --vco-n 'v(ln)' --p 'v(p0),v(p1),v(p2),v(p3),v(p4)' --latency 0 --threshold "$vmid" \
  --int $int_ratio --frac $frac --fref $fref --start "$closing" --trace "$work/lock_trace.txt"
