# Whole analog top on transistors, started open and closed 250 ps early; sourced by the benches
# usage: whole_loop_setup FIT WORK, whole_loop_start START, then a deck of
# whole_loop_top, whole_loop_close SPAN [trim] and the caller's own control lines

# channel 1842.0 MHz, fractional
int_ratio=17
frac=11937634
fref=104e6
tref=$(awk -v r=$fref 'BEGIN { printf "%.9e", 1 / r }')
xtrtol=${LIFSYNTH_XTRTOL:-15}

# field NAME FILE: the one numeric 'NAME = value' line of a fit or settled file
field() {
  awk -v n="$1" '$1 == n && $2 == "=" { v = $3; c++; if (NF != 3) c++ }
    END { if (c != 1 || v !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) exit 1; print v }' "$2" \
    || { echo "no single numeric '$1 = value' line in $2" >&2; return 1; }
}

# value NAME LOG: the last 'NAME = number' of a log
value() {
  awk -v n="$1" '$1 == n && $2 == "=" { v = $3 } END { if (v == "") exit 1; print v }' "$2" \
    || { echo "no $1 in $2" >&2; return 1; }
}

whole_loop_setup() {
  fit=$1
  work=$2
  root=$PWD
  corner=${SIGNOFF_CORNER:-${LIFSYNTH_CORNER:-tt}}
  measure=$root/build/bin/lifsynth_measure
  cosim=$root/build/cosim/lifsynth_mash_cosim.so
  local file
  for file in "$measure" "$cosim"; do
    [ -f "$file" ] || { echo "missing $file: run make all" >&2; return 1; }
  done
  . benches/lib/mmd_start.sh
  band=$(field band "$fit")
  tstep=$(field tstep_s "$fit")

  # models and cells
  bench_models "$work" "$corner" bias pfd chargepump loopfilter preset vco coil div23_cml div23 lobuf railflag
  cp ip/mmd.spice "$work/mmd.spice"
  vmid=$(awk -v v=$vdd 'BEGIN { print v / 2 }')

  # Analog top with 0 V meters between the pumps and the filter. The pump
  # instance is found by its cell name and its nets by the cell's port list, so
  # the copy follows later edits of the top. Each meter reads the current from
  # its pump into the filter.
  awk '
    FNR == 1 { file++ }
    function flush() { if (held != "") lines[++count] = held; held = "" }
    file == 1 && header && $1 == "+" { for (i = 2; i <= NF; i++) ports[++nport] = $i; next }
    file == 1 { header = 0 }
    file == 1 && tolower($1) == ".subckt" && tolower($2) == "chargepump" {
      header = 1; for (i = 3; i <= NF; i++) ports[++nport] = $i
    }
    file == 1 { next }
    tolower($1) == ".include" { next }
    /^\*/ { flush(); lines[++count] = $0; next }
    $1 == "+" { sub(/^\+/, ""); held = held " " $0; next }
    { flush(); held = $0 }
    END {
      flush()
      for (i = 1; i <= nport; i++) { if (ports[i] == "iprop") prop = i; if (ports[i] == "iint") integ = i }
      if (!prop || !integ) { print "no iprop or iint port on the chargepump cell" > "/dev/stderr"; exit 1 }
      for (l = 1; l <= count; l++) {
        n = split(lines[l], word, " ")
        if (n == nport + 2 && tolower(word[n]) == "chargepump") {
          found++
          prop_net = word[prop + 1]; int_net = word[integ + 1]
          word[prop + 1] = "meter_" prop_net; word[integ + 1] = "meter_" int_net
          text = word[1]; for (i = 2; i <= n; i++) text = text " " word[i]
          print text
          print "vmeter_prop meter_" prop_net " " prop_net " 0"
          print "vmeter_int meter_" int_net " " int_net " 0"
        } else print lines[l]
      }
      if (found != 1) { print "expected one chargepump instance in the top, found " found + 0 > "/dev/stderr"; exit 1 }
    }' "$cells" ip/lifsynth_analog.spice > "$work/analog.spice" || return 1
  local level
  level=$(awk 'tolower($1) == ".subckt" { cell = $2 } /^vmeter_prop / { print cell }' "$work/analog.spice")
  case $level in
    lifsynth_control) meter_prefix=v.xtop.xctl ;;
    lifsynth_analog) meter_prefix=v.xtop ;;
    *) echo "the pumps sit in an unknown level '$level' of the top" >&2; return 1 ;;
  esac

  # kit cells: signoff's netlist carries those the blocks use, the bench adds its own
  local kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
  if [ -n "${SIGNOFF_HEADER:-}" ]; then
    : > "$work/kit.spice"
    for file in sg13g2_dfrbpq_1 sg13g2_buf_4 sg13g2_buf_2 sg13g2_tielo; do
      grep -qi "^\.subckt $file " "$cells" || awk -v c="$file" 'tolower($1) == ".subckt" && $2 == c { on = 1 } on { print } on && tolower($1) == ".ends" { on = 0 }' "$kit" >> "$work/kit.spice"
    done
  else
    cp "$kit" "$work/kit.spice"
  fi

  save_list="v(ref_pfd) v(xtop.xctl.ref_pfd) v(refsrc) v(div) v(lp) v(ln) v(p0) v(p1) v(p2) v(p3) v(p4) v(d0) v(d1) v(d2) v(d3) v(d4)
