lifsynth charge pump DC testbench
.include ip/chargepump.spice
.include ip/bias.spice
.include ip/pfd.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vo=0.6 sup=0 sdn=0 pen=1
.param b5=1 b4=0 b3=0 b2=0 b1=0 b0=0
.param tref=9.615n

* supplies, one per pump for its power
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vddi vddi 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
venp enp 0 {vdd*pen}

xbias en vcm v_lo v_mid v_hi icppsrc icpisrc ilf ivco idiv ilo vdd vss bias
vmcpp icppsrc icpp 0
vmcpi icpisrc icpi 0

* static switch inputs through kit cells
vsup supsrc 0 {vdd*sup}
rsup supsrc supin 1k
xbup up supin vdd vss sg13g2_buf_1
xiup up_b supin vdd vss sg13g2_inv_1
vsdn sdnsrc 0 {vdd*sdn}
rsdn sdnsrc sdnin 1k
xbdn dn sdnin vdd vss sg13g2_buf_1
xidn dn_b sdnin vdd vss sg13g2_inv_1

* trim bits
vt5 t5 0 {vdd*b5}
vt4 t4 0 {vdd*b4}
vt3 t3 0 {vdd*b3}
vt2 t2 0 {vdd*b2}
vt1 t1 0 {vdd*b1}
vt0 t0 0 {vdd*b0}

* The outputs are held by ideal sources for the DC readings, and the source
* current is the pump current.
xcpp up up_b dn dn_b icpp t0 t1 t2 t3 t4 t5 enp pout vddp vss chargepump
xcpi up up_b dn dn_b icpi t0 t1 t2 t3 t4 t5 enp iout vddi vss chargepump
vpo pout 0 {vo}
vio iout 0 {vo}

* lock, aligned ref and div into the pfd and a second pair of pumps
* Both pumps run at code 32 with trim5 tied to en, the integral one wired
* inverted as in the loop.
vref refsrc 0 pulse(0 {vdd} 1n 50p 50p {tref/2} {tref})
rref refsrc refin 1k
xbref ref refin vdd vss sg13g2_buf_1
rdiv refsrc divin 1k
xbdiv div divin vdd vss sg13g2_buf_1
xpfd ref div en lup lup_b ldn ldn_b vdd vss pfd
xlbias en lvcm lv_lo lv_mid lv_hi licpp licpi lilf livco lidiv lilo vdd vss bias
xlcpp lup lup_b ldn ldn_b licpp vss vss vss vss vss en en lpout vdd vss chargepump
xlcpi ldn ldn_b lup lup_b licpi vss vss vss vss vss en en liout vdd vss chargepump
vlpo lpout 0 {vdd/2}
vlio liout 0 {vdd/2}

.option method=trap
.tran 2p 40n

.control
set num_threads=1

* up and dn currents against the output voltage
foreach mv 500 600 700
  let volts = $mv/1000
  alterparam vo = $&volts
  alterparam sup = 1
  alterparam sdn = 0
  reset
  op
  let upp = i(vpo)*1e6
  let upi = i(vio)*1e6
  let gainp = i(vpo)/i(vmcpp)
  let gaini = i(vio)/i(vmcpi)
  let ibp = i(vmcpp)*1e6
  let ibi = i(vmcpi)*1e6
  echo "cpp_ibias_ua_out$mv = $&ibp"
  echo "cpi_ibias_ua_out$mv = $&ibi"
  echo "cpp_up_gain_out$mv = $&gainp"
  echo "cpi_up_gain_out$mv = $&gaini"
  set upp = $&upp
  set upi = $&upi
  alterparam sup = 0
  alterparam sdn = 1
  reset
  op
  let dnp = -i(vpo)*1e6
  let dni = -i(vio)*1e6
  let mmp = 200*($upp - dnp)/($upp + dnp)
  let mmi = 200*($upi - dni)/($upi + dni)
  echo "cpp_up_ua_out$mv = $upp"
  echo "cpp_dn_ua_out$mv = $&dnp"
  echo "cpp_mismatch_pct_out$mv = $&mmp"
  echo "cpi_up_ua_out$mv = $upi"
  echo "cpi_dn_ua_out$mv = $&dni"
  echo "cpi_mismatch_pct_out$mv = $&mmi"
end

* pump supply with both sources steered to the dummy
alterparam vo = 0.6
alterparam sup = 0
alterparam sdn = 0
reset
op
let pwp = -i(vddp)*v(vdd)*1e3
let pwi = -i(vddi)*v(vdd)*1e3
echo "cpp_power_mw = $&pwp"
echo "cpi_power_mw = $&pwi"

* trim codes, up current at 0.6 V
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
  let cpp_ua = i(vpo)*1e6
  let cpi_ua = i(vio)*1e6
  echo "cpp_ua_code$code = $&cpp_ua"
  echo "cpi_ua_code$code = $&cpi_ua"
  if $previous > 0
    let step = cpp_ua/$previous
    let per_code = 100*(step^(1/($code - $previous_code)) - 1)
    echo "cpp_step_ratio_to_code$code = $&step"
    echo "cpp_step_pct_per_code_to_code$code = $&per_code"
  end
  set previous = $&cpp_ua
  set previous_code = $code
  if $code = 0
    set code0 = $&cpp_ua
  end
  if $code = 32
    set code32 = $&cpp_ua
  end
end
let ratio0 = $code0/$code32
let ratio63 = $previous/$code32
echo "trim_ratio_code0 = $&ratio0"
echo "trim_ratio_code63 = $&ratio63"

* supply with the pumps disabled and the bias running
alterparam pen = 0
reset
op
let offp = -i(vddp)*1e9
let offi = -i(vddi)*1e9
echo "cpp_off_na = $&offp"
echo "cpi_off_na = $&offi"

* net charge per reference cycle in lock
alterparam pen = 1
alterparam sup = 0
alterparam b3 = 0
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
reset
run
meas tran qp integ i(vlpo) from=30.0n to=39.615n
meas tran qi integ i(vlio) from=30.0n to=39.615n
meas tran qpa integ i(vlpo) from=20.385n to=30.0n
let cpp_charge_fc = qp*1e15
let cpi_charge_fc = qi*1e15
let cpp_charge_prev_fc = qpa*1e15
print cpp_charge_fc cpp_charge_prev_fc cpi_charge_fc
.endc
.end
