# Explicit start state of the divider and its p register, as .ic lines
# usage: mmd_start PREFIX RATIO [VDIFF]; mmd_register_start RATIO FLOP0 FLOP1 FLOP2 FLOP3 FLOP4

# mmd_start puts every latch and dynamic node of the mmd instance PREFIX into
# the state it has just after the input edge that starts a cycle of RATIO, with
# the ripple through the CMOS cells complete. t = 0 must fall in the high half
# of that input cycle (v(inp) above v(inn)). VDIFF is v(inp) - v(inn) at t = 0,
# and it sets the CML clock gates so that their coupling capacitors carry no step.
# The values use the deck's parameter vdd.
mmd_start() {
  local prefix=$1 ratio=$2 vdiff=${3:-0}
  if [ -z "$prefix" ] || ! [[ $ratio =~ ^[0-9]+$ ]] || [ "$ratio" -lt 8 ] || [ "$ratio" -gt 31 ]; then
    echo "mmd_start: usage mmd_start PREFIX RATIO [VDIFF], RATIO 8 to 31" >&2
    return 1
  fi
  awk -v n="$ratio" -v vd="$vdiff" -v x="$prefix" '
    function clock(k, p, modin,   nq) {
      nq = !(q[k] || (m[k] && p)); m[k] = q[k] && modin; q[k] = nq
    }
    function cmos(v) { return v ? "{vdd}" : "0" }
    # CML low level, below vref at every corner
    function cml(v) { return v ? "{vdd}" : "{vdd-0.4}" }
    function node(name, value) { line = line sprintf(" v(%s.%s)=%s", x, name, value) }
    function flush() { print ".ic" line; line = "" }

    BEGIN {
      if (vd !~ /^[0-9.]+([eE][-+]?[0-9]+)?$/) { print "mmd_start: VDIFF must be a number, 0 or above" > "/dev/stderr"; exit 1 }
      for (i = 0; i < 5; i++) p[i] = int(n / 2 ^ i) % 2

      # Run the chain from an arbitrary state for twenty cycles and keep the
      # state after the last cycle start: q0, q1 and q2 fall together on the
      # edge after div rises.
      found = 0
      for (t = 0; t < 20 * n; t++) {
        q0 = q[0]; q1 = q[1]; q2 = q[2]
        park = !(!p[4] && !q[3] && m[3])
        clock(0, p[0], m[1])
        if (q0 && !q[0]) {
          clock(1, p[1], m[2])
          if (q1 && !q[1]) clock(2, p[2], m[3] || !p[4])
        }
        if (q2 && !q[2] && park) clock(3, p[3], 1)
        if (!q0 && q[0]) div = q[1] && q[2] && (m[3] || !p[4])
        if (q0 && q1 && q2 && !q[0] && !q[1] && !q[2] && div) {
          found = 1
          for (k = 0; k < 4; k++) { sq[k] = q[k]; sm[k] = m[k] }
        }
      }
      if (!found) { print "mmd_start: no cycle start found at ratio " n > "/dev/stderr"; exit 1 }

      modin[1] = sm[2]; modin[2] = sm[3] || !p[4]; modin[3] = 1

      # first cell: both CML registers hold, master and slave agree
      node("x0.qm", cml(sq[0])); node("x0.qmb", cml(!sq[0]))
      node("x0.qs", cml(sq[0])); node("x0.qsb", cml(!sq[0]))
      node("x0.mm", cml(sm[0])); node("x0.mmb", cml(!sm[0]))
      node("mod0", cml(sm[0])); node("x0.msb", cml(!sm[0]))
      if (vd > 0) {
        # clock gates at their rest bias (0.60 to 0.62 V over the corners) plus
        # half the tank difference
        node("x0.ckp", sprintf("%.4g", 0.6 + vd / 2)); node("x0.ckn", sprintf("%.4g", 0.6 - vd / 2))
      }
      flush()

      # CMOS cells
      # With its clock high a cell has just loaded, so the first stage of the
      # q register is low and the second stages hold the complements. The last
      # cell is parked with its clock low while p4 is low.
      for (k = 1; k <= 3; k++) {
        c = "x" k
        mod = "mod" k
        high = (k < 3) || p[4] || !(!sq[3] && sm[3])
        if (high) {
          node(c ".qx", 0); node(c ".qy", cmos(!sq[k])); node(c ".q", cmos(sq[k]))
          node(c ".mx", cmos(sm[k] && modin[k] && sq[k])); node(c ".my", cmos(!sm[k])); node(mod, cmos(sm[k]))
        } else {
          node(c ".qx", cmos(!(sq[k] || (sm[k] && p[k])))); node(c ".qy", "{vdd}"); node(c ".q", cmos(sq[k]))
          node(c ".mx", cmos(sq[k])); node(c ".my", "{vdd}"); node(mod, cmos(sm[k]))
        }
        flush()
      }

      # retimer: div high since the edge before, its clock q0 low
      node("rq", "{vdd}"); node("ry", "{vdd}")
      flush()
    }'
}

# mmd_register_start gives the p register (kit sg13g2_dfrbpq_1, clocked by div)
# the ratio in both latches, as it holds it just after the cycle start.
mmd_register_start() {
  local ratio=$1 bit=0 flop value
  shift
  if ! [[ $ratio =~ ^[0-9]+$ ]] || [ "$ratio" -lt 8 ] || [ "$ratio" -gt 31 ] || [ $# -ne 5 ]; then
    echo "mmd_register_start: usage mmd_register_start RATIO FLOP0 FLOP1 FLOP2 FLOP3 FLOP4, RATIO 8 to 31" >&2
    return 1
  fi
  for flop in "$@"; do
    if [ $(((ratio >> bit) & 1)) -eq 1 ]; then
      echo ".ic v($flop.net4)={vdd} v($flop.net5)={vdd} v($flop.net6)=0"
    else
      echo ".ic v($flop.net4)=0 v($flop.net5)=0 v($flop.net6)={vdd}"
    fi
    bit=$((bit + 1))
  done
}