+ v(xtop.xctl.vcm) v(xtop.xctl.vpre) v(close) v(hold) i(vdda) i($meter_prefix.vmeter_prop) i($meter_prefix.vmeter_int)
+ v(xtop.vint) v(xtop.vprop) v(xtop.xvco.tail) v(xtop.xvco.tg)"
}

# whole_loop_run DECKNAME: assembles and runs one deck from the body on stdin,
# leaving its CPU seconds in DECKNAME.cpu, its figures in DECKNAME.log and
# ngspice's notes on stderr in DECKNAME.err
whole_loop_run() {
  local name=$1
  {
    echo "lifsynth whole loop $name"
    echo ".include $models"
    echo ".include $cells"
    echo ".include $work/kit.spice"
    echo ".include $work/mmd.spice"
    echo ".include $work/analog.spice"
    echo ".include $root/benches/polyphase_load.spice"
    cat
  } > "$work/$name.sp"
  local TIMEFORMAT=%U
  { time (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2> "$name.err"); } 2> "$work/$name.cpu" \
    || { echo "ngspice failed in $name, see $work/$name.log and $name.err" >&2; return 1; }
  if spice_failed -e 'no such vector|measure.*failed' "$work/$name.log" "$work/$name.err"; then
    echo "ngspice reported an error in $name, see $work/$name.log and $name.err" >&2; return 1
  fi
}

# whole_loop_top: the whole top, loop open (hold high, detector off, the
# integrator preset to v_mid through the top's selector), the oscillator started
# settled (whole_loop_start) and every latch started from an explicit state
whole_loop_top() {
  local flop
  cat <<DECK
.param vdd_run=$vdd band=$band tref=$tref
vdda vdda 0 {vdd_run}
vddd vddd 0 {vdd_run}

* band from the fit, both pump trims at code 32
vb0 band0 0 {vdd_run*(floor(band/1)-2*floor(band/2))}
vb1 band1 0 {vdd_run*(floor(band/2)-2*floor(band/4))}
vb2 band2 0 {vdd_run*(floor(band/4)-2*floor(band/8))}
vb3 band3 0 {vdd_run*(floor(band/8)-2*floor(band/16))}
vtlo tlo 0 0
vthi thi 0 {vdd_run}
ven en 0 {vdd_run}

* Closure through kit buffers. Both sources start their edge a second into
* the run, and the control section moves them to the closing time.
vclosesrc closesrc 0 pulse(0 {vdd_run} 1 100p 100p 1 2)
xrclose closesrc closer 0 rppd w=1u l=2u
xbclose close closer vddd 0 sg13g2_buf_2
vholdsrc holdsrc 0 pulse({vdd_run} 0 1 100p 100p 1 2)
xrhold holdsrc holdr 0 rppd w=1u l=2u
xbhold hold holdr vddd 0 sg13g2_buf_2

* preset tap v_mid, code 0, from a kit tie cell as the logic holds it after calibration
xselmid selmid vddd 0 sg13g2_tielo

xtop ref_pfd p0 p1 p2 p3 p4 band0 band1 band2 band3
+ tlo tlo tlo tlo tlo thi tlo tlo tlo tlo tlo thi
+ en close hold selmid selmid lp ln lo_p lo_n div vint_rail vdda 0 lifsynth_analog
xcoil lp ln coil
xrailload rail_sync vint_rail vddd 0 sg13g2_buf_2

* LO into the receiver's polyphase network
xload lo_p lo_n pin_p pin_n 0 polyphase_load

* reference: 104 MHz through a source resistance and kit buffers
vrefsrc refsrc 0 pulse(0 {vdd_run} 1n 100p 100p {tref/2-100p} {tref})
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

* p register of kit flip-flops, clocked through a kit buffer that stands for the
* logic's clock root on div
xclock div_clock div vddd 0 sg13g2_buf_4
xp0 p0 div_clock d0 vddd vddd 0 sg13g2_dfrbpq_1
xp1 p1 div_clock d1 vddd vddd 0 sg13g2_dfrbpq_1
xp2 p2 div_clock d2 vddd vddd 0 sg13g2_dfrbpq_1
xp3 p3 div_clock d3 vddd vddd 0 sg13g2_dfrbpq_1
xp4 p4 div_clock d4 vddd vddd 0 sg13g2_dfrbpq_1

.option method=trap rshunt=1e12
.nodeset v(d0)={vdd_run} v(d1)=0 v(d2)=0 v(d3)=0 v(d4)={vdd_run}

* latches: divider at the start of a ratio-17 cycle under the tank's starting
* difference, the p register holding 17, the detector's flip-flops cleared
DECK
  mmd_start xtop.xmmd $int_ratio "$start_kick" || return 1
  mmd_register_start $int_ratio xp0 xp1 xp2 xp3 xp4 || return 1
  for flop in xfup xfdn; do
    echo ".ic v(xtop.xctl.xpfd.$flop.net4)=0 v(xtop.xctl.xpfd.$flop.net5)=0 v(xtop.xctl.xpfd.$flop.net6)={vdd}"
  done
  cat "$work/start.ic"
  echo ".save $save_list"
}

