lifsynth pfd testbench
.include ip/pfd.spice
.include ip/chargepump.spice
.include ip/bias.spice
.include ip/loopfilter.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.include benches/pfd_pump_fixture.spice

* ref and div, div late by lag
.param lag=0
vref refsrc 0 pulse(0 {vdd} 10n 100p 100p {tref/2-100p} {tref})
vdiv divsrc 0 pulse(0 {vdd} {10n+lag} 100p 100p {tref/2-100p} {tref})

.option method=trap
.tran 2p 42n

.control
set num_threads=1

* A failed measurement keeps its old value in ngspice, so every one starts
* from an impossible value and is checked.
run
let vsup = -1
meas tran vsup avg v(vdd) from=1n to=2n
let half = vsup/2
set halfv = "$&half"
let up_width = -1
let dn_width = -1
let up_rise = -1
let dn_rise = -1
let upb_fall = -1
let dnb_fall = -1
let up_peak = -1
let dn_peak = -1
meas tran up_width trig v(up) val=$&half rise=3 targ v(up) val=$&half fall=3
meas tran dn_width trig v(dn) val=$&half rise=3 targ v(dn) val=$&half fall=3
meas tran up_rise when v(up)=$&half rise=3
meas tran dn_rise when v(dn)=$&half rise=3
meas tran upb_fall when v(up_b)=$&half fall=3
meas tran dnb_fall when v(dn_b)=$&half fall=3
meas tran up_peak max v(up) from=28n to=33n
meas tran dn_peak max v(dn) from=28n to=33n
if vsup < 0 or up_width < 0 or dn_width < 0 or up_rise < 0 or dn_rise < 0 or upb_fall < 0 or dnb_fall < 0 or up_peak < 0 or dn_peak < 0
  echo "error: a measurement of the aligned run failed"
  quit 1
end
let up_width_ps = up_width*1e12
let dn_width_ps = dn_width*1e12
let skew_ps = (up_rise-dn_rise)*1e12
let skew_b_ps = (upb_fall-dnb_fall)*1e12
let up_complement_ps = (upb_fall-up_rise)*1e12
let up_peak_ratio = up_peak/vsup
let dn_peak_ratio = dn_peak/vsup
echo "up_width_ps = $&up_width_ps"
echo "dn_width_ps = $&dn_width_ps"
echo "skew_ps = $&skew_ps"
echo "skew_b_ps = $&skew_b_ps"
echo "up_complement_ps = $&up_complement_ps"
echo "up_peak_ratio = $&up_peak_ratio"
echo "dn_peak_ratio = $&dn_peak_ratio"

alterparam lag=200p
reset
run
let late_up = -1
let late_dn = -1
meas tran late_up trig v(up) val=$halfv rise=3 targ v(up) val=$halfv fall=3
meas tran late_dn trig v(dn) val=$halfv rise=3 targ v(dn) val=$halfv fall=3
if late_up < 0 or late_dn < 0
  echo "error: a measurement of the late run failed"
  quit 1
end
let late_up_width_ps = late_up*1e12
let late_dn_width_ps = late_dn*1e12
echo "late_up_width_ps = $&late_up_width_ps"
echo "late_dn_width_ps = $&late_dn_width_ps"
.endc
.end
