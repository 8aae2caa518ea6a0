lifsynth loop filter ac, noise and preset testbench
.include ip/bias.spice
.include ip/loopfilter.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vdd vdd 0 {vdd}
vddlf vddlf 0 {vdd}
vss vss 0 0

* enable and hold through kit buffers
ven enraw 0 {vdd}
xren enraw enin vss rppd w=1u l=4u
xenbuf en enin vdd vss sg13g2_buf_1
vhold holdraw 0 pwl(0 0 2u 0 2.05u {vdd} 4u {vdd} 4.05u 0)
xrhold holdraw holdin vss rppd w=1u l=4u
xholdbuf hold holdin vdd vss sg13g2_buf_1

* preset voltage through 1 kohm, set for each run below
vpreraw preraw 0 0.85
xrpre preraw vpre vss rppd w=1u l=3.6u

* bias cells, one for the filter and one for the op-amp replica
xbias en vcm v_lo v_mid v_hi cpp cpi ilf ivco idiv ilo vdd vss bias
xbias2 en vcm2 v_lo2 v_mid2 v_hi2 cpp2 cpi2 ilf2 ivco2 idiv2 ilo2 vdd vss bias

* device under test
xdut iint iprop vcm vpre hold en ilf vint vprop vddlf vss loopfilter

* test currents into both pump nodes
iint vss iint dc 0 ac 1
iprop vss iprop dc 0 ac 0

* Pump output capacitance and wire load, estimated at 50 fF per node
cpumpi iint vss 50f
cpumpp iprop vss 50f

* varactor equivalents, Ki half 0.8 pF and Kp half 0.4 pF
xki vint vss cap_cmim w=23.05u l=23.05u
xkp vprop vss cap_cmim w=16.28u l=16.28u

* The integrator has no DC path of its own, which the loop supplies. A 1 Gohm
* servo from vint to iint stands in for it to set the operating point. Its
* pole is near 5 Hz and it moves vint by under 0.1 mV in this transient.
rservo vint iint 1g

* kit references, so the formulas use this corner's sheet values
vrref rref 0 dc 0 ac 1
xrref rref 0 vss rppd w=1u l=46.45u
vcref cref 0 dc 0 ac 1
xcref cref 0 cap_cmim w=139u l=139u

* op-amp replica, loop broken at the inverting gate
xamp gin vcm2 ampout ilf2 en en_b2 vdd vss loopfilter_opamp
xenb2n en_b2 en vss vss sg13_lv_nmos w=0.5u l=0.13u
xenb2p en_b2 en vdd vdd sg13_lv_pmos w=1u l=0.13u
vinj gin fb dc 0 ac 1
xci2 fb ampout cap_cmim w=139u l=139u
cpump2 fb vss 50f
rservo2 ampout fb 1g
xr4i2 ampout vint2 vss rppd w=1u l=58.11u
xc4i2 vint2 vss cap_cmim w=38.25u l=38.25u
xki2 vint2 vss cap_cmim w=23.05u l=23.05u

.option method=trap

.control
set num_threads=1
set units=degrees

* supply current
op
let lf_supply_ua = -1e6*i(vddlf)
let lf_ibias_v = v(ilf)
print lf_supply_ua lf_ibias_v

* op-amp loop gain
ac dec 50 1 1g
let tloop = -v(fb)/v(gin)
let tdb = db(tloop)
let tph = cph(tloop)
meas ac amp_dc_gain_db find tdb at=10
meas ac amp_ugf_hz when tdb=0 cross=1
meas ac amp_tph_deg find tph when tdb=0 cross=1
let amp_ugf_mhz = amp_ugf_hz/1e6
let amp_phase_margin_deg = amp_tph_deg+180
print amp_dc_gain_db amp_ugf_mhz amp_phase_margin_deg

* kit scale at this corner
let rref_i = mag(i(vrref))
let cref_i = mag(i(vcref))
meas ac rref_a find rref_i at=1e3
meas ac cref_a find cref_i at=1e6
let kr = 1/rref_a/12.004k
let kc = cref_a/(2*pi*1e6)/29p
let res_scale = kr
let cap_scale = kc
print res_scale cap_scale