# whole_loop_vcm: vcm of the bias cell at this corner
whole_loop_vcm() {
  { cat <<DECK
vdda vdda 0 $vdd
ven en 0 $vdd
xbias en vcm v_lo v_mid v_hi icpp icpi ilf ivco idiv ilo vdda 0 bias
* pump, filter, VCO, divider and LO inputs, as diodes
xdcpp icpp icpp 0 0 sg13_lv_nmos w=0.5u l=1u m=109
xdcpi icpi icpi 0 0 sg13_lv_nmos w=0.5u l=1u m=109
xdlf ilf ilf 0 0 sg13_lv_nmos w=6u l=1u
xdvco ivco ivco 0 0 sg13_lv_nmos w=8u l=0.5u
xddiv idiv idiv 0 0 sg13_lv_nmos w=2.2u l=0.13u
xdlo ilo ilo 0 0 sg13_lv_nmos w=4u l=0.5u
.control
set num_threads=1
op
let v = v(vcm)
echo "vcm_v = \$&v"
.endc
.end
DECK
  } | whole_loop_run vcm || return 1
  value vcm_v "$work/vcm.log"
}

# whole_loop_start START: .ic lines in start.ic that start the oscillator where
# the oscillator fit's short runs left it settled (vcofit_start.txt): the tank
# nodes with the coil near its orbit current, the tail, the tail gate, the
# varactor gates, their taps and the bank plates, each mapped from the fit's
# VCO instance onto the top's. Leaves start_kick, the tank difference at t = 0.
whole_loop_start() {
  local start=$1 node
  local nodes="outp outn xvco.tail xvco.tg xvco.gp1 xvco.gn1 xvco.gp2 xvco.gn2 xvco.gp5 xvco.gn5
    xvco.tap50 xvco.tap75 xvco.xb0.sp xvco.xb0.sn xvco.xb1.sp xvco.xb1.sn xvco.xb2.sp xvco.xb2.sn
    xvco.xb3.sp xvco.xb3.sn"
  [ -s "$start" ] || { echo "missing or empty oscillator start $start" >&2; return 1; }
  : > "$work/start.ic"
  for node in $nodes; do
    echo ".ic v(xtop.$node)=$(field "$node" "$start")" >> "$work/start.ic" || return 1
  done
  start_kick=$(field kick_v "$start") || return 1
  awk -v k="$start_kick" 'BEGIN { exit !(k > 0) }' \
    || { echo "the oscillator start has no positive tank difference ($start_kick V)" >&2; return 1; }
}

