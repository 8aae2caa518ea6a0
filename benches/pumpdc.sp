lifsynth charge pump DC testbench
.include ip/chargepump.spice
.include ip/bias.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param sup=0 sdn=0 pen=1
.param b5=1 b4=0 b3=0 b2=0 b1=0 b0=0

* supplies, the pump cell on its own
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
venp enp 0 {vdd*pen}

xbias en vcm v_lo v_mid v_hi icppsrc icpisrc ilf ivco idiv ilo vdd vss bias
vmcpp icppsrc icpp 0
vmcpi icpisrc icpi 0

* static switch inputs through rppd and kit cells
vsup supsrc 0 {vdd*sup}
xrsup supsrc supin vss rppd w=1u l=4u
xbup up supin vdd vss sg13g2_buf_1
xiup up_b supin vdd vss sg13g2_inv_1
vsdn sdnsrc 0 {vdd*sdn}
xrsdn sdnsrc sdnin vss rppd w=1u l=4u
xbdn dn sdnin vdd vss sg13g2_buf_1
xidn dn_b sdnin vdd vss sg13g2_inv_1

* trim bits, the same code on both pumps
vt5 t5 0 {vdd*b5}
vt4 t4 0 {vdd*b4}
vt3 t3 0 {vdd*b3}
vt2 t2 0 {vdd*b2}
vt1 t1 0 {vdd*b1}
vt0 t0 0 {vdd*b0}

* Both outputs are held by one ideal source for the DC readings, each through
* its own meter, so the meter current is the pump current.
xcp up up_b dn dn_b icpp icpi t0 t1 t2 t3 t4 t5 t0 t1 t2 t3 t4 t5 enp pout iout vddc vss chargepump
vmp pout sweep 0
vmi iout sweep 0
vsweep sweep 0 {vdd/2}

.control
set num_threads=1
op
let vddv = v(vdd)
let mid = vddv/2
set vddv = "$&vddv"
set mid = "$&mid"
let ibp = i(vmcpp)*1e6
let ibi = i(vmcpi)*1e6
echo "cpp_ibias_ua = $&ibp"
echo "cpi_ibias_ua = $&ibi"
set ibp = "$&ibp"
set ibi = "$&ibi"

* up only, then dn only, with out swept from 0.2 to 1.0 V
alterparam sup = 1
alterparam sdn = 0
reset
dc vsweep 0.2 1.0 0.01
let upp = i(vmp)*1e6
let dni = i(vmi)*1e6
alterparam sup = 0
alterparam sdn = 1
reset
dc vsweep 0.2 1.0 0.01
* The integral pump is wired inverted, so PFD up pulls from iint and PFD dn
* pushes into it.
let dnp = -i(vmp)*1e6
let upi = i(vmi)*1e6
let volts = v(sweep)
let mmp = 200*(dc1.upp - dnp)/(dc1.upp + dnp)
let mmi = 200*(upi + dc1.dni)/(upi - dc1.dni)
let n = length(volts)
let center = floor(($mid - 0.2)/0.01 + 0.5)
if abs(volts[center] - $mid) > 1e-6
  echo "error: vdd/2 is not a sweep point"
  quit 1
end

* currents at vdd/2
let cpp_up = dc1.upp[center]
let cpp_dn = dnp[center]
let cpi_up = upi[center]
let cpi_dn = -dc1.dni[center]
echo "cpp_up_ua = $&cpp_up"
echo "cpp_dn_ua = $&cpp_dn"
echo "cpi_up_ua = $&cpi_up"
echo "cpi_dn_ua = $&cpi_dn"
let gainp = cpp_up/$ibp
let gaini = cpi_up/$ibi
echo "cpp_up_over_ibias = $&gainp"
echo "cpi_up_over_ibias = $&gaini"

* worst mismatch over vdd/2 +- 0.25 V
let worstp = 0
let worsti = 0
let k = center - 25
repeat 51
  if abs(mmp[k]) > abs(worstp)
    let worstp = mmp[k]
  end
  if abs(mmi[k]) > abs(worsti)
    let worsti = mmi[k]
  end
  let k = k + 1
