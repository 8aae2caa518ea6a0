# Model parameters for a comparison with a loop run on the oscillator fit; sourced by the benches
# usage: compare_params FIT BLOCKS_PARAMS VDD > FILE

# compare_params FIT BLOCKS_PARAMS VDD: the other blocks' part that benches/model.sh
# leaves in blocks mode, with the preset deck's taps and time constant, then the
# fit's band: its tuning about the fit's vint, its Kp, lags, varactor loads and
# divider delay
compare_params() {
  local fit=$1 blocks=$2 vdd=$3 vcm
  [ -s "$fit" ] || { echo "missing or empty fit $fit" >&2; return 1; }
  [ -s "$blocks" ] || { echo "missing or empty $blocks" >&2; return 1; }
  vcm=$(awk '$1 == "vcm_v" && $2 == "=" { v = $3 } END { if (v == "") exit 1; print v }' "$blocks") \
    || { echo "no vcm_v in $blocks" >&2; return 1; }
  cat "$blocks"
  echo
  echo "# oscillator and divider, from the loop bench's fit ($fit)"
  awk -F' = ' '
    $1 == "cprop_f" { print "cvar_prop_f = " $2 }
    $1 == "cint_f" { print "cvar_int_f = " $2 }
    $1 ~ /^k[ip]_(hf_ratio|tau_s)$/ || $1 == "div_delay_s" { print $1 " = " $2 }' "$fit"

  # The model refers vprop to the bias cell's vcm and the fit to vprop0, so the band's
  # frequencies carry Kp times their difference.
  awk -F' = ' -v vdd="$vdd" -v vcm="$vcm" '
    { fit[$1] = $2 }
    END {
      shift = fit["kp_hz_per_v"] * (vcm - fit["vprop0_v"])
      print "\ntable tuning band vint_v freq_hz ki_hz_per_v"
      for (k = -4; k <= 4; k++) {
        v = fit["vint0_v"] + 0.05 * k
        if (v < 0.25 - 1e-9 || v > vdd - 0.25 + 1e-9) continue
        d = v - fit["vint0_v"]
        printf "%d %.6g %.9g %.6g\n", fit["band"], v, fit["f0_hz"] + shift + fit["ki_hz_per_v"] * d + fit["kii_hz_per_v2"] * d * d, fit["ki_hz_per_v"] + 2 * fit["kii_hz_per_v2"] * d
      }
      print "end\n\ntable kp band kp_hz_per_v"
      printf "%d %.6g\nend\n", fit["band"], fit["kp_hz_per_v"]
    }' "$fit"
}
