lifsynth LO buffer testbench
.include ip/bias.spice
.include ip/lobuf.spice
.include benches/polyphase_load.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, the buffer on its own source for its current
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}
vss vss 0 0

* enable through a kit buffer
ven enraw 0 {vdd}
xren enraw enin vss rppd w=1u l=4u
xenbuf en enin vdd vss sg13g2_buf_1

xbias en vcm v_lo v_mid v_hi cpp cpi ilf ivco idiv ilo vdd vss bias

* tank signal at 1842 MHz around vdd/2, first 0.3 V differential peak (the
* low end of the swing) and then 0.9 V (the high end)
* Each side comes through 100 ohm, about half the tank's parallel resistance.
.param tank_amp=0.15
vtankp tankp 0 sin({vdd/2} {tank_amp} 1842meg 0 0 0)
vtankn tankn 0 sin({vdd/2} {tank_amp} 1842meg 0 0 180)
xrsp tankp inp vss rppd w=4u l=1.27u
xrsn tankn inn vss rppd w=4u l=1.27u

xdut inp inn en ilo lo_p lo_n vddlo vss lobuf

* coupling capacitors and the receiver's polyphase network
xload lo_p lo_n in0 in2 vss polyphase_load

* The network has no DC path of its own, so every node gets a very high
* shunt to ground to define the operating point.
.option rshunt=1e12
.option method=trap

.control
set num_threads=1
foreach amp 0.15 0.45
alterparam tank_amp=$amp
reset
tran 2p 25n 0 5p
let failed = 0

* swing at the polyphase network input
let vdiff = v(in0)-v(in2)
let vdiff_max = -1e9
let vdiff_min = 1e9
meas tran vdiff_max max vdiff from=15n to=25n
meas tran vdiff_min min vdiff from=15n to=25n
if vdiff_max <= vdiff_min
  let failed = failed + 1
end
let lo_swing_mvpp = 1e3*(vdiff_max-vdiff_min)

* single-ended levels
let lo_p_max = -1e9
let lo_p_min = 1e9
let lo_n_max = -1e9
let lo_n_min = 1e9
meas tran lo_p_max max v(lo_p) from=15n to=25n
meas tran lo_p_min min v(lo_p) from=15n to=25n
meas tran lo_n_max max v(lo_n) from=15n to=25n
meas tran lo_n_min min v(lo_n) from=15n to=25n
if lo_p_max <= lo_p_min or lo_n_max <= lo_n_min
  let failed = failed + 1
end

* single-ended duty, each output at the middle of its own swing
let half_p = (lo_p_max+lo_p_min)/2
let half_n = (lo_n_max+lo_n_min)/2
let prise1 = -1
let pfall1 = -1
let prise2 = -1
let nrise1 = -1
let nfall1 = -1
let nrise2 = -1
meas tran prise1 when v(lo_p)=$&half_p rise=1 td=15n
meas tran pfall1 when v(lo_p)=$&half_p fall=1 td=$&prise1
meas tran prise2 when v(lo_p)=$&half_p rise=2 td=15n
meas tran nrise1 when v(lo_n)=$&half_n rise=1 td=15n
meas tran nfall1 when v(lo_n)=$&half_n fall=1 td=$&nrise1
meas tran nrise2 when v(lo_n)=$&half_n rise=2 td=15n
if prise1 < 15e-9 or pfall1 <= prise1 or prise2 <= pfall1 or nrise1 < 15e-9 or nfall1 <= nrise1 or nrise2 <= nfall1
  let failed = failed + 1
end
let lo_p_duty_pct = 100*(pfall1-prise1)/(prise2-prise1)
let lo_n_duty_pct = 100*(nfall1-nrise1)/(nrise2-nrise1)
let lo_mhz = 1e-6/(prise2-prise1)

* crossings of lo_p and lo_n, as a fraction of the mean swing from its low level
let xrise = -1
let xfall = -1
meas tran xrise when v(lo_p)=v(lo_n) rise=1 td=15n
meas tran xfall when v(lo_p)=v(lo_n) fall=1 td=15n
if xrise < 15e-9 or xfall < 15e-9
  let failed = failed + 1
end
let vxrise = -1e9
let vxfall = -1e9
meas tran vxrise find v(lo_p) at=$&xrise
meas tran vxfall find v(lo_p) at=$&xfall
if vxrise < -1 or vxfall < -1
  let failed = failed + 1
end
let lo_low = (lo_p_min+lo_n_min)/2
let lo_span = (lo_p_max+lo_n_max)/2 - lo_low
let lo_cross_rise_frac = (vxrise-lo_low)/lo_span
let lo_cross_fall_frac = (vxfall-lo_low)/lo_span

* power while running
let ilo = 1
meas tran ilo avg i(vddlo) from=15n to=25n
if ilo >= 0
  let failed = failed + 1
end
let lobuf_power_mw = -1e3*ilo*v(vddlo)[0]

if failed > 0
  echo "error: $&failed measurement groups failed"
  quit 1
end
if $amp = 0.15
  echo "lo_swing_mvpp = $&lo_swing_mvpp"
  echo "lo_p_duty_pct = $&lo_p_duty_pct"
  echo "lo_n_duty_pct = $&lo_n_duty_pct"
  echo "lo_cross_rise_frac = $&lo_cross_rise_frac"
  echo "lo_cross_fall_frac = $&lo_cross_fall_frac"
  echo "lobuf_power_mw = $&lobuf_power_mw"
  echo "lo_mhz = $&lo_mhz"
else
  echo "lo_swing_high_mvpp = $&lo_swing_mvpp"
  echo "lo_p_duty_high_pct = $&lo_p_duty_pct"
  echo "lo_n_duty_high_pct = $&lo_n_duty_pct"
  echo "lo_cross_rise_high_frac = $&lo_cross_rise_frac"
  echo "lo_cross_fall_high_frac = $&lo_cross_fall_frac"
  echo "lobuf_power_high_mw = $&lobuf_power_mw"
end
end

* power-down current
alter ven dc=0
op
let lobuf_off_ua = -1e6*i(vddlo)
echo "lobuf_off_ua = $&lobuf_off_ua"
.endc
.end
