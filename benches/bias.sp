lifsynth bias testbench
.include ip/bias.spice
.include ip/loopfilter.spice
.include ip/preset.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* enable held high from the start for the small-signal runs
.param enstart=0

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddlf vddlf 0 {vdd}
vss vss 0 0

* enable through a kit buffer
ven enraw 0 pwl(0 {vdd*enstart} 200n {vdd*enstart} 201n {vdd})
xren enraw enin vss rppd w=1u l=4u
xenbuf en enin vddl vss sg13g2_buf_1

xdut en vcm v_lo v_mid v_hi cpp cpi lf vco div lo vdd vss bias

* consumer diodes
* The pump loads copy the pump's input stack (cascode diode, enable switch,
* diode), and ibias_lf feeds the loop filter below. The other blocks are given
* a generic diode of 2u/0.5u per 10 uA.
vmcpp cpp dcpp 0
xdcppc dcpp dcpp scpp vss sg13_lv_nmos w=0.5u l=0.26u m=109
xdcpps scpp vdd dcppb vss sg13_lv_nmos w=4u l=0.13u
xdcpp dcppb dcppb vss vss sg13_lv_nmos w=0.5u l=1u m=109
vmcpi cpi dcpi 0
xdcpic dcpi dcpi scpi vss sg13_lv_nmos w=0.5u l=0.26u m=109
xdcpis scpi vdd dcpib vss sg13_lv_nmos w=4u l=0.13u
xdcpi dcpib dcpib vss vss sg13_lv_nmos w=0.5u l=1u m=109
vmlf lf lfin 0
vmvco vco dvco 0
xdvco dvco dvco vss vss sg13_lv_nmos w=2u l=0.5u m=5
vmdiv div ddiv 0
xddiv ddiv ddiv vss vss sg13_lv_nmos w=2u l=0.5u m=5
vmlo lo dlo 0
xdlo dlo dlo vss vss sg13_lv_nmos w=2u l=0.5u m=5

* vcm load, the loop filter, preset at v_mid through the selector
* A 0 V meter sits between the buffer and the filter, so that the buffer's
* own output impedance can be read apart from its load. The integrator has no
* DC path of its own, so 1 Gohm from vint to iint sets its operating point.
* The selector runs from the filter's supply, so the power figures are the
* bias cell's own.
vmvcm vcm vcmf 0
xlf iint iprop vcmf vpre hold en lfin vint vprop vddlf vss loopfilter
vhold holdraw 0 0
xrhold holdraw holdin vss rppd w=1u l=4u
xholdbuf hold holdin vddl vss sg13g2_buf_1
xlow low vddl vss sg13g2_tielo
xpre v_lo v_mid v_hi low low vpre vddlf vss preset
rservo vint iint 1g
cpumpi iint vss 50f
cpumpp iprop vss 50f

* Ki and Kp varactors at v_mid and vcm (vco_cap bench, tt), as MIM here
xki vint vss cap_cmim w=30.4u l=30.4u
xkp vprop vss cap_cmim w=11.5u l=11.5u

* Pump current steps. The far end of 3 kohm steps by 0.45 V either way, which
* draws about 30 uA through Rp, Rv and the buffer, as a large phase step does.
vstep far 0 pwl(0 {vdd/2} 3u {vdd/2} 3.001u {vdd/2+0.45} 4u {vdd/2+0.45} 4.001u {vdd/2-0.45} 5u {vdd/2-0.45} 5.001u {vdd/2})
xrfar far iprop vss rppd w=1u l=11.6u

* test current into vcm for the output impedance
iinj 0 vcm dc 0 ac 1

.option method=trap
.tran 1n 6u

.control
set num_threads=1
let miss = 1.2345e30
run

* currents, levels and power once settled
let ioff = miss
let icpp = miss
let icpi = miss
let ilf = miss
let ivco = miss
let idiv = miss
let ilo = miss
let vvcm = miss
let vlo = miss
let vmid = miss
let vhi = miss
let ion = miss
let vsup = miss
meas tran ioff avg i(vdd) from=100n to=200n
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
if ioff = miss or icpp = miss or icpi = miss or ilf = miss or ivco = miss or idiv = miss or ilo = miss
  echo "error: a current measurement failed"
  quit 1
end
if vvcm = miss or vlo = miss or vmid = miss or vhi = miss or ion = miss or vsup = miss
  echo "error: a level measurement failed"
  quit 1
