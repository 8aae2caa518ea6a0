lifsynth vcm under proportional pump pulses, bias and loop filter testbench
.include ip/bias.spice
.include ip/loopfilter.spice
.include ip/preset.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* pulse times
.param tup=0.3u tdn=1.8u

* supplies
vdd vdd 0 {vdd}
vddlf vddlf 0 {vdd}
vddk vddk 0 {vdd}
vss vss 0 0

* enable through a kit buffer, hold low, vpre_sel at v_mid from a tie cell
ven enraw 0 {vdd}
xren enraw enin vss rppd w=1u l=4u
xenbuf en enin vdd vss sg13g2_buf_1
vhold holdraw 0 0
xrhold holdraw holdin vss rppd w=1u l=4u
xholdbuf hold holdin vdd vss sg13g2_buf_1
xlow low vdd vss sg13g2_tielo

xbias en vcm v_lo v_mid v_hi cpp cpi ilf ivco idiv ilo vdd vss bias
xpre v_lo v_mid v_hi low low vpre vddlf vss preset
xdut iint iprop vcm vpre hold en ilf vint vprop vddlf vss loopfilter

* pump output capacitance and wire load, estimated
cpumpi iint vss 50f
cpumpp iprop vss 50f

* Ki and Kp varactors at v_mid and vcm (vco_cap bench, tt), as MIM here
* because the VCO would oscillate in the transient
xki vint vss cap_cmim w=30.4u l=30.4u
xkp vprop vss cap_cmim w=11.5u l=11.5u

* DC path for the integrator, pole near 5 Hz
rservo vint iint 1g

* pulse current into iprop
* A 320 uA source is steered to iprop for 1 ns by kit switches, which kit
* cells drive, and to a dump node held at vdd/2 the rest of the time. The
* up and dn pulses are one each, far apart.
vupraw upraw 0 pwl(0 0 {tup} 0 {tup+50p} {vdd} {tup+1n} {vdd} {tup+1.05n} 0)
xrup upraw upin vss rppd w=1u l=4u
xbup up upin vddk vss sg13g2_buf_1
xiup up_b upin vddk vss sg13g2_inv_1
vdnraw dnraw 0 pwl(0 0 {tdn} 0 {tdn+50p} {vdd} {tdn+1n} {vdd} {tdn+1.05n} 0)
xrdn dnraw dnin vss rppd w=1u l=4u
xbdn dn dnin vddk vss sg13g2_buf_1
xidn dn_b dnin vddk vss sg13g2_inv_1
vdump dump 0 {vdd/2}
isup vdd srcu 320u
xswu1 pout up_b srcu vdd sg13_lv_pmos w=20u l=0.13u ng=4
xswu2 dump up srcu vdd sg13_lv_pmos w=20u l=0.13u ng=4
isdn srcd vss 320u
xswd1 pout dn srcd vss sg13_lv_nmos w=10u l=0.13u ng=2
xswd2 dump dn_b srcd vss sg13_lv_nmos w=10u l=0.13u ng=2
vmeter pout iprop 0

* test current for the transfer
iac vss iprop dc 0 ac 0

.option method=trap

.control
set num_threads=1
let miss = 1.2345e30

* transfer from current into iprop
op
let vcm_dc = v(vcm)
print vcm_dc
alter iac acmag=1
ac dec 40 1k 1.2g
let ratio = mag(v(vcm)/v(iprop))
let ratio_vcmp = mag(v(xdut.vcmp)/v(iprop))
let ratio_vref = mag(v(xdut.vref)/v(iprop))
let vcm_ratio_1khz = miss
let vcm_ratio_1mhz = miss
let vcm_ratio_10mhz = miss
let vcm_ratio_100mhz = miss
let vcm_ratio_1ghz = miss
let vcmp_ratio_peak = miss
let vref_ratio_peak = miss
meas ac vcm_ratio_1khz find ratio at=1e3
meas ac vcm_ratio_1mhz find ratio at=1e6
meas ac vcm_ratio_10mhz find ratio at=1e7
meas ac vcm_ratio_100mhz find ratio at=1e8
meas ac vcm_ratio_1ghz find ratio at=1e9
meas ac vcmp_ratio_peak max ratio_vcmp from=1e3 to=1e9
meas ac vref_ratio_peak max ratio_vref from=1e3 to=1e9
if vcm_ratio_1khz = miss or vcm_ratio_1mhz = miss or vcm_ratio_10mhz = miss or vcm_ratio_100mhz = miss or vcm_ratio_1ghz = miss or vcmp_ratio_peak = miss or vref_ratio_peak = miss
  echo "error: a transfer measurement failed"
  quit 1
end
let k = 0
let vcm_ratio_peak = 0
let vcm_ratio_peak_mhz = 0
while k < length(ratio)
  if real(frequency[k]) < 1.001e9 and ratio[k] > vcm_ratio_peak
    let vcm_ratio_peak = ratio[k]
    let vcm_ratio_peak_mhz = real(frequency[k])/1e6
  end
  let k = k + 1
end
print vcm_ratio_peak vcm_ratio_peak_mhz vcm_ratio_1khz vcm_ratio_1mhz vcm_ratio_10mhz vcm_ratio_100mhz vcm_ratio_1ghz vcmp_ratio_peak vref_ratio_peak
alter iac acmag=0