* integral path
* vint falls for charge into iint, so the sign is taken out before the
* comparison. The formula's crossover is the replica's measured one.
let wu = 2*pi*amp_ugf_hz
let s = frequency*2*pi*j(1)
let zi = -v(vint)
let zi_formula = 1/(s*29p*kc*(1+s/wu)*(1+s*15k*kr*3.0p*kc))
let zi_mag = mag(zi)
let zi_ph = cph(zi)
let zi_fmag = mag(zi_formula)
let zi_fph = cph(zi_formula)
meas ac zi_125khz_ohm find zi_mag at=125e3
meas ac zi_125khz_deg find zi_ph at=125e3
meas ac zif_125khz_ohm find zi_fmag at=125e3
meas ac zif_125khz_deg find zi_fph at=125e3
let zi_125khz_kohm = zi_125khz_ohm/1e3
let zi_formula_125khz_kohm = zif_125khz_ohm/1e3
let zi_formula_125khz_deg = zif_125khz_deg
let zi_error_125khz_pct = 100*(zi_125khz_ohm/zif_125khz_ohm-1)
let zi_error_125khz_deg = zi_125khz_deg-zif_125khz_deg
print zi_125khz_kohm zi_125khz_deg zi_formula_125khz_kohm zi_formula_125khz_deg zi_error_125khz_pct zi_error_125khz_deg
meas ac zi_1mhz_ohm find zi_mag at=1e6
meas ac zi_1mhz_deg find zi_ph at=1e6
meas ac zif_1mhz_ohm find zi_fmag at=1e6
meas ac zif_1mhz_deg find zi_fph at=1e6
let zi_1mhz_kohm = zi_1mhz_ohm/1e3
let zi_formula_1mhz_kohm = zif_1mhz_ohm/1e3
let zi_formula_1mhz_deg = zif_1mhz_deg
let zi_error_1mhz_pct = 100*(zi_1mhz_ohm/zif_1mhz_ohm-1)
let zi_error_1mhz_deg = zi_1mhz_deg-zif_1mhz_deg
print zi_1mhz_kohm zi_1mhz_deg zi_formula_1mhz_kohm zi_formula_1mhz_deg zi_error_1mhz_pct zi_error_1mhz_deg
meas ac zi_3p5mhz_ohm find zi_mag at=3.5e6
meas ac zi_3p5mhz_deg find zi_ph at=3.5e6
meas ac zif_3p5mhz_ohm find zi_fmag at=3.5e6
meas ac zif_3p5mhz_deg find zi_fph at=3.5e6
let zi_3p5mhz_kohm = zi_3p5mhz_ohm/1e3
let zi_formula_3p5mhz_kohm = zif_3p5mhz_ohm/1e3
let zi_formula_3p5mhz_deg = zif_3p5mhz_deg
let zi_error_3p5mhz_pct = 100*(zi_3p5mhz_ohm/zif_3p5mhz_ohm-1)
let zi_error_3p5mhz_deg = zi_3p5mhz_deg-zif_3p5mhz_deg
print zi_3p5mhz_kohm zi_3p5mhz_deg zi_formula_3p5mhz_kohm zi_formula_3p5mhz_deg zi_error_3p5mhz_pct zi_error_3p5mhz_deg
meas ac zi_10mhz_ohm find zi_mag at=10e6
meas ac zi_10mhz_deg find zi_ph at=10e6
meas ac zif_10mhz_ohm find zi_fmag at=10e6
meas ac zif_10mhz_deg find zi_fph at=10e6
let zi_10mhz_kohm = zi_10mhz_ohm/1e3
let zi_formula_10mhz_kohm = zif_10mhz_ohm/1e3
let zi_formula_10mhz_deg = zif_10mhz_deg
let zi_error_10mhz_pct = 100*(zi_10mhz_ohm/zif_10mhz_ohm-1)
let zi_error_10mhz_deg = zi_10mhz_deg-zif_10mhz_deg
print zi_10mhz_kohm zi_10mhz_deg zi_formula_10mhz_kohm zi_formula_10mhz_deg zi_error_10mhz_pct zi_error_10mhz_deg