end
echo "cpp_mismatch_worst_pct = $&worstp"
echo "cpi_mismatch_worst_pct = $&worsti"
let wp = abs(worstp)
let wi = abs(worsti)
echo "cpp_mismatch_abs_pct = $&wp"
echo "cpi_mismatch_abs_pct = $&wi"
let mp_lo = mmp[center - 25]
let mp_hi = mmp[center + 25]
let mi_lo = mmi[center - 25]
let mi_hi = mmi[center + 25]
echo "cpp_mismatch_low_pct = $&mp_lo"
echo "cpp_mismatch_high_pct = $&mp_hi"
echo "cpi_mismatch_low_pct = $&mi_lo"
echo "cpi_mismatch_high_pct = $&mi_hi"

* Window: the span around vdd/2 in which the mismatch stays within its bound,
* interpolated at both ends. A window that reaches the end of the sweep is
* printed at that end.
let bound = vector(2)
let bound[0] = 1.5
let bound[1] = 5
let which = 0
repeat 2
  if which = 0
    let mm = mmp
  else
    let mm = mmi
  end
  let limit = bound[which]
  let low = volts[0]
  let k = center
  let open = 1
  while k > 0 and open = 1
    if abs(mm[k-1]) > limit
      let low = volts[k] - 0.01*(limit - abs(mm[k]))/(abs(mm[k-1]) - abs(mm[k]))
      let open = 0
    end
    let k = k - 1
  end
  let high = volts[n-1]
  let k = center
  let open = 1
  while k < n-1 and open = 1
    if abs(mm[k+1]) > limit
      let high = volts[k] + 0.01*(limit - abs(mm[k]))/(abs(mm[k+1]) - abs(mm[k]))
      let open = 0
    end
    let k = k + 1
  end
  if abs(mm[center]) > limit
    let low = $mid
    let high = $mid
  end
  if which = 0
    echo "cpp_window_low_v = $&low"
    echo "cpp_window_high_v = $&high"
  else
    echo "cpi_window_low_v = $&low"
    echo "cpi_window_high_v = $&high"
  end
  let which = which + 1
end

* the sweep, for the note
let k = 0
repeat 17
  let j = 5*k
  let vj = volts[j]
  let pj = mmp[j]
  let ij = mmi[j]
  let uj = dc1.upp[j]
  let iuj = upi[j]
  echo "sweep $&vj $&uj $&pj $&iuj $&ij"
  let k = k + 1
end

* supply of the cell at code 32 with every source steered to its dummy
alterparam sup = 0
alterparam sdn = 0
reset
op
let power = -i(vddc)*$vddv*1e3
echo "pump_power_mw = $&power"

* trim codes, up currents with out at vdd/2
alterparam sup = 1
set previous = 0
set previous_code = 0
foreach code 0 8 16 24 32 40 48 56 63
  let rest = $code
  let bit = floor(rest/32)
  alterparam b5 = $&bit
  let rest = rest - 32*bit
  let bit = floor(rest/16)
  alterparam b4 = $&bit
  let rest = rest - 16*bit
  let bit = floor(rest/8)
  alterparam b3 = $&bit
  let rest = rest - 8*bit
  let bit = floor(rest/4)
  alterparam b2 = $&bit
  let rest = rest - 4*bit
  let bit = floor(rest/2)
  alterparam b1 = $&bit
  let rest = rest - 2*bit
  alterparam b0 = $&rest
  reset
  op
  let cpp_ua = i(vmp)*1e6
  let cpi_ua = -i(vmi)*1e6
  echo "cpp_ua_code$code = $&cpp_ua"
  echo "cpi_ua_code$code = $&cpi_ua"
  if $previous > 0
    let step = cpp_ua/$previous
    let per_code = 100*(step^(1/($code - $previous_code)) - 1)
    echo "cpp_step_pct_per_code_to_code$code = $&per_code"
  end
  set previous = "$&cpp_ua"
  set previous_code = $code
  if $code = 0
    set code0 = "$&cpp_ua"
    set icode0 = "$&cpi_ua"
  end
  if $code = 32
    set code32 = "$&cpp_ua"
    set icode32 = "$&cpi_ua"
  end
end
let ratio0 = $code0/$code32
let ratio63 = $previous/$code32
let iratio0 = $icode0/$icode32
let iratio63 = cpi_ua/$icode32
echo "cpp_trim_ratio_code0 = $&ratio0"
echo "cpp_trim_ratio_code63 = $&ratio63"
echo "cpi_trim_ratio_code0 = $&iratio0"
echo "cpi_trim_ratio_code63 = $&iratio63"

* supply with the pumps disabled and the bias running
alterparam pen = 0
reset
op
let off = -i(vddc)*1e9
echo "pump_off_na = $&off"
.endc
.end