end
let ipd_ua = -ioff*1e6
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
print ipd_ua icpp_ua icpi_ua ilf_ua ivco_ua idiv_ua ilo_ua vcm_mv vcm_err_mv v_lo_ratio v_mid_ratio v_hi_ratio power_mw

* start-up, both the slowest current and vcm within 1%
let thr_i = 0.99*icpp
let thr_v = 0.99*vvcm
let ts_i = miss
let ts_v = miss
meas tran ts_i when i(vmcpp)=thr_i rise=1 from=200n
meas tran ts_v when v(vcm)=thr_v rise=1 from=200n
if ts_i = miss or ts_v = miss
  echo "error: start-up not found"
  quit 1
end
let startup_i = ts_i - 200n
let startup_v = ts_v - 200n
let startup_us = startup_i*1e6
if startup_v > startup_i
  let startup_us = startup_v*1e6
end
print startup_us

* vcm under the 30 uA load steps
let vsink = miss
let vsource = miss
let irp = miss
let vcm_min = miss
let vcm_max = miss
meas tran vsink avg v(vcm) from=3.8u to=3.95u
meas tran vsource avg v(vcm) from=4.8u to=4.95u
meas tran irp avg i(vstep) from=3.8u to=3.95u
meas tran vcm_min min v(vcm) from=3u to=6u
meas tran vcm_max max v(vcm) from=3u to=6u
if vsink = miss or vsource = miss or irp = miss or vcm_min = miss or vcm_max = miss
  echo "error: a load-step measurement failed"
  quit 1
end
let vcm_shift_sinking_mv = (vsink-vvcm)*1e3
let vcm_shift_sourcing_mv = (vsource-vvcm)*1e3
let rp_load_ua = -irp*1e6
let vcm_step_pp_mv = (vcm_max - vcm_min)*1e3
print vcm_shift_sinking_mv vcm_shift_sourcing_mv rp_load_ua vcm_step_pp_mv

* vcm noise, far end of the step resistor held by its source
alterparam enstart=1
reset
noise v(vcm) iinj dec 20 1k 100meg
setplot noise1
let f_check = frequency[60]
if abs(f_check - 1e6) > 1
  echo "error: noise frequency grid"
  quit 1
end
let vcm_noise_nv_100khz = onoise_spectrum[40]*1e9
let vcm_noise_nv_1mhz = onoise_spectrum[60]*1e9
let vcm_noise_nv_10mhz = onoise_spectrum[80]*1e9
print vcm_noise_nv_100khz vcm_noise_nv_1mhz vcm_noise_nv_10mhz

* Output impedance. The buffer's own is vcm over the part of the test
* current that does not flow into the filter, and the node's includes the
* filter. Above some 100 MHz the buffer has no gain left and the 10 pF on vcm
* holds the node, so the buffer's own figure is read to 10 MHz only.
ac dec 20 1k 1g
let zbuf = mag(v(vcm)/(1 - i(vmvcm)))
let znode = mag(v(vcm))
let z1 = miss
let z10 = miss
let zpeak10 = miss
let zn10 = miss
let znpeak = miss
meas ac z1 find zbuf at=1meg
meas ac z10 find zbuf at=10meg
meas ac zpeak10 max zbuf from=1k to=10meg
meas ac zn10 find znode at=10meg
meas ac znpeak max znode from=1k to=1g
if z1 = miss or z10 = miss or zpeak10 = miss or zn10 = miss or znpeak = miss
  echo "error: an impedance measurement failed"
  quit 1
end
let k = 0
let znpeak_mhz = 0
while k < length(znode)
  if znode[k] = vecmax(znode)
    let znpeak_mhz = real(frequency[k])/1e6
  end
  let k = k + 1
end
let vcm_zout_kohm_1mhz = z1/1e3
let vcm_zout_kohm_10mhz = z10/1e3
let vcm_zout_max_kohm_to_10mhz = zpeak10/1e3
let vcm_znode_kohm_10mhz = zn10/1e3
let vcm_znode_peak_kohm = znpeak/1e3
print vcm_zout_kohm_1mhz vcm_zout_kohm_10mhz vcm_zout_max_kohm_to_10mhz vcm_znode_kohm_10mhz vcm_znode_peak_kohm znpeak_mhz
.endc
.end