* proportional path
alter iint acmag=0
alter iprop acmag=1
ac dec 50 1 1g
let rref_i = mag(i(vrref))
let cref_i = mag(i(vcref))
meas ac rref_a find rref_i at=1e3
meas ac cref_a find cref_i at=1e6
let kr = 1/rref_a/12.004k
let kc = cref_a/(2*pi*1e6)/29p
let s = frequency*2*pi*j(1)
let rp = 12k*kr
let cp = 2p*kc
let r4p = 40k*kr
let c4p = 0.7p*kc
let zp = v(vprop)
let zp_formula = rp/(1+s*(rp*cp+rp*c4p+r4p*c4p)+s*s*rp*cp*r4p*c4p)
let zp_mag = mag(zp)
let zp_ph = cph(zp)
let zp_fmag = mag(zp_formula)
let zp_fph = cph(zp_formula)
meas ac zp_125khz_ohm find zp_mag at=125e3
meas ac zp_125khz_deg find zp_ph at=125e3
meas ac zpf_125khz_ohm find zp_fmag at=125e3
meas ac zpf_125khz_deg find zp_fph at=125e3
let zp_125khz_kohm = zp_125khz_ohm/1e3
let zp_formula_125khz_kohm = zpf_125khz_ohm/1e3
let zp_formula_125khz_deg = zpf_125khz_deg
let zp_error_125khz_pct = 100*(zp_125khz_ohm/zpf_125khz_ohm-1)
let zp_error_125khz_deg = zp_125khz_deg-zpf_125khz_deg
print zp_125khz_kohm zp_125khz_deg zp_formula_125khz_kohm zp_formula_125khz_deg zp_error_125khz_pct zp_error_125khz_deg
meas ac zp_1mhz_ohm find zp_mag at=1e6
meas ac zp_1mhz_deg find zp_ph at=1e6
meas ac zpf_1mhz_ohm find zp_fmag at=1e6
meas ac zpf_1mhz_deg find zp_fph at=1e6
let zp_1mhz_kohm = zp_1mhz_ohm/1e3
let zp_formula_1mhz_kohm = zpf_1mhz_ohm/1e3
let zp_formula_1mhz_deg = zpf_1mhz_deg
let zp_error_1mhz_pct = 100*(zp_1mhz_ohm/zpf_1mhz_ohm-1)
let zp_error_1mhz_deg = zp_1mhz_deg-zpf_1mhz_deg
print zp_1mhz_kohm zp_1mhz_deg zp_formula_1mhz_kohm zp_formula_1mhz_deg zp_error_1mhz_pct zp_error_1mhz_deg
meas ac zp_3p5mhz_ohm find zp_mag at=3.5e6
meas ac zp_3p5mhz_deg find zp_ph at=3.5e6
meas ac zpf_3p5mhz_ohm find zp_fmag at=3.5e6
meas ac zpf_3p5mhz_deg find zp_fph at=3.5e6
let zp_3p5mhz_kohm = zp_3p5mhz_ohm/1e3
let zp_formula_3p5mhz_kohm = zpf_3p5mhz_ohm/1e3
let zp_formula_3p5mhz_deg = zpf_3p5mhz_deg
let zp_error_3p5mhz_pct = 100*(zp_3p5mhz_ohm/zpf_3p5mhz_ohm-1)
let zp_error_3p5mhz_deg = zp_3p5mhz_deg-zpf_3p5mhz_deg
print zp_3p5mhz_kohm zp_3p5mhz_deg zp_formula_3p5mhz_kohm zp_formula_3p5mhz_deg zp_error_3p5mhz_pct zp_error_3p5mhz_deg
meas ac zp_10mhz_ohm find zp_mag at=10e6
meas ac zp_10mhz_deg find zp_ph at=10e6
meas ac zpf_10mhz_ohm find zp_fmag at=10e6
meas ac zpf_10mhz_deg find zp_fph at=10e6
let zp_10mhz_kohm = zp_10mhz_ohm/1e3
let zp_formula_10mhz_kohm = zpf_10mhz_ohm/1e3
let zp_formula_10mhz_deg = zpf_10mhz_deg
let zp_error_10mhz_pct = 100*(zp_10mhz_ohm/zpf_10mhz_ohm-1)
let zp_error_10mhz_deg = zp_10mhz_deg-zpf_10mhz_deg
print zp_10mhz_kohm zp_10mhz_deg zp_formula_10mhz_kohm zp_formula_10mhz_deg zp_error_10mhz_pct zp_error_10mhz_deg

