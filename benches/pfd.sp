lifsynth pfd testbench
.include ip/pfd.spice
.include ip/chargepump.spice
.include ip/bias.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.include benches/pfd_pump_fixture.spice

.option method=trap
.tran 2p 32n

.control
set num_threads=1
run
meas tran vsup avg v(vdd) from=1n to=2n
let half = vsup/2
meas tran up_width trig v(up) val=half rise=3 targ v(up) val=half fall=3
meas tran dn_width trig v(dn) val=half rise=3 targ v(dn) val=half fall=3
meas tran up_rise when v(up)=half rise=3
meas tran dn_rise when v(dn)=half rise=3
meas tran upb_fall when v(up_b)=half fall=3
meas tran dnb_fall when v(dn_b)=half fall=3
meas tran up_peak max v(up) from=20n to=29n
meas tran dn_peak max v(dn) from=20n to=29n
let up_width_ps = up_width*1e12
let dn_width_ps = dn_width*1e12
let skew_ps = (up_rise-dn_rise)*1e12
let skew_b_ps = (upb_fall-dnb_fall)*1e12
let up_complement_ps = (upb_fall-up_rise)*1e12
let up_peak_ratio = up_peak/vsup
let dn_peak_ratio = dn_peak/vsup
print up_width_ps dn_width_ps skew_ps skew_b_ps up_complement_ps up_peak_ratio dn_peak_ratio

alterparam lag=200p
reset
run
meas tran vsup avg v(vdd) from=1n to=2n
let half = vsup/2
meas tran late_up trig v(up) val=half rise=3 targ v(up) val=half fall=3
meas tran late_dn trig v(dn) val=half rise=3 targ v(dn) val=half fall=3
let late_up_width_ps = late_up*1e12
let late_dn_width_ps = late_dn*1e12
print late_up_width_ps late_dn_width_ps
.endc
.end
