lifsynth bias testbench
.include ip/bias.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* enable held high from the start for the small-signal runs
.param enstart=0

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vss vss 0 0

* enable through a kit buffer
ven enraw 0 pwl(0 {vdd*enstart} 200n {vdd*enstart} 201n {vdd})
ren enraw enin 1k
xenbuf en enin vddl vss sg13g2_buf_1

xdut en vcm v_lo v_mid v_hi cpp cpi lf vco div lo vdd vss bias

* consumer diodes
* The pump loads copy the pump's input stack (cascode diode, enable switch,
* diode). The other blocks are given a generic diode of 2u/0.5u per 10 uA.
vmcpp cpp dcpp 0
xdcppc dcpp dcpp scpp vss sg13_lv_nmos w=0.5u l=0.26u m=109
xdcpps scpp vdd dcppb vss sg13_lv_nmos w=4u l=0.13u
xdcpp dcppb dcppb vss vss sg13_lv_nmos w=0.5u l=1u m=109
vmcpi cpi dcpi 0
xdcpic dcpi dcpi scpi vss sg13_lv_nmos w=0.5u l=0.26u m=109
xdcpis scpi vdd dcpib vss sg13_lv_nmos w=4u l=0.13u
xdcpi dcpib dcpib vss vss sg13_lv_nmos w=0.5u l=1u m=109
vmlf lf dlf 0
xdlf dlf dlf vss vss sg13_lv_nmos w=2u l=0.5u m=1
vmvco vco dvco 0
xdvco dvco dvco vss vss sg13_lv_nmos w=2u l=0.5u m=5
vmdiv div ddiv 0
xddiv ddiv ddiv vss vss sg13_lv_nmos w=2u l=0.5u m=5
vmlo lo dlo 0
xdlo dlo dlo vss vss sg13_lv_nmos w=2u l=0.5u m=5

* vcm load, Rp with Cp to a stepped node
* The far end of Rp steps by 0.36 V either way, which draws 30 uA through the buffer.
xcl vcm 0 cap_cmim w=58u l=58u
vstep far 0 pwl(0 0.6 3u 0.6 3.001u 0.96 4u 0.96 4.001u 0.24 5u 0.24 5.001u 0.6)
xrp far vcm vss rppd w=1u l=46u

* test current into vcm for the output impedance
iinj 0 vcm dc 0 ac 1

.option method=trap
.tran 1n 6u

.control
set num_threads=1
run
meas tran ioff avg i(vdd) from=100n to=200n
let ipd_ua = -ioff*1e6
print ipd_ua
meas tran icpp avg i(vmcpp) from=2.5u to=2.9u
meas tran icpi avg i(vmcpi) from=2.5u to=2.9u
meas tran ilf avg i(vmlf) from=2.5u to=2.9u
meas tran ivco avg i(vmvco) from=2.5u to=2.9u
meas tran idiv avg i(vmdiv) from=2.5u to=2.9u
meas tran ilo avg i(vmlo) from=2.5u to=2.9u
meas tran vvcm avg v(vcm) from=2.5u to=2.9u
meas tran vlo avg v(v_lo) from=2.5u to=2.9u
meas tran vmid avg v(v_mid) from=2.5u to=2.9u
meas tran vhi avg v(v_hi) from=2.5u to=2.9u
meas tran ion avg i(vdd) from=2.5u to=2.9u
meas tran vsup avg v(vdd) from=2.5u to=2.9u
let icpp_ua = icpp*1e6
let icpi_ua = icpi*1e6
let ilf_ua = ilf*1e6
let ivco_ua = ivco*1e6
let idiv_ua = idiv*1e6
let ilo_ua = ilo*1e6
let vcm_mv = vvcm*1e3
let vcm_err_mv = (vvcm-vsup/2)*1e3
let v_lo_ratio = vlo/vsup
let v_mid_ratio = vmid/vsup
let v_hi_ratio = vhi/vsup
let power_mw = -ion*vsup*1e3
print icpp_ua icpi_ua ilf_ua ivco_ua idiv_ua ilo_ua vcm_mv vcm_err_mv v_lo_ratio v_mid_ratio v_hi_ratio power_mw

* start-up, both the slowest current and vcm within 1%
let thr_i = 0.99*icpp
meas tran ts_i when i(vmcpp)=thr_i rise=1 from=200n
let thr_v = 0.99*vvcm
meas tran ts_v when v(vcm)=thr_v rise=1 from=200n
let startup_i = ts_i - 200n
let startup_v = ts_v - 200n
let startup_us = startup_i*1e6
if startup_v > startup_i
  let startup_us = startup_v*1e6
end
print startup_us

* vcm under the 30 uA load steps
meas tran vsink avg v(vcm) from=3.8u to=3.95u
meas tran vsource avg v(vcm) from=4.8u to=4.95u
meas tran irp avg i(vstep) from=3.8u to=3.95u
let vcm_shift_sinking_mv = (vsink-vvcm)*1e3
let vcm_shift_sourcing_mv = (vsource-vvcm)*1e3
let rp_load_ua = -irp*1e6
print vcm_shift_sinking_mv vcm_shift_sourcing_mv rp_load_ua
meas tran vcm_min min v(vcm) from=3u to=6u
meas tran vcm_max max v(vcm) from=3u to=6u
let vcm_step_pp_mv = (vcm_max - vcm_min)*1e3
print vcm_step_pp_mv

* vcm noise, far end of Rp held by its source
alterparam enstart=1
reset
noise v(vcm) iinj dec 20 1k 100meg
setplot noise1
let f_check = frequency[60]
if abs(f_check - 1e6) > 1
  echo "noise frequency grid error"
end
let vcm_noise_nv_100khz = onoise_spectrum[40]*1e9
let vcm_noise_nv_1mhz = onoise_spectrum[60]*1e9
let vcm_noise_nv_10mhz = onoise_spectrum[80]*1e9
print vcm_noise_nv_100khz vcm_noise_nv_1mhz vcm_noise_nv_10mhz

* vcm output impedance with Cp and Rp attached
ac dec 20 1k 100meg
meas ac z1 find vm(vcm) at=1meg
meas ac z10 find vm(vcm) at=10meg
meas ac zpeak max vm(vcm)
let vcm_zout_kohm_1mhz = z1/1e3
let vcm_zout_kohm_10mhz = z10/1e3
let vcm_zout_peak_kohm = zpeak/1e3
print vcm_zout_kohm_1mhz vcm_zout_kohm_10mhz vcm_zout_peak_kohm
.endc
.end