# whole_loop_vint_start: an .ic line in start.ic that starts vint below the
# preset by the step that the oscillation's start puts on it, found in one short
# open run of the whole top. The preset is the v_mid tap on the top's own vpre
# node in the same run. Leaves vint_preset, vint_start and vint_kick.
#
# When the tank starts on its orbit, the varactors' mean channel charge changes
# and the charge lands on the C4 cap of vint, about 7 mV at fast. It then leaks
# back to the preset through R4 with about 40 ns, which would move the tank
# through the lead-in and the cycles. The step is the mean of vint over nine tank
# periods from 1 ns less the preset, and vint starts that much lower.
whole_loop_vint_start() {
  { whole_loop_top
    cat <<DECK
.control
set num_threads=1
set xtrtol=$xtrtol
tran 5p 7n 0 $tstep
let ta = -1
let tb = -1
let average = -1
let preset = -1
meas tran ta when v(lp)=v(ln) rise=1 td=1n
meas tran tb when v(lp)=v(ln) rise=10 td=1n
if ta < 0 or tb <= ta
  echo "error: no nine tank periods in the start run"
  quit 1
end
meas tran average avg v(xtop.vint) from=\$&ta to=\$&tb
meas tran preset avg v(xtop.xctl.vpre) from=\$&ta to=\$&tb
if average < 0 or preset < 0
  echo "error: no mean of vint or of the preset in the start run"
  quit 1
end
let kick = average - preset
echo "vint_preset_v = \$&preset"
echo "vint_kick_v = \$&kick"
.endc
.end
DECK
  } | whole_loop_run vint_start || return 1
  vint_preset=$(value vint_preset_v "$work/vint_start.log") || return 1
  vint_kick=$(value vint_kick_v "$work/vint_start.log") || return 1
  vint_start=$(awk -v v="$vint_preset" -v k="$vint_kick" 'BEGIN { if (k > 0.05 || k < -0.05) exit 1; printf "%.6f", v - k }') \
    || { echo "vint moved by $vint_kick V in the start run" >&2; return 1; }
  echo ".ic v(xtop.vint)=$vint_start" >> "$work/start.ic"
}

# whole_loop_close SPAN [trim]: control lines that run the open loop to a div
# edge after the lead-in, place the reference 250 ps ahead of the next div edge
# and close the loop 1 ns before it. That edge comes from the ratio in the
# register and the tank period just measured. Leaves the vectors first (the
# reference edge at the detector), closing and period (the reference's).
#
# The oscillator starts settled, so the lead-in (LIFSYNTH_LEAD_NS, 20 ns) only
# has to reach the third div edge after the modulator's reset, which the
# quantization phase needs, with 20 tank periods before it for the period.
#
# With trim the reference period is set to the open tank's period times the
# ratio, with no allowance for any later move of vint or vprop, so the loop
# starts on frequency and the offset moves only by the loop's own correction.
#
# A locked loop holds each div edge off its mean place by the modulator's
# accumulated quantization, T_vco (S - mean S) with S = sum(y - FRAC/2^24), up
# to about a nanosecond. The reference is placed 250 ps ahead of the mean
# place, so that the loop sees a step of 250 ps whichever edge closes it. S
# comes from the p codes in the record since the modulator's reset, checked
# against the sequence recorded from the RTL.
whole_loop_close() {
  local span=$1 trim=${2:-} bit lead=${LIFSYNTH_LEAD_NS:-20}
  case $trim in ""|trim) ;; *) echo "whole_loop_close: the second argument is trim or nothing" >&2; return 1 ;; esac
  cat > "$work/quantization.sh" <<SCRIPT