* vcm source impedance seen by the proportional path
let vcm_z = mag(v(vcm))
meas ac vcm_1mhz_ohm find vcm_z at=1e6
meas ac vcm_10mhz_ohm find vcm_z at=10e6
alter iprop acmag=0

* op-amp input noise, default solver
* The replica's vcm comes from a second bias cell, whose ladder noise is
* counted apart, so only the op-amp's own devices are summed here.
noise v(ampout) vinj dec 20 10k 100meg 1
setplot previous
let fnoise = frequency[40]
let gain = onoise_spectrum[40]/inoise_spectrum[40]
let own = onoise_n.xamp.xin1.nsg13_lv_nmos[40]^2 + onoise_n.xamp.xin2.nsg13_lv_nmos[40]^2
let own = own + onoise_n.xamp.xin1t.nsg13_lv_nmos[40]^2 + onoise_n.xamp.xin2t.nsg13_lv_nmos[40]^2
let own = own + onoise_n.xamp.xld1.nsg13_lv_pmos[40]^2 + onoise_n.xamp.xld2.nsg13_lv_pmos[40]^2
let own = own + onoise_n.xamp.xtail.nsg13_lv_nmos[40]^2 + onoise_n.xamp.xtailt.nsg13_lv_nmos[40]^2
let own = own + onoise_n.xamp.xbias.nsg13_lv_nmos[40]^2 + onoise_n.xamp.xbiast.nsg13_lv_nmos[40]^2
let own = own + onoise_n.xamp.xsrc.nsg13_lv_pmos[40]^2 + onoise_n.xamp.xsink.nsg13_lv_nmos[40]^2
let own = own + onoise_n.xamp.xsinkt.nsg13_lv_nmos[40]^2 + onoise_n.xamp.xrz.nr1[40]^2
let amp_noise_nv = 1e9*sqrt(own)/gain
let amp_vcm_noise_nv = 1e9*inoise_spectrum[40]
print fnoise amp_noise_nv amp_vcm_noise_nv

* preset and release at both ends of the output range
* 0.89 V is vdd - 0.25 V at the slow corner.
foreach vset 0.25 0.89
  alter vpreraw dc=$vset
  tran 2n 6u
  meas tran vint_held find v(vint) at=3.95u
  meas tran vint_after find v(vint) at=6u
  meas tran vint_min min v(vint) from=4u to=6u
  meas tran vint_max max v(vint) from=4u to=6u
  meas tran vpre_at find v(vpre) at=3.95u
  meas tran vprop_held find v(vprop) at=3.95u
  meas tran vcm_at find v(vcm) at=3.95u
  meas tran iint_after find v(iint) at=6u
  let preset_error_mv = 1e3*(vint_held-vpre_at)
  let release_step_mv = 1e3*(vint_after-vint_held)
  let release_peak_mv = 1e3*max(abs(vint_max-vint_held), abs(vint_min-vint_held))
  let vprop_error_mv = 1e3*(vprop_held-vcm_at)
  let iint_offset_mv = 1e3*(iint_after-vcm_at)
  echo "preset_vint = $vset"
  print preset_error_mv release_step_mv release_peak_mv vprop_error_mv iint_offset_mv
end

* power-down current
alter ven dc=0
op
let lf_off_ua = -1e6*i(vddlf)
print lf_off_ua
.endc
.end