* single up and dn pulses
tran 0.1n 3.3u
let t_up = miss
let t_dn = miss
meas tran t_up when v(up)=0.5*v(vdd) rise=1
meas tran t_dn when v(dn)=0.5*v(vdd) rise=1
if t_up = miss or t_dn = miss
  echo "error: pulse edges not found"
  quit 1
end
let up_ref = t_up - 10n
let dn_ref = t_dn - 10n
let vcm_up0 = miss
let vref_up0 = miss
let vcm_dn0 = miss
let vref_dn0 = miss
let vcm_up_max = miss
let vcm_up_min = miss
let vref_up_max = miss
let vref_up_min = miss
let vcmp_up_max = miss
let vcm_dn_max = miss
let vcm_dn_min = miss
let vref_dn_max = miss
let vref_dn_min = miss
let vcmp_dn_min = miss
let q_up = miss
let q_dn = miss
meas tran vcm_up0 find v(vcm) at=$&up_ref
meas tran vref_up0 find v(xdut.vref) at=$&up_ref
meas tran vcm_dn0 find v(vcm) at=$&dn_ref
meas tran vref_dn0 find v(xdut.vref) at=$&dn_ref
meas tran vcm_up_max max v(vcm) from=$&up_ref to=$&dn_ref
meas tran vcm_up_min min v(vcm) from=$&up_ref to=$&dn_ref
meas tran vref_up_max max v(xdut.vref) from=$&up_ref to=$&dn_ref
meas tran vref_up_min min v(xdut.vref) from=$&up_ref to=$&dn_ref
meas tran vcmp_up_max max v(xdut.vcmp) from=$&up_ref to=$&dn_ref
meas tran vcm_dn_max max v(vcm) from=$&dn_ref to=3.3u
meas tran vcm_dn_min min v(vcm) from=$&dn_ref to=3.3u
meas tran vref_dn_max max v(xdut.vref) from=$&dn_ref to=3.3u
meas tran vref_dn_min min v(xdut.vref) from=$&dn_ref to=3.3u
meas tran vcmp_dn_min min v(xdut.vcmp) from=$&dn_ref to=3.3u
let up_end = t_up + 20n
let dn_end = t_dn + 20n
meas tran q_up integ i(vmeter) from=$&up_ref to=$&up_end
meas tran q_dn integ i(vmeter) from=$&dn_ref to=$&dn_end
if vcm_up0 = miss or vref_up0 = miss or vcm_dn0 = miss or vref_dn0 = miss or vcm_up_max = miss or vcm_up_min = miss or vref_up_max = miss or vref_up_min = miss or vcmp_up_max = miss
  echo "error: an up-pulse measurement failed"
  quit 1
end
if vcm_dn_max = miss or vcm_dn_min = miss or vref_dn_max = miss or vref_dn_min = miss or vcmp_dn_min = miss or q_up = miss or q_dn = miss
  echo "error: a dn-pulse measurement failed"
  quit 1
end

* Charge is read through the meter beside iprop, so it includes the
* switches' own charge.
let up_charge_fc = q_up*1e15
let dn_charge_fc = q_dn*1e15
let vcm_kick_up_mv = 1e3*abs(vcm_up_max - vcm_up0)
if abs(vcm_up_min - vcm_up0) > abs(vcm_up_max - vcm_up0)
  let vcm_kick_up_mv = 1e3*abs(vcm_up_min - vcm_up0)
end
let vcm_kick_dn_mv = 1e3*abs(vcm_dn_max - vcm_dn0)
if abs(vcm_dn_min - vcm_dn0) > abs(vcm_dn_max - vcm_dn0)
  let vcm_kick_dn_mv = 1e3*abs(vcm_dn_min - vcm_dn0)
end
let vcm_kick_mv = vcm_kick_up_mv
if vcm_kick_dn_mv > vcm_kick_up_mv
  let vcm_kick_mv = vcm_kick_dn_mv
end
let vref_move_up_mv = 1e3*abs(vref_up_max - vref_up0)
if abs(vref_up_min - vref_up0) > abs(vref_up_max - vref_up0)
  let vref_move_up_mv = 1e3*abs(vref_up_min - vref_up0)
end
let vref_move_dn_mv = 1e3*abs(vref_dn_max - vref_dn0)
if abs(vref_dn_min - vref_dn0) > abs(vref_dn_max - vref_dn0)
  let vref_move_dn_mv = 1e3*abs(vref_dn_min - vref_dn0)
end
let vref_move_mv = vref_move_up_mv
if vref_move_dn_mv > vref_move_up_mv
  let vref_move_mv = vref_move_dn_mv
end
let vcmp_kick_up_mv = 1e3*(vcmp_up_max - vcm_up0)
let vcmp_kick_dn_mv = 1e3*(vcm_dn0 - vcmp_dn_min)
print up_charge_fc dn_charge_fc
print vcm_kick_up_mv vcm_kick_dn_mv vcm_kick_mv vcmp_kick_up_mv vcmp_kick_dn_mv
print vref_move_up_mv vref_move_dn_mv vref_move_mv
.endc
.end