awk -v ratio="\$1" -v n=$int_ratio -v frac=$frac -v fref=$fref -v vmid=$vmid '
  FILENAME ~ /mash_y/ { if (\$1 !~ /^#/ && NF) y[count++] = \$1; next }
  FNR == 1 { next }
  {
    t = \$1; v = \$2
    if (t > 5.1e-9 && last < vmid && v >= vmid) edge[edges++] = t
    last = v
    time[rows] = t; for (b = 0; b < 5; b++) bits[rows, b] = \$(b + 3); rows++
  }
  function code(t,   r, c, b) {
    for (r = 0; r < rows - 1 && time[r + 1] < t; r++) ;
    c = 0
    for (b = 0; b < 5; b++) if (bits[r, b] > vmid) c += 2 ^ b
    return c
  }
  END {
    f = frac / 16777216
    for (m = 0; m < count; m++) { sum += y[m] - f; s[m + 1] = sum; total += sum }
    mean = total / count
    # period m starts at the second div edge after the reset
    current = edges - 2
    if (current < 1 || current >= count) { print "quantization: " edges " div edges after the reset" > "/dev/stderr"; exit 1 }
    for (m = 0; m < current; m++)
      if (code((edge[m + 1] + edge[m + 2]) / 2) != n + y[m]) {
        print "quantization: period " m " has code " code((edge[m + 1] + edge[m + 2]) / 2) ", the modulator gives " n + y[m] > "/dev/stderr"; exit 1
      }
    if (ratio != n + y[current]) { print "quantization: ratio " ratio " read at the stop, the modulator gives " n + y[current] > "/dev/stderr"; exit 1 }
    print "*ng_script"
    printf "let quantization = %.6e\\n", (s[current + 1] - mean) / (fref * (n + f))
  }' $root/tests/cases/mash_y_1842.txt lead_record.txt > quantization.ng
SCRIPT
  cat <<DECK
.tran 5p $span 0 $tstep
.control
set num_threads=1
set xtrtol=$xtrtol
set wr_singlescale
set wr_vecnames
stop when time > ${lead}n when v(div) > $vmid
run
let tdiv = -1
meas tran tdiv when v(div)=$vmid rise=last
if tdiv < 0
  echo "error: no divider edge in the open run"
  quit 1
end
let tread = tdiv + 0.6n
delete all
stop when time > \$&tread
resume
delete all

* ratio of the running period
let ratio = 0
let garbled = 0
DECK
  for bit in 0 1 2 3 4; do
    cat <<DECK
let level = v(p$bit)[length(time) - 1]
let garbled = garbled + (abs(level - $vmid) lt 0.4*$vmid)
let ratio = ratio + $((1 << bit))*(level gt $vmid)
DECK
  done
  cat <<DECK
if garbled > 0 or ratio < 14 or ratio > 21
  echo "error: ratio \$&ratio read at the stop"
  quit 1
end

* tank period over the last 20 cycles, reference buffer delay
let ta = -1
let tb = -1
let tlag = -1
let from = tdiv - 11.5n
meas tran ta when v(lp)=v(ln) rise=1 td=\$&from
meas tran tb when v(lp)=v(ln) rise=21 td=\$&from
meas tran tlag when v(xtop.xctl.ref_pfd)=$vmid rise=1
if ta < 0 or tb < 0 or tlag < 0
  echo "error: open run not measured"
  quit 1
end
let tvco = (tb - ta)/20
let lag = tlag - 1n - 50p
let period = $tref
DECK
  [ -n "$trim" ] && cat <<DECK
let period = ($int_ratio + $frac/16777216)*tvco
DECK
  cat <<DECK
wrdata lead_record.txt v(div) v(p0) v(p1) v(p2) v(p3) v(p4)
let quantization = 1
shell sh quantization.sh \$&ratio
source quantization.ng
if abs(quantization) > 2n
  echo "error: no quantization phase for the closing edge"
  quit 1
end
let picoseconds = quantization*1e12
echo "quantization_ps = \$&picoseconds"
let first = tdiv + ratio*tvco - 250p - quantization
let edge = first - lag - 50p
let closing = first - 1n - 50p
let freq = 1/tvco/1e6
echo "open_mhz = \$&freq"
echo "start_s = \$&first"
let width = period/2 - 100p
let megahertz = 1/period/1e6
echo "reference_mhz = \$&megahertz"
echo "period_s = \$&period"
alter @vrefsrc[pulse] = [ 0 $vdd \$&edge 100p 100p \$&width \$&period ]
alter @vclosesrc[pulse] = [ 0 $vdd \$&closing 100p 100p 1 2 ]
alter @vholdsrc[pulse] = [ $vdd 0 \$&closing 100p 100p 1 2 ]
DECK
}

# cpu_seconds DECKNAME...: CPU of the decks run so far
cpu_seconds() {
  local name
  for name in "$@"; do cat "$work/$name.cpu"; done | awk '{ s += $1 } END { printf "%.0f\n", s }'
}
