#!/usr/bin/env bash
# Ratio check of the mmd bench's record, at half the corner's supply
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
record=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}/mmd_record.txt
threshold=$(awk -v v="$vdd" 'BEGIN { if (v + 0 <= 0) exit 1; print v / 2 }') \
  || { echo "mmd_post: bad SIGNOFF_VDD '$vdd'" >&2; exit 1; }

# ngspice sometimes writes the final time point twice, which the measurement
# refuses as time that does not increase. Only that last row is dropped.
clean=${SIGNOFF_DIR}/mmd_record_clean.txt
awk 'NR == 1 { print; next }
     held != "" { print held; held = "" }
     NR > 2 && $1 == last { held = $0; next }
     { print; last = $1 }
     END { if (held != "") print "mmd_post: dropped a repeated final time point" > "/dev/stderr" }' "$record" > "$clean"

# The rising zero crossings of the tank lie within about 10 ps of the div edge
# at tt, where the count would hang on the interpolation, so the input cycles
# are counted on the falling crossings (v(inn) - v(inp) rising).
exec "$root/build/bin/lifsynth_measure" ratios --record "$clean" \
  --vco-p 'v(inn)' --vco-n 'v(inp)' --div 'v(div)' --p 'v(p0),v(p1),v(p2),v(p3),v(p4)' \
  --latency 0 --skip 0 --threshold "$threshold" --vdd "$vdd" \
  --require-static 8:31 --require-changes 14:22
